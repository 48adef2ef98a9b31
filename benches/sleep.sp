tapline power-down current entered from a running loop
.include cells/tapline.spice
.include cells/wires/delay_line_wires.spice
.include cells/wires/tap_mux_wires.spice
.include cells/wires/tapline_wires.spice
.include benches/common/drive.spice
.include benches/common/codes.spice

.param period=39.0625n
.param t_sleep={60.25*period}
.param code_a=2064 code_b=2064 code_c=2064
.param t_code_b={1000*period} t_code_c={1001*period}

* STIMULUS
* The loop wakes from minimum delay and runs for 60 cycles. pd is then asserted a
* quarter period after a clock edge, while node 0 is high.
Vrstb rstb_source 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 12n 0 12.2n {vdd})
Vpd pd_source 0 pwl(0 0 {t_sleep} 0 {t_sleep+200p} {vdd})

.control
save v(pd) v(xdut.xline.n0) i(vdd)
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present.
* The bridges and d_cosim integrate nothing, so the standard 7 of the block benches is kept.
set xtrtol=7
* A 200 ps maximum step: the figure is an average or a coarse ratio, not one edge's time.
tran 100p 3555n 0 200p
set wr_singlescale
set wr_vecnames
wrdata sleep.txt v(pd) v(xdut.xline.n0) i(vdd)
.endc
.end
