pfd_pump detector and charge pump around lock

.param per=39.0625n high={per/2-50p} t_ref={10n}
.param t_en={t_ref-1.5n} t_clear_en={t_ref+3*per-1.5n} t_pd={t_ref+5.75*per}
.param vlock_lo=0.8 vlock_mid=1.05 vlock_hi=1.3 skew=100p

* DETECTOR AND PUMP BEHIND KIT BUFFERS
* The stand-in line bias runs from its own supply, so the core supply carries the detector
* and the pump alone.
.subckt stage refsrc fbsrc ensrc pdsrc vctrl vdd vbuf vbias
Xref_buf refsrc 0 0 vbuf vbuf ref sky130_fd_sc_hd__clkbuf_4
Xfb_buf fbsrc 0 0 vbuf vbuf fb sky130_fd_sc_hd__clkbuf_4
Xen_buf ensrc 0 0 vbuf vbuf en sky130_fd_sc_hd__buf_2
Xpd_buf pdsrc 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_2
Xbias_en_buf vbuf 0 0 vbuf vbuf bias_en sky130_fd_sc_hd__buf_2
Xpfd ref fb en up upb dn dnb slip vdd 0 pfd
Xpump up upb dn dnb bias_en pd slip vctrl vbn vbp vdd 0 charge_pump
Xbias vbn vbp vbias line_bias
Cw_ref ref 0 10f
Cw_fb fb 0 10f
Cw_en en 0 20f
Cw_vctrl vctrl 0 15f
Cw_up up 0 8f
Cw_upb upb 0 8f
Cw_dn dn 0 8f
Cw_dnb dnb 0 8f
Cw_slip slip 0 8f
.ends stage

* PUMP ALONE WITH STATIC SWITCHES
.subckt static_pump upsrc dnsrc vctrl vdd vbuf vbias
Xupb_inv upsrc 0 0 vbuf vbuf upb sky130_fd_sc_hd__inv_1
Xup_inv upb 0 0 vbuf vbuf up sky130_fd_sc_hd__inv_1
Xdnb_inv dnsrc 0 0 vbuf vbuf dnb sky130_fd_sc_hd__inv_1
Xdn_inv dnb 0 0 vbuf vbuf dn sky130_fd_sc_hd__inv_1
Xbias_en_buf vbuf 0 0 vbuf vbuf bias_en sky130_fd_sc_hd__buf_2
Xpump up upb dn dnb bias_en 0 0 vctrl vbn vbp vdd 0 charge_pump
Xbias vbn vbp vbias line_bias
.ends static_pump

* LINE BIAS STAND-IN
* Four diodes of each of the line's starving devices carry 20 uA, about 5 uA a unit as at lock.
.subckt line_bias vbn vbp vbias
Ibn vbias vbn 20u
Cbn vbn 0 1p
Xbn0 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbn1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbn2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbn3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Ibp vbp 0 20u
Cbp vbp vbias 1p
Xbp0 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xbp1 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xbp2 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xbp3 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends line_bias

* SUPPLIES
Vbuf vbuf 0 {vdd}
Vbias vbias 0 {vdd}
Vcore vdd 0 {vdd}
Vcore_mid vdd_mid 0 {vdd}

* STIMULUS
* fb of one cycle pairs with ref of the next, so the fb trains start one period after the arming edge.
Vref refsrc 0 pulse(0 {vdd} {t_ref} 50p 50p {high} {per})
Vfb_equal fb_equal 0 pulse(0 {vdd} {t_ref+per} 50p 50p {high} {per})
Vfb_early fb_early 0 pulse(0 {vdd} {t_ref+per-skew} 50p 50p {high} {per})
Vfb_late fb_late 0 pulse(0 {vdd} {t_ref+per+skew} 50p 50p {high} {per})
Vfb_short fb_short 0 pulse(0 {vdd} {t_ref+0.7*per} 50p 50p {high} {per})
Vfb_none fb_none 0 0
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+50p} {vdd})
Ven_clear en_clear 0 pwl(0 0 {t_clear_en} 0 {t_clear_en+50p} {vdd})
Vpd_off pd_off 0 0
Vpd_float pd_float 0 pwl(0 0 {t_pd} 0 {t_pd+50p} {vdd} {t_pd+30n} {vdd} {t_pd+30.05n} 0)

* HELD VCTRL, EQUAL AND SKEWED EDGES
Xlock_lo refsrc fb_equal en_src pd_off vc_lo vdd vbuf vbias stage
Xlock_mid refsrc fb_equal en_src pd_off vc_mid vdd_mid vbuf vbias stage
Xlock_hi refsrc fb_equal en_src pd_off vc_hi vdd vbuf vbias stage
Xearly refsrc fb_early en_src pd_off vc_early vdd vbuf vbias stage
Xlate refsrc fb_late en_src pd_off vc_late vdd vbuf vbias stage
Vlock_lo vc_lo 0 {vlock_lo}
Vlock_mid vc_mid 0 {vlock_mid}
Vlock_hi vc_hi 0 {vlock_hi}
Vlock_early vc_early 0 {vlock_mid}
Vlock_late vc_late 0 {vlock_mid}

