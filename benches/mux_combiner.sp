mux and edge combiner
.include cells/wires/tap_mux_wires.spice

.param period=39.0625n lsb={period/32} t0=4n
.param route=5f

* SUPPLIES
Vbench vbench 0 {vdd}
Vmux vmux 0 {vdd}
Vcomb vcomb 0 {vdd}

* TAPS
* A buf_1 into a short route gives edges of about 0.5 ns, like the line's tap buffers. The meter
* between route and pin carries the charge the mux inputs draw from the taps.
Vtap0 tap0_src 0 PULSE(0 {vdd} {t0+0*lsb} 100p 100p {period/2-100p} {period})
Xtap0 tap0_src 0 0 vbench vbench tap0_route sky130_fd_sc_hd__buf_1
Ctap0 tap0_route 0 {route}
Vmeter0 tap0_route tap0 0
Vtap1 tap1_src 0 PULSE(0 {vdd} {t0+1*lsb} 100p 100p {period/2-100p} {period})
Xtap1 tap1_src 0 0 vbench vbench tap1_route sky130_fd_sc_hd__buf_1
Ctap1 tap1_route 0 {route}
Vmeter1 tap1_route tap1 0
Vtap2 tap2_src 0 PULSE(0 {vdd} {t0+2*lsb} 100p 100p {period/2-100p} {period})
Xtap2 tap2_src 0 0 vbench vbench tap2_route sky130_fd_sc_hd__buf_1
Ctap2 tap2_route 0 {route}
Vmeter2 tap2_route tap2 0
Vtap3 tap3_src 0 PULSE(0 {vdd} {t0+3*lsb} 100p 100p {period/2-100p} {period})
Xtap3 tap3_src 0 0 vbench vbench tap3_route sky130_fd_sc_hd__buf_1
Ctap3 tap3_route 0 {route}
Vmeter3 tap3_route tap3 0
Vtap4 tap4_src 0 PULSE(0 {vdd} {t0+4*lsb} 100p 100p {period/2-100p} {period})
Xtap4 tap4_src 0 0 vbench vbench tap4_route sky130_fd_sc_hd__buf_1
Ctap4 tap4_route 0 {route}
Vmeter4 tap4_route tap4 0
Vtap5 tap5_src 0 PULSE(0 {vdd} {t0+5*lsb} 100p 100p {period/2-100p} {period})
Xtap5 tap5_src 0 0 vbench vbench tap5_route sky130_fd_sc_hd__buf_1
Ctap5 tap5_route 0 {route}
Vmeter5 tap5_route tap5 0
Vtap6 tap6_src 0 PULSE(0 {vdd} {t0+6*lsb} 100p 100p {period/2-100p} {period})
Xtap6 tap6_src 0 0 vbench vbench tap6_route sky130_fd_sc_hd__buf_1
Ctap6 tap6_route 0 {route}
Vmeter6 tap6_route tap6 0
Vtap7 tap7_src 0 PULSE(0 {vdd} {t0+7*lsb} 100p 100p {period/2-100p} {period})
Xtap7 tap7_src 0 0 vbench vbench tap7_route sky130_fd_sc_hd__buf_1
Ctap7 tap7_route 0 {route}
Vmeter7 tap7_route tap7 0
Vtap8 tap8_src 0 PULSE(0 {vdd} {t0+8*lsb} 100p 100p {period/2-100p} {period})
Xtap8 tap8_src 0 0 vbench vbench tap8_route sky130_fd_sc_hd__buf_1
Ctap8 tap8_route 0 {route}
Vmeter8 tap8_route tap8 0
Vtap9 tap9_src 0 PULSE(0 {vdd} {t0+9*lsb} 100p 100p {period/2-100p} {period})
Xtap9 tap9_src 0 0 vbench vbench tap9_route sky130_fd_sc_hd__buf_1
Ctap9 tap9_route 0 {route}
Vmeter9 tap9_route tap9 0
Vtap10 tap10_src 0 PULSE(0 {vdd} {t0+10*lsb} 100p 100p {period/2-100p} {period})
Xtap10 tap10_src 0 0 vbench vbench tap10_route sky130_fd_sc_hd__buf_1
Ctap10 tap10_route 0 {route}
Vmeter10 tap10_route tap10 0
Vtap11 tap11_src 0 PULSE(0 {vdd} {t0+11*lsb} 100p 100p {period/2-100p} {period})
Xtap11 tap11_src 0 0 vbench vbench tap11_route sky130_fd_sc_hd__buf_1
Ctap11 tap11_route 0 {route}
Vmeter11 tap11_route tap11 0
Vtap12 tap12_src 0 PULSE(0 {vdd} {t0+12*lsb} 100p 100p {period/2-100p} {period})
Xtap12 tap12_src 0 0 vbench vbench tap12_route sky130_fd_sc_hd__buf_1
Ctap12 tap12_route 0 {route}
Vmeter12 tap12_route tap12 0
Vtap13 tap13_src 0 PULSE(0 {vdd} {t0+13*lsb} 100p 100p {period/2-100p} {period})
Xtap13 tap13_src 0 0 vbench vbench tap13_route sky130_fd_sc_hd__buf_1
Ctap13 tap13_route 0 {route}
Vmeter13 tap13_route tap13 0
Vtap14 tap14_src 0 PULSE(0 {vdd} {t0+14*lsb} 100p 100p {period/2-100p} {period})
Xtap14 tap14_src 0 0 vbench vbench tap14_route sky130_fd_sc_hd__buf_1
Ctap14 tap14_route 0 {route}
Vmeter14 tap14_route tap14 0
Vtap15 tap15_src 0 PULSE(0 {vdd} {t0+15*lsb} 100p 100p {period/2-100p} {period})
Xtap15 tap15_src 0 0 vbench vbench tap15_route sky130_fd_sc_hd__buf_1
Ctap15 tap15_route 0 {route}
Vmeter15 tap15_route tap15 0
Vtap16 tap16_src 0 PULSE(0 {vdd} {t0+16*lsb} 100p 100p {period/2-100p} {period})
Xtap16 tap16_src 0 0 vbench vbench tap16_route sky130_fd_sc_hd__buf_1
Ctap16 tap16_route 0 {route}
Vmeter16 tap16_route tap16 0
Vtap17 tap17_src 0 PULSE(0 {vdd} {t0+17*lsb} 100p 100p {period/2-100p} {period})
Xtap17 tap17_src 0 0 vbench vbench tap17_route sky130_fd_sc_hd__buf_1
Ctap17 tap17_route 0 {route}
Vmeter17 tap17_route tap17 0
Vtap18 tap18_src 0 PULSE(0 {vdd} {t0+18*lsb} 100p 100p {period/2-100p} {period})
Xtap18 tap18_src 0 0 vbench vbench tap18_route sky130_fd_sc_hd__buf_1
Ctap18 tap18_route 0 {route}
Vmeter18 tap18_route tap18 0
Vtap19 tap19_src 0 PULSE(0 {vdd} {t0+19*lsb} 100p 100p {period/2-100p} {period})
Xtap19 tap19_src 0 0 vbench vbench tap19_route sky130_fd_sc_hd__buf_1
Ctap19 tap19_route 0 {route}
Vmeter19 tap19_route tap19 0
Vtap20 tap20_src 0 PULSE(0 {vdd} {t0+20*lsb} 100p 100p {period/2-100p} {period})
Xtap20 tap20_src 0 0 vbench vbench tap20_route sky130_fd_sc_hd__buf_1
Ctap20 tap20_route 0 {route}
Vmeter20 tap20_route tap20 0
Vtap21 tap21_src 0 PULSE(0 {vdd} {t0+21*lsb} 100p 100p {period/2-100p} {period})
Xtap21 tap21_src 0 0 vbench vbench tap21_route sky130_fd_sc_hd__buf_1
Ctap21 tap21_route 0 {route}
Vmeter21 tap21_route tap21 0
Vtap22 tap22_src 0 PULSE(0 {vdd} {t0+22*lsb} 100p 100p {period/2-100p} {period})
Xtap22 tap22_src 0 0 vbench vbench tap22_route sky130_fd_sc_hd__buf_1
Ctap22 tap22_route 0 {route}
Vmeter22 tap22_route tap22 0
Vtap23 tap23_src 0 PULSE(0 {vdd} {t0+23*lsb} 100p 100p {period/2-100p} {period})
Xtap23 tap23_src 0 0 vbench vbench tap23_route sky130_fd_sc_hd__buf_1
Ctap23 tap23_route 0 {route}
Vmeter23 tap23_route tap23 0
Vtap24 tap24_src 0 PULSE(0 {vdd} {t0+24*lsb} 100p 100p {period/2-100p} {period})
Xtap24 tap24_src 0 0 vbench vbench tap24_route sky130_fd_sc_hd__buf_1
Ctap24 tap24_route 0 {route}
Vmeter24 tap24_route tap24 0
Vtap25 tap25_src 0 PULSE(0 {vdd} {t0+25*lsb} 100p 100p {period/2-100p} {period})
Xtap25 tap25_src 0 0 vbench vbench tap25_route sky130_fd_sc_hd__buf_1
Ctap25 tap25_route 0 {route}
Vmeter25 tap25_route tap25 0
Vtap26 tap26_src 0 PULSE(0 {vdd} {t0+26*lsb} 100p 100p {period/2-100p} {period})
Xtap26 tap26_src 0 0 vbench vbench tap26_route sky130_fd_sc_hd__buf_1
Ctap26 tap26_route 0 {route}
Vmeter26 tap26_route tap26 0
Vtap27 tap27_src 0 PULSE(0 {vdd} {t0+27*lsb} 100p 100p {period/2-100p} {period})
Xtap27 tap27_src 0 0 vbench vbench tap27_route sky130_fd_sc_hd__buf_1
Ctap27 tap27_route 0 {route}
Vmeter27 tap27_route tap27 0
Vtap28 tap28_src 0 PULSE(0 {vdd} {t0+28*lsb} 100p 100p {period/2-100p} {period})
Xtap28 tap28_src 0 0 vbench vbench tap28_route sky130_fd_sc_hd__buf_1
Ctap28 tap28_route 0 {route}
Vmeter28 tap28_route tap28 0
Vtap29 tap29_src 0 PULSE(0 {vdd} {t0+29*lsb} 100p 100p {period/2-100p} {period})
Xtap29 tap29_src 0 0 vbench vbench tap29_route sky130_fd_sc_hd__buf_1
Ctap29 tap29_route 0 {route}
Vmeter29 tap29_route tap29 0
Vtap30 tap30_src 0 PULSE(0 {vdd} {t0+30*lsb} 100p 100p {period/2-100p} {period})
Xtap30 tap30_src 0 0 vbench vbench tap30_route sky130_fd_sc_hd__buf_1
Ctap30 tap30_route 0 {route}
Vmeter30 tap30_route tap30 0
Vtap31 tap31_src 0 PULSE(0 {vdd} {t0+31*lsb} 100p 100p {period/2-100p} {period})
Xtap31 tap31_src 0 0 vbench vbench tap31_route sky130_fd_sc_hd__buf_1
Ctap31 tap31_route 0 {route}
Vmeter31 tap31_route tap31 0

