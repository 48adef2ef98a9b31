.subckt delay_line_wires in line_en vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref fb t8 t24 vdd vss

* The line's own wiring comes from its extracted layout. These are the routes between the
* line and its neighbours at the top level.

* CLOCK INPUT
Cw_in in vss 5f

* BIAS STRAPS
Cw_vbn vbn vss 10f
Cw_vbp vbp vss 10f

* TAPS TO THE MUX
Cw_tap0 tap0 vss 3f
Cw_tap1 tap1 vss 3f
Cw_tap2 tap2 vss 3f
Cw_tap3 tap3 vss 3f
Cw_tap4 tap4 vss 3f
Cw_tap5 tap5 vss 3f
Cw_tap6 tap6 vss 3f
Cw_tap7 tap7 vss 3f
Cw_tap8 tap8 vss 3f
Cw_tap9 tap9 vss 3f
Cw_tap10 tap10 vss 3f
Cw_tap11 tap11 vss 3f
Cw_tap12 tap12 vss 3f
Cw_tap13 tap13 vss 3f
Cw_tap14 tap14 vss 3f
Cw_tap15 tap15 vss 3f
Cw_tap16 tap16 vss 3f
Cw_tap17 tap17 vss 3f
Cw_tap18 tap18 vss 3f
Cw_tap19 tap19 vss 3f
Cw_tap20 tap20 vss 3f
Cw_tap21 tap21 vss 3f
Cw_tap22 tap22 vss 3f
Cw_tap23 tap23 vss 3f
Cw_tap24 tap24 vss 3f
Cw_tap25 tap25 vss 3f
Cw_tap26 tap26 vss 3f
Cw_tap27 tap27 vss 3f
Cw_tap28 tap28 vss 3f
Cw_tap29 tap29 vss 3f
Cw_tap30 tap30 vss 3f
Cw_tap31 tap31 vss 3f

* DETECTOR AND LOGIC CLOCKS
Cw_ref ref vss 5f
Cw_fb fb vss 5f
Cw_t8 t8 vss 5f
Cw_t24 t24 vss 5f
.ends delay_line_wires
