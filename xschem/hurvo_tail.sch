v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hurvo_tail: tail current source of the Hurvo VCO: PMOS mirror, its reference chain, the gate filter,
the settle switches and replica drive, the turbo thresholds and the tail capacitor.
IREF: the bench sinks 50 uA; MR is its diode, and every bias copy (detectors, VREFH/VREFL, turbo tails)
mirrors MR. MC4 - MND2 - MNB repeat that current into a second diode MRB (node RB), which also takes
the turbo current (IOUT of hurvo_turbo, 0 to 5 uA): RB is the tail mirror's reference. MT mirrors RB x40
(2.0 mA, 2.2 mA with the turbo) through the gate filter RF - C(PG): corner 6.6 to 7.8 kHz (ac, schematic,
slow to fast), so at 1 MHz the filter passes 0.8 % of RB's noise and RF's own noise current is small.
Splitting the diodes keeps the turbo out of its own bias (no positive loop; clean operating point).
Settle (phases from hurvo_seq, outside the core): PON1 slews PG from VDD with a 40-unit replica diode
MRP fed 40 x RB's current, through a T switch; PON2 shorts RF so that RB trims PG. After PON2 the
filter holds PG. Probe nets: PG (mirror gate), RB (reference), y (replica), m (T switch middle).} -900 -1400 0 0 0.3 0.3 {}
T {Noise budget served (tail node at 1 MHz, L1): the tail's FM term 10 log10[(Kpush i_n)^2 / (2 df^2)]
<= -120 dBc/Hz at df = 1 MHz, i.e. Kpush i_n <= 1.4 Hz/rtHz: with pushing of 35 to 40 MHz/mA the tail
node's noise current must be <= 35 pA/rtHz in total. MT itself, in weak inversion at 2.2 mA, gives
its shot noise, about 27 pA/rtHz; the filter keeps RF (9 to 10 pA) and the reference chain (about 5 pA)
below it (.noise of core and coil at the DC point, band 0, schematic).} -900 -1060 0 0 0.25 0.25 {}
T {MR, MRB: 100 um / 1 um, 10 fingers of 10 um: the mirror unit, about 50 uA at Vsg 0.45 V (tt):
weak to moderate inversion, L >= 1 um for flicker noise and output resistance (R5).
MT: 40 units (4000 um / 1 um, 400 fingers): 2.0 mA, weak inversion (Vdsat about 0.1 V) for headroom at slow.
MNB: 16.6 um / 1 um (8 fingers) on nd, 10 x MND2 less the drain-voltage gain: about 50 uA into RB.
MC4 (10 um, 5 uA) - MND2 (2 um / 1 um): the chain's input; its noise reaches the tail through the filter only.} -900 -960 0 0 0.25 0.25 {}
T {RF: rppd 0.5 x 230 um, about 120 kOhm. Larger would lower RF's noise further, but MT's gate current
(about 15 nA at ff, 105 C in the kit's model) flows through RF and lifts PG by I x R (1.8 mV at fast,
4 % of the tail); the gate current of the dummy MPDP (gate at 0 V) takes most of it back:
PG - RB = +0.5 mV (typical), -0.1 mV (fast) at the DC point.
MCF1..MCF5: the filter's own capacitor, 5 x 1000 um / 10 um PMOS (S, D and well on PG, gate on VDD),
about 33 pF each at 3.2 fF/um2: the gate is above the well, so no inversion layer forms and the kit's
model gives no gate current (a PMOS in inversion gives 10 fF/um2 but leaks 1 to 3 pA/um2, which RF
would turn into an offset); with MT's 43 pF, C(PG) is about 210 pF. Referred to VDD, like MT's source,
so supply steps do not move the tail's Vsg.} -900 -860 0 0 0.25 0.25 {}
T {CT: 2 pF (36.5 x 36.5 um) at TAIL: shunts the tail's 2 f0 noise.
MC3 (20 um, 10 uA) into RV2 + RV1 (17 k + 27 k): VREFH about 0.44 V, VREFL about 0.27 V for the turbo pairs,
each held by a 0.2 pF cap_cmim (11.5 x 11.5 um: settles in about 10 ns; the gate filter takes their noise).} -900 -700 0 0 0.25 0.25 {}
T {Replica (PON1): MRP 4000 um / 1 um (40 units) is a diode at y; MNS 530 um / 1 um (256 fingers) mirrors
MND (8.3 um / 1 um, 4 fingers) x64, and MND takes MC2's copy of RB (50 um, 0.5 unit, turbo included):
about 40 units' current once the drain-voltage gain of MC2 and MNS is counted, so y lands on RB's voltage
(within 0 to 1.6 mV, slow to fast, in the settle transient). 2 mA slews PG's 210 pF plus MRP's 43 pF by 0.5 V
in about 70 ns. MNF (P1D) and MNF2 (PON2) are footers, so the replica keeps running until PON2 ends
and y never rises while a switch to PG is still closing. MNDF gives MND the same footer drop (1/80 of MNF).
T switch: y - (MPSN 240 um, MPSP 960 um) - m - (MPTN 240 um, MPTP 960 um) - PG, L 0.13 um, 2 mA without
much drop at ss, -40 C (the PMOS wells sit on y and m, not VDD, to lower their threshold). When off, MPK
ties m to RB, so the switch beside PG sees only the RF drop across it and leaks nothing into PG; the
other switch's leakage (up to 0.9 uA at ff, 105 C, with y near VDD) goes into the low-impedance RB.
MPDP 480 um, MPDN 120 um: half-size dummies on PG driven by the opposite edges, which take back the channel
charge that MPTP and MPTN leave on PG when they open. P1B and P1S have slow edges (0.25 um inverters).} -900 -600 0 0 0.25 0.25 {}
T {Bypass (PON2): MBN, MBP 60 um / 0.13 um each across RF (MBP's well on RB): RB pulls PG to its own voltage
with a time constant of C(PG) over RB's gm (about 280 ns at typical), trimming the replica's error.
Inverters: P1B = not PON1, P1S = not P1B (slow, 4 um / 0.25 um), P1SB, P1D = delayed PON1 (footer),
P2B = not PON2.} -900 -380 0 0 0.25 0.25 {}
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
