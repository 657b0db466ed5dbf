* rc_core_small.spice: a small rc netlist of the core's shape, for tests/test_rcnet.py (hand-written)
* Resistances with known answers (Ohm):
*   LOP pad to LOP__n0 10; n0 to the gain cell's two drains 20 each (LOP__t1, LOP__t2), to the
*   slice's MIM 30 (t3), to the band unit's MIM 40 (t4), to a trim MIM 50 (t5); the pair's gates on
*   LOP__t6, 1 from the pad.
*   LON: 5 from the pad to each of its terminals.
*   VDD pad to VDD__n0 4; n0 to MT's sources 6 (t1) and 12 (t2); the switch's inverter 1 (t3).
*   TAIL: MT's drains (t3, t4) 2 each to TAIL__n0; n0 to the PMOS pair's sources (t1, t2) 5 each.
*   VSS pad to the NMOS pair's sources 3 each (t1, t2), to the bulks 1 (t9).
.subckt hurvo_core LOP LON VTUNE BAND1 BAND0 IREF PON1 PON2 VDD VSS
R1 LOP LOP__n0 10
R2 LOP__n0 LOP__t1 20
R3 LOP__n0 LOP__t2 20
R4 LOP__n0 LOP__t3 30
R5 LOP__n0 LOP__t4 40
R6 LOP__n0 LOP__t5 50
R7 LOP LOP__t6 1
R8 LON LON__t1 5
R9 LON LON__t2 5
R10 LON LON__t3 5
R11 LON LON__t4 5
R12 LON LON__t5 5
R13 LON LON__t6 5
R14 VDD VDD__n0 4
R15 VDD__n0 VDD__t1 6
R16 VDD__n0 VDD__t2 12
R17 VDD__n0 VDD__t3 1
R18 TAIL__t3 TAIL__n0 2
R19 TAIL__t4 TAIL__n0 2
R20 TAIL__n0 TAIL__t1 5
R21 TAIL__n0 TAIL__t2 5
R22 VSS VSS__t1 3
R23 VSS VSS__t2 3
R24 VSS VSS__t9 1
R25 VTUNE VTUNE__t1 3
R26 g1__t0 g1__t1 2
Rfloat0 fill_h 0 1e15
* the gain cell
XN1 LOP__t1 LON__t6 VSS__t1 VSS__t9 sg13_lv_nmos w=2u l=0.25u pre_layout=0
XN2 LON__t1 LOP__t6 VSS__t2 VSS__t9 sg13_lv_nmos w=2u l=0.25u pre_layout=0
XP1 LOP__t2 LON__t6 TAIL__t1 TAIL__t1 sg13_lv_pmos w=4u l=0.2u pre_layout=0
XP2 LON__t2 LOP__t6 TAIL__t2 TAIL__t2 sg13_lv_pmos w=4u l=0.2u pre_layout=0
* the tail mirror, one unit with drain and source the other way round
XT1 TAIL__t3 pg VDD__t1 VDD__t1 sg13_lv_pmos w=10u l=1u pre_layout=0
XT2 VDD__t2 pg TAIL__t4 VDD__t2 sg13_lv_pmos w=10u l=1u pre_layout=0
* a varactor slice on each side
XC1 LOP__t3 g1__t0 cap_cmim w=30u l=30u
XV1 VTUNE__t1 g1__t1 VTUNE__t1 VSS__t9 sg13_lv_nmos w=5u l=1u pre_layout=0
XC2 LON__t3 g2 cap_cmim w=30u l=30u
XV2 VTUNE__t1 g2 VTUNE__t1 VSS__t9 sg13_lv_nmos w=5u l=1u pre_layout=0
* a band unit: its MIMs, the switch, the bias resistors to BAND0 (one cut in two segments), the inverter
XC3 LOP__t4 na cap_cmim w=14.5u l=14.5u
XC4 LON__t4 nb cap_cmim w=14.5u l=14.5u
XS na sg nb VSS__t9 sg13_lv_nmos w=72u l=0.13u pre_layout=0
XRA1 na mid VSS__t9 rppd l=28.5u w=0.5u postsim=1
XRA2 mid BAND0 VSS__t9 rppd l=28.5u w=0.5u postsim=1
XRB nb BAND0 VSS__t9 rppd l=57u w=0.5u postsim=1
XI sg BAND0 VDD__t3 VDD__t3 sg13_lv_pmos w=2u l=0.13u pre_layout=0
* a trim MIM across the tank
XC5 LOP__t5 LON__t5 cap_cmim w=13.56u l=13.56u
C1 LOP__n0 VSS 1f
C2 fill_h LOP__n0 0.1f
C3 TAIL__n0 VSS 2.5f
.ends hurvo_core
