# ----------------------------------------------------------------------------
# extract_rc.tcl: Magic's resistance-and-capacitance extraction of the drawn core
# ----------------------------------------------------------------------------
# The core's GDS (build/layout/hurvo_core.gds) flattened and extracted with the wiring's resistance,
# in the kit's high-resistance, high-capacitance style, ngspice(hrhc):
#   Metal2 to Metal5 103 mOhm/sq (Magic's default style: 88), Metal1 135 (110), TopMetal1 21 (18),
#   TopMetal2 15 (11); Via1 to Via4 20 Ohm a cut (9), TopVia1 4 (2.2), TopVia2 2.2 (1.1), and the
#   kit's high wiring capacitance.
# hrhc, not hrlc: the rc rows judge what the wiring's series resistance costs, a drop R I at DC and a
# loss R (omega C)^2 at f0 for a capacitance C that hangs behind it; the high capacitance is the worse
# case for the second and changes nothing for the first. The netlist's resistors carry no
# temperature coefficient, so the high-resistance style stands at every corner (at slow as at fast).
# Every resistor and capacitor is kept: extresist with simplify off, threshold 0 and tolerance 1e-6
# (no net is left without its network), ext2spice with cthresh 0.
# Output: build/extracted/rc/hurvo_core_rc.spice (Magic's names; .subckt hurvo_core_rc). layout/rc_netlist.py
# then writes build/extracted/hurvo_core.rc.spice: .subckt hurvo_core in the schematic's port order.
# Run from build/extracted/rc/ (Magic writes its .ext files in the working folder):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#     ../../../layout/extract_rc.tcl
crashbackups stop
drc off
if {[catch {
  # the GDS: $HURVO_GDS (the Makefile gives it), else build/layout/hurvo_core.gds seen from build/extracted/rc/
  if {[info exists ::env(HURVO_GDS)]} {set gds $::env(HURVO_GDS)} else {set gds ../../layout/hurvo_core.gds}
  gds read $gds
  load hurvo_core
  select top cell
  expand
  # one flat cell, so that extresist sees each net whole
  flatten hurvo_core_rc
  load hurvo_core_rc
  select top cell
  expand
  extract style ngspice(hrhc)
  # Magic prints the style now in force to the log ("The current style is ...")
  extract style
  extract do local
  extract do aliases
  ext2spice lvs
  ext2spice hierarchy off
  ext2spice subcircuit top on
  ext2spice cthresh 0
  extresist simplify off
  port makeall
  extract all
  extresist threshold 0
  extresist tolerance 1e-6
  extresist all
  ext2spice extresist on
  ext2spice -o hurvo_core_rc.spice
} problem]} {
  puts "extract_rc: FAILED: $problem"
  quit -noprompt
  exit 1
}
puts "extract_rc: finished"
quit -noprompt
