.subckt charge_pump up upb dn dnb pd slip vctrl vbn vbp vdd vss

* CLAMP
Xclamp_gate pd slip vss vss vdd vdd run sky130_fd_sc_hd__nor2_1
Xclamp vctrl run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ C_loop to vdd well within a cycle

* UP LEG
* Any drop across a switch degenerates its source, so the switches are wide enough to match the legs.
* The half-size dummies on up and dnb take back the switch charge that would reach vctrl through the sources.
Xup_switch up_mid upb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ low drop, sets Iup against Idn
Xup_dummy up_mid up up_mid vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ half of the switch
Xup_source vctrl vbp up_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one starving pMOS unit, G about 0.1

* DOWN LEG
Xdn_switch dn_mid dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ sets Idn against Iup
Xdn_dummy dn_mid dnb dn_mid vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ half of the switch
Xdn_source vctrl vbn dn_mid vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one starving nMOS unit, G about 0.1

* LOOP CAPACITOR
Xloop_cap1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pF, 4 pF at most in all at cap high
Xloop_cap2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pF, 4 pF at most in all at cap high

.ends charge_pump
