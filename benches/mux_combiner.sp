mux and edge combiner block testbench
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=39.0625n lsb={period/32} t0=5n edge=100p
.param sweep=1 k=16 cycles=1 taps_on=1 windows_on=1 pd_release=3n
.param step={period+lsb} tset={t0+period}
.param klow={k-8*floor(k/8)} khigh={floor(k/8)}

* SUPPLIES
Vbench vbench 0 {vdd}
Vmux vmux 0 {vdd}
Vcomb vcomb 0 {vdd}

* TAPS
* Each tap rises once a period, one LSB after the one before, through its own buffer.
Vtap0 tap0_src 0 PULSE(0 {vdd*taps_on} {t0+0*lsb} {edge} {edge} {period/2} {period})
Xtap0 tap0_src 0 0 vbench vbench tap0_buf sky130_fd_sc_hd__buf_2
Vmeter0 tap0_buf tap0 0
Vtap1 tap1_src 0 PULSE(0 {vdd*taps_on} {t0+1*lsb} {edge} {edge} {period/2} {period})
Xtap1 tap1_src 0 0 vbench vbench tap1_buf sky130_fd_sc_hd__buf_2
Vmeter1 tap1_buf tap1 0
Vtap2 tap2_src 0 PULSE(0 {vdd*taps_on} {t0+2*lsb} {edge} {edge} {period/2} {period})
Xtap2 tap2_src 0 0 vbench vbench tap2_buf sky130_fd_sc_hd__buf_2
Vmeter2 tap2_buf tap2 0
Vtap3 tap3_src 0 PULSE(0 {vdd*taps_on} {t0+3*lsb} {edge} {edge} {period/2} {period})
Xtap3 tap3_src 0 0 vbench vbench tap3_buf sky130_fd_sc_hd__buf_2
Vmeter3 tap3_buf tap3 0
Vtap4 tap4_src 0 PULSE(0 {vdd*taps_on} {t0+4*lsb} {edge} {edge} {period/2} {period})
Xtap4 tap4_src 0 0 vbench vbench tap4_buf sky130_fd_sc_hd__buf_2
Vmeter4 tap4_buf tap4 0
Vtap5 tap5_src 0 PULSE(0 {vdd*taps_on} {t0+5*lsb} {edge} {edge} {period/2} {period})
Xtap5 tap5_src 0 0 vbench vbench tap5_buf sky130_fd_sc_hd__buf_2
Vmeter5 tap5_buf tap5 0
Vtap6 tap6_src 0 PULSE(0 {vdd*taps_on} {t0+6*lsb} {edge} {edge} {period/2} {period})
Xtap6 tap6_src 0 0 vbench vbench tap6_buf sky130_fd_sc_hd__buf_2
Vmeter6 tap6_buf tap6 0
Vtap7 tap7_src 0 PULSE(0 {vdd*taps_on} {t0+7*lsb} {edge} {edge} {period/2} {period})
Xtap7 tap7_src 0 0 vbench vbench tap7_buf sky130_fd_sc_hd__buf_2
Vmeter7 tap7_buf tap7 0
Vtap8 tap8_src 0 PULSE(0 {vdd*taps_on} {t0+8*lsb} {edge} {edge} {period/2} {period})
Xtap8 tap8_src 0 0 vbench vbench tap8_buf sky130_fd_sc_hd__buf_2
Vmeter8 tap8_buf tap8 0
Vtap9 tap9_src 0 PULSE(0 {vdd*taps_on} {t0+9*lsb} {edge} {edge} {period/2} {period})
Xtap9 tap9_src 0 0 vbench vbench tap9_buf sky130_fd_sc_hd__buf_2
Vmeter9 tap9_buf tap9 0
Vtap10 tap10_src 0 PULSE(0 {vdd*taps_on} {t0+10*lsb} {edge} {edge} {period/2} {period})
Xtap10 tap10_src 0 0 vbench vbench tap10_buf sky130_fd_sc_hd__buf_2
Vmeter10 tap10_buf tap10 0
Vtap11 tap11_src 0 PULSE(0 {vdd*taps_on} {t0+11*lsb} {edge} {edge} {period/2} {period})
Xtap11 tap11_src 0 0 vbench vbench tap11_buf sky130_fd_sc_hd__buf_2
Vmeter11 tap11_buf tap11 0
Vtap12 tap12_src 0 PULSE(0 {vdd*taps_on} {t0+12*lsb} {edge} {edge} {period/2} {period})
Xtap12 tap12_src 0 0 vbench vbench tap12_buf sky130_fd_sc_hd__buf_2
Vmeter12 tap12_buf tap12 0
Vtap13 tap13_src 0 PULSE(0 {vdd*taps_on} {t0+13*lsb} {edge} {edge} {period/2} {period})
Xtap13 tap13_src 0 0 vbench vbench tap13_buf sky130_fd_sc_hd__buf_2
Vmeter13 tap13_buf tap13 0
Vtap14 tap14_src 0 PULSE(0 {vdd*taps_on} {t0+14*lsb} {edge} {edge} {period/2} {period})
Xtap14 tap14_src 0 0 vbench vbench tap14_buf sky130_fd_sc_hd__buf_2
Vmeter14 tap14_buf tap14 0
Vtap15 tap15_src 0 PULSE(0 {vdd*taps_on} {t0+15*lsb} {edge} {edge} {period/2} {period})
Xtap15 tap15_src 0 0 vbench vbench tap15_buf sky130_fd_sc_hd__buf_2
Vmeter15 tap15_buf tap15 0
Vtap16 tap16_src 0 PULSE(0 {vdd*taps_on} {t0+16*lsb} {edge} {edge} {period/2} {period})
Xtap16 tap16_src 0 0 vbench vbench tap16_buf sky130_fd_sc_hd__buf_2
Vmeter16 tap16_buf tap16 0
Vtap17 tap17_src 0 PULSE(0 {vdd*taps_on} {t0+17*lsb} {edge} {edge} {period/2} {period})
Xtap17 tap17_src 0 0 vbench vbench tap17_buf sky130_fd_sc_hd__buf_2
Vmeter17 tap17_buf tap17 0
Vtap18 tap18_src 0 PULSE(0 {vdd*taps_on} {t0+18*lsb} {edge} {edge} {period/2} {period})
Xtap18 tap18_src 0 0 vbench vbench tap18_buf sky130_fd_sc_hd__buf_2
Vmeter18 tap18_buf tap18 0
Vtap19 tap19_src 0 PULSE(0 {vdd*taps_on} {t0+19*lsb} {edge} {edge} {period/2} {period})
Xtap19 tap19_src 0 0 vbench vbench tap19_buf sky130_fd_sc_hd__buf_2
Vmeter19 tap19_buf tap19 0
Vtap20 tap20_src 0 PULSE(0 {vdd*taps_on} {t0+20*lsb} {edge} {edge} {period/2} {period})
Xtap20 tap20_src 0 0 vbench vbench tap20_buf sky130_fd_sc_hd__buf_2
Vmeter20 tap20_buf tap20 0
Vtap21 tap21_src 0 PULSE(0 {vdd*taps_on} {t0+21*lsb} {edge} {edge} {period/2} {period})
Xtap21 tap21_src 0 0 vbench vbench tap21_buf sky130_fd_sc_hd__buf_2
Vmeter21 tap21_buf tap21 0
Vtap22 tap22_src 0 PULSE(0 {vdd*taps_on} {t0+22*lsb} {edge} {edge} {period/2} {period})
Xtap22 tap22_src 0 0 vbench vbench tap22_buf sky130_fd_sc_hd__buf_2
Vmeter22 tap22_buf tap22 0
Vtap23 tap23_src 0 PULSE(0 {vdd*taps_on} {t0+23*lsb} {edge} {edge} {period/2} {period})
Xtap23 tap23_src 0 0 vbench vbench tap23_buf sky130_fd_sc_hd__buf_2
Vmeter23 tap23_buf tap23 0
Vtap24 tap24_src 0 PULSE(0 {vdd*taps_on} {t0+24*lsb} {edge} {edge} {period/2} {period})
Xtap24 tap24_src 0 0 vbench vbench tap24_buf sky130_fd_sc_hd__buf_2
Vmeter24 tap24_buf tap24 0
Vtap25 tap25_src 0 PULSE(0 {vdd*taps_on} {t0+25*lsb} {edge} {edge} {period/2} {period})
Xtap25 tap25_src 0 0 vbench vbench tap25_buf sky130_fd_sc_hd__buf_2
Vmeter25 tap25_buf tap25 0
Vtap26 tap26_src 0 PULSE(0 {vdd*taps_on} {t0+26*lsb} {edge} {edge} {period/2} {period})
Xtap26 tap26_src 0 0 vbench vbench tap26_buf sky130_fd_sc_hd__buf_2
Vmeter26 tap26_buf tap26 0
Vtap27 tap27_src 0 PULSE(0 {vdd*taps_on} {t0+27*lsb} {edge} {edge} {period/2} {period})
Xtap27 tap27_src 0 0 vbench vbench tap27_buf sky130_fd_sc_hd__buf_2
Vmeter27 tap27_buf tap27 0
Vtap28 tap28_src 0 PULSE(0 {vdd*taps_on} {t0+28*lsb} {edge} {edge} {period/2} {period})
Xtap28 tap28_src 0 0 vbench vbench tap28_buf sky130_fd_sc_hd__buf_2
Vmeter28 tap28_buf tap28 0
Vtap29 tap29_src 0 PULSE(0 {vdd*taps_on} {t0+29*lsb} {edge} {edge} {period/2} {period})
Xtap29 tap29_src 0 0 vbench vbench tap29_buf sky130_fd_sc_hd__buf_2
Vmeter29 tap29_buf tap29 0
Vtap30 tap30_src 0 PULSE(0 {vdd*taps_on} {t0+30*lsb} {edge} {edge} {period/2} {period})
Xtap30 tap30_src 0 0 vbench vbench tap30_buf sky130_fd_sc_hd__buf_2
Vmeter30 tap30_buf tap30 0
Vtap31 tap31_src 0 PULSE(0 {vdd*taps_on} {t0+31*lsb} {edge} {edge} {period/2} {period})
Xtap31 tap31_src 0 0 vbench vbench tap31_buf sky130_fd_sc_hd__buf_2
Vmeter31 tap31_buf tap31 0
Xref tap0_src 0 0 vbench vbench set_in sky130_fd_sc_hd__buf_2

