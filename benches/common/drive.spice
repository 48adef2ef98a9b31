* BENCH SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* CLOCK
Vclk clk_source 0 pulse(0 {vdd} {period} 200p 200p {period/2-200p} {period})
Xclk_buffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* CONTROL INPUTS
Xrstb_buffer rstb_source 0 0 vbench vbench rstb sky130_fd_sc_hd__buf_2
Xpd_buffer pd_source 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Xdut vdd 0 clk rstb pd code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 frame pwm tapline

* OUTPUT LOADS
Xpwm_load pwm 0 0 vbench vbench pwm_next sky130_fd_sc_hd__inv_4
Cpwm_wire pwm 0 20f
Xframe_load frame 0 0 vbench vbench frame_next sky130_fd_sc_hd__inv_1
Cframe_wire frame 0 10f
