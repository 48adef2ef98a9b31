.subckt tapline_wires vctrl up upb dn dnb slip ref fb mux_out set_win rst_win slo0 slo1 slo2 slo3 slo4 slo5 slo6 slo7 shi0 shi1 shi2 shi3 bias_en line_en pfd_en hold gclk vss

* LOOP
Cw_vctrl vctrl vss 15f
Cw_up up vss 8f
Cw_upb upb vss 8f
Cw_dn dn vss 8f
Cw_dnb dnb vss 8f
Cw_slip slip vss 8f

* REF TO COMBINER, FB TO ITS BALANCE
Cw_ref ref vss 10f
Cw_fb fb vss 10f

* MUX TO COMBINER
Cw_mux_out mux_out vss 15f

* SELECTS ACROSS THE MUX
Cw_slo0 slo0 vss 25f
Cw_slo1 slo1 vss 25f
Cw_slo2 slo2 vss 25f
Cw_slo3 slo3 vss 25f
Cw_slo4 slo4 vss 25f
Cw_slo5 slo5 vss 25f
Cw_slo6 slo6 vss 25f
Cw_slo7 slo7 vss 25f
Cw_shi0 shi0 vss 25f
Cw_shi1 shi1 vss 25f
Cw_shi2 shi2 vss 25f
Cw_shi3 shi3 vss 25f

* LOGIC TO BLOCKS
Cw_set_win set_win vss 20f
Cw_rst_win rst_win vss 20f
Cw_bias_en bias_en vss 20f
Cw_line_en line_en vss 20f
Cw_pfd_en pfd_en vss 20f
Cw_hold hold vss 20f
Cw_gclk gclk vss 20f
.ends tapline_wires
