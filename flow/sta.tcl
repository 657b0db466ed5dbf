# ----------------------------------------------------------------------------
# sta.tcl: timing, antenna, area and power of the routed counter
# ----------------------------------------------------------------------------
# At one Liberty corner, in a fresh OpenROAD session with that corner's Liberty alone (flow/run.sh
# runs it once for slow, fast and typ).
# It reads the flow's final database and its extraction (6_final.odb, 6_final.spef, the kit's OpenRCX
# rules at nominal) and the committed SDC (flow/hurvo_test.sdc, with its 5 % derate), with the clocks
# propagated through the built tree. Environment: HURVO_CORNER (slow, fast, typ), HURVO_LIB (its
# Liberty), HURVO_RESULTS (the flow's results folder), HURVO_SDC.
# Every section starts with a line "== name" that python/hurvo/flow_report.py looks for.

foreach v {HURVO_CORNER HURVO_LIB HURVO_RESULTS HURVO_SDC} {
  if { ![info exists ::env($v)] } { error "flow/sta.tcl: $v is not set" }
}
set results $::env(HURVO_RESULTS)

puts "== hurvo_sta corner $::env(HURVO_CORNER)"
puts "liberty $::env(HURVO_LIB)"
read_liberty $::env(HURVO_LIB)
read_db $results/6_final.odb
read_sdc $::env(HURVO_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts "== worst_slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "== checks_max"
report_checks -path_delay max -group_path_count 2 -digits 3 -fields {slew cap fanout}
puts "== checks_min"
report_checks -path_delay min -group_path_count 2 -digits 3 -fields {slew cap fanout}

puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== antennas"
check_antennas

puts "== area"
report_design_area
set block [ord::get_db_block]
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
puts [format "die %.2f x %.2f um" \
  [expr { double([$die dx]) / $dbu }] [expr { double([$die dy]) / $dbu }]]
puts "instances [llength [$block getInsts]]"

# Both clocks running (CLK50 at 50 MHz, DIV8 at its 357 MHz constraint) and OpenSTA's default
# switching activity of 0.1 a clock period on every input, propagated through the logic.
puts "== power"
report_power -digits 4
