.subckt charge_pump_gate a b on on_b vdd vss
Xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ low Vt: ten times the standard device's conductance at 0.88 V, ss_cold; least width for the least channel charge
Xp a on_b b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ low Vt at its least length: fifty times the standard device's conductance there
.ends

.subckt charge_pump_buffer plus minus out bias_en vbn vdd vss
* Five-transistor OTA in unity gain. The nMOS pair follows every corner's lock voltage at
* 1.62 V, where a pMOS pair runs out of headroom.
Xin_p mirror plus tail vss sky130_fd_pr__nfet_01v8 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ W/L 16, near weak inversion: the buffer's output resistance is 1/gm, and Iup - Idn flows through it
Xin_n out minus tail vss sky130_fd_pr__nfet_01v8 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ as in_p
Xload_d mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ W/L 16 for a low source-gate drop: at W/L 8 the mirror node left the pair too little drain voltage at the top of the range at ss_cold (9.6 mV off); L 2 for gain and matching
Xload_o out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ as load_d
* The buffer sinks or sources Iup - Idn whenever both legs steer into the dummy node, and the
* offset that this costs is what the drains carry onto vctrl at each switch, so the tail runs
* at three units, the most that the 10 uA budget allows.
Xtail0 tail vbn tail_sw vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one starving unit
Xtail1 tail vbn tail_sw vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one starving unit
Xtail2 tail vbn tail_sw vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one starving unit
Xtail_sw tail_sw bias_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ open in power-down, where vbn sits at vdd
.ends

.subckt charge_pump up upb dn dnb bias_en hold slip vctrl vbn vbp vdd vss

* ENABLE
* The sources follow bias_en, not hold: vbn and vbp sit at the rails until the bias is on.
* vbp stays on the ports as the top cell wires it; the up sources take vbp_up (UP BIAS).
Xen_p en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xen_n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* CLAMP
Xclamp_gate hold slip vss vss vdd vdd run sky130_fd_sc_hd__nor2_1
Xclamp vctrl run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ C_loop to vdd well within a cycle

* UP BIAS
* The up sources take their gate from a diode of their own length, fed by two nMOS devices
* like the down sources. A copy of the line's vbp diode at L = 0.5 ran 17 % low at ss_cold,
* where vdd - vctrl leaves the source 0.7 V against 1.15 V across the diode; at W/L = 8 and
* L of 1 or more the same gap costs about 4 %. L = 2 gives the area that the match needs.
Xbias_enable0 bias_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.57 l=0.2 as=0.1653 ad=0.1653 ps=1.72 pd=1.72 $ a seventh of the line's vbp diode switch, scaled to one unit
Xbias_enable1 bias_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.57 l=0.2 as=0.1653 ad=0.1653 ps=1.72 pd=1.72 $ as bias_enable0
Xbias_diode0 vbp_up vbp_up bias_top vdd sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ W/L 8 keeps the source's saturation voltage low; L 2 for matching
Xbias_diode1 vbp_up vbp_up bias_top vdd sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as bias_diode0
Xbias_feed0 vbp_up vbn bias_bottom vss sky130_fd_pr__nfet_01v8 w=3 l=5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as dn_source
Xbias_feed1 vbp_up vbn bias_bottom vss sky130_fd_pr__nfet_01v8 w=3 l=5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ as dn_source
Xbias_feed_enable0 bias_bottom bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ as dn_enable
Xbias_feed_enable1 bias_bottom bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ as dn_enable
Xbias_pull vbp_up bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ holds the sources off in power-down

* UP SOURCE
* Two separate units on each side: a device of twice the width does not carry twice the current
* of one unit (narrow-width effect), and the bias diodes are units.
Xup_enable0 up_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.57 l=0.2 as=0.1653 ad=0.1653 ps=1.72 pd=1.72 $ as bias_enable, so the sources and their diode drop alike
Xup_enable1 up_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.57 l=0.2 as=0.1653 ad=0.1653 ps=1.72 pd=1.72 $ as bias_enable
Xup_source0 up_drain vbp_up up_top vdd sky130_fd_pr__pfet_01v8 w=16.4 l=2 as=4.756 ad=4.756 ps=33.38 pd=33.38 $ the diode and 2.5 %, which centres the match over the corners
Xup_source1 up_drain vbp_up up_top vdd sky130_fd_pr__pfet_01v8 w=16.4 l=2 as=4.756 ad=4.756 ps=33.38 pd=33.38 $ as up_source0

* DOWN SOURCE
* The down sources and the up bias feeds each carry about the current of one vbn diode unit
* (w = 1, l = 1 in the bias) from a device of fifteen times its area. At the unit's own size
* the up and dn currents of one pump differed by 6.3 % (one sigma of 20 mismatch runs at tt),
* and the difference flows through the dummy-node buffer: the offset that it left on the dummy
* node and the static offset spread by 44 ps (one sigma). With these and the up devices at
* L = 2 they differ by 1.8 %. Both sides take the same device, so the nominal match holds.
Xdn_enable0 dn_bottom bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ a fifth of the vbn diodes' switch, which carries five units
Xdn_enable1 dn_bottom bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ a fifth of the vbn diodes' switch
Xdn_source0 dn_drain vbn dn_bottom vss sky130_fd_pr__nfet_01v8 w=3 l=5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ W/L 0.6 gives one unit's current at L = 5
Xdn_source1 dn_drain vbn dn_bottom vss sky130_fd_pr__nfet_01v8 w=3 l=5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ two units in all, G about 0.1

* STEERING
* Each source always conducts, into vctrl or into the dummy node that the buffer holds at
* vctrl, so its drain never moves. All four pairs load up, upb, dn and dnb alike.
Xup_on up_drain vctrl up upb vdd vss charge_pump_gate
Xup_off up_drain dummy upb up vdd vss charge_pump_gate
Xdn_on dn_drain vctrl dn dnb vdd vss charge_pump_gate
Xdn_off dn_drain dummy dnb dn vdd vss charge_pump_gate

* DUMMY NODE
Xbuffer vctrl dummy dummy bias_en vbn vdd vss charge_pump_buffer
Xdummy_pull dummy bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ in power-down the node would float and charge for microseconds through the low-Vt gates; held at vdd with vctrl; L 0.2 as every pMOS off against vdd
Xdummy_cap dummy vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, holds the node through each switch edge and sets the buffer's pole

* LOOP CAPACITOR
Xloop_cap1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pF, 4 pF at most in all at cap high
Xloop_cap2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pF, 4 pF at most in all at cap high

.ends charge_pump
