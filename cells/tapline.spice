.subckt tapline vdd vss clk rstb pd code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 frame pwm

* POWER-DOWN AND RESET
* hold = pd | !rstb clamps vctrl and clears the combiner, so a logic reset also restarts the line short
Xpd_inv pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1
Xhold pdb rstb vss vss vdd vdd hold sky130_fd_sc_hd__nand2_1

* LOGIC CLOCK GATE
* The latch opens only while clk is low, so no runt edge reaches a flop when pd moves
Xclock_gate clk pdb vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1

* CONTROL LOGIC
Ain_bridge [gclk t8 t24 rstb pd code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] [d_gclk d_t8 d_t24 d_rstb d_pd d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] tapline_to_logic
Acontrol [d_gclk d_t8 d_t24 d_rstb d_pd d_code11 d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] [d_bias_en d_line_en d_pfd_en d_set_win d_rst_win d_slo7 d_slo6 d_slo5 d_slo4 d_slo3 d_slo2 d_slo1 d_slo0 d_shi3 d_shi2 d_shi1 d_shi0 d_frame] null tapline_logic
Aout_bridge [d_bias_en d_line_en d_pfd_en d_set_win d_rst_win d_slo7 d_slo6 d_slo5 d_slo4 d_slo3 d_slo2 d_slo1 d_slo0 d_shi3 d_shi2 d_shi1 d_shi0 d_frame] [l_bias_en l_line_en l_pfd_en l_set_win l_rst_win l_slo7 l_slo6 l_slo5 l_slo4 l_slo3 l_slo2 l_slo1 l_slo0 l_shi3 l_shi2 l_shi1 l_shi0 l_frame] tapline_from_logic
* One threshold at half the supply: an adc_bridge with a band between in_low and in_high gives an
* unknown state whenever a timepoint falls inside it, and Icarus takes 0 to x to 1 as two rising
* edges.
.model tapline_logic d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/rtl/tapline_ctrl.vvp"]
.model tapline_to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model tapline_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* LOGIC OUTPUT BUFFERS
Xbuf_bias_en l_bias_en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xbuf_line_en l_line_en vss vss vdd vdd line_en sky130_fd_sc_hd__buf_2
Xbuf_pfd_en l_pfd_en vss vss vdd vdd pfd_en sky130_fd_sc_hd__buf_2
Xbuf_set_win l_set_win vss vss vdd vdd set_win sky130_fd_sc_hd__buf_2
Xbuf_rst_win l_rst_win vss vss vdd vdd rst_win sky130_fd_sc_hd__buf_2
Xbuf_slo7 l_slo7 vss vss vdd vdd slo7 sky130_fd_sc_hd__buf_2
Xbuf_slo6 l_slo6 vss vss vdd vdd slo6 sky130_fd_sc_hd__buf_2
Xbuf_slo5 l_slo5 vss vss vdd vdd slo5 sky130_fd_sc_hd__buf_2
Xbuf_slo4 l_slo4 vss vss vdd vdd slo4 sky130_fd_sc_hd__buf_2
Xbuf_slo3 l_slo3 vss vss vdd vdd slo3 sky130_fd_sc_hd__buf_2
Xbuf_slo2 l_slo2 vss vss vdd vdd slo2 sky130_fd_sc_hd__buf_2
Xbuf_slo1 l_slo1 vss vss vdd vdd slo1 sky130_fd_sc_hd__buf_2
Xbuf_slo0 l_slo0 vss vss vdd vdd slo0 sky130_fd_sc_hd__buf_2
Xbuf_shi3 l_shi3 vss vss vdd vdd shi3 sky130_fd_sc_hd__buf_2
Xbuf_shi2 l_shi2 vss vss vdd vdd shi2 sky130_fd_sc_hd__buf_2
Xbuf_shi1 l_shi1 vss vss vdd vdd shi1 sky130_fd_sc_hd__buf_2
Xbuf_shi0 l_shi0 vss vss vdd vdd shi0 sky130_fd_sc_hd__buf_2
Xbuf_frame l_frame vss vss vdd vdd frame sky130_fd_sc_hd__buf_2

* ANALOG BLOCKS
Xbias vctrl bias_en vbn vbp vdd vss replica_bias
Xline clk line_en vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref fb t8 t24 vdd vss delay_line
Xline_wires clk line_en vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref fb t8 t24 vdd vss delay_line_wires
Xpfd ref fb pfd_en up upb dn dnb slip vdd vss pfd
Xpump up upb dn dnb bias_en hold slip vctrl vbn vbp vdd vss charge_pump
Xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 slo0 slo1 slo2 slo3 slo4 slo5 slo6 slo7 shi0 shi1 shi2 shi3 mux_out vdd vss tap_mux
Xmux_wires tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 slo0 slo1 slo2 slo3 slo4 slo5 slo6 slo7 shi0 shi1 shi2 shi3 mux_out vdd vss tap_mux_wires
Xcombiner ref set_win mux_out rst_win hold pwm vdd vss edge_combiner

* FB BALANCE
* The combiner's set flop is clocked by ref, so fb clocks an equal flop whose data stays low.
Xfb_balance fb vss hold fb_balance_q vdd vss edge_combiner_flop
Xtop_wires vctrl up upb dn dnb slip ref fb mux_out set_win rst_win slo0 slo1 slo2 slo3 slo4 slo5 slo6 slo7 shi0 shi1 shi2 shi3 bias_en line_en pfd_en hold gclk vss tapline_wires
.ends tapline
