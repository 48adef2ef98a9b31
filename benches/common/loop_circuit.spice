.include cells/wires/delay_line_wires.spice
.include cells/wires/tap_mux_wires.spice
.include cells/wires/tapline_wires.spice

.param period=39.0625n
.param t_release={5.75*period}

* BENCH SUPPLIES AND CLOCK
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} {period} 200p 200p {period/2-200p} {period})
Xclk_buffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* WAKE SEQUENCE
* The edges of the logic's own sequence after the release of pd: bias_en at the third
* rising clock edge, line_en at the falling edge a cycle and a half later, pfd_en three
* cycles after that.
Vhold hold_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
Vbias_en bias_en_source 0 pwl(0 0 {8*period+0.5n} 0 {8*period+0.7n} {vdd})
Vline_en line_en_source 0 pwl(0 0 {9.5*period+0.5n} 0 {9.5*period+0.7n} {vdd})
Vpfd_en pfd_en_source 0 pwl(0 0 {13*period+0.5n} 0 {13*period+0.7n} {vdd})
Xhold_buffer hold_source 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Xbias_en_buffer bias_en_source 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xline_en_buffer line_en_source 0 0 vdd vdd line_en sky130_fd_sc_hd__buf_2
Xpfd_en_buffer pfd_en_source 0 0 vdd vdd pfd_en sky130_fd_sc_hd__buf_2

* SELECTS AND WINDOWS AT REST
* Tap 16 selected, both windows closed.
Vhigh high 0 {vdd}
Xslo_low 0 0 0 vdd vdd select_low sky130_fd_sc_hd__buf_2
Xslo_high high 0 0 vdd vdd select_high sky130_fd_sc_hd__buf_2

* LOOP AND ITS LOADS
Xbias vctrl bias_en vbn vbp vdd 0 replica_bias
Xline clk line_en vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref fb t8 t24 vdd 0 delay_line
Xline_wires clk line_en vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref fb t8 t24 vdd 0 delay_line_wires
Xpfd ref fb pfd_en up upb dn dnb slip vdd 0 pfd
Xpump up upb dn dnb bias_en hold slip vctrl vbn vbp vdd 0 charge_pump
Xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 select_high select_low select_low select_low select_low select_low select_low select_low select_low select_low select_high select_low mux_out vdd 0 tap_mux
Xmux_wires tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 select_high select_low select_low select_low select_low select_low select_low select_low select_low select_low select_high select_low mux_out vdd 0 tap_mux_wires
Xcombiner ref select_low mux_out select_low hold pwm vdd 0 edge_combiner
Xfb_balance fb 0 hold fb_balance_q vdd 0 edge_combiner_flop
Xloop_wires vctrl up upb dn dnb slip ref fb mux_out select_low select_low select_high select_low select_low select_low select_low select_low select_low select_low select_low select_low select_high select_low bias_en line_en pfd_en hold high 0 tapline_wires
Xpwm_load pwm 0 0 vbench vbench pwm_next sky130_fd_sc_hd__inv_4

* WORST DETECTOR STATE
.ic v(xpfd.armed)={vdd} v(xpfd.dnq)={vdd}
