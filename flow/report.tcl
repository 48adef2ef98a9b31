# LOAD THE ROUTED BLOCK
set results $::env(FLOW_RESULTS)

define_corners slow fast typical
foreach corner {slow fast typical} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The flow extracts one typical set of parasitics, so every corner reads it and the net
# derate of the SDC stands in for the RC corners.
foreach corner {slow fast typical} {
  read_spef -corner $corner $results/6_final.spef
}

# CONSTRAINTS
puts "flow_report constraints_clean [check_setup -verbose]"

# SLACK
foreach corner {slow fast} {
  puts [format "flow_report setup_slack %s %.4f" $corner [worst_slack -max -corner $corner]]
  puts [format "flow_report hold_slack %s %.4f" $corner [worst_slack -min -corner $corner]]
  report_checks -path_delay max -corner $corner -fields {slew cap fanout}
  report_checks -path_delay min -corner $corner -fields {slew cap fanout}
}

# ACTIVITY
read_vcd -scope activity_tb/dut $::env(FLOW_VCD)
with_output_to_variable annotation { report_activity_annotation }
if {![regexp -line {^unannotated\s+(\d+)\s*$} $annotation -> unannotated]} {
  error "no annotation count in: $annotation"
}
puts "flow_report unannotated_pins $unannotated"

# POWER AT TYPICAL
report_power -corner typical
set totals [lrange [sta::design_power [sta::find_scene typical]] 0 3]
puts [format "flow_report power %.6e %.6e %.6e %.6e" {*}$totals]
