v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
hurvo_turbo.sch: turbo current source, more tail current as VTUNE falls
----------------------------------------------------------------------------} -420 -590 0 0 0.3 0.3 {}
T {Two PMOS source-coupled pairs in weak inversion compare VTUNE
with VREFL (about 0.28 V) and VREFH (about 0.45 V); the VTUNE-side drains fold through an NMOS mirror
(MF, MO) into IOUT, the tail mirror's own reference node (RB in hurvo_tail), so the tail gate filter
also filters this noise. The turbo tails copy IREF, the branch that carries the bench's reference alone,
so the turbo current does not feed back into its own bias.
Output: 0 for VTUNE above about 0.55 V, rising in two steps to about 5 uA (10 % of the 50 uA reference,
0.2 mA after the x40 tail mirror) as VTUNE falls to 0.2 V, where the tank capacitance is largest.} -420 -520 0 0 0.3 0.3 {}
T {MT1, MT2: 10 um / 1 um, one finger of the tail mirror's unit (100 um / 1 um at 50 uA): 5 uA each.
Gates on IREF: the turbo tails carry no current until the reference does.} -420 -340 0 0 0.25 0.25 {}
T {MA1, MB1, MA2, MB2: 20 um / 0.5 um, 4 fingers: deep weak inversion at 5 uA,
so each pair switches over about +/-0.1 V and its common source stays >= 0.13 V below VDD at slow.
Wells at the pair's own source (no body effect: headroom at slow).} -420 250 0 0 0.25 0.25 {}
T {MF 4.4 um / 1 um (2 fingers), MO 2 um / 1 um: fold ratio 0.45; both pairs on give about 5 uA
(the copies' drains sit higher than the reference diode's, a few % of channel-length modulation).} 300 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=MT1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -180 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -180 -170 0 1 {name=l3 lab=ts1}
C {lab_pin.sym} -180 -200 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MT2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} 220 -230 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=ts2}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=MA1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l9 lab=VTUNE}
C {lab_pin.sym} -280 -30 0 1 {name=l10 lab=ts1}
C {lab_pin.sym} -280 30 0 1 {name=l11 lab=nf}
C {lab_pin.sym} -280 0 0 1 {name=l12 lab=ts1}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=MB1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l13 lab=VREFL}
C {lab_pin.sym} -80 -30 0 1 {name=l14 lab=ts1}
C {lab_pin.sym} -80 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 0 0 1 {name=l16 lab=ts1}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MA2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l17 lab=VTUNE}
C {lab_pin.sym} 120 -30 0 1 {name=l18 lab=ts2}
C {lab_pin.sym} 120 30 0 1 {name=l19 lab=nf}
C {lab_pin.sym} 120 0 0 1 {name=l20 lab=ts2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MB2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l21 lab=VREFH}
C {lab_pin.sym} 320 -30 0 1 {name=l22 lab=ts2}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=ts2}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 180 0 0 {name=MF l=1u w=4.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 180 0 0 {name=l25 lab=nf}
C {lab_pin.sym} -80 150 0 1 {name=l26 lab=nf}
C {lab_pin.sym} -80 210 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -80 180 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 180 0 0 {name=MO l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 180 0 0 {name=l29 lab=nf}
C {lab_pin.sym} 120 150 0 1 {name=l30 lab=IOUT}
C {lab_pin.sym} 120 210 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 120 180 0 1 {name=l32 lab=VSS}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=VTUNE}
C {ipin.sym} -600 -60 0 0 {name=p2 lab=VREFH}
C {ipin.sym} -600 -20 0 0 {name=p3 lab=VREFL}
C {iopin.sym} -600 20 0 0 {name=p4 lab=IREF}
C {iopin.sym} -600 60 0 0 {name=p5 lab=IOUT}
C {iopin.sym} -600 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 140 0 0 {name=p7 lab=VSS}
