* ----------------------------------------------------------------------------
* hurvo_core.spice: the drawn core's level, hand-written above its leaves
* ----------------------------------------------------------------------------
* Gain cell, varactors, band bits, tail and turbo source.
* Leaf cells are xschem schematics (xschem/*.sch); the coil sits between LOP and LON outside the core.
* The core is drawn (layout/hurvo_core.tcl); benches simulate its extraction, which carries its wiring.
*
* Pins: LOP LON tank nodes; VTUNE 0.20 to 0.90 V (frequency rises with VTUNE); BAND1 BAND0 static
* CMOS, a 1 removes that bit's capacitance (code 0 = lowest band, 3 = highest); IREF: the bench sinks
* 50 uA from it; PON1 PON2 the power-on settle phases from hurvo_seq (outside the core; tie both
* to VSS for the settled state); VDD, VSS.
*
* Nets for benches to probe (the core instance named xcore):
*   xcore.tail             tail node: PMOS sources and wells of the gain cell (headroom at slow: V(TAIL), VDD - V(TAIL))
*   xcore.pg               tail mirror gate (after the gate filter)
*   xcore.rb               tail mirror reference node (diode MRB; takes the turbo current)
*   xcore.vrefh xcore.vrefl turbo thresholds (about 0.44 V and 0.27 V at typical)
*   xcore.xturbo.ts1, xcore.xturbo.ts2   turbo pair tail nodes (turbo tail Vsd = VDD - V(ts))
*   PON1, PON2 (pins, from hurvo_seq)   power-on settle phases (replica drive, filter bypass); 0 once settled
* Varactor slices, gate nodes (V(gate) - V(control) is the slice's tuning voltage):
*   LOP half: xcore.xvar.gp1 (tap1, 0.50 V)  xcore.xvar.gp2 (tap2, 0.78 V)  xcore.xvar.gp3 (tap3, 1.05 V)
*   LON half: xcore.xvar.gn1 (tap1)          xcore.xvar.gn2 (tap2)          xcore.xvar.gn3 (tap3)
*   control node of every slice: the core's VTUNE pin (drains and sources of all six varactors);
*   the taps themselves are xcore.xvar.tap1 .. tap3, and the slices take them through RC filters
*   (xcore.xvar.ft1 .. ft3), common to both halves of a slice.
*   Kvco shares: slice 1 carries most of the slope at low VTUNE, slice 3 at high VTUNE.
*
* Bit 1 of the band bank is two instances of the unit (no m= on a subcircuit of our own).

.subckt hurvo_core LOP LON VTUNE BAND1 BAND0 IREF PON1 PON2 VDD VSS
* complementary cross-coupled gain cell between the tank nodes, PMOS sources on the tail node
xgm LOP LON tail VSS hurvo_gm
* varactor slices, their bias ladder with its filtered taps (bypassed during PON2) and the fixed
* tank capacitance
xvar LOP LON VTUNE VDD VSS PON2 hurvo_var
* band bank: bit 0 one unit, bit 1 two units
xbb0 LOP LON BAND0 VDD VSS hurvo_bandbit
xbb1a LOP LON BAND1 VDD VSS hurvo_bandbit
xbb1b LOP LON BAND1 VDD VSS hurvo_bandbit
* tail mirror x40 of the reference, gate filter, power-on settle; turbo thresholds
xtail IREF rb tail pg vrefh vrefl PON1 PON2 VDD VSS hurvo_tail
* turbo source: adds 0 to 10 % of the tail as VTUNE falls, folded into the mirror reference rb
xturbo VTUNE vrefh vrefl IREF rb VDD VSS hurvo_turbo
.ends hurvo_core
