.subckt charge_pump up upb dn dnb pd slip vctrl vbn vbp vdd vss

* CLAMP
Xrungate pd slip vss vss vdd vdd run sky130_fd_sc_hd__nor2_1
Xclamp vctrl run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* UP LEG
Xupsw upmid upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xupsrc1 vctrl vbp upmid vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xupsrc2 vctrl vbp upmid vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xupsrc3 vctrl vbp upmid vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* DOWN LEG
Xdnsrc1 vctrl vbn dnmid vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdnsrc2 vctrl vbn dnmid vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdnsrc3 vctrl vbn dnmid vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xdnsw dnmid dn dnen vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xdnoff dnen run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

Xdnbal vdd dnmid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.42 as=0.29 ad=0.29 ps=2.58 pd=2.58

* LOOP CAPACITOR
Xcloop vctrl vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36

.ends
