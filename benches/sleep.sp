tapline power-down current entered from a running loop
.include cells/tapline.spice
.include cells/wires/delay_line_wires.spice
.include cells/wires/tap_mux_wires.spice
.include cells/wires/tapline_wires.spice
.include benches/common/drive.spice
.include benches/common/codes.spice
.include benches/common/transient.spice
.include build/synth/tapline_ctrl.spice

.param period=39.0625n
.param t_sleep={45.25*period}
.param code_a=2064 code_b=2064 code_c=2064
.param t_code_b={1000*period} t_code_c={1001*period}

* STIMULUS
* The loop wakes from minimum delay and runs for 45 cycles, past its lock at every corner (42
* cycles at most). pd is then asserted a quarter period after a clock edge, while node 0 is high.
Vrstb rstb_source 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 12n 0 12.2n {vdd})
Vpd pd_source 0 pwl(0 0 {t_sleep} 0 {t_sleep+200p} {vdd})

* CONTROL LOGIC ON TRANSISTORS
* The logic inside the IP runs in d_cosim and draws no current. Its synthesised netlist is held
* here in power-down on a supply of its own (pd and rstb high, gclk, t8 and t24 low, code 2064,
* outputs open), with its inputs taken from vbench so that Vlogic carries its current alone.
Vlogic vlogic 0 {vdd}
Xlogic vlogic 0 0 0 0 vbench vbench
+ vbench 0 0 0 0 0 0 vbench 0 0 0 0
+ logic_bias_en logic_line_en logic_pfd_en logic_set_win logic_rst_win
+ logic_slo7 logic_slo6 logic_slo5 logic_slo4 logic_slo3 logic_slo2 logic_slo1 logic_slo0
+ logic_shi3 logic_shi2 logic_shi1 logic_shi0 logic_frame tapline_ctrl_cells

.control
save v(pd) v(xdut.xline.n0) i(vdd) i(vlogic)
tran $&average_step 2969n 0 $&average_step
set wr_singlescale
set wr_vecnames
wrdata sleep.txt v(pd) v(xdut.xline.n0) i(vdd) i(vlogic)
.endc
.end
