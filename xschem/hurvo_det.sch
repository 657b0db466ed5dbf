v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
hurvo_det.sch: tank amplitude detector for the production test pin
----------------------------------------------------------------------------} -700 -800 0 0 0.3 0.3 {}
T {Ports: LOP LON (tank), DET, DETREF (test outputs, tester load 10 pF each), VDD, VSS.
A source-coupled NMOS pair, AC-coupled to LOP and LON, rectifies the swing onto a hold capacitor
sunk by 5 uA; an identical pair with no signal gives DETREF, so that bias, temperature and output
offsets cancel in the reading V(DET) - V(DETREF). Each pair's drain current flows in a PMOS diode
that is mirrored x9 into the PMOS source follower driving its pin: about 43 uA at rest, and a boost in
proportion to the hold capacitor's charging current while the amplitude rises, so that the 10 pF
pin follows the 1 pF hold node.

Conversion, fixed, from the typical schematic run (tt, 1.2 V, 27 C, 2.45 GHz):
  Vpp(differential, LOP - LON) = 6.55 x (V(DET) - V(DETREF) + 0.037 V)
The 0.037 V offset is the rectifier's conduction-angle loss (about Vt ln sqrt(2 pi A / nVt)); a
plain ratio alone leaves +-17 % over 0.6 to 1.6 Vpp.
Supply about 0.10 mA at typical. Tank load 6.6 fF and 39 kOhm per side.} -700 -600 0 0 0.3 0.3 {}
C {ipin.sym} -600 -700 0 0 {name=p1 lab=LOP}
C {ipin.sym} -600 -670 0 0 {name=p2 lab=LON}
C {opin.sym} -400 -700 0 0 {name=p3 lab=DET}
C {opin.sym} -400 -670 0 0 {name=p4 lab=DETREF}
C {iopin.sym} -200 -700 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -670 0 0 {name=p6 lab=VSS}

T {Reference: (VDD - Vgs) / (R1 + R2) = 5 uA at typical.
R1 107 kOhm (420 squares).} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=210e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vb}

T {R2 72 kOhm: lifts the pair gate bias vb
to Vgs + 0.36 V = 0.66 V; a weaker current at
slow is offset by a higher Vgs, so vb stays
0.65 to 0.68 V at typical, slow and fast.} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R2 w=0.5e-6 l=140e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l3 lab=vb}
C {lab_pin.sym} 0 280 0 0 {name=l4 lab=nb}

T {Reference diode: L = 1 um for mirror
matching and output resistance; 4 um puts
it in moderate inversion, Vdsat about 0.1 V, for
the sinks' 0.15 V headroom at slow (3.0 uA there).} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 20 470 0 1 {name=l6 lab=nb}
C {lab_pin.sym} 20 530 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l8 lab=VSS}

T {vb decoupling, 150 fF: keeps the tank's
common-mode ripple off the shared gate bias.} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=vb}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=VSS}

T {Coupling, 55 fF each: passes 0.87 of the
swing to the gates; in series with the gate
it puts 6.6 fF on each tank side.} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=LOP}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=LON}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=gn}

T {Gate bias, 31 kOhm each: high-pass corner
about 90 MHz; loads each tank side with
39 kOhm at 2.45 GHz.} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R3 w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 220 0 0 {name=l15 lab=gp}
C {lab_pin.sym} 600 280 0 0 {name=l16 lab=vb}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R4 w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 900 280 0 0 {name=l18 lab=vb}

T {Signal pair: 2.5 uA each on 4 um keeps them
in weak inversion, the best rectifier;
minimum L for the least gate capacitance.} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l19 lab=gp}
C {lab_pin.sym} 1220 470 0 1 {name=l20 lab=pds}
C {lab_pin.sym} 1220 530 0 1 {name=l21 lab=hs}
C {lab_pin.sym} 1220 500 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l23 lab=gn}
C {lab_pin.sym} 1520 470 0 1 {name=l24 lab=pds}
C {lab_pin.sym} 1520 530 0 1 {name=l25 lab=hs}
C {lab_pin.sym} 1520 500 0 1 {name=l26 lab=VSS}