* FREE VCTRL, RIPPLE THEN PD CLAMP
Xfloat refsrc fb_equal en_src pd_float vc_float vdd vbuf vbias stage
.ic v(vc_float)={vlock_mid}

* CLEAR OF A DETECTOR STARTED ARMED WITH DN HIGH, THEN ARMING WITH A SHORT LINE
Xclear refsrc fb_short en_clear pd_off vc_clear vdd vbuf vbias stage
.ic v(vc_clear)={vlock_mid} v(xclear.xpfd.armed)={vdd} v(xclear.xpfd.dnq)={vdd}

* SLIP WITH NO FB
Xslip refsrc fb_none en_src pd_off vc_slip vdd vbuf vbias stage
.ic v(vc_slip)={vlock_lo}

* PUMP CURRENT
Vsweep sweep 0 {vlock_mid}
Vicp_up sweep vc_up 0
Vicp_dn sweep vc_dn 0
Vup_on up_on 0 {vdd}
Vdn_on dn_on 0 {vdd}
Xicp_up up_on pd_off vc_up vdd vbuf vbias static_pump
Xicp_dn pd_off dn_on vc_dn vdd vbuf vbias static_pump

.control
* PUMP CURRENT OVER THE LOCK RANGE
dc Vsweep 0.775 1.325 0.025
let iup = -i(Vicp_up)
let idn = i(Vicp_dn)
let match = 100*abs(iup-idn)/(0.5*(iup+idn))
meas dc iup_lo find iup at=0.8
meas dc idn_lo find idn at=0.8
meas dc iup_mid find iup at=1.05
meas dc idn_mid find idn at=1.05
meas dc iup_hi find iup at=1.3
meas dc idn_hi find idn at=1.3
meas dc pump_match_pct max match from=0.8 to=1.3
let icp_up_ua = iup_mid*1e6
let icp_dn_ua = idn_mid*1e6
let icp_lo = 0.5*(iup_lo+idn_lo)
let icp_mid = 0.5*(iup_mid+idn_mid)
let icp_hi = 0.5*(iup_hi+idn_hi)
let icp_up_lo_ua = iup_lo*1e6
let icp_dn_lo_ua = idn_lo*1e6
let icp_up_hi_ua = iup_hi*1e6
let icp_dn_hi_ua = idn_hi*1e6
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "icp_up_lo_ua = $&icp_up_lo_ua"
echo "icp_dn_lo_ua = $&icp_dn_lo_ua"
echo "icp_up_hi_ua = $&icp_up_hi_ua"
echo "icp_dn_hi_ua = $&icp_dn_hi_ua"
echo "pump_match_pct = $&pump_match_pct"
set icp_lo_keep = $&icp_lo
set icp_mid_keep = $&icp_mid
set icp_hi_keep = $&icp_hi

* TRANSIENT
save v(vdd) v(vbuf) v(xlock_mid.up) v(xlock_mid.dn) v(xlock_mid.vbn) v(xlock_mid.vbp)
save i(Vlock_lo) i(Vlock_mid) i(Vlock_hi) i(Vlock_early) i(Vlock_late) i(Vcore_mid)
save v(vc_float) v(xfloat.pd) v(xclear.up) v(xclear.dn) v(xslip.slip) v(vc_slip)
tran 20p 270n
meas tran vsupply find v(vdd) at=1n
let vhalf = 0.5*vsupply
let per = 39.0625e-9
let t_ref = 10e-9
let icp_lo = $icp_lo_keep
let icp_mid = $icp_mid_keep
let icp_hi = $icp_hi_keep
let t0 = t_ref+1.5*per
let t1 = t0+4*per
let t_mid = t_ref+2.5*per
let t_float = t_ref+4.5*per
let t_float_end = t_float+per
let t_pd = t_ref+5.75*per
let t_pd_end = t_pd+25e-9
let t_clear_en = t_ref+3*per-1.5e-9
let t_arm = t_ref+3*per
let t_arm_end = t_arm+0.6*per
let t_slip_end = t_ref+3*per

* RESET PULSE AT EQUAL EDGES
meas tran up_width trig v(xlock_mid.up) val=$&vhalf td=$&t_mid rise=1 targ v(xlock_mid.up) val=$&vhalf td=$&t_mid fall=1
meas tran dn_width trig v(xlock_mid.dn) val=$&vhalf td=$&t_mid rise=1 targ v(xlock_mid.dn) val=$&vhalf td=$&t_mid fall=1
let reset_up_ps = up_width*1e12
let reset_dn_ps = dn_width*1e12
let reset_ps = 0.5*(reset_up_ps+reset_dn_ps)
echo "reset_up_ps = $&reset_up_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "reset_ps = $&reset_ps"

