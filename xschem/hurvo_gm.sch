v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
hurvo_gm.sch: complementary cross-coupled gain cell of the VCO
----------------------------------------------------------------------------} -340 -490 0 0 0.3 0.3 {}
T {NMOS pair sources at VSS; PMOS pair sources and n-wells at TAIL (no body effect: headroom at slow).
Sized for start-up alone, at the slow corner: at ss, 1.08 V, -40 C the stack Vgs_n + Vsg_p leaves
the weak-inversion tail only 20 to 50 mV, so the tail runs in triode and the cell's own width sets
the current that flows, and with it the negative conductance (startup_gm's deck, nominal, band 0,
VTUNE 0.2 V): 80/160 um 1.70, 120/240 um 2.43, 160/320 um 3.08 x the tank loss.
Not wider: its bias-dependent capacitance moves f0 with the tail current (pushing, the largest FM
term): -57, -83 and about -110 MHz/mA for those widths (band 3, VTUNE 0.55 V, typical, transient).
The tank's fixed capacitance is cap_cmim in hurvo_var (CF1, CF2), never this cell.
NMOS and PMOS gm balanced for a symmetric waveform (low flicker upconversion).} -340 -420 0 0 0.3 0.3 {}
T {NMOS L = 0.25 um, not 0.13 um: the kit's threshold rolls up at short L;
at ss, -40 C the 0.25 um device gives about 18x the current of a 0.13 um one at Vgs = 0.5 V and
equal W/L. W = 120 um in 48 fingers of 2.5 um (shared drains).} -340 -250 0 0 0.25 0.25 {}
T {PMOS L = 0.2 um (best Vsg at ss, -40 C without losing gm at typical);
W = 240 um in 60 fingers of 4 um: twice the NMOS width for equal gm.} 260 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MN1 l=0.25u w=120u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l1 lab=LON}
C {lab_pin.sym} -180 70 0 1 {name=l2 lab=LOP}
C {lab_pin.sym} -180 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN2 l=0.25u w=120u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l5 lab=LOP}
C {lab_pin.sym} 120 70 0 1 {name=l6 lab=LON}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MP1 l=0.2u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l9 lab=LON}
C {lab_pin.sym} -180 -70 0 1 {name=l10 lab=LOP}
C {lab_pin.sym} -180 -130 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} -180 -100 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP2 l=0.2u w=240u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l13 lab=LOP}
C {lab_pin.sym} 120 -70 0 1 {name=l14 lab=LON}
C {lab_pin.sym} 120 -130 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 120 -100 0 1 {name=l16 lab=TAIL}
C {iopin.sym} -500 -100 0 0 {name=p1 lab=LOP}
C {iopin.sym} -500 -60 0 0 {name=p2 lab=LON}
C {iopin.sym} -500 -20 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -500 20 0 0 {name=p4 lab=VSS}