* REF, NODE 0 THROUGH ITS OWN BUFFER
Xref tap0_src 0 0 vbench vbench set_in sky130_fd_sc_hd__buf_1
Cref set_in 0 {route}

* SELECTS
* Held at k, each run sets them
Vslo0 slo0_src 0 0
Xslo0 slo0_src 0 0 vbench vbench slo0 sky130_fd_sc_hd__buf_2
Vslo1 slo1_src 0 0
Xslo1 slo1_src 0 0 vbench vbench slo1 sky130_fd_sc_hd__buf_2
Vslo2 slo2_src 0 0
Xslo2 slo2_src 0 0 vbench vbench slo2 sky130_fd_sc_hd__buf_2
Vslo3 slo3_src 0 0
Xslo3 slo3_src 0 0 vbench vbench slo3 sky130_fd_sc_hd__buf_2
Vslo4 slo4_src 0 0
Xslo4 slo4_src 0 0 vbench vbench slo4 sky130_fd_sc_hd__buf_2
Vslo5 slo5_src 0 0
Xslo5 slo5_src 0 0 vbench vbench slo5 sky130_fd_sc_hd__buf_2
Vslo6 slo6_src 0 0
Xslo6 slo6_src 0 0 vbench vbench slo6 sky130_fd_sc_hd__buf_2
Vslo7 slo7_src 0 0
Xslo7 slo7_src 0 0 vbench vbench slo7 sky130_fd_sc_hd__buf_2
Vshi0 shi0_src 0 0
Xshi0 shi0_src 0 0 vbench vbench shi0 sky130_fd_sc_hd__buf_2
Vshi1 shi1_src 0 0
Xshi1 shi1_src 0 0 vbench vbench shi1 sky130_fd_sc_hd__buf_2
Vshi2 shi2_src 0 0
Xshi2 shi2_src 0 0 vbench vbench shi2 sky130_fd_sc_hd__buf_2
Vshi3 shi3_src 0 0
Xshi3 shi3_src 0 0 vbench vbench shi3 sky130_fd_sc_hd__buf_2

