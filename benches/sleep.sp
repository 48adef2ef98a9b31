tapline power-down current entered from a running loop
.include cells/tapline.spice
.include cells/wires/delay_line_wires.spice
.include cells/wires/tap_mux_wires.spice
.include cells/wires/tapline_wires.spice
.include benches/common/drive.spice
.include benches/common/codes.spice
.include benches/common/transient.spice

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
tran $&average_step 3555n 0 $&average_step
set wr_singlescale
set wr_vecnames
wrdata sleep.txt v(pd) v(xdut.xline.n0) i(vdd)
.endc
.end
