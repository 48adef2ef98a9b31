tapline wake and lock from power-down
.include cells/tapline.spice
.include cells/wires/delay_line_wires.spice
.include cells/wires/tap_mux_wires.spice
.include cells/wires/tapline_wires.spice
.include benches/common/drive.spice
.include benches/common/codes.spice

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
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present.
* The bridges and d_cosim integrate nothing, so the standard 7 of the block benches is kept.
set xtrtol=7
* A 100 ps maximum step: with 200 ps, single line delays came out up to 0.15 LSB off.
tran 100p 10053n 0 100p
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) v(xdut.xline.n0) v(xdut.xline.n32) v(xdut.vctrl) i(vdd)
.endc
.end
