tapline delay line and replica bias at a fixed control voltage
.include cells/wires/delay_line_wires.spice

.param period=39.0625n
.param vctrl_set=0.9 enable_level={vdd}

* BENCH SUPPLIES AND CLOCK
* The bias has its own supply so that line and bias currents read apart.
Vdd vdd 0 {vdd}
Vbias_supply vdd_bias 0 {vdd}
Vbench vbench 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} {period} 200p 200p {period/2-200p} {period})
Xclk_buffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
Venable enable_source 0 {enable_level}
Xenable_buffer enable_source 0 0 vbench vbench enable sky130_fd_sc_hd__buf_2
Vctrl vctrl 0 {vctrl_set}

* LINE AND BIAS
Xbias vctrl enable vbn vbp vdd_bias 0 replica_bias
Xline clk enable vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref fb t8 t24 vdd 0 delay_line
Xline_wires clk enable vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref fb t8 t24 vdd 0 delay_line_wires

* LOADS OF THE MUX, DETECTOR AND COMBINER
Ctap0 tap0 0 6f
Ctap1 tap1 0 6f
Ctap2 tap2 0 6f
Ctap3 tap3 0 6f
Ctap4 tap4 0 6f
Ctap5 tap5 0 6f
Ctap6 tap6 0 6f
Ctap7 tap7 0 6f
Ctap8 tap8 0 6f
Ctap9 tap9 0 6f
Ctap10 tap10 0 6f
Ctap11 tap11 0 6f
Ctap12 tap12 0 6f
Ctap13 tap13 0 6f
Ctap14 tap14 0 6f
Ctap15 tap15 0 6f
Ctap16 tap16 0 6f
Ctap17 tap17 0 6f
Ctap18 tap18 0 6f
Ctap19 tap19 0 6f
Ctap20 tap20 0 6f
Ctap21 tap21 0 6f
Ctap22 tap22 0 6f
Ctap23 tap23 0 6f
Ctap24 tap24 0 6f
Ctap25 tap25 0 6f
Ctap26 tap26 0 6f
Ctap27 tap27 0 6f
Ctap28 tap28 0 6f
Ctap29 tap29 0 6f
Ctap30 tap30 0 6f
Ctap31 tap31 0 6f
Cref ref 0 6f
Cfb fb 0 6f
Ct8 t8 0 4f
Ct24 t24 0 4f

* BIAS NODE PROBES
* Zero in the transient, used by the small-signal run only.
Iprobe_n 0 vbn dc 0 ac 1
Iprobe_p 0 vbp dc 0 ac 0

.control
save v(vdd) v(vbn) v(vbp) v(clk) v(xline.n0) v(xline.n32) i(vdd) i(vbias_supply)
let p = 39.0625e-9
let t_short = 7 * p
let t_long = 10 * p
let t_from = 4 * p
let t_to = 7 * p
let supply = 0
let half = 0
let low = 0
let high = 0
let step = 0
let vctrl_lock = 0
let delay_up = 0
let delay_down = 0
op
let supply = v(vdd)
let half = supply / 2
destroy all

* LOCK SEARCH
* Bisect vctrl until the third edge's line delay is one period, as the trim search does.
let high = supply
while step < 9
  let middle = (low + high) / 2
  alterparam vctrl_set = $&middle
  reset
  tran 20p $&t_short 0 100p
  meas tran node0_rise when v(xline.n0)=$&half rise=3
  meas tran node32_rise when v(xline.n32)=$&half rise=3
  let delay = node32_rise - node0_rise
  if delay > p
    let low = middle
  else
    let high = middle
  end
  destroy all
  let step = step + 1
end
let vctrl_lock = (low + high) / 2
echo "vctrl_lock_v = $&vctrl_lock"

