tapline exact pulses at the typical corner after wake and lock
.include cells/tapline.spice
.include cells/wires/delay_line_wires.spice
.include cells/wires/tap_mux_wires.spice
.include cells/wires/tapline_wires.spice
.include benches/common/drive.spice
.include benches/common/codes.spice
.include benches/common/transient.spice

* Frames start at the 11th clock edge after release and every 128 cycles after it. The
* first frame runs while the loop locks, then come the ref, high and low frames.
.param period=39.0625n
.param t_release={5.75*period}
.param code_a=2064 code_b=3039 code_c=1056
.param t_code_b={200*period} t_code_c={330*period}

* STIMULUS
Vrstb rstb_source 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 12n 0 12.2n {vdd})
Vpd pd_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)

.control
save v(pd) v(pwm) v(xdut.vctrl) i(vdd)
tran $&edge_step 16992n 0 $&edge_step
set wr_singlescale
set wr_vecnames
wrdata pulses_typ.txt v(pd) v(pwm) v(xdut.vctrl) i(vdd)
.endc
.end
