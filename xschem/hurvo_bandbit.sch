v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
hurvo_bandbit.sch: one unit of the band bank
----------------------------------------------------------------------------} -360 -490 0 0 0.3 0.3 {}
T {cap_cmim - NMOS switch - cap_cmim across the tank.
B = 0: switch on (gate at VDD, both inner nodes at VSS): about 0.16 pF differential.
B = 1: switch off, inner nodes biased through RA, RB from bo (RU, RD: half of B): about 0.016 pF.
Bit 0 is one unit, bit 1 two units (repeated instances, no m=).} -360 -420 0 0 0.3 0.3 {}
T {CA, CB: 14.5 x 14.5 um (0.315 pF each): on minus off about 0.14 pF differential,
a band step of about 3.3 % at 2.45 GHz.} -360 -280 0 0 0.25 0.25 {}
T {MS: W = 72 um, L = 0.13 um, 36 fingers: Ron about 9 Ohm against 0.16 pF in series,
Q on about 45 at 2.44 GHz (>= 40); off, about 36 fF per inner node.} 60 -60 0 0 0.25 0.25 {}
T {RA, RB: 30 kOhm (rppd 0.5 x 57 um) from the inner nodes to bo: on, the node sits
at a virtual ground and the resistor carries no signal; off, it loads the tank by < 0.1 %.} -360 160 0 0 0.25 0.25 {}
T {RU, RD: rhigh 0.5 x 36 um each, a divider from B to VSS: bo, the off switch's inner-node bias,
sits at half of B, so the off switch's thin oxide stays within its rating at the peak swing.} -360 400 0 0 0.25 0.25 {}
T {MIP, MIN: inverter driving the switch gate from B (static pin).} 360 160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=CA model=cap_cmim w=14.5e-6 l=14.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=l1 lab=LOP}
C {lab_pin.sym} -200 -70 0 0 {name=l2 lab=na}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CB model=cap_cmim w=14.5e-6 l=14.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l3 lab=LON}
C {lab_pin.sym} 300 -70 0 0 {name=l4 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 0 0 0 {name=MS l=0.13u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=l5 lab=sg}
C {lab_pin.sym} 60 -30 0 1 {name=l6 lab=na}
C {lab_pin.sym} 60 30 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 60 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=RA w=0.5e-6 l=57e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 70 0 0 {name=l9 lab=na}
C {lab_pin.sym} -200 130 0 0 {name=l10 lab=bo}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RB w=0.5e-6 l=57e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 300 130 0 0 {name=l12 lab=bo}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=B}
C {lab_pin.sym} 520 -30 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l15 lab=sg}
C {lab_pin.sym} 520 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l17 lab=B}
C {lab_pin.sym} 520 70 0 1 {name=l18 lab=sg}
C {lab_pin.sym} 520 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/rhigh.sym} -200 300 0 0 {name=RU w=0.5e-6 l=36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 270 0 0 {name=l21 lab=B}
C {lab_pin.sym} -200 330 0 0 {name=l22 lab=bo}
C {sg13g2_pr/rhigh.sym} 300 300 0 0 {name=RD w=0.5e-6 l=36e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l23 lab=bo}
C {lab_pin.sym} 300 330 0 0 {name=l24 lab=VSS}
C {iopin.sym} -560 -100 0 0 {name=p1 lab=LOP}
C {iopin.sym} -560 -60 0 0 {name=p2 lab=LON}
C {ipin.sym} -560 -20 0 0 {name=p3 lab=B}
C {iopin.sym} -560 20 0 0 {name=p4 lab=VDD}
C {iopin.sym} -560 60 0 0 {name=p5 lab=VSS}