* CURRENTS AND INPUT DELAY AT LOCK
alterparam vctrl_set = $&vctrl_lock
reset
tran 20p $&t_short 0 100p
meas tran clk_rise when v(clk)=$&half rise=3
meas tran node0_rise when v(xline.n0)=$&half rise=3
meas tran node32_rise when v(xline.n32)=$&half rise=3
meas tran node32_fall when v(xline.n32)=$&half fall=3
meas tran line_current avg i(vdd) from=$&t_from to=$&t_to
meas tran bias_current avg i(vbias_supply) from=$&t_from to=$&t_to
let line_delay = (node32_rise - node0_rise) * 1e9
let input_delay = (node0_rise - clk_rise) * 1e9
let node32_high = (node32_fall - node32_rise) * 1e9
let line_ua = -line_current * 1e6
let bias_ua = -bias_current * 1e6
echo "line_delay_lock_ns = $&line_delay"
echo "input_delay_ns = $&input_delay"
echo "node32_high_ns = $&node32_high"
echo "line_ua = $&line_ua"
echo "bias_ua = $&bias_ua"
destroy all

* DELAY SLOPE AT LOCK
let vctrl_up = vctrl_lock + 0.02
alterparam vctrl_set = $&vctrl_up
reset
tran 20p $&t_short 0 100p
meas tran node0_rise when v(xline.n0)=$&half rise=3
meas tran node32_rise when v(xline.n32)=$&half rise=3
let delay_up = node32_rise - node0_rise
destroy all
let vctrl_down = vctrl_lock - 0.02
alterparam vctrl_set = $&vctrl_down
reset
tran 20p $&t_short 0 100p
meas tran node0_rise when v(xline.n0)=$&half rise=3
meas tran node32_rise when v(xline.n32)=$&half rise=3
let delay_down = node32_rise - node0_rise
destroy all
let kd = (delay_down - delay_up) / 0.04 * 1e9
echo "kd_ns_per_v = $&kd"

* BIAS TIME CONSTANTS AT LOCK
* The line rests with the clock low, and the pole of each bias node is read from its impedance.
alterparam vctrl_set = $&vctrl_lock
reset
op
ac dec 40 1e5 1e10
let z_vbn = abs(v(vbn))
meas ac z_vbn_dc find z_vbn at=1e5
let z_vbn_pole = z_vbn_dc / sqrt(2)
meas ac f_vbn when z_vbn=z_vbn_pole fall=1
let tau_vbn = 1e9 / (2 * pi * f_vbn)
echo "tau_vbn_ns = $&tau_vbn"
destroy all
alter @iprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
ac dec 40 1e5 1e10
let z_vbp = abs(v(vbp))
meas ac z_vbp_dc find z_vbp at=1e5
let z_vbp_pole = z_vbp_dc / sqrt(2)
meas ac f_vbp when z_vbp=z_vbp_pole fall=1
let tau_vbp = 1e9 / (2 * pi * f_vbp)
echo "tau_vbp_ns = $&tau_vbp"
destroy all
alter @iprobe_p[acmag] = 0

* RANGE AT THE RAILS
alterparam vctrl_set = $&supply
reset
tran 20p $&t_long 0 100p
meas tran node0_rise when v(xline.n0)=$&half rise=3
meas tran node32_rise when v(xline.n32)=$&half rise=3
let line_delay = (node32_rise - node0_rise) * 1e9
echo "line_delay_vdd_ns = $&line_delay"
destroy all
alterparam vctrl_set = 0
reset
tran 20p $&t_long 0 100p
meas tran node0_rise when v(xline.n0)=$&half rise=3
meas tran node32_rise when v(xline.n32)=$&half rise=3
let line_delay = (node32_rise - node0_rise) * 1e9
echo "line_delay_zero_ns = $&line_delay"
destroy all

* POWER-DOWN
* bias_en and line_en low with the clock running and vctrl at the rail.
alterparam vctrl_set = $&supply
alterparam enable_level = 0
reset
tran 20p $&t_short 0 100p
meas tran line_current avg i(vdd) from=$&t_from to=$&t_to
meas tran bias_current avg i(vbias_supply) from=$&t_from to=$&t_to
let pd_na = -(line_current + bias_current) * 1e9
echo "pd_current_na = $&pd_na"
.endc
.end