T {Hold, 1.0 pF: 1 mV ripple at 2 f0;
hold time constant C Vt / I about 5 ns.} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C4 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l27 lab=hs}
C {lab_pin.sym} 1200 30 0 0 {name=l28 lab=VSS}

T {Sink 5 uA, copy of M1.} 1540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 250 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 1520 220 0 1 {name=l30 lab=hs}
C {lab_pin.sym} 1520 280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 250 0 1 {name=l32 lab=VSS}

T {Pair-current diode, one 2 um finger
of the x9 follower source.} 1840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 250 0 0 {name=l33 lab=pds}
C {lab_pin.sym} 1820 220 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1820 280 0 1 {name=l35 lab=pds}
C {lab_pin.sym} 1820 250 0 1 {name=l36 lab=VDD}

T {216 fF on the diode: a pole near 80 MHz
strips 2 f0 from the mirror, keeps the boost.} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C5 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l37 lab=pds}
C {lab_pin.sym} 1800 30 0 0 {name=l38 lab=VDD}

T {Source x9 (about 43 uA): 10 pF / gm about 12 ns.} 2140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 250 0 0 {name=M6 l=0.5u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 250 0 0 {name=l39 lab=pds}
C {lab_pin.sym} 2120 220 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 2120 280 0 1 {name=l41 lab=DET}
C {lab_pin.sym} 2120 250 0 1 {name=l42 lab=VDD}

T {Follower, well on its source (no body
effect): 8 um, 0.13 um for gm at 43 uA.} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 500 0 0 {name=l43 lab=hs}
C {lab_pin.sym} 2120 470 0 1 {name=l44 lab=DET}
C {lab_pin.sym} 2120 530 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 2120 500 0 1 {name=l46 lab=DET}

T {Reference side: every device a copy of the signal side, gates at vb with no signal.
The coupling copies go to VSS so that each gate sees the same RC.} 600 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C6 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 600 930 0 0 {name=l48 lab=gr1}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=C7 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 900 930 0 0 {name=l50 lab=gr2}
C {sg13g2_pr/rppd.sym} 600 1150 0 0 {name=R5 w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1120 0 0 {name=l51 lab=gr1}
C {lab_pin.sym} 600 1180 0 0 {name=l52 lab=vb}
C {sg13g2_pr/rppd.sym} 900 1150 0 0 {name=R6 w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1120 0 0 {name=l53 lab=gr2}
C {lab_pin.sym} 900 1180 0 0 {name=l54 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 0 {name=l55 lab=gr1}
C {lab_pin.sym} 1220 1370 0 1 {name=l56 lab=pdr}
C {lab_pin.sym} 1220 1430 0 1 {name=l57 lab=hr}
C {lab_pin.sym} 1220 1400 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1400 0 0 {name=l59 lab=gr2}
C {lab_pin.sym} 1520 1370 0 1 {name=l60 lab=pdr}
C {lab_pin.sym} 1520 1430 0 1 {name=l61 lab=hr}
C {lab_pin.sym} 1520 1400 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C8 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l63 lab=hr}
C {lab_pin.sym} 1200 930 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1150 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1150 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 1520 1120 0 1 {name=l66 lab=hr}
C {lab_pin.sym} 1520 1180 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 1150 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1150 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1150 0 0 {name=l69 lab=pdr}
C {lab_pin.sym} 1820 1120 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1820 1180 0 1 {name=l71 lab=pdr}
C {lab_pin.sym} 1820 1150 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=C9 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l73 lab=pdr}
C {lab_pin.sym} 1800 930 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1150 0 0 {name=M12 l=0.5u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1150 0 0 {name=l75 lab=pdr}
C {lab_pin.sym} 2120 1120 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 2120 1180 0 1 {name=l77 lab=DETREF}
C {lab_pin.sym} 2120 1150 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=M13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1400 0 0 {name=l79 lab=hr}
C {lab_pin.sym} 2120 1370 0 1 {name=l80 lab=DETREF}
C {lab_pin.sym} 2120 1430 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2120 1400 0 1 {name=l82 lab=DETREF}
