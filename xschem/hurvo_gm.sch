v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hurvo_gm: complementary cross-coupled gain cell of the Hurvo VCO.
NMOS pair sources at VSS; PMOS pair sources and n-wells at TAIL (no body effect, R5 headroom).
Sized at the slow corner: at typical each device carries 1 mA with gm/Id about 15 /V,
gm_n + gm_p about 28 mS, so the negative conductance -(gm_n + gm_p)/2 is several times the tank loss.
NMOS and PMOS gm balanced for a symmetric waveform (low flicker upconversion).} -340 -420 0 0 0.3 0.3 {}
T {NMOS L = 0.25 um, not 0.13 um: the kit's threshold rolls up at short L;
at ss, -40 C the 0.25 um device gives about 7x the current of a 0.13 um one at Vgs = 0.5 V,
which is what keeps Vgs_n + Vsg_p inside 1.08 V. W = 200 um in 80 fingers of 2.5 um (shared drains).} -340 -250 0 0 0.25 0.25 {}
T {PMOS L = 0.2 um (best Vsg at ss, -40 C without losing gm at typical);
W = 400 um in 100 fingers of 4 um: twice the NMOS width for equal gm.} 260 -250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MN1 l=0.25u w=200u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l1 lab=LON}
C {lab_pin.sym} -180 70 0 1 {name=l2 lab=LOP}
C {lab_pin.sym} -180 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN2 l=0.25u w=200u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l5 lab=LOP}
C {lab_pin.sym} 120 70 0 1 {name=l6 lab=LON}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MP1 l=0.2u w=400u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l9 lab=LON}
C {lab_pin.sym} -180 -70 0 1 {name=l10 lab=LOP}
C {lab_pin.sym} -180 -130 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} -180 -100 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP2 l=0.2u w=400u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l13 lab=LOP}
C {lab_pin.sym} 120 -70 0 1 {name=l14 lab=LON}
C {lab_pin.sym} 120 -130 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 120 -100 0 1 {name=l16 lab=TAIL}
C {iopin.sym} -500 -100 0 0 {name=p1 lab=LOP}
C {iopin.sym} -500 -60 0 0 {name=p2 lab=LON}
C {iopin.sym} -500 -20 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -500 20 0 0 {name=p4 lab=VSS}
