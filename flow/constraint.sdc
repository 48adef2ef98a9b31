# Keep clk_period on the first line that sets a period: synthesis takes its ABC target from it
# by pattern and cannot evaluate an expression.
set clk_period 39.0625

# CLOCKS
# Nodes 8 and 24 of the locked line rise a quarter and three quarters of a period after the
# line's own clk, plus its input delay (0.6 to 1.0 ns). The logic's clk comes through the clock
# gate (about 0.2 to 0.6 ns) instead, so t8 and t24 are placed at exactly T/4 and 3T/4, their earliest
# edges against the logic's clk. Paths from clk to t8 and t24 are bound by setup alone, because
# their hold is checked against a t8 or t24 edge at least a quarter period before the launch.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name t8 -period $clk_period \
  -waveform [list [expr {$clk_period / 4}] [expr {3 * $clk_period / 4}]] [get_ports t8]
create_clock -name t24 -period $clk_period \
  -waveform [list [expr {3 * $clk_period / 4}] [expr {5 * $clk_period / 4}]] [get_ports t24]

set_clock_uncertainty -setup 0.3 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every output drives a buf_2 of the analog top level.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# INPUTS
# code comes from the user's clk domain. pd and rstb are asynchronous, and their release is
# taken through pd_meta and asleep, so only their setup (recovery) bound is kept.
set input_max [expr {$clk_period / 2}]
set control_inputs [get_ports {pd rstb}]

set_input_delay -clock clk -max $input_max [get_ports {code[*]}]
set_input_delay -clock clk -min 0 [get_ports {code[*]}]
set_input_delay -clock clk -max $input_max $control_inputs
set_input_delay -clock clk -min 0 $control_inputs
set_false_path -hold -from $control_inputs

# OUTPUTS
# An output must settle within a quarter period of the edge that launches it, because the
# edge that its window frames comes no sooner.
set output_max [expr {3 * $clk_period / 4}]

set_output_delay -clock clk -max $output_max [get_ports {bias_en pfd_en frame}]
set_output_delay -clock clk -min 0 [get_ports {bias_en pfd_en frame}]
set_output_delay -clock clk -clock_fall -max $output_max [get_ports line_en]
set_output_delay -clock clk -clock_fall -min 0 [get_ports line_en]
set_output_delay -clock t8 -max $output_max [get_ports {slo[*] shi[*] rst_win}]
set_output_delay -clock t8 -min 0 [get_ports {slo[*] shi[*] rst_win}]
set_output_delay -clock t24 -max $output_max [get_ports set_win]
set_output_delay -clock t24 -min 0 [get_ports set_win]
set_output_delay -clock t24 -max $output_max -add_delay [get_ports rst_win]
set_output_delay -clock t24 -min 0 -add_delay [get_ports rst_win]

# rst_win is the OR of a t24 window and a t8 window, each held to its own clock above. Neither
# launch is checked against the other clock, where its budget would be negative.
set_false_path -from [get_clocks t8] -through [get_ports rst_win] -to [get_clocks t24]
set_false_path -from [get_clocks t24] -through [get_ports rst_win] -to [get_clocks t8]
