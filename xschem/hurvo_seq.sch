v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
hurvo_seq.sch: power-on settle sequencer of the tail mirror
----------------------------------------------------------------------------} -900 -1330 0 0 0.3 0.3 {}
T {Outside the drawn core. Makes two phases, both active high, rail to rail, low once settled:
  PON1 (replica drive, about 130 ns at typical): the tail's replica stage slews the mirror gate;
  PON2 (filter bypass, about 150 ns after PON1): the gate filter's resistor is shorted so that the
  reference diode trims the gate. Nothing starts until the reference current flows, so a late IREF
  restarts nothing and the settle follows IREF. With the reference at its full value, nothing starts
  until VDD is above about 0.9 V; with IREF rising together with a slow VDD ramp, the phases can run
  and end while VDD is still well below that (the datasheet's start-up conditions).
IREF: the macro's reference pin (the tail's diode MR sets its voltage); this cell only mirrors it.
The logic is feed-forward (detectors, NAND, two RC timers, inverters, two NOR gates): no latch,
so its DC state is unique (PON1 = PON2 = 0 with the reference flowing) and ordinary gmin stepping
finds it at every corner. Minimum-length kit MOS, kit rppd and cap_cmim, no ideal elements.} -900 -1260 0 0 0.3 0.3 {}
T {MC1 (10 um / 1 um, 5 uA of IREF) into RD1 (rppd 0.5 x 380 um, about 200 kOhm): d1 near VDD once the
reference flows, 0 without it. MC4 (10 um, 5 uA) - MND2 (diode) - MN2 into RD2 (0.5 x 170 um, about
88 kOhm, from VDD): at the full 5 uA, d2 = VDD - 0.44 V, above the NAND's threshold only when VDD is
above about 0.9 V (or when no current flows, which d1 covers); with less current the drop is smaller. The detector has its own diode MND2: sharing it with a
switched load re-armed the pulse (design notes).} -900 -980 0 0 0.25 0.25 {}
T {okb = NAND(d1, d2) falls when both hold. MPT (2 um) then charges the timers through their rppd:
R1 0.5 x 330 um (about 165 kOhm) into C1 1 pF (cap_cmim 26 x 26 um): PON1 about 130 ns;
R2 0.5 x 480 um (about 240 kOhm) into C2 1.5 pF (31.6 x 31.6 um): PON2 ends about 280 ns after okb falls.
PON1 is long enough for the replica to slew the mirror gate's 260 pF by 0.5 V at 2 mA and to settle
through the switches at slow. MD1, MD2 hold both capacitors at VSS while okb is high.
PON1 = NOR(okb, c1d): high from okb falling until C1 crosses the inverter threshold.
PON2 = NOR(c1b, c2d): high from C1's crossing until C2's.} -900 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 100 0 0 {name=MC1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 100 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -580 70 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -580 130 0 1 {name=l3 lab=d1}
C {lab_pin.sym} -580 100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=RD1 w=0.5e-6 l=380e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 70 0 0 {name=l5 lab=d1}
C {lab_pin.sym} -400 130 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=MC4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l7 lab=IREF}
C {lab_pin.sym} -180 70 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -180 130 0 1 {name=l9 lab=nd}
C {lab_pin.sym} -180 100 0 1 {name=l10 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MND2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=nd}
C {lab_pin.sym} 20 70 0 1 {name=l12 lab=nd}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l15 lab=nd}
C {lab_pin.sym} 220 70 0 1 {name=l16 lab=d2}
C {lab_pin.sym} 220 130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RD2 w=0.5e-6 l=170e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 400 130 0 0 {name=l20 lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 620 70 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=okb}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l25 lab=d2}
C {lab_pin.sym} 820 70 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 820 130 0 1 {name=l27 lab=okb}
C {lab_pin.sym} 820 100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=MNA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 300 0 0 {name=l29 lab=d1}
C {lab_pin.sym} -580 270 0 1 {name=l30 lab=okb}
C {lab_pin.sym} -580 330 0 1 {name=l31 lab=na3}
C {lab_pin.sym} -580 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MNA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 300 0 0 {name=l33 lab=d2}
C {lab_pin.sym} -380 270 0 1 {name=l34 lab=na3}
C {lab_pin.sym} -380 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -380 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MPT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 300 0 0 {name=l37 lab=okb}
C {lab_pin.sym} -180 270 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} -180 330 0 1 {name=l39 lab=tt}
C {lab_pin.sym} -180 300 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=0.5e-6 l=330e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l41 lab=tt}
C {lab_pin.sym} 0 330 0 0 {name=l42 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l43 lab=c1}
C {lab_pin.sym} 200 330 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l45 lab=okb}
C {lab_pin.sym} 420 270 0 1 {name=l46 lab=c1}
C {lab_pin.sym} 420 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R2 w=0.5e-6 l=480e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l49 lab=tt}
C {lab_pin.sym} 600 330 0 0 {name=l50 lab=c2}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l51 lab=c2}
C {lab_pin.sym} 800 330 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 500 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 500 0 0 {name=l53 lab=okb}
C {lab_pin.sym} -580 470 0 1 {name=l54 lab=c2}
C {lab_pin.sym} -580 530 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -580 500 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 500 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 500 0 0 {name=l57 lab=c1}
C {lab_pin.sym} -380 470 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} -380 530 0 1 {name=l59 lab=c1b}
C {lab_pin.sym} -380 500 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 500 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 500 0 0 {name=l61 lab=c1}
C {lab_pin.sym} -180 470 0 1 {name=l62 lab=c1b}
C {lab_pin.sym} -180 530 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -180 500 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=c1b}
C {lab_pin.sym} 20 470 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l67 lab=c1d}
C {lab_pin.sym} 20 500 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l69 lab=c1b}
C {lab_pin.sym} 220 470 0 1 {name=l70 lab=c1d}
C {lab_pin.sym} 220 530 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l73 lab=c2}
C {lab_pin.sym} 420 470 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 420 530 0 1 {name=l75 lab=c2b}
C {lab_pin.sym} 420 500 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l77 lab=c2}
C {lab_pin.sym} 620 470 0 1 {name=l78 lab=c2b}
C {lab_pin.sym} 620 530 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l81 lab=c2b}
C {lab_pin.sym} 820 470 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 820 530 0 1 {name=l83 lab=c2d}
C {lab_pin.sym} 820 500 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 700 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 700 0 0 {name=l85 lab=c2b}
C {lab_pin.sym} -580 670 0 1 {name=l86 lab=c2d}
C {lab_pin.sym} -580 730 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} -580 700 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 700 0 0 {name=MO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 700 0 0 {name=l89 lab=okb}
C {lab_pin.sym} -380 670 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} -380 730 0 1 {name=l91 lab=o1}
C {lab_pin.sym} -380 700 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 700 0 0 {name=MO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 700 0 0 {name=l93 lab=c1d}
C {lab_pin.sym} -180 670 0 1 {name=l94 lab=o1}
C {lab_pin.sym} -180 730 0 1 {name=l95 lab=PON1}
C {lab_pin.sym} -180 700 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l97 lab=okb}
C {lab_pin.sym} 20 670 0 1 {name=l98 lab=PON1}
C {lab_pin.sym} 20 730 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l101 lab=c1d}
C {lab_pin.sym} 220 670 0 1 {name=l102 lab=PON1}
C {lab_pin.sym} 220 730 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l105 lab=c1b}
C {lab_pin.sym} 420 670 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 420 730 0 1 {name=l107 lab=q1}
C {lab_pin.sym} 420 700 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=MQ2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l109 lab=c2d}
C {lab_pin.sym} 620 670 0 1 {name=l110 lab=q1}
C {lab_pin.sym} 620 730 0 1 {name=l111 lab=PON2}
C {lab_pin.sym} 620 700 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MQ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l113 lab=c1b}
C {lab_pin.sym} 820 670 0 1 {name=l114 lab=PON2}
C {lab_pin.sym} 820 730 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 820 700 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 900 0 0 {name=MQ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 900 0 0 {name=l117 lab=c2d}
C {lab_pin.sym} -580 870 0 1 {name=l118 lab=PON2}
C {lab_pin.sym} -580 930 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} -580 900 0 1 {name=l120 lab=VSS}
C {ipin.sym} -1100 -100 0 0 {name=p1 lab=IREF}
C {opin.sym} -1100 -60 0 0 {name=p2 lab=PON1}
C {opin.sym} -1100 -20 0 0 {name=p3 lab=PON2}
C {iopin.sym} -1100 20 0 0 {name=p4 lab=VDD}
C {iopin.sym} -1100 60 0 0 {name=p5 lab=VSS}