* STATIC OFFSET AT EQUAL EDGES
* Positive charge raises vctrl (net up).
meas tran q_lo integ i(Vlock_lo) from=$&t0 to=$&t1
meas tran q_mid integ i(Vlock_mid) from=$&t0 to=$&t1
meas tran q_hi integ i(Vlock_hi) from=$&t0 to=$&t1
let offset_lo_ps = q_lo/4/icp_lo*1e12
let offset_ps = q_mid/4/icp_mid*1e12
let offset_hi_ps = q_hi/4/icp_hi*1e12
let q_mid_fc = q_mid/4*1e15
echo "q_mid_fc = $&q_mid_fc"
echo "offset_lo_ps = $&offset_lo_ps"
echo "offset_ps = $&offset_ps"
echo "offset_hi_ps = $&offset_hi_ps"

* SIGN: EARLY FB GIVES DN, LATE FB GIVES UP
meas tran q_early integ i(Vlock_early) from=$&t0 to=$&t1
meas tran q_late integ i(Vlock_late) from=$&t0 to=$&t1
let early_fb_ps = q_early/4/icp_mid*1e12
let late_fb_ps = q_late/4/icp_mid*1e12
echo "early_fb_ps = $&early_fb_ps"
echo "late_fb_ps = $&late_fb_ps"

* SUPPLY AND BIAS KICK AT LOCK
meas tran i_core avg i(Vcore_mid) from=$&t0 to=$&t1
let supply_ua = -i_core*1e6
echo "supply_ua = $&supply_ua"
meas tran vbn_max max v(xlock_mid.vbn) from=$&t_float to=$&t_float_end
meas tran vbn_min min v(xlock_mid.vbn) from=$&t_float to=$&t_float_end
meas tran vbp_max max v(xlock_mid.vbp) from=$&t_float to=$&t_float_end
meas tran vbp_min min v(xlock_mid.vbp) from=$&t_float to=$&t_float_end
let vbn_kick_mv = (vbn_max-vbn_min)*1e3
let vbp_kick_mv = (vbp_max-vbp_min)*1e3
echo "vbn_kick_mv = $&vbn_kick_mv"
echo "vbp_kick_mv = $&vbp_kick_mv"

* RIPPLE ON THE FREE LOOP CAPACITOR
meas tran vf_max max v(vc_float) from=$&t_float to=$&t_float_end
meas tran vf_min min v(vc_float) from=$&t_float to=$&t_float_end
let ripple_uv = (vf_max-vf_min)*1e6
echo "ripple_uv = $&ripple_uv"

* PD CLAMP
let vclamped = vsupply-0.01
meas tran pd_clamp_time trig v(xfloat.pd) val=$&vhalf rise=1 targ v(vc_float) val=$&vclamped rise=1
meas tran vc_pd find v(vc_float) at=$&t_pd_end
let pd_clamp_ns = pd_clamp_time*1e9
let pd_clamp_mv = (vsupply-vc_pd)*1e3
echo "pd_clamp_ns = $&pd_clamp_ns"
echo "pd_clamp_mv = $&pd_clamp_mv"

* CLEAR BY PFD_EN LOW
meas tran dn_start find v(xclear.dn) at=0
meas tran dn_clear_time when v(xclear.dn)=$&vhalf fall=1
meas tran up_idle max v(xclear.up) from=1n to=$&t_clear_en
meas tran dn_idle max v(xclear.dn) from=1n to=$&t_clear_en
meas tran up_arm max v(xclear.up) from=$&t_arm to=$&t_arm_end
meas tran first_dn trig v(xclear.dn) val=$&vhalf td=$&t_arm rise=1 targ v(xclear.dn) val=$&vhalf td=$&t_arm fall=1
let clear_dn_start_v = dn_start
let clear_dn_ps = dn_clear_time*1e12
let clear_up_idle_v = up_idle
let clear_dn_idle_v = dn_idle
let arm_up_max_v = up_arm
let first_dn_ns = first_dn*1e9
echo "clear_dn_start_v = $&clear_dn_start_v"
echo "clear_dn_ps = $&clear_dn_ps"
echo "clear_up_idle_v = $&clear_up_idle_v"
echo "clear_dn_idle_v = $&clear_dn_idle_v"
echo "arm_up_max_v = $&arm_up_max_v"
echo "first_dn_ns = $&first_dn_ns"

* SLIP ON TWO REF EDGES WITH NO FB
meas tran slip_rise1 when v(xslip.slip)=$&vhalf rise=1
meas tran slip_rise2 when v(xslip.slip)=$&vhalf rise=2
meas tran slip_width trig v(xslip.slip) val=$&vhalf rise=1 targ v(xslip.slip) val=$&vhalf fall=1
meas tran vc_slip_end find v(vc_slip) at=$&t_slip_end
let slip_ref_edge = (slip_rise1-t_ref)/per+1
let slip_ns = slip_width*1e9
let slip_repeat_cycles = (slip_rise2-slip_rise1)/per
let slip_clamp_mv = (vsupply-vc_slip_end)*1e3
echo "slip_ref_edge = $&slip_ref_edge"
echo "slip_ns = $&slip_ns"
echo "slip_repeat_cycles = $&slip_repeat_cycles"
echo "slip_clamp_mv = $&slip_clamp_mv"
.endc
.end