* WINDOWS
* set_win frames the first ref edge at t0, so it starts high. rst_win frames tap k one or more
* cycles later, and each run places it.
Vset_win set_win_src 0 PULSE({vdd} 0 {t0+period*3/4} 100p 100p 1 2)
Xset_win set_win_src 0 0 vbench vbench set_win sky130_fd_sc_hd__buf_2
Vrst_win rst_win_src 0 PULSE(0 {vdd} {t0+period*3/4} 100p 100p {period} 1)
Xrst_win rst_win_src 0 0 vbench vbench rst_win sky130_fd_sc_hd__buf_2

* POWER-DOWN
* Released before the first edge. The pulse in series is placed by the run that tests the clear.
Vpd_release pd_release 0 PULSE({vdd} 0 1n 100p 100p 1 2)
Vpd_pulse pd_src pd_release PULSE(0 {vdd} 1 100p 100p 5n 2)
Xpd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

* BLOCKS
* Crst_in and Cset_in are the routes to the flops, equal on both sides.
Xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 slo0 slo1 slo2 slo3 slo4 slo5 slo6 slo7 shi0 shi1 shi2 shi3 rst_in vmux 0 tap_mux
Xmux_wires tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 slo0 slo1 slo2 slo3 slo4 slo5 slo6 slo7 shi0 shi1 shi2 shi3 rst_in vmux 0 tap_mux_wires
Xcombiner set_in set_win rst_in rst_win pd pwm vcomb 0 edge_combiner
Crst_in rst_in 0 15f
Cset_in set_in 0 15f