* SELECTS
* With sweep = 1 the selects step through k = 0 to 31, and step s takes the tap edge of cycle s + 1,
* which lies half a step from either select change. With sweep = 0 they hold k.
Vslo0 slo0_src 0 PULSE({(1-sweep)*vdd*(1-min(1,abs(klow-0)))} {sweep*vdd+(1-sweep)*vdd*(1-min(1,abs(klow-0)))} {t0+(0+1)*period+0*lsb-step/2} {edge} {edge} {step-edge} {8*step})
Xslo0 slo0_src 0 0 vbench vbench slo0 sky130_fd_sc_hd__buf_2
Vslo1 slo1_src 0 PULSE({(1-sweep)*vdd*(1-min(1,abs(klow-1)))} {sweep*vdd+(1-sweep)*vdd*(1-min(1,abs(klow-1)))} {t0+(1+1)*period+1*lsb-step/2} {edge} {edge} {step-edge} {8*step})
Xslo1 slo1_src 0 0 vbench vbench slo1 sky130_fd_sc_hd__buf_2
Vslo2 slo2_src 0 PULSE({(1-sweep)*vdd*(1-min(1,abs(klow-2)))} {sweep*vdd+(1-sweep)*vdd*(1-min(1,abs(klow-2)))} {t0+(2+1)*period+2*lsb-step/2} {edge} {edge} {step-edge} {8*step})
Xslo2 slo2_src 0 0 vbench vbench slo2 sky130_fd_sc_hd__buf_2
Vslo3 slo3_src 0 PULSE({(1-sweep)*vdd*(1-min(1,abs(klow-3)))} {sweep*vdd+(1-sweep)*vdd*(1-min(1,abs(klow-3)))} {t0+(3+1)*period+3*lsb-step/2} {edge} {edge} {step-edge} {8*step})
Xslo3 slo3_src 0 0 vbench vbench slo3 sky130_fd_sc_hd__buf_2
Vslo4 slo4_src 0 PULSE({(1-sweep)*vdd*(1-min(1,abs(klow-4)))} {sweep*vdd+(1-sweep)*vdd*(1-min(1,abs(klow-4)))} {t0+(4+1)*period+4*lsb-step/2} {edge} {edge} {step-edge} {8*step})
Xslo4 slo4_src 0 0 vbench vbench slo4 sky130_fd_sc_hd__buf_2
Vslo5 slo5_src 0 PULSE({(1-sweep)*vdd*(1-min(1,abs(klow-5)))} {sweep*vdd+(1-sweep)*vdd*(1-min(1,abs(klow-5)))} {t0+(5+1)*period+5*lsb-step/2} {edge} {edge} {step-edge} {8*step})
Xslo5 slo5_src 0 0 vbench vbench slo5 sky130_fd_sc_hd__buf_2
Vslo6 slo6_src 0 PULSE({(1-sweep)*vdd*(1-min(1,abs(klow-6)))} {sweep*vdd+(1-sweep)*vdd*(1-min(1,abs(klow-6)))} {t0+(6+1)*period+6*lsb-step/2} {edge} {edge} {step-edge} {8*step})
Xslo6 slo6_src 0 0 vbench vbench slo6 sky130_fd_sc_hd__buf_2
Vslo7 slo7_src 0 PULSE({(1-sweep)*vdd*(1-min(1,abs(klow-7)))} {sweep*vdd+(1-sweep)*vdd*(1-min(1,abs(klow-7)))} {t0+(7+1)*period+7*lsb-step/2} {edge} {edge} {step-edge} {8*step})
Xslo7 slo7_src 0 0 vbench vbench slo7 sky130_fd_sc_hd__buf_2
Vshi0 shi0_src 0 PULSE({(1-sweep)*vdd*(1-min(1,abs(khigh-0)))} {sweep*vdd+(1-sweep)*vdd*(1-min(1,abs(khigh-0)))} {t0+(0+1)*period+0*lsb-step/2} {edge} {edge} {8*step-edge} {1})
Xshi0 shi0_src 0 0 vbench vbench shi0 sky130_fd_sc_hd__buf_2
Vshi1 shi1_src 0 PULSE({(1-sweep)*vdd*(1-min(1,abs(khigh-1)))} {sweep*vdd+(1-sweep)*vdd*(1-min(1,abs(khigh-1)))} {t0+(8+1)*period+8*lsb-step/2} {edge} {edge} {8*step-edge} {1})
Xshi1 shi1_src 0 0 vbench vbench shi1 sky130_fd_sc_hd__buf_2
Vshi2 shi2_src 0 PULSE({(1-sweep)*vdd*(1-min(1,abs(khigh-2)))} {sweep*vdd+(1-sweep)*vdd*(1-min(1,abs(khigh-2)))} {t0+(16+1)*period+16*lsb-step/2} {edge} {edge} {8*step-edge} {1})
Xshi2 shi2_src 0 0 vbench vbench shi2 sky130_fd_sc_hd__buf_2
Vshi3 shi3_src 0 PULSE({(1-sweep)*vdd*(1-min(1,abs(khigh-3)))} {sweep*vdd+(1-sweep)*vdd*(1-min(1,abs(khigh-3)))} {t0+(24+1)*period+24*lsb-step/2} {edge} {edge} {8*step-edge} {1})
Xshi3 shi3_src 0 0 vbench vbench shi3 sky130_fd_sc_hd__buf_2

