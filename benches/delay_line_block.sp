tapline delay line alone: line delay and element spread at a fixed stand-in bias
* The line is biased by one diode-connected bias unit on each side (nMOS w=1 l=1, pMOS w=4
* l=0.5), each fed by the same fixed current. Every starving device of the line is two such
* units, so each stage carries twice the unit current. The clock comes through a kit clkbuf_4
* on its own supply, line_en is high, and each output carries the 6 fF of its reader (4 fF on
* t8 and t24, as in line_bias).

.param period=39.0625n ibias=6u

* BENCH SUPPLIES AND CLOCK
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} {period} 200p 200p {period/2-200p} {period})
Xclk_buffer clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4

* STAND-IN BIAS
Vbias vdd_bias 0 {vdd}
Ibn vdd_bias vbn {ibias}
Xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
Xbias_p vbp vbp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=0.5
Ibp vbp 0 {ibias}

* THE LINE
Xdut clk vdd vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref fb t8 t24 vdd 0 delay_line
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

.control
let half = 0
save v(vdd) v(vbn) v(vbp) v(ref) v(fb) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29) v(tap30) v(tap31)
op
let half = v(vdd) / 2
echo "vbn_v = $&v(vbn)"
echo "vbp_v = $&v(vbp)"
destroy all
* Hold the step to 20 ps. At 100 ps the crossing times of the 0.8 ns elements scatter by
* tens of ps, which alone spreads them by 6 to 8 %.
tran 20p 280n 0 20p
* third clock edge, after the start-up edges have passed
meas tran ref_rise when v(ref)=$&half rise=3
meas tran fb_rise when v(fb)=$&half rise=3
meas tran ref_fall when v(ref)=$&half fall=3
meas tran fb_fall when v(fb)=$&half fall=3
meas tran r0 when v(tap0)=$&half rise=3
meas tran r1 when v(tap1)=$&half rise=3
meas tran r2 when v(tap2)=$&half rise=3
meas tran r3 when v(tap3)=$&half rise=3
meas tran r4 when v(tap4)=$&half rise=3
meas tran r5 when v(tap5)=$&half rise=3
meas tran r6 when v(tap6)=$&half rise=3
meas tran r7 when v(tap7)=$&half rise=3
meas tran r8 when v(tap8)=$&half rise=3
meas tran r9 when v(tap9)=$&half rise=3
meas tran r10 when v(tap10)=$&half rise=3
meas tran r11 when v(tap11)=$&half rise=3
meas tran r12 when v(tap12)=$&half rise=3
meas tran r13 when v(tap13)=$&half rise=3
meas tran r14 when v(tap14)=$&half rise=3
meas tran r15 when v(tap15)=$&half rise=3
meas tran r16 when v(tap16)=$&half rise=3
meas tran r17 when v(tap17)=$&half rise=3
meas tran r18 when v(tap18)=$&half rise=3
meas tran r19 when v(tap19)=$&half rise=3
meas tran r20 when v(tap20)=$&half rise=3
meas tran r21 when v(tap21)=$&half rise=3
meas tran r22 when v(tap22)=$&half rise=3
meas tran r23 when v(tap23)=$&half rise=3
meas tran r24 when v(tap24)=$&half rise=3
meas tran r25 when v(tap25)=$&half rise=3
meas tran r26 when v(tap26)=$&half rise=3
meas tran r27 when v(tap27)=$&half rise=3
meas tran r28 when v(tap28)=$&half rise=3
meas tran r29 when v(tap29)=$&half rise=3
meas tran r30 when v(tap30)=$&half rise=3
meas tran r31 when v(tap31)=$&half rise=3
let line_delay = (fb_rise - ref_rise) * 1e9
let line_delay_fall = (fb_fall - ref_fall) * 1e9
* element delays from tap to tap (31 elements; node 0 to 31)
let d = vector(31)
let d[0] = (r1 - r0) * 1e9
let d[1] = (r2 - r1) * 1e9
let d[2] = (r3 - r2) * 1e9
let d[3] = (r4 - r3) * 1e9
let d[4] = (r5 - r4) * 1e9
let d[5] = (r6 - r5) * 1e9
let d[6] = (r7 - r6) * 1e9
let d[7] = (r8 - r7) * 1e9
let d[8] = (r9 - r8) * 1e9
let d[9] = (r10 - r9) * 1e9
let d[10] = (r11 - r10) * 1e9
let d[11] = (r12 - r11) * 1e9
let d[12] = (r13 - r12) * 1e9
let d[13] = (r14 - r13) * 1e9
let d[14] = (r15 - r14) * 1e9
let d[15] = (r16 - r15) * 1e9
let d[16] = (r17 - r16) * 1e9
let d[17] = (r18 - r17) * 1e9
let d[18] = (r19 - r18) * 1e9
let d[19] = (r20 - r19) * 1e9
let d[20] = (r21 - r20) * 1e9
let d[21] = (r22 - r21) * 1e9
let d[22] = (r23 - r22) * 1e9
let d[23] = (r24 - r23) * 1e9
let d[24] = (r25 - r24) * 1e9
let d[25] = (r26 - r25) * 1e9
let d[26] = (r27 - r26) * 1e9
let d[27] = (r28 - r27) * 1e9
let d[28] = (r29 - r28) * 1e9
let d[29] = (r30 - r29) * 1e9
let d[30] = (r31 - r30) * 1e9
let d_min = vecmin(d)
let d_max = vecmax(d)
let d_mean = mean(d)
let spread = (d_max - d_min) / d_mean * 100
echo "line_delay_ns = $&line_delay"
echo "line_delay_fall_ns = $&line_delay_fall"
echo "element_min_ns = $&d_min"
echo "element_max_ns = $&d_max"
echo "element_spread_pct = $&spread"
.endc

.end
