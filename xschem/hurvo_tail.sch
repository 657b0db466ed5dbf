v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
hurvo_tail.sch: tail mirror, reference chain, gate filter and settle drive
----------------------------------------------------------------------------} -900 -330 0 0 0.3 0.3 {}
T {IREF: the bench sinks 50 uA; MR is its diode, and every bias copy (detectors, VREFH/VREFL, turbo tails)
mirrors MR. MC4 - MND2 - MNB repeat that current into a second diode MRB (node RB), which also takes the
turbo current (IOUT of hurvo_turbo, 0 to 5 uA): RB is the tail mirror's reference. MT mirrors RB x40
(2.0 mA, 2.2 mA with the turbo) through the gate filter RF - C(PG). Settle (phases from hurvo_seq): PON1
slews PG from VDD with the replica diode MRP through a T switch; PON2 shorts RF so that RB trims PG.
Probe nets: PG (mirror gate), RB (reference), y (replica), m (T switch middle).
Why each size, and the budget it serves: design notes (hurvo_tail: sizes and the budgets they serve).} -900 -250 0 0 0.3 0.3 {}
T {MR 100/1 um, 10 fingers: IREF's diode;
every bias copy is a ratio to it} -660 0 0 0 0.15 0.15 {}
T {MT 4000/1 um, 40 units: 2.0 mA, weak inv.
(headroom at slow); 43 pF of C(PG)} -460 0 0 0 0.15 0.15 {}
T {MRB = MR at RB: IREF plus the turbo;
one diode with MR: .op fails (loop)} -260 0 0 0 0.15 0.15 {}
T {MNB 16.6/1 um, 8 fingers: 10 x MND2,
50 uA into RB: sets the tail current} -60 0 0 0 0.15 0.15 {}
T {MC4 10/1 um: 5 uA of IREF into MND2;
its noise reaches MT only filtered} 140 0 0 0 0.15 0.15 {}
T {MND2 2/1 um: the diode that MNB
copies x10 (their ratio sets RB)} 340 0 0 0 0.15 0.15 {}
T {RF rppd 0.5 x 230 um (120 kOhm) into C(PG) = MCF1..MCF5 + MT, 210 pF: corner 6.6 to 7.8 kHz.
A larger RF: MT's gate current (15 nA at ff) lifts PG by I x RF (1.8 mV at fast, 4 % of the tail; MPDP takes most back).} 540 0 0 0 0.15 0.15 {}
T {MCF1..MCF5: 5 x 1000/10 um PMOS, S, D and well on PG, gate on VDD: 33 pF each, no gate current (no inversion layer).
Gate on PG (in inversion): 10 fF/um2 but 1 to 3 pA/um2 of leakage, which RF turns into an offset on PG.} -660 200 0 0 0.15 0.15 {}
T {CT 2 pF (36.5 x 36.5 um) at TAIL:
shunts the tail's 2 f0 noise} 140 200 0 0 0.15 0.15 {}
T {MC3 20/1 um, 10 uA into RV2 + RV1:
VREFH 0.44 V, VREFL 0.27 V (tt)} 340 200 0 0 0.15 0.15 {}
T {RV2 0.5 x 32 um (17 k), RV1 0.5 x 53 um (27 k): the turbo's
thresholds; other values move where the turbo ramps in VTUNE} 540 200 0 0 0.15 0.15 {}
T {CV2, CV1 0.2 pF (11.5 x 11.5 um) on VREFH, VREFL:
settle in 10 ns; 1 pF (45 ns) left RB drifting} -660 400 0 0 0.15 0.15 {}
T {MC2 50/1 um, half a unit: RB's copy
(turbo included) into MND} -260 400 0 0 0.15 0.15 {}
T {MND 8.3/1 um, 4 fingers: MNS
copies it x64 into the replica} -60 400 0 0 0.15 0.15 {}
T {MNDF 0.5/0.13 um: MND's footer,
the same drop as MNF (1/80)} 140 400 0 0 0.15 0.15 {}
T {MRP 4000/1 um, 40 units: replica diode
at y; 2 mA slews PG 0.5 V in 70 ns} 340 400 0 0 0.15 0.15 {}
T {MNS 530/1 um, 256 fingers: MND x64;
sets y on RB within 0 to 1.6 mV} 540 400 0 0 0.15 0.15 {}
T {MNF (P1D) and MNF2 (PON2) 40/0.13 um: the replica's footers, on until PON2 ends,
so y does not rise while a switch to PG is turning off (that lifted RB and PG 3 mV)} 740 400 0 0 0.15 0.15 {}
T {MNF2 40/0.13 um: the replica's
footer in PON2 (see MNF)} -660 600 0 0 0.15 0.15 {}
T {T switch y - m: MPSN 240 um, MPSP 960 um (well on y), L 0.13 um:
2 mA with little drop at ss, -40 C; weaker ones left PG 43 mV high} -460 600 0 0 0.15 0.15 {}
T {T switch m - PG: MPTN 240 um, MPTP 960 um (well on m),
L 0.13 um: as MPSN, MPSP} -60 600 0 0 0.15 0.15 {}
T {MPDP 480 um, MPDN 120 um: half-size dummies on PG,
opposite edges: without them PG rose 2 to 4 mV} 340 600 0 0 0.15 0.15 {}
T {MPK 1/0.13 um: ties m to RB while the T switch is off, so the switch beside PG sees only RF's drop
and leaks nothing into PG (one pass switch leaked 190 nA at ff, 105 C: PG 23 mV above RB)} 740 600 0 0 0.15 0.15 {}
T {Bypass in PON2: MBN, MBP 60/0.13 um across RF
(MBP's well on RB): RB trims PG (tau 280 ns, tt)} -660 800 0 0 0.15 0.15 {}
T {MI5P 4/0.25 um, MI5N 2/0.25 um: P1B = not PON1;
slow edges, so the switches leave less charge on PG} -260 800 0 0 0.15 0.15 {}
T {MI9P 4/0.25 um, MI9N 2/0.25 um: P1S = not P1B;
slow edges, as MI5P and MI5N} 140 800 0 0 0.15 0.15 {}
T {MI7P 1/0.13 um, MI7N 0.5/0.13 um: P1SB = not P1S} 540 800 0 0 0.15 0.15 {}
T {MI10P 2/0.13 um, MI10N 1/0.13 um: P1D = not
P1SB, so MNF turns off after the pass switch} -660 1000 0 0 0.15 0.15 {}
T {MI6P 2/0.13 um, MI6N 1/0.13 um: P2B = not PON2 (MBP's gate)} -260 1000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 100 0 0 {name=MR l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 100 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -580 70 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -580 130 0 1 {name=l3 lab=IREF}
C {lab_pin.sym} -580 100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=MT l=1u w=4000u ng=400 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 100 0 0 {name=l5 lab=PG}
C {lab_pin.sym} -380 70 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -380 130 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -380 100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=MRB l=1u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 100 0 0 {name=l9 lab=RB}
C {lab_pin.sym} -180 70 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -180 130 0 1 {name=l11 lab=RB}
C {lab_pin.sym} -180 100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNB l=1u w=16.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=nd}
C {lab_pin.sym} 20 70 0 1 {name=l14 lab=RB}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MC4 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} 220 70 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 220 130 0 1 {name=l19 lab=nd}
C {lab_pin.sym} 220 100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MND2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=nd}
C {lab_pin.sym} 420 70 0 1 {name=l22 lab=nd}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RF w=0.5e-6 l=230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=l25 lab=RB}
C {lab_pin.sym} 600 130 0 0 {name=l26 lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MCF1 l=10u w=1000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 820 70 0 1 {name=l28 lab=PG}
C {lab_pin.sym} 820 130 0 1 {name=l29 lab=PG}
C {lab_pin.sym} 820 100 0 1 {name=l30 lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 300 0 0 {name=MCF2 l=10u w=1000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 300 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -580 270 0 1 {name=l32 lab=PG}
C {lab_pin.sym} -580 330 0 1 {name=l33 lab=PG}
C {lab_pin.sym} -580 300 0 1 {name=l34 lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MCF3 l=10u w=1000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 300 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -380 270 0 1 {name=l36 lab=PG}
C {lab_pin.sym} -380 330 0 1 {name=l37 lab=PG}
C {lab_pin.sym} -380 300 0 1 {name=l38 lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MCF4 l=10u w=1000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 300 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} -180 270 0 1 {name=l40 lab=PG}
C {lab_pin.sym} -180 330 0 1 {name=l41 lab=PG}
C {lab_pin.sym} -180 300 0 1 {name=l42 lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MCF5 l=10u w=1000u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 20 270 0 1 {name=l44 lab=PG}
C {lab_pin.sym} 20 330 0 1 {name=l45 lab=PG}
C {lab_pin.sym} 20 300 0 1 {name=l46 lab=PG}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CT model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l47 lab=TAIL}
C {lab_pin.sym} 200 330 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MC3 l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l49 lab=IREF}
C {lab_pin.sym} 420 270 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 420 330 0 1 {name=l51 lab=VREFH}
C {lab_pin.sym} 420 300 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RV2 w=0.5e-6 l=32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l53 lab=VREFH}
C {lab_pin.sym} 600 330 0 0 {name=l54 lab=VREFL}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RV1 w=0.5e-6 l=53e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l55 lab=VREFL}
C {lab_pin.sym} 800 330 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -600 500 0 0 {name=CV2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 470 0 0 {name=l57 lab=VREFH}
C {lab_pin.sym} -600 530 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 500 0 0 {name=CV1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 470 0 0 {name=l59 lab=VREFL}
C {lab_pin.sym} -400 530 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 500 0 0 {name=MC2 l=1u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 500 0 0 {name=l61 lab=RB}
C {lab_pin.sym} -180 470 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} -180 530 0 1 {name=l63 lab=nb}
C {lab_pin.sym} -180 500 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MND l=1u w=8.3u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 20 470 0 1 {name=l66 lab=nb}
C {lab_pin.sym} 20 530 0 1 {name=l67 lab=xd}
C {lab_pin.sym} 20 500 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNDF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 220 470 0 1 {name=l70 lab=xd}
C {lab_pin.sym} 220 530 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MRP l=1u w=4000u ng=400 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l73 lab=y}
C {lab_pin.sym} 420 470 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 420 530 0 1 {name=l75 lab=y}
C {lab_pin.sym} 420 500 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MNS l=1u w=530u ng=256 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 620 470 0 1 {name=l78 lab=y}
C {lab_pin.sym} 620 530 0 1 {name=l79 lab=x}
C {lab_pin.sym} 620 500 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNF l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l81 lab=P1D}
C {lab_pin.sym} 820 470 0 1 {name=l82 lab=x}
C {lab_pin.sym} 820 530 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 700 0 0 {name=MNF2 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 700 0 0 {name=l85 lab=PON2}
C {lab_pin.sym} -580 670 0 1 {name=l86 lab=x}
C {lab_pin.sym} -580 730 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} -580 700 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 700 0 0 {name=MPSN l=0.13u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 700 0 0 {name=l89 lab=P1S}
C {lab_pin.sym} -380 670 0 1 {name=l90 lab=y}
C {lab_pin.sym} -380 730 0 1 {name=l91 lab=m}
C {lab_pin.sym} -380 700 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 700 0 0 {name=MPSP l=0.13u w=960u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 700 0 0 {name=l93 lab=P1B}
C {lab_pin.sym} -180 670 0 1 {name=l94 lab=y}
C {lab_pin.sym} -180 730 0 1 {name=l95 lab=m}
C {lab_pin.sym} -180 700 0 1 {name=l96 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MPTN l=0.13u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l97 lab=P1S}
C {lab_pin.sym} 20 670 0 1 {name=l98 lab=m}
C {lab_pin.sym} 20 730 0 1 {name=l99 lab=PG}
C {lab_pin.sym} 20 700 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MPTP l=0.13u w=960u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l101 lab=P1B}
C {lab_pin.sym} 220 670 0 1 {name=l102 lab=m}
C {lab_pin.sym} 220 730 0 1 {name=l103 lab=PG}
C {lab_pin.sym} 220 700 0 1 {name=l104 lab=m}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MPDP l=0.13u w=480u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l105 lab=P1S}
C {lab_pin.sym} 420 670 0 1 {name=l106 lab=PG}
C {lab_pin.sym} 420 730 0 1 {name=l107 lab=PG}
C {lab_pin.sym} 420 700 0 1 {name=l108 lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MPDN l=0.13u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l109 lab=P1B}
C {lab_pin.sym} 620 670 0 1 {name=l110 lab=PG}
C {lab_pin.sym} 620 730 0 1 {name=l111 lab=PG}
C {lab_pin.sym} 620 700 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MPK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l113 lab=P1S}
C {lab_pin.sym} 820 670 0 1 {name=l114 lab=RB}
C {lab_pin.sym} 820 730 0 1 {name=l115 lab=m}
C {lab_pin.sym} 820 700 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 900 0 0 {name=MBN l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 900 0 0 {name=l117 lab=PON2}
C {lab_pin.sym} -580 870 0 1 {name=l118 lab=RB}
C {lab_pin.sym} -580 930 0 1 {name=l119 lab=PG}
C {lab_pin.sym} -580 900 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 900 0 0 {name=MBP l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 900 0 0 {name=l121 lab=P2B}
C {lab_pin.sym} -380 870 0 1 {name=l122 lab=PG}
C {lab_pin.sym} -380 930 0 1 {name=l123 lab=RB}
C {lab_pin.sym} -380 900 0 1 {name=l124 lab=RB}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 900 0 0 {name=MI5P l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 900 0 0 {name=l125 lab=PON1}
C {lab_pin.sym} -180 870 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} -180 930 0 1 {name=l127 lab=P1B}
C {lab_pin.sym} -180 900 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MI5N l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l129 lab=PON1}
C {lab_pin.sym} 20 870 0 1 {name=l130 lab=P1B}
C {lab_pin.sym} 20 930 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MI9P l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l133 lab=P1B}
C {lab_pin.sym} 220 870 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l135 lab=P1S}
C {lab_pin.sym} 220 900 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MI9N l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l137 lab=P1B}
C {lab_pin.sym} 420 870 0 1 {name=l138 lab=P1S}
C {lab_pin.sym} 420 930 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MI7P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l141 lab=P1S}
C {lab_pin.sym} 620 870 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 620 930 0 1 {name=l143 lab=P1SB}
C {lab_pin.sym} 620 900 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MI7N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l145 lab=P1S}
C {lab_pin.sym} 820 870 0 1 {name=l146 lab=P1SB}
C {lab_pin.sym} 820 930 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1100 0 0 {name=MI10P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -620 1100 0 0 {name=l149 lab=P1SB}
C {lab_pin.sym} -580 1070 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} -580 1130 0 1 {name=l151 lab=P1D}
C {lab_pin.sym} -580 1100 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1100 0 0 {name=MI10N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 1100 0 0 {name=l153 lab=P1SB}
C {lab_pin.sym} -380 1070 0 1 {name=l154 lab=P1D}
C {lab_pin.sym} -380 1130 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} -380 1100 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1100 0 0 {name=MI6P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 1100 0 0 {name=l157 lab=PON2}
C {lab_pin.sym} -180 1070 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} -180 1130 0 1 {name=l159 lab=P2B}
C {lab_pin.sym} -180 1100 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MI6N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l161 lab=PON2}
C {lab_pin.sym} 20 1070 0 1 {name=l162 lab=P2B}
C {lab_pin.sym} 20 1130 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l164 lab=VSS}
C {ipin.sym} -1100 -100 0 0 {name=p1 lab=IREF}
C {iopin.sym} -1100 -60 0 0 {name=p2 lab=RB}
C {iopin.sym} -1100 -20 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -1100 20 0 0 {name=p4 lab=PG}
C {opin.sym} -1100 60 0 0 {name=p5 lab=VREFH}
C {opin.sym} -1100 100 0 0 {name=p6 lab=VREFL}
C {ipin.sym} -1100 140 0 0 {name=p7 lab=PON1}
C {ipin.sym} -1100 180 0 0 {name=p8 lab=PON2}
C {iopin.sym} -1100 220 0 0 {name=p9 lab=VDD}
C {iopin.sym} -1100 260 0 0 {name=p10 lab=VSS}
