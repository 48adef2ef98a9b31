# DESIGN
read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design tapline_ctrl

# CLOCKS
# t8 and t24 are line nodes 8 and 24, a quarter and three quarters of a period after clk at lock.
set period $::env(LOGIC_PERIOD_NS)
set delta $::env(LOGIC_DELTA_NS)
create_clock -name clk -period $period [get_ports clk]
create_clock -name t8 -period $period \
  -waveform [list [expr {$delta + $period / 4}] [expr {$delta + 3 * $period / 4}]] [get_ports t8]
create_clock -name t24 -period $period \
  -waveform [list [expr {$delta + 3 * $period / 4}] [expr {$delta + 5 * $period / 4}]] [get_ports t24]
set_propagated_clock [all_clocks]

# DRIVERS AND LOADS
# Every input is driven by and every output drives a buf_2 in the IP.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load [get_property [get_lib_pins */sky130_fd_sc_hd__buf_2/A] capacitance] [all_outputs]

# PARASITICS
# A driver whose net has no load (an unused half-adder sum, tie output or clock tree dummy load)
# has no wire, so the SPEF has nothing for it. Any other driver left without parasitics means
# that the SPEF is not this netlist's.
read_spef $::env(LOGIC_SPEF)
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if {![regexp -line {^Found (\d+) unannotated drivers\.} $annotation -> unannotated]} {
  error "no parasitic annotation count in: $annotation"
}
if {![regexp -line {^Found (\d+) partially unannotated drivers\.} $annotation -> partial] || $partial != 0} {
  error "drivers with part of their parasitics in: $annotation"
}
foreach pin [get_pins -hierarchical *] {
  set pins([get_full_name $pin]) $pin
}
set listed 0
set loaded 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  if {![info exists pins($name)]} {
    error "unknown pin $name in the parasitic annotation"
  }
  incr listed
  set net [$pins($name) net]
  if {$net ne "NULL" && ([llength [get_pins -of_objects $net]] > 1
                     || [llength [get_ports -quiet -of_objects $net]] > 0)} {
    puts "no parasitics on the loaded driver $name"
    incr loaded
  }
}
if {$listed != $unannotated} {
  error "the parasitic annotation counts $unannotated drivers and lists $listed"
}
puts "Parasitics missing on $loaded loaded drivers of $unannotated unannotated."

# ACTIVITY AND POWER
read_vcd -scope tapline_ctrl_tb/dut $::env(LOGIC_VCD)
report_activity_annotation
report_power -digits 6
