tapline wake and lock from power-down
.include cells/tapline.spice
.include cells/wires/delay_line_wires.spice
.include cells/wires/tap_mux_wires.spice
.include cells/wires/tapline_wires.spice
.include benches/common/drive.spice
.include benches/common/codes.spice
.include benches/common/transient.spice

.param period=39.0625n
.param t_release={5.75*period}
.param code_a=2064 code_b=2064 code_c=2064
.param t_code_b={1000*period} t_code_c={1001*period}

* STIMULUS
* The logic is reset before the clock starts, and pd is released in a clock low phase.
Vrstb rstb_source 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 12n 0 12.2n {vdd})
Vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)

* WORST DETECTOR STATE
* Armed with dn high, which pfd_en low must clear before the loop runs.
.ic v(xdut.xpfd.armed)={vdd} v(xdut.xpfd.dnq)={vdd}

.control
save v(pd) v(xdut.xline.n0) v(xdut.xline.n32) v(xdut.vctrl) i(vdd)
tran $&edge_step 9014n 0 $&edge_step
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) v(xdut.xline.n0) v(xdut.xline.n32) v(xdut.vctrl) i(vdd)
.endc
.end
