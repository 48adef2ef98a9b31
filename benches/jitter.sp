tapline edge jitter of the line at lock, estimated from the starving devices' noise
.include cells/wires/delay_line_wires.spice

* ngspice's noise analysis does not run with KLU, so this deck uses the sparse solver.
.options sparse

.param period=39.0625n
.param vctrl_set=0.9

* BENCH SUPPLIES AND CLOCK
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} {period} 200p 200p {period/2-200p} {period})
Xclk_buffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
Venable enable_source 0 {vdd}
Xenable_buffer enable_source 0 0 vbench vbench enable sky130_fd_sc_hd__buf_2
Vctrl vctrl 0 {vctrl_set} ac 1

* LINE AND BIAS
Xbias vctrl enable vbn vbp vdd 0 replica_bias
Xline clk enable vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref fb t8 t24 vdd 0 delay_line
Xline_wires clk enable vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref fb t8 t24 vdd 0 delay_line_wires

* STARVING DEVICE PROBES
* Copies of one stage's starving devices on the line's bias nodes, drains held at half the
* supply. Their current noise, device and bias together, times each edge.
Xprobe_p probe_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
Vprobe_p probe_p probe_mid 0
Xprobe_n probe_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vprobe_n probe_mid probe_n 0
Vprobe_mid probe_mid 0 {vdd/2}
Hsense_p sense_p 0 Vprobe_p 1
Hsense_n sense_n 0 Vprobe_n 1

.control
let p = 39.0625e-9
let t_short = 7 * p
let supply = 0
let half = 0
let low = 0
let high = 0
let step = 0
let vctrl_lock = 0
let probe_p_ua = 0
let probe_n_ua = 0
let density_p = 0
let density_n = 0
let band_p = 0
let band_n = 0
op
let supply = v(vdd)
let half = supply / 2
destroy all

* LOCK SEARCH
* Bisect vctrl until the third edge's line delay is one period.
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

* PROBE CURRENTS AND NOISE AT LOCK
* The line rests with the clock low. Each noise run leaves its spectrum in the plot before
* the integrated one.
alterparam vctrl_set = $&vctrl_lock
reset
op
let probe_p_ua = abs(i(vprobe_p)) * 1e6
let probe_n_ua = abs(i(vprobe_n)) * 1e6
destroy all
noise v(sense_p) vctrl lin 2 1e9 1.1e9
setplot previous
let density_p = onoise_spectrum[0]
destroy all
noise v(sense_n) vctrl lin 2 1e9 1.1e9
setplot previous
let density_n = onoise_spectrum[0]
destroy all
noise v(sense_p) vctrl dec 20 4e5 25.6e6
let band_p = onoise_total
destroy all
noise v(sense_n) vctrl dec 20 4e5 25.6e6
let band_n = onoise_total
destroy all

* JITTER
* An edge's time error is its noise charge over the charging time, one stage's share of the
* period, divided by the current: sqrt(S t / 2) / I for the one-sided white density S at 1 GHz.
* The node after element k has passed 2k stages, half of each kind. Noise from about the loop
* bandwidth (0.1 of the clock over 2 pi, 400 kHz) to the clock moves every stage alike and is
* taken as a line-wide delay change T sigma_I / I, half the period on each kind of stage.
let stage_time = p / 64
let edge_p = sqrt(density_p^2 * stage_time / 2) / (probe_p_ua * 1e-6) * 1e12
let edge_n = sqrt(density_n^2 * stage_time / 2) / (probe_n_ua * 1e-6) * 1e12
let node32_white = sqrt(32 * (edge_p^2 + edge_n^2))
let line_common = p / 2 * (band_p / (probe_p_ua * 1e-6) + band_n / (probe_n_ua * 1e-6)) * 1e12
let node32_jitter = sqrt(node32_white^2 + line_common^2)
echo "probe_p_ua = $&probe_p_ua"
echo "probe_n_ua = $&probe_n_ua"
let density_p_pa = density_p * 1e12
let density_n_pa = density_n * 1e12
echo "density_p_pa_rthz = $&density_p_pa"
echo "density_n_pa_rthz = $&density_n_pa"
echo "edge_jitter_p_ps = $&edge_p"
echo "edge_jitter_n_ps = $&edge_n"
echo "node32_white_jitter_ps = $&node32_white"
echo "line_common_jitter_ps = $&line_common"
echo "node32_jitter_ps = $&node32_jitter"
.endc
.end
