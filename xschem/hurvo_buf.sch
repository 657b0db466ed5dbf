v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
hurvo_buf.sch: test buffer, tank node to rail-to-rail clock for hurvo_div8
----------------------------------------------------------------------------} -300 -760 0 0 0.25 0.25 {}
T {Input: a tank node, common mode about 0.55 V, 0.2 to 0.8 V peak.
cap_cmim AC coupling into an NMOS common-source stage self-biased by rppd drain-gate feedback, two more rppd-loaded common-source
stages DC-coupled behind it (each gate sits at the first stage's Vgs, so each drain does too), then two inverters to rail-to-rail.
A self-biased CMOS inverter was not used as the gain stage: at ss, -40 C, 1.08 V, Vtn + |Vtp| = 1.05 V and its trip-point current is
1.5 uA/um, too little gain at 2.75 GHz. Input about 9 fF, 65 uS (schematic, transient at 2.44 to 2.75 GHz). PMOS header on TEST_EN:
TEST_EN = 0 cuts all current and MC holds OUT at VSS.} -300 -700 0 0 0.25 0.25 {}
T {ME1 0.3 um, ME2 0.3 um: static inverter for the
header gate and the clamp; no current when still} -200 -500 0 0 0.15 0.15 {}
T {MH: 16 um, 8 fingers: 0.46 / 0.70 / 0.89 mA
(ss / tt / ff) through it for a 60 to 90 mV drop} 160 -500 0 0 0.15 0.15 {}
T {CD: 10 x 10 um (150 fF): holds the switched
supply VDDI against the stages' 2.4 GHz current} 380 -500 0 0 0.15 0.15 {}
T {C1: 5 x 5 um (37 fF), 4x the gate of M1 with
its Miller part: 85 % of the tank swing at X1} -200 -200 0 0 0.15 0.15 {}
T {RF1: 0.5 x 60 um (about 31 kOhm): sets
X1 = D1 at DC; divided by the stage gain it
still loads X1 far less than C1 at 2.4 GHz} 60 -220 0 0 0.15 0.15 {}
T {M1, M2: 4 um, 2 fingers, with RL1, RL2
1 x 7 um (about 1.9 kOhm): 140 to 320 uA
each (ss to ff), drains at 0.68 to 0.73 V;
gain about 2 each at 2.75 GHz at ss} 200 60 0 0 0.15 0.15 {}
T {M3: 3 um with RL3 0.5 x 7 um (about 3.7 kOhm):
pulls X3 to 0.07 to 0.11 V (2 um left 0.19 V at ss,
-40 C, 1.08 V, res bcs: Y then missed VDDI and the
divider stopped); 3/4 of M1's current} 580 60 0 0 0.15 0.15 {}
T {MP1 2 um, MN1 0.5 um: trip point raised
to the middle of X3's swing, for a clock
duty of 0.37 to 0.57 over the corners and
crossings (2.2 to 2.75 GHz, 0.2 to 0.8 V peak)} 760 -200 0 0 0.15 0.15 {}
T {MP2 2 um, MN2 1 um: drives the
first divider stage's four clock
gates (2.4 um) in about 30 ps} 960 -200 0 0 0.15 0.15 {}
T {MC: 0.3 um, holds OUT low
when TEST_EN = 0} 1180 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=ME1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=TEN_B}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=TEST_EN}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=ME2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=TEN_B}
C {lab_pin.sym} 20 -270 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l7 lab=TEST_EN}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MH l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l10 lab=VDDI}
C {lab_pin.sym} 180 -400 0 0 {name=l11 lab=TEN_B}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=CD model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 1 {name=l13 lab=VDDI}
C {lab_pin.sym} 400 -370 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l15 lab=IN}
C {lab_pin.sym} 0 -70 0 1 {name=l16 lab=X1}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=RF1 w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 100 -70 0 1 {name=l18 lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l19 lab=D1}
C {lab_pin.sym} 220 30 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l21 lab=X1}
C {lab_pin.sym} 220 0 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=RL1 w=1e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -130 0 1 {name=l23 lab=VDDI}
C {lab_pin.sym} 300 -70 0 1 {name=l24 lab=D1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l25 lab=D2}
C {lab_pin.sym} 420 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l27 lab=D1}
C {lab_pin.sym} 420 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=RL2 w=1e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 1 {name=l29 lab=VDDI}
C {lab_pin.sym} 500 -70 0 1 {name=l30 lab=D2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l31 lab=X3}
C {lab_pin.sym} 620 30 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=D2}
C {lab_pin.sym} 620 0 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RL3 w=0.5e-6 l=7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 0 1 {name=l35 lab=VDDI}
C {lab_pin.sym} 700 -70 0 1 {name=l36 lab=X3}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l37 lab=VDDI}
C {lab_pin.sym} 820 -70 0 1 {name=l38 lab=Y}
C {lab_pin.sym} 780 -100 0 0 {name=l39 lab=X3}
C {lab_pin.sym} 820 -100 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l41 lab=Y}
C {lab_pin.sym} 820 30 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l43 lab=X3}
C {lab_pin.sym} 820 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l45 lab=VDDI}
C {lab_pin.sym} 1020 -70 0 1 {name=l46 lab=OUT}
C {lab_pin.sym} 980 -100 0 0 {name=l47 lab=Y}
C {lab_pin.sym} 1020 -100 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 1020 30 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l51 lab=Y}
C {lab_pin.sym} 1020 0 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 1220 30 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l55 lab=TEN_B}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=VSS}
C {ipin.sym} -300 -620 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -620 0 0 {name=p2 lab=OUT}
C {ipin.sym} -300 -590 0 0 {name=p3 lab=TEST_EN}
C {iopin.sym} -300 -560 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -530 0 0 {name=p5 lab=VSS}
