v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
hurvo_var.sch: MOS varactors and fixed trim capacitance of the tank
----------------------------------------------------------------------------} -520 -830 0 0 0.3 0.3 {}
T {Each half (LOP side, LON side) has three slices. A slice is an sg13_lv_nmos inversion-mode varactor
(gate g, drain and source on VTUNE, body VSS) AC-coupled to its tank node through a cap_cmim and
biased through a 4 kOhm rppd from a tap of the bias ladder. C is largest at low VTUNE (gate - VTUNE
above threshold, channel inverted): the frequency rises with VTUNE.
Staggered taps (tap1 0.50 V, tap2 0.78 V, tap3 1.05 V at VDD = 1.2 V) spread the three C-V transitions
over VTUNE 0.2 to 0.9 V to flatten Kvco (its peak sets the FM noise); slice 1 (the widest, lowest tap) sets the slope
at the low end of the range, slice 3 at the top.
Probe nets: slice gates gp1 gp2 gp3 (LOP side) and gn1 gn2 gn3 (LON side); every slice's
control node is the VTUNE pin.} -520 -760 0 0 0.3 0.3 {}
T {Varactors: L = 1 um (Cmax / Cmin about 4, Q > 100 at 2.44 GHz); slice 1 W = 20 um (4 fingers),
slices 2 and 3 W = 16 um: about 0.18 pF of differential swing over VTUNE 0.2 to 0.9 V,
a band span of about 4.6 %, above the 3.3 % band step.} -520 -500 0 0 0.25 0.25 {}
T {Coupling caps: 45 um2 of MIM per um of varactor width (30 x 30 um, 1.35 pF, for 20 um;
27 x 27 um, 1.09 pF, for 16 um), about 5 x the varactor's largest C, so most of its swing reaches the tank.} -520 -420 0 0 0.25 0.25 {}
T {Bias resistors: 4 kOhm each (rppd 1 x 15 um), 1.33 kOhm per half in parallel (<= 2 kOhm per half for the FM noise);
each slice carries only its share of Kvco, so the FM sum over slices is below that of one 2 kOhm resistor.
Their tank loading is about 2.7 kOhm differential.} 460 -500 0 0 0.25 0.25 {}
T {Bias ladder VDD - 3 k - tap3 - 5.6 k - tap2 - 5.6 k - tap1 - 5.5 k - MDL - VSS (rppd 1 um wide, about
50 uA). MDL, a diode-connected NMOS of the varactors' own length (20/1 um, near weak inversion), puts
the ladder's foot at the NMOS threshold, so the slices' C-V transitions (Vgate - VTUNE about Vt)
follow the threshold over the corners: tap1 0.56 V at typical, slow and fast alike, where a resistor
foot gave 0.45 V at slow (threshold highest) and 0.54 V at fast, and the slow corner lost the top
of each band.
Each tap reaches its slice through an RC filter, RT (rhigh 0.5 x 270 um, about 0.9 MOhm; no DC
current flows) into CD (cap_cmim 70 x 70 um, about 7.4 pF) at ft1..ft3: corner about 24 kHz, well
over a decade below the 1 MHz offset. A filtered tap's noise, common to both halves of a slice, is
sqrt(4kT/RT) / (2 pi f CD) = 2.9 nV/rtHz at 1 MHz (the unfiltered taps gave about 10 nV/rtHz):
with Kvco 240 MHz/V through one slice, -124 dBc/Hz.} 460 -420 0 0 0.25 0.25 {}
T {CF1, CF2: fixed tank capacitance, 2 x 10.2 x 10.2 um (about 0.16 pF each, 0.32 pF across the
tank): the trim that centres the band plan on the drawn core, its devices read finger by finger as
drawn (their fringe capacitance, about 0.1 pF across the tank more than one ng = N instance a device
gives): band 3 reaches about 2546 MHz at typical, and the bands' smallest overlaps (slow MOS) fall
inside 2400 to 2497 MHz at every corner and at the crossings of supply and temperature.
Placed the two ways round so that each tank node sees one top and one bottom plate.} 460 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=CP1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -230 0 0 {name=l1 lab=LOP}
C {lab_pin.sym} -400 -170 0 0 {name=l2 lab=gp1}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=CP2 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -230 0 0 {name=l3 lab=LOP}
C {lab_pin.sym} -200 -170 0 0 {name=l4 lab=gp2}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CP3 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l5 lab=LOP}
C {lab_pin.sym} 0 -170 0 0 {name=l6 lab=gp3}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CN1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l7 lab=LON}
C {lab_pin.sym} 200 -170 0 0 {name=l8 lab=gn1}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CN2 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l9 lab=LON}
C {lab_pin.sym} 400 -170 0 0 {name=l10 lab=gn2}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=CN3 model=cap_cmim w=27e-6 l=27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 0 {name=l11 lab=LON}
C {lab_pin.sym} 600 -170 0 0 {name=l12 lab=gn3}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 0 0 0 {name=MP1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 0 0 0 {name=l13 lab=gp1}
C {lab_pin.sym} -400 -30 0 1 {name=l14 lab=VTUNE}
C {lab_pin.sym} -400 30 0 1 {name=l15 lab=VTUNE}
C {lab_pin.sym} -400 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 0 0 0 {name=MP2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 0 0 0 {name=l17 lab=gp2}
C {lab_pin.sym} -200 -30 0 1 {name=l18 lab=VTUNE}
C {lab_pin.sym} -200 30 0 1 {name=l19 lab=VTUNE}
C {lab_pin.sym} -200 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MP3 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 0 0 0 {name=l21 lab=gp3}
C {lab_pin.sym} 0 -30 0 1 {name=l22 lab=VTUNE}
C {lab_pin.sym} 0 30 0 1 {name=l23 lab=VTUNE}
C {lab_pin.sym} 0 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=MN1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 0 0 0 {name=l25 lab=gn1}
C {lab_pin.sym} 200 -30 0 1 {name=l26 lab=VTUNE}
C {lab_pin.sym} 200 30 0 1 {name=l27 lab=VTUNE}
C {lab_pin.sym} 200 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 0 {name=MN2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 0 0 0 {name=l29 lab=gn2}
C {lab_pin.sym} 400 -30 0 1 {name=l30 lab=VTUNE}
C {lab_pin.sym} 400 30 0 1 {name=l31 lab=VTUNE}
C {lab_pin.sym} 400 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=MN3 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 0 0 0 {name=l33 lab=gn3}
C {lab_pin.sym} 600 -30 0 1 {name=l34 lab=VTUNE}
C {lab_pin.sym} 600 30 0 1 {name=l35 lab=VTUNE}
C {lab_pin.sym} 600 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 200 0 0 {name=RP1 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 170 0 0 {name=l37 lab=gp1}
C {lab_pin.sym} -400 230 0 0 {name=l38 lab=ft1}
C {sg13g2_pr/rppd.sym} -200 200 0 0 {name=RP2 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 170 0 0 {name=l39 lab=gp2}
C {lab_pin.sym} -200 230 0 0 {name=l40 lab=ft2}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RP3 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l41 lab=gp3}
C {lab_pin.sym} 0 230 0 0 {name=l42 lab=ft3}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RN1 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l43 lab=gn1}
C {lab_pin.sym} 200 230 0 0 {name=l44 lab=ft1}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RN2 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l45 lab=gn2}
C {lab_pin.sym} 400 230 0 0 {name=l46 lab=ft2}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RN3 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l47 lab=gn3}
C {lab_pin.sym} 600 230 0 0 {name=l48 lab=ft3}
C {sg13g2_pr/rppd.sym} -400 400 0 0 {name=RL4 w=1e-6 l=11.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 370 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -400 430 0 0 {name=l50 lab=tap3}
C {sg13g2_pr/rppd.sym} -200 400 0 0 {name=RL3 w=1e-6 l=21.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 370 0 0 {name=l51 lab=tap3}
C {lab_pin.sym} -200 430 0 0 {name=l52 lab=tap2}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RL2 w=1e-6 l=21.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l53 lab=tap2}
C {lab_pin.sym} 0 430 0 0 {name=l54 lab=tap1}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RL1 w=1e-6 l=21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l55 lab=tap1}
C {lab_pin.sym} 200 430 0 0 {name=l56 lab=dl}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MDL l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=ldl1 lab=dl}
C {lab_pin.sym} 420 370 0 1 {name=ldl2 lab=dl}
C {lab_pin.sym} 420 430 0 1 {name=ldl3 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=ldl4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 600 0 0 {name=CD1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 570 0 0 {name=l57 lab=ft1}
C {lab_pin.sym} -400 630 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 600 0 0 {name=CD2 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 570 0 0 {name=l59 lab=ft2}
C {lab_pin.sym} -200 630 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CD3 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l61 lab=ft3}
C {lab_pin.sym} 0 630 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CF1 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l63 lab=LOP}
C {lab_pin.sym} 200 630 0 0 {name=l64 lab=LON}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CF2 model=cap_cmim w=10.2e-6 l=10.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l65 lab=LON}
C {lab_pin.sym} 400 630 0 0 {name=l66 lab=LOP}
C {sg13g2_pr/rhigh.sym} -400 800 0 0 {name=RT1 w=0.5e-6 l=270e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 770 0 0 {name=lt1a lab=tap1}
C {lab_pin.sym} -400 830 0 0 {name=lt1b lab=ft1}
C {sg13g2_pr/rhigh.sym} -200 800 0 0 {name=RT2 w=0.5e-6 l=270e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 770 0 0 {name=lt2a lab=tap2}
C {lab_pin.sym} -200 830 0 0 {name=lt2b lab=ft2}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=RT3 w=0.5e-6 l=270e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=lt3a lab=tap3}
C {lab_pin.sym} 0 830 0 0 {name=lt3b lab=ft3}
C {iopin.sym} -800 -200 0 0 {name=p1 lab=LOP}
C {iopin.sym} -800 -160 0 0 {name=p2 lab=LON}
C {ipin.sym} -800 -120 0 0 {name=p3 lab=VTUNE}
C {iopin.sym} -800 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -800 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1000 0 0 {name=MBN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 1000 0 0 {name=lbn1g lab=PON2}
C {lab_pin.sym} -380 970 0 1 {name=lbn1d lab=tap1}
C {lab_pin.sym} -380 1030 0 1 {name=lbn1s lab=ft1}
C {lab_pin.sym} -380 1000 0 1 {name=lbn1b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1150 0 0 {name=MBP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 1150 0 0 {name=lbp1g lab=pon2b}
C {lab_pin.sym} -380 1120 0 1 {name=lbp1d lab=tap1}
C {lab_pin.sym} -380 1180 0 1 {name=lbp1s lab=ft1}
C {lab_pin.sym} -380 1150 0 1 {name=lbp1b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1000 0 0 {name=MBN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 1000 0 0 {name=lbn2g lab=PON2}
C {lab_pin.sym} -80 970 0 1 {name=lbn2d lab=tap2}
C {lab_pin.sym} -80 1030 0 1 {name=lbn2s lab=ft2}
C {lab_pin.sym} -80 1000 0 1 {name=lbn2b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1150 0 0 {name=MBP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 1150 0 0 {name=lbp2g lab=pon2b}
C {lab_pin.sym} -80 1120 0 1 {name=lbp2d lab=tap2}
C {lab_pin.sym} -80 1180 0 1 {name=lbp2s lab=ft2}
C {lab_pin.sym} -80 1150 0 1 {name=lbp2b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MBN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=lbn3g lab=PON2}
C {lab_pin.sym} 220 970 0 1 {name=lbn3d lab=tap3}
C {lab_pin.sym} 220 1030 0 1 {name=lbn3s lab=ft3}
C {lab_pin.sym} 220 1000 0 1 {name=lbn3b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1150 0 0 {name=MBP3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1150 0 0 {name=lbp3g lab=pon2b}
C {lab_pin.sym} 220 1120 0 1 {name=lbp3d lab=tap3}
C {lab_pin.sym} 220 1180 0 1 {name=lbp3s lab=ft3}
C {lab_pin.sym} 220 1150 0 1 {name=lbp3b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=lip1 lab=PON2}
C {lab_pin.sym} 620 970 0 1 {name=lip2 lab=VDD}
C {lab_pin.sym} 620 1030 0 1 {name=lip3 lab=pon2b}
C {lab_pin.sym} 620 1000 0 1 {name=lip4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1150 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1150 0 0 {name=lin1 lab=PON2}
C {lab_pin.sym} 620 1120 0 1 {name=lin2 lab=pon2b}
C {lab_pin.sym} 620 1180 0 1 {name=lin3 lab=VSS}
C {lab_pin.sym} 620 1150 0 1 {name=lin4 lab=VSS}
T {MBN1..3, MBP1..3: transmission gates across RT1..RT3, closed by PON2 (the power-on settle
phase from hurvo_seq) so that the filtered taps charge in tens of ns (ladder's 6 kOhm and CD)
instead of RT x CD = 2.2 us; open once settled, when they carry no signal and no current.
MIP, MIN: the inverter that makes pon2b.} -400 1250 0 0 0.25 0.25 {}
C {ipin.sym} -800 0 0 0 {name=p6 lab=PON2}