* WINDOWS AND POWER-DOWN
* set_win frames the ref edge of cycle 1. rst_win frames tap k of cycle 1 + cycles, and opens on
* t24 of the cycle before for k < 16 or on t8 of the same cycle otherwise.
Vset_win set_win_src 0 PULSE(0 {vdd*windows_on} {tset-period/4} {edge} {edge} {period} 1)
Xset_win set_win_src 0 0 vbench vbench set_win sky130_fd_sc_hd__buf_2
Vrst_win rst_win_src 0 PULSE(0 {vdd*windows_on} {tset+cycles*period-period/4+floor(k/16)*period/2} {edge} {edge} {period} 1)
Xrst_win rst_win_src 0 0 vbench vbench rst_win sky130_fd_sc_hd__buf_2
Vpd pd_src 0 PULSE({vdd} 0 {pd_release} {edge} {edge} 1 2)
Xpd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

* DEVICES UNDER TEST
Xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 slo0 slo1 slo2 slo3 slo4 slo5 slo6 slo7 shi0 shi1 shi2 shi3 rst_in vmux 0 tap_mux
Xcombiner set_in set_win rst_in rst_win pd pwm vcomb 0 edge_combiner

* PWM LOAD
Xload pwm 0 0 vbench vbench pwm_next sky130_fd_sc_hd__inv_4
Cwire pwm 0 20f

.control
set wr_singlescale
let period = 39.0625e-9
let lsb = period/32
let t0 = 5e-9
let tset = t0 + period

* MUX PATHS
save v(rst_in) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) v(vbench)
tran 10p 1300n
let half = v(vbench)[0]/2
let delay_min = 1
let delay_max = -1
let failed = 0
let s = 0
while s < 32
  let start = t0 + (s + 1)*period + s*lsb - 3e-9
  let delay = 1
  meas tran delay trig v(tap$&s) val=$&half rise=1 td=$&start targ v(rst_in) val=$&half rise=1 td=$&start
  if delay > 5e-9
    let failed = failed + 1
  end
  if delay < delay_min
    let delay_min = delay
  end
  if delay > delay_max
    let delay_max = delay
  end
  echo "path $&s delay $&delay"
  let s = s + 1
end
let mux_delay_ps = delay_max*1e12
let mux_spread_ps = (delay_max - delay_min)*1e12
echo "mux_delay_ps = $&mux_delay_ps"
echo "mux_spread_ps = $&mux_spread_ps"
echo "mux_failed_paths = $&failed"
.endc

.end