* PWM LOAD
Xload pwm 0 0 vbench vbench pwm_next sky130_fd_sc_hd__inv_4
Cpwm pwm 0 20f

.control
save v(vbench) v(rst_in) v(pwm) v(pd) i(vmux) i(vcomb) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31) i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) i(vmeter4) i(vmeter5) i(vmeter6) i(vmeter7) i(vmeter8) i(vmeter9) i(vmeter10) i(vmeter11) i(vmeter12) i(vmeter13) i(vmeter14) i(vmeter15) i(vmeter16) i(vmeter17) i(vmeter18) i(vmeter19) i(vmeter20) i(vmeter21) i(vmeter22) i(vmeter23) i(vmeter24) i(vmeter25) i(vmeter26) i(vmeter27) i(vmeter28) i(vmeter29) i(vmeter30) i(vmeter31)

* CONSTANTS AND RESULTS
* Every vector is made here, ahead of the first analysis, so it outlives the plot of each run.
let period = 39.0625e-9
let lsb = period/32
let t0 = 4e-9
let supply = 0
let half = 0
let ten = 0
let ninety = 0
let failures = 0
let delay_min = 1
let delay_max = -1
let offset_min = 1
let offset_max = -1
let width_offset_ps = -1
let mux_supply_ua = -1
let mux_input_ua = -1
let comb_supply_ua = -1
let tap_rise_ps = -1
let pd_to_low_ps = -1
let pwm_after_pd_v = 9
let run = 0
let runs = 34
let k = 0
let cycles = 1
let pd_at = 1
let low = 0
let high = 0
let select = 0
let level = 0
let open = 0
let tstop = 0
let tpre = 0
let start = 0
let tend = 0
let offset = 0
let paths = 0

op
let supply = v(vbench)
let half = supply/2
let ten = supply/10
let ninety = supply*0.9

