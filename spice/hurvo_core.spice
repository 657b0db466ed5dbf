* Hurvo: the drawn core (hand-written). Gain cell, varactors, band bits, tail and turbo source.
* Leaf cells are xschem schematics (xschem/*.sch); the coil sits between LOP and LON outside the core.
* Benches include spice/wireloads.spice before this file while the core is schematic.
*
* Pins: LOP LON tank nodes; VTUNE 0.20 to 0.90 V (frequency rises with VTUNE); BAND1 BAND0 static
* CMOS, a 1 removes that bit's capacitance (code 0 = lowest band, 3 = highest); IREF: the bench sinks
* 50 uA from it; VDD, VSS.
*
* Nets for benches to probe (the core instance named xcore):
*   xcore.tail             tail node: PMOS sources and wells of the gain cell (R5: V(TAIL), VDD - V(TAIL))
*   xcore.pg               tail mirror gate (after the gate filter)
*   xcore.rb               tail mirror reference node (diode MRB; takes the turbo current)
*   xcore.vrefh xcore.vrefl turbo thresholds (about 0.44 V and 0.27 V at typical)
*   xcore.xturbo.ts1, xcore.xturbo.ts2   turbo pair tail nodes (turbo tail Vsd = VDD - V(ts))
*   xcore.xtail.p1, xcore.xtail.p2       power-on settle phases (replica drive, filter bypass)
* Varactor slices, gate nodes (V(gate) - V(control) is the slice's tuning voltage):
*   LOP half: xcore.xvar.gp1 (tap1, 0.50 V)  xcore.xvar.gp2 (tap2, 0.78 V)  xcore.xvar.gp3 (tap3, 1.05 V)
*   LON half: xcore.xvar.gn1 (tap1)          xcore.xvar.gn2 (tap2)          xcore.xvar.gn3 (tap3)
*   control node of every slice: the core's VTUNE pin (drains and sources of all six varactors);
*   the taps themselves are xcore.xvar.tap1 .. tap3 (common to both halves of a slice).
*   Kvco shares: slice 1 carries most of the slope at low VTUNE, slice 3 at high VTUNE.
*
* Bit 1 of the band bank is two instances of the unit (no m= on a subcircuit of our own).

.subckt hurvo_core LOP LON VTUNE BAND1 BAND0 IREF VDD VSS
* complementary cross-coupled gain cell between the tank nodes, PMOS sources on the tail node
xgm LOP LON tail VSS hurvo_gm
* varactor slices, their bias ladder and the fixed trim capacitance
xvar LOP LON VTUNE VDD VSS hurvo_var
* band bank: bit 0 one unit, bit 1 two units
xbb0 LOP LON BAND0 VDD VSS hurvo_bandbit
xbb1a LOP LON BAND1 VDD VSS hurvo_bandbit
xbb1b LOP LON BAND1 VDD VSS hurvo_bandbit
* tail mirror x40 of the reference, gate filter, power-on settle; turbo thresholds
xtail IREF rb tail pg vrefh vrefl VDD VSS hurvo_tail
* turbo source: adds 0 to 10 % of the tail as VTUNE falls, folded into the mirror reference rb
xturbo VTUNE vrefh vrefl IREF rb VDD VSS hurvo_turbo
* estimated wiring (spice/wireloads.spice) while the core is schematic
xwtank LOP LON VSS hurvo_wl_tank
xwtail tail VSS hurvo_wl_node
xwpg pg VSS hurvo_wl_node
xwrb rb VSS hurvo_wl_node
xwvt VTUNE VSS hurvo_wl_node
.ends hurvo_core
