v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hurvo_tail: tail current source of the Hurvo VCO with its start-up circuit.
IREF: the bench sinks 50 uA; MR is its diode, and every bias copy (detectors, VREFH/VREFL,
turbo tails) mirrors MR. MC4 - MND2 - MNB repeat that current into a second diode MRB (node RB), which also
takes the turbo current (IOUT of hurvo_turbo, 0 to 5 uA): RB is the tail mirror's reference.
MT mirrors RB x40 (2.0 mA, 2.2 mA with the turbo) through the gate filter RF - C(PG), corner about 80 kHz.
Splitting the diodes keeps the turbo out of its own bias (no positive loop; clean operating point).
Fast settle: when the reference current is up (d1) and VDD is above about 0.9 V (d2), okb falls and
P1 (about 60 ns) drives PG from the replica MRP - MNS (10 x RB's current through 10 x its width);
then P2 (to about 200 ns) closes MBN - MBP across RF and RB pulls PG to its own voltage (time constant about
50 ns: C(PG) over RB's gm), trimming the replica's error. After P2 the filter holds PG.
If IREF arrives after VDD, nothing starts until it does, so the tail settles within about 70 ns of IREF too.
Probe nets: PG (mirror gate), RB (reference), P1, P2, okb.} -900 -1260 0 0 0.3 0.3 {}
T {MR, MRB: 100 um / 1 um, 10 fingers of 10 um: the mirror unit, about 50 uA at Vsg 0.45 V (tt):
weak to moderate inversion, L >= 1 um for flicker noise and output resistance (R5).} -900 -880 0 0 0.25 0.25 {}
T {MT: 40 units (4000 um / 1 um, 400 fingers): 2.0 mA; its gate, about 30 pF, is the filter's capacitor.} -900 -840 0 0 0.25 0.25 {}
T {RF: 60 kOhm (rppd 0.5 x 115 um): with about 33 pF on PG, corner about 80 kHz (<= 100 kHz).} -900 -800 0 0 0.25 0.25 {}
T {CT: 2 pF (36.5 x 36.5 um) at TAIL: shunts the tail's 2 f0 noise.} -900 -760 0 0 0.25 0.25 {}
T {MNB: 16.6 um / 1 um (8 fingers) on nd, 10 x MND2 less the drain-voltage gain: about 50 uA into RB.} -900 -720 0 0 0.25 0.25 {}
T {MC1 (10 um, 5 uA) into RD1 (200 kOhm): d1 near VDD once the reference flows, 0 without it.
MC4 (10 um, 5 uA) - MND2 - MN2 into RD2 (88 kOhm from VDD): d2 = VDD - 0.44 V, above the NAND's
threshold only when VDD is above about 0.9 V (or when no current flows, which d1 covers).} -900 -660 0 0 0.25 0.25 {}
T {MC3 (20 um, 10 uA) into RV2 + RV1 (17 k + 27 k): VREFH about 0.44 V, VREFL about 0.27 V for the turbo pairs,
each held by a 0.2 pF cap_cmim (11.5 x 11.5 um: settles in about 10 ns; the gate filter takes
their noise, since the turbo current enters RB).} -900 -560 0 0 0.25 0.25 {}
T {Replica: MRP 1000 um / 1 um (10 units) as a diode on PG through the pass switch MPS while P1;
MNS 88 um / 1 um (44 fingers of 2 um) mirrors MND x44 of MC2's copy of RB (0.2 units, turbo included):
10 units' share once the drain-voltage gain of MC2 and MNS (about +13 %) is counted, so PG lands on RB's voltage.
MC2 copies RB, not IREF: RB is isolated by RF during P1, and its current holds the turbo's share.
Gate charge of PG: about 33 pF x 0.55 V = 18 pC,
about 35 ns at 0.5 mA (slow corner), inside the 60 ns of P1 (PG may start at VDD when IREF arrives late).
MNF (footer, P1D) turns off after MPS (P1B),
so the replica never pushes PG up. MNDF gives MND the same footer drop (1/50 of MNF's width).} -900 -500 0 0 0.25 0.25 {}
T {MBN, MBP: 30 um / 0.13 um each, the P2 switch across RF: about 300 Ohm, small beside RB's 1/gm,
so RB settles PG with a time constant of about 50 ns (33 pF over about 0.7 mS); their opposite gate edges cancel most of their charge at the end of P2.
CK: 0.13 pF (9.3 x 9.3 um) from P1 to PG: when P1 ends, the replica's drain y jumps to VDD and kicks PG up
through MRP's gate-drain overlap (about 0.37 pF x 0.4 V); the falling P1 takes the same charge back.} -900 -380 0 0 0.25 0.25 {}
T {Timers: R1 77 kOhm (rppd 0.5 x 150 um) into C1 1 pF (26 x 26 um): P1 about 60 ns;
R2 180 kOhm (0.5 x 346 um) into C2 1.5 pF (31.6 x 31.6 um): P2 ends about 200 ns after okb falls.
Both capacitors are held at VSS while okb is high. Logic: minimum-length kit MOS, no ideal elements.} -900 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=MR l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -100 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -580 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -580 -70 0 1 {name=l3 lab=IREF}
C {lab_pin.sym} -580 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=MT l=1u w=4000u ng=400 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -100 0 0 {name=l5 lab=PG}
C {lab_pin.sym} -380 -130 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -380 -70 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -380 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MRB l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l9 lab=RB}
C {lab_pin.sym} -180 -130 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -180 -70 0 1 {name=l11 lab=RB}
C {lab_pin.sym} -180 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNB l=1u w=16.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l13 lab=nd}
C {lab_pin.sym} 20 -130 0 1 {name=l14 lab=RB}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RF w=0.5e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l17 lab=RB}
C {lab_pin.sym} 200 -70 0 0 {name=l18 lab=PG}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=CT model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 400 -70 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 100 0 0 {name=MC1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 100 0 0 {name=l21 lab=IREF}
C {lab_pin.sym} -580 70 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -580 130 0 1 {name=l23 lab=d1}
C {lab_pin.sym} -580 100 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/rppd.sym} -500 100 0 0 {name=RD1 w=0.5e-6 l=380e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 70 0 0 {name=l25 lab=d1}
C {lab_pin.sym} -500 130 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=MC2 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 100 0 0 {name=l27 lab=RB}
C {lab_pin.sym} -380 70 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} -380 130 0 1 {name=l29 lab=nb}
C {lab_pin.sym} -380 100 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MND l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l31 lab=nb}
C {lab_pin.sym} -180 70 0 1 {name=l32 lab=nb}
C {lab_pin.sym} -180 130 0 1 {name=l33 lab=xd}
C {lab_pin.sym} -180 100 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNDF l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 70 0 1 {name=l36 lab=xd}
C {lab_pin.sym} 20 130 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MC4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l39 lab=IREF}
C {lab_pin.sym} 220 70 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 220 130 0 1 {name=l41 lab=nd}
C {lab_pin.sym} 220 100 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MND2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l43 lab=nd}
C {lab_pin.sym} 420 70 0 1 {name=l44 lab=nd}
C {lab_pin.sym} 420 130 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l47 lab=nd}
C {lab_pin.sym} 620 70 0 1 {name=l48 lab=d2}
C {lab_pin.sym} 620 130 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=RD2 w=0.5e-6 l=170e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 700 130 0 0 {name=l52 lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 300 0 0 {name=MC3 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 300 0 0 {name=l53 lab=IREF}
C {lab_pin.sym} -580 270 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} -580 330 0 1 {name=l55 lab=VREFH}
C {lab_pin.sym} -580 300 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/rppd.sym} -500 300 0 0 {name=RV2 w=0.5e-6 l=32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 270 0 0 {name=l57 lab=VREFH}
C {lab_pin.sym} -500 330 0 0 {name=l58 lab=VREFL}
C {sg13g2_pr/rppd.sym} -400 300 0 0 {name=RV1 w=0.5e-6 l=53e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 270 0 0 {name=l59 lab=VREFL}
C {lab_pin.sym} -400 330 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -300 300 0 0 {name=CV2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 270 0 0 {name=l61 lab=VREFH}
C {lab_pin.sym} -300 330 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 300 0 0 {name=CV1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 270 0 0 {name=l63 lab=VREFL}
C {lab_pin.sym} -200 330 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MRP l=1u w=1000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l65 lab=PG}
C {lab_pin.sym} 20 270 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l67 lab=y}
C {lab_pin.sym} 20 300 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPS l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l69 lab=P1B}
C {lab_pin.sym} 220 270 0 1 {name=l70 lab=y}
C {lab_pin.sym} 220 330 0 1 {name=l71 lab=PG}
C {lab_pin.sym} 220 300 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNS l=1u w=88u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l73 lab=nb}
C {lab_pin.sym} 420 270 0 1 {name=l74 lab=PG}
C {lab_pin.sym} 420 330 0 1 {name=l75 lab=x}
C {lab_pin.sym} 420 300 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNF l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l77 lab=P1D}
C {lab_pin.sym} 620 270 0 1 {name=l78 lab=x}
C {lab_pin.sym} 620 330 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 500 0 0 {name=MBN l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 500 0 0 {name=l81 lab=P2}
C {lab_pin.sym} -580 470 0 1 {name=l82 lab=RB}
C {lab_pin.sym} -580 530 0 1 {name=l83 lab=PG}
C {lab_pin.sym} -580 500 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 500 0 0 {name=MBP l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 500 0 0 {name=l85 lab=P2B}
C {lab_pin.sym} -380 470 0 1 {name=l86 lab=PG}
C {lab_pin.sym} -380 530 0 1 {name=l87 lab=RB}
C {lab_pin.sym} -380 500 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 500 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 500 0 0 {name=l89 lab=d1}
C {lab_pin.sym} -180 470 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} -180 530 0 1 {name=l91 lab=okb}
C {lab_pin.sym} -180 500 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l93 lab=d2}
C {lab_pin.sym} 20 470 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l95 lab=okb}
C {lab_pin.sym} 20 500 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l97 lab=d1}
C {lab_pin.sym} 220 470 0 1 {name=l98 lab=okb}
C {lab_pin.sym} 220 530 0 1 {name=l99 lab=na3}
C {lab_pin.sym} 220 500 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l101 lab=d2}
C {lab_pin.sym} 420 470 0 1 {name=l102 lab=na3}
C {lab_pin.sym} 420 530 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 700 0 0 {name=MPT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 700 0 0 {name=l105 lab=okb}
C {lab_pin.sym} -580 670 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} -580 730 0 1 {name=l107 lab=tt}
C {lab_pin.sym} -580 700 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/rppd.sym} -500 700 0 0 {name=R1 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 670 0 0 {name=l109 lab=tt}
C {lab_pin.sym} -500 730 0 0 {name=l110 lab=c1}
C {sg13g2_pr/cap_cmim.sym} -400 700 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 670 0 0 {name=l111 lab=c1}
C {lab_pin.sym} -400 730 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 700 0 0 {name=l113 lab=okb}
C {lab_pin.sym} -280 670 0 1 {name=l114 lab=c1}
C {lab_pin.sym} -280 730 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} -280 700 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 700 0 0 {name=R2 w=0.5e-6 l=346e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 670 0 0 {name=l117 lab=tt}
C {lab_pin.sym} -200 730 0 0 {name=l118 lab=c2}
C {sg13g2_pr/cap_cmim.sym} -100 700 0 0 {name=C2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 670 0 0 {name=l119 lab=c2}
C {lab_pin.sym} -100 730 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l121 lab=okb}
C {lab_pin.sym} 20 670 0 1 {name=l122 lab=c2}
C {lab_pin.sym} 20 730 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 900 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 900 0 0 {name=l125 lab=c1}
C {lab_pin.sym} -580 870 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} -580 930 0 1 {name=l127 lab=c1b}
C {lab_pin.sym} -580 900 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1050 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 1050 0 0 {name=l129 lab=c1}
C {lab_pin.sym} -580 1020 0 1 {name=l130 lab=c1b}
C {lab_pin.sym} -580 1080 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} -580 1050 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 900 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 900 0 0 {name=l133 lab=c1b}
C {lab_pin.sym} -380 870 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} -380 930 0 1 {name=l135 lab=c1d}
C {lab_pin.sym} -380 900 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1050 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 1050 0 0 {name=l137 lab=c1b}
C {lab_pin.sym} -380 1020 0 1 {name=l138 lab=c1d}
C {lab_pin.sym} -380 1080 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} -380 1050 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 900 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 900 0 0 {name=l141 lab=c2}
C {lab_pin.sym} -180 870 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} -180 930 0 1 {name=l143 lab=c2b}
C {lab_pin.sym} -180 900 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1050 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 1050 0 0 {name=l145 lab=c2}
C {lab_pin.sym} -180 1020 0 1 {name=l146 lab=c2b}
C {lab_pin.sym} -180 1080 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} -180 1050 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l149 lab=c2b}
C {lab_pin.sym} 20 870 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l151 lab=c2d}
C {lab_pin.sym} 20 900 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1050 0 0 {name=l153 lab=c2b}
C {lab_pin.sym} 20 1020 0 1 {name=l154 lab=c2d}
C {lab_pin.sym} 20 1080 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 20 1050 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l157 lab=okb}
C {lab_pin.sym} 220 870 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l159 lab=o1}
C {lab_pin.sym} 220 900 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1050 0 0 {name=MO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1050 0 0 {name=l161 lab=c1d}
C {lab_pin.sym} 220 1020 0 1 {name=l162 lab=o1}
C {lab_pin.sym} 220 1080 0 1 {name=l163 lab=P1}
C {lab_pin.sym} 220 1050 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l165 lab=okb}
C {lab_pin.sym} 420 870 0 1 {name=l166 lab=P1}
C {lab_pin.sym} 420 930 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1050 0 0 {name=MO4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1050 0 0 {name=l169 lab=c1d}
C {lab_pin.sym} 420 1020 0 1 {name=l170 lab=P1}
C {lab_pin.sym} 420 1080 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 420 1050 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MI5P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l173 lab=P1}
C {lab_pin.sym} 620 870 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 620 930 0 1 {name=l175 lab=P1B}
C {lab_pin.sym} 620 900 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1050 0 0 {name=MI5N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1050 0 0 {name=l177 lab=P1}
C {lab_pin.sym} 620 1020 0 1 {name=l178 lab=P1B}
C {lab_pin.sym} 620 1080 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 620 1050 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MI7P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l181 lab=P1B}
C {lab_pin.sym} 820 870 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 820 930 0 1 {name=l183 lab=P1D}
C {lab_pin.sym} 820 900 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1050 0 0 {name=MI7N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1050 0 0 {name=l185 lab=P1B}
C {lab_pin.sym} 820 1020 0 1 {name=l186 lab=P1D}
C {lab_pin.sym} 820 1080 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 820 1050 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1250 0 0 {name=MQ1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1250 0 0 {name=l189 lab=c1b}
C {lab_pin.sym} 220 1220 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 220 1280 0 1 {name=l191 lab=q1}
C {lab_pin.sym} 220 1250 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MQ2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1400 0 0 {name=l193 lab=c2d}
C {lab_pin.sym} 220 1370 0 1 {name=l194 lab=q1}
C {lab_pin.sym} 220 1430 0 1 {name=l195 lab=P2}
C {lab_pin.sym} 220 1400 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MQ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1250 0 0 {name=l197 lab=c1b}
C {lab_pin.sym} 420 1220 0 1 {name=l198 lab=P2}
C {lab_pin.sym} 420 1280 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 420 1250 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MQ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1400 0 0 {name=l201 lab=c2d}
C {lab_pin.sym} 420 1370 0 1 {name=l202 lab=P2}
C {lab_pin.sym} 420 1430 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=MI6P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1250 0 0 {name=l205 lab=P2}
C {lab_pin.sym} 620 1220 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 620 1280 0 1 {name=l207 lab=P2B}
C {lab_pin.sym} 620 1250 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MI6N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1400 0 0 {name=l209 lab=P2}
C {lab_pin.sym} 620 1370 0 1 {name=l210 lab=P2B}
C {lab_pin.sym} 620 1430 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 620 1400 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CK model=cap_cmim w=9.3e-6 l=9.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l213 lab=P1}
C {lab_pin.sym} 800 330 0 0 {name=l214 lab=PG}
C {ipin.sym} -1100 -100 0 0 {name=p1 lab=IREF}
C {iopin.sym} -1100 -60 0 0 {name=p2 lab=RB}
C {iopin.sym} -1100 -20 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -1100 20 0 0 {name=p4 lab=PG}
C {opin.sym} -1100 60 0 0 {name=p5 lab=VREFH}
C {opin.sym} -1100 100 0 0 {name=p6 lab=VREFL}
C {iopin.sym} -1100 140 0 0 {name=p7 lab=VDD}
C {iopin.sym} -1100 180 0 0 {name=p8 lab=VSS}
