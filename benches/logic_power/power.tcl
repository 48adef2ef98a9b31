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

# OUTPUT LOADS
# Every output drives one buf_2 in the IP.
set_load [get_property [get_lib_pins */sky130_fd_sc_hd__buf_2/A] capacitance] [all_outputs]

# ACTIVITY AND POWER
read_vcd -scope tapline_ctrl_tb/dut $::env(LOGIC_VCD)
report_activity_annotation
report_power -digits 6
