v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
hurvo_tspc.sch: TSPC divide-by-2 with an output inverter
----------------------------------------------------------------------------} -300 -580 0 0 0.25 0.25 {}
T {A true single-phase clock flip-flop of nine devices, with D = QB.
Q toggles on each rising CLK. All devices L = 0.13 um (minimum, for speed); sized so that the first
stage of the divider toggles at 2.75 GHz at ss, 1.08 V, -40 C with margin, at about 20 uA per GHz.} -300 -520 0 0 0.25 0.25 {}
T {Stage 1, p-latch (transparent while CLK low): A = not QB} -120 -300 0 0 0.2 0.2 {}
T {MP1, MP2: 0.6 um, series pair charges A
(QB gates, stage-2 MN2) inside the 180 ps
CLK-low phase at ss; 2x MN1 for hole mobility} -200 -250 0 0 0.15 0.15 {}
T {MN1: 0.3 um, discharges A alone
while CLK low} -200 40 0 0 0.15 0.15 {}
T {Stage 2: PC precharged while CLK low, PC = not A when CLK rises} 160 -300 0 0 0.2 0.2 {}
T {MP3: 0.6 um, precharges PC
in the CLK-low phase} 240 -240 0 0 0.15 0.15 {}
T {MN2, MN3: 0.6 um, series pair
discharges PC early in CLK high} 240 -60 0 0 0.15 0.15 {}
T {Stage 3: QB = not PC while CLK high, held while CLK low} 380 -300 0 0 0.2 0.2 {}
T {MP4: 0.8 um, pulls QB up (feedback
gates MP1, MN1 and the output inverter)} 440 -240 0 0 0.15 0.15 {}
T {MN4, MN5: 0.6 um, series pull-down of QB} 440 -60 0 0 0.15 0.15 {}
T {MP6 0.6 um, MN6 0.3 um: output inverter, makes Q static;
drives the next stage's four clock gates (2.4 um)
or the counter's kit inverter in 40 ps} 640 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l2 lab=N1}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=QB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=N1}
C {lab_pin.sym} 20 -70 0 1 {name=l6 lab=A}
C {lab_pin.sym} -20 -100 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l14 lab=PC}
C {lab_pin.sym} 180 -200 0 0 {name=l15 lab=CLK}
C {lab_pin.sym} 220 -200 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l17 lab=PC}
C {lab_pin.sym} 220 -70 0 1 {name=l18 lab=N2}
C {lab_pin.sym} 180 -100 0 0 {name=l19 lab=A}
C {lab_pin.sym} 220 -100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l21 lab=N2}
C {lab_pin.sym} 220 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l23 lab=CLK}
C {lab_pin.sym} 220 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 420 -170 0 1 {name=l26 lab=QB}
C {lab_pin.sym} 380 -200 0 0 {name=l27 lab=PC}
C {lab_pin.sym} 420 -200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l29 lab=QB}
C {lab_pin.sym} 420 -70 0 1 {name=l30 lab=N3}
C {lab_pin.sym} 380 -100 0 0 {name=l31 lab=CLK}
C {lab_pin.sym} 420 -100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l33 lab=N3}
C {lab_pin.sym} 420 30 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l35 lab=PC}
C {lab_pin.sym} 420 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l38 lab=Q}
C {lab_pin.sym} 580 -200 0 0 {name=l39 lab=QB}
C {lab_pin.sym} 620 -200 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=Q}
C {lab_pin.sym} 620 30 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l43 lab=QB}
C {lab_pin.sym} 620 0 0 1 {name=l44 lab=VSS}
T {MS: 0.3 um, presets QB high while TEN = 0 (test path off, CLK held low by hurvo_buf):
QB then has no other DC path, and the divider's operating point would rest on leakage alone;
off (Vgs = 0) while the divider runs. Adds about 0.3 fF to QB.} 440 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -360 0 0 {name=MS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -390 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 580 -330 0 1 {name=l91 lab=QB}
C {lab_pin.sym} 540 -360 0 0 {name=l92 lab=TEN}
C {lab_pin.sym} 580 -360 0 1 {name=l93 lab=VDD}
C {ipin.sym} -300 -420 0 0 {name=p1 lab=CLK}
C {opin.sym} -200 -420 0 0 {name=p2 lab=Q}
C {iopin.sym} -300 -380 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -350 0 0 {name=p4 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=TEN}