* RUNS
* The set edge is the first ref edge at t0. Runs 0 to 31 take tap k one cycle later, run 32 takes
* k = 16 three cycles later, and run 33 pulses pd while set_q is high, so pwm rises again after the
* pulse unless the flops clear. Each run stops soon after its reset edge.
while run lt runs
  let k = run
  let cycles = 1
  if run gt 31
    let k = 16
  end
  if run eq 32
    let cycles = 3
  end
  if run eq 33
    let pd_at = t0 + 10e-9
  end

  * SELECTS, WINDOW AND PD
  let low = k - 8*floor(k/8)
  let high = floor(k/8)
  let select = 0
  while select lt 8
    let level = 0
    if select eq low
      let level = supply
    end
    alter vslo$&select dc = $&level
    let select = select + 1
  end
  let select = 0
  while select lt 4
    let level = 0
    if select eq high
      let level = supply
    end
    alter vshi$&select dc = $&level
    let select = select + 1
  end
  let open = t0 + cycles*period - period/4
  if k ge 16
    let open = open + period/2
  end
  alter @vrst_win[pulse] = [ 0 $&supply $&open 100p 100p $&period 1 ]
  alter @vpd_pulse[pulse] = [ 0 $&supply $&pd_at 100p 100p 5n 2 ]

  let tstop = t0 + cycles*period + k*lsb + 3e-9
  tran 20p $&tstop

  * PWM EDGES
  let tpre = t0 - 2e-9
  let m_up = -1
  let m_down = -1
  let m_before = 9
  let m_after = 9
  meas tran m_up when v(pwm)=$&half rise=1 td=$&tpre > /dev/null
  meas tran m_down when v(pwm)=$&half fall=1 td=$&tpre > /dev/null
  meas tran m_before max v(pwm) from=1.5e-9 to=$&tpre > /dev/null
  if m_before gt half
    let failures = failures + 1
    echo "run $&run: pwm high before the set edge"
  end

  * MUX PATH AND WIDTH
  if run lt 33
    let start = t0 + cycles*period + k*lsb - 1e-9
    let m_delay = -1
    meas tran m_delay trig v(tap$&k) val=$&half rise=1 td=$&start targ v(rst_in) val=$&half rise=1 td=$&start > /dev/null
    let start = m_down + 0.5e-9
    meas tran m_after max v(pwm) from=$&start to=$&tstop > /dev/null
    if m_delay lt 0 | m_up lt tpre | m_down lt m_up | m_after gt half
      let failures = failures + 1
      echo "run $&run: edge not found"
    else
      let offset = m_down - m_up - (32*cycles + k)*lsb
      echo "run $&run k $&k N $&cycles: mux delay $&m_delay, width offset $&offset"
      if run lt 32
        let paths = paths + 1
        if m_delay lt delay_min
          let delay_min = m_delay
        end
        if m_delay gt delay_max
          let delay_max = m_delay
        end
      end
      if offset lt offset_min
        let offset_min = offset
      end
      if offset gt offset_max
        let offset_max = offset
      end
      if run eq 16
        let width_offset_ps = offset*1e12
      end
    end
  end

  * SUPPLY
  * The combiner's three cycles hold the rising pwm edge, against one pulse in 128 cycles at lock,
  * so its average is high.
  if run eq 16
    let start = t0 + period/2
    let tend = start + period
    meas tran m_mux avg i(vmux) from=$&start to=$&tend > /dev/null
    let mux_input_ua = 0
    let select = 0
    while select lt 32
      let charging = i(vmeter$&select)*(i(vmeter$&select) gt 0)
      meas tran m_input avg charging from=$&start to=$&tend > /dev/null
      let mux_input_ua = mux_input_ua + m_input*1e6
      let select = select + 1
    end
    let start = t0 + period/4
    meas tran m_rise trig v(tap16) val=$&ten rise=1 td=$&start targ v(tap16) val=$&ninety rise=1 td=$&start > /dev/null
    let mux_supply_ua = -m_mux*1e6
    let tap_rise_ps = m_rise*1e12
  end
  if run eq 32
    let start = t0 - 1e-9
    let tend = start + 3*period
    meas tran m_comb avg i(vcomb) from=$&start to=$&tend > /dev/null
    let comb_supply_ua = -m_comb*1e6
  end

  * POWER-DOWN
  if run eq 33
    let start = pd_at - 1e-9
    let m_pd = -1
    meas tran m_pd trig v(pd) val=$&half rise=1 td=$&start targ v(pwm) val=$&half fall=1 td=$&start > /dev/null
    let start = pd_at + 6e-9
    meas tran m_after max v(pwm) from=$&start to=$&tstop > /dev/null
    if m_pd lt 0 | m_up lt tpre
      let failures = failures + 1
      echo "run $&run: pd edge not found"
    else
      let pd_to_low_ps = m_pd*1e12
      let pwm_after_pd_v = m_after
    end
  end
  let run = run + 1
end

* FIGURES
* A figure still at its starting value was not measured, so it counts as a failure.
if paths lt 32 | width_offset_ps lt 0 | mux_supply_ua lt 0 | mux_input_ua lt 0 | comb_supply_ua lt 0 | pd_to_low_ps lt 0
  let failures = failures + 1
end
let mux_delay_ps = delay_max*1e12
let mux_spread_ps = (delay_max - delay_min)*1e12
let width_spread_ps = (offset_max - offset_min)*1e12
echo "mux_delay_ps = $&mux_delay_ps"
echo "mux_spread_ps = $&mux_spread_ps"
echo "width_offset_ps = $&width_offset_ps"
echo "width_spread_ps = $&width_spread_ps"
echo "pd_to_low_ps = $&pd_to_low_ps"
echo "pwm_after_pd_v = $&pwm_after_pd_v"
echo "tap_rise_ps = $&tap_rise_ps"
echo "mux_supply_ua = $&mux_supply_ua"
echo "mux_input_ua = $&mux_input_ua"
echo "comb_supply_ua = $&comb_supply_ua"
echo "failures = $&failures"
.endc

.end
