.subckt delay_line_stage in out vbn vbp vdd vss
Xstarve_p pull_up vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ two bias units, for the drawn node loads; area for matching
Xswitch_p out in pull_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, the starving device sets the current
Xswitch_n out in pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xstarve_n pull_down vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ two bias units, for the drawn node loads; area for matching
.ends

.subckt delay_line_buffer in out vdd vss
* The first stage is long and narrow to limit its crowbar current on the 2 ns starved edge.
Xfirst_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, limits crowbar current
Xfirst_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, limits crowbar current
Xdrive_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives a mux input and its wire
Xdrive_n out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt delay_line_load in vdd vss
Xgate_p vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as the gate of a mux switch
Xgate_n vss in vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ as the gate of a mux switch
.ends

.subckt delay_line_balance_double in vdd vss
* The gate load of two buffer inputs, drawn as one device of twice the width.
Xgate_p vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as two buffer inputs
Xgate_n vss in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as two buffer inputs
.ends

.subckt delay_line_balance in vdd vss
Xgate_p vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a buffer input
Xgate_n vss in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a buffer input
.ends

.subckt delay_line in line_en vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref fb t8 t24 vdd vss

* INPUT GATE
Xnand_pa gate_b in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xnand_pb gate_b line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xnand_na gate_b in nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ stacked, twice the inverter
Xnand_nb nand_mid line_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ stacked, twice the inverter
Xand_p gate gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xand_n gate gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* INPUT DUMMY
Xlead_a gate lead_mid vbn vbp vdd vss delay_line_stage
Xlead_b lead_mid n0 vbn vbp vdd vss delay_line_stage

* ELEMENTS
Xe0a n0 m0 vbn vbp vdd vss delay_line_stage
Xe0b m0 n1 vbn vbp vdd vss delay_line_stage
Xe1a n1 m1 vbn vbp vdd vss delay_line_stage
Xe1b m1 n2 vbn vbp vdd vss delay_line_stage
Xe2a n2 m2 vbn vbp vdd vss delay_line_stage
Xe2b m2 n3 vbn vbp vdd vss delay_line_stage
Xe3a n3 m3 vbn vbp vdd vss delay_line_stage
Xe3b m3 n4 vbn vbp vdd vss delay_line_stage
Xe4a n4 m4 vbn vbp vdd vss delay_line_stage
Xe4b m4 n5 vbn vbp vdd vss delay_line_stage
Xe5a n5 m5 vbn vbp vdd vss delay_line_stage
Xe5b m5 n6 vbn vbp vdd vss delay_line_stage
Xe6a n6 m6 vbn vbp vdd vss delay_line_stage
Xe6b m6 n7 vbn vbp vdd vss delay_line_stage
Xe7a n7 m7 vbn vbp vdd vss delay_line_stage
Xe7b m7 n8 vbn vbp vdd vss delay_line_stage
Xe8a n8 m8 vbn vbp vdd vss delay_line_stage
Xe8b m8 n9 vbn vbp vdd vss delay_line_stage
Xe9a n9 m9 vbn vbp vdd vss delay_line_stage
Xe9b m9 n10 vbn vbp vdd vss delay_line_stage
Xe10a n10 m10 vbn vbp vdd vss delay_line_stage
Xe10b m10 n11 vbn vbp vdd vss delay_line_stage
Xe11a n11 m11 vbn vbp vdd vss delay_line_stage
Xe11b m11 n12 vbn vbp vdd vss delay_line_stage
Xe12a n12 m12 vbn vbp vdd vss delay_line_stage
Xe12b m12 n13 vbn vbp vdd vss delay_line_stage
Xe13a n13 m13 vbn vbp vdd vss delay_line_stage
Xe13b m13 n14 vbn vbp vdd vss delay_line_stage
Xe14a n14 m14 vbn vbp vdd vss delay_line_stage
Xe14b m14 n15 vbn vbp vdd vss delay_line_stage
Xe15a n15 m15 vbn vbp vdd vss delay_line_stage
Xe15b m15 n16 vbn vbp vdd vss delay_line_stage
Xe16a n16 m16 vbn vbp vdd vss delay_line_stage
Xe16b m16 n17 vbn vbp vdd vss delay_line_stage
Xe17a n17 m17 vbn vbp vdd vss delay_line_stage
Xe17b m17 n18 vbn vbp vdd vss delay_line_stage
Xe18a n18 m18 vbn vbp vdd vss delay_line_stage
Xe18b m18 n19 vbn vbp vdd vss delay_line_stage
Xe19a n19 m19 vbn vbp vdd vss delay_line_stage
Xe19b m19 n20 vbn vbp vdd vss delay_line_stage
Xe20a n20 m20 vbn vbp vdd vss delay_line_stage
Xe20b m20 n21 vbn vbp vdd vss delay_line_stage
Xe21a n21 m21 vbn vbp vdd vss delay_line_stage
Xe21b m21 n22 vbn vbp vdd vss delay_line_stage
Xe22a n22 m22 vbn vbp vdd vss delay_line_stage
Xe22b m22 n23 vbn vbp vdd vss delay_line_stage
Xe23a n23 m23 vbn vbp vdd vss delay_line_stage
Xe23b m23 n24 vbn vbp vdd vss delay_line_stage
Xe24a n24 m24 vbn vbp vdd vss delay_line_stage
Xe24b m24 n25 vbn vbp vdd vss delay_line_stage
Xe25a n25 m25 vbn vbp vdd vss delay_line_stage
Xe25b m25 n26 vbn vbp vdd vss delay_line_stage
Xe26a n26 m26 vbn vbp vdd vss delay_line_stage
Xe26b m26 n27 vbn vbp vdd vss delay_line_stage
Xe27a n27 m27 vbn vbp vdd vss delay_line_stage
Xe27b m27 n28 vbn vbp vdd vss delay_line_stage
Xe28a n28 m28 vbn vbp vdd vss delay_line_stage
Xe28b m28 n29 vbn vbp vdd vss delay_line_stage
Xe29a n29 m29 vbn vbp vdd vss delay_line_stage
Xe29b m29 n30 vbn vbp vdd vss delay_line_stage
Xe30a n30 m30 vbn vbp vdd vss delay_line_stage
Xe30b m30 n31 vbn vbp vdd vss delay_line_stage
Xe31a n31 m31 vbn vbp vdd vss delay_line_stage
Xe31b m31 n32 vbn vbp vdd vss delay_line_stage

* TRAIL DUMMY
Xtrail_a n32 trail_mid vbn vbp vdd vss delay_line_stage
Xtrail_b trail_mid trail_out vbn vbp vdd vss delay_line_stage

* MIDDLE NODE BALANCE
* Each middle node carries the same gate load as a line node, so rising and falling edges
* stay equal even where the pull-up and pull-down currents differ. Without it the high time
* grows along the line at low bias and the clock no longer reaches node 32.
Xlead_mid_balance lead_mid vdd vss delay_line_balance_double
Xm0_balance m0 vdd vss delay_line_balance_double
Xm1_balance m1 vdd vss delay_line_balance_double
Xm2_balance m2 vdd vss delay_line_balance_double
Xm3_balance m3 vdd vss delay_line_balance_double
Xm4_balance m4 vdd vss delay_line_balance_double
Xm5_balance m5 vdd vss delay_line_balance_double
Xm6_balance m6 vdd vss delay_line_balance_double
Xm7_balance m7 vdd vss delay_line_balance_double
Xm8_balance m8 vdd vss delay_line_balance_double
Xm9_balance m9 vdd vss delay_line_balance_double
Xm10_balance m10 vdd vss delay_line_balance_double
Xm11_balance m11 vdd vss delay_line_balance_double
Xm12_balance m12 vdd vss delay_line_balance_double
Xm13_balance m13 vdd vss delay_line_balance_double
Xm14_balance m14 vdd vss delay_line_balance_double
Xm15_balance m15 vdd vss delay_line_balance_double
Xm16_balance m16 vdd vss delay_line_balance_double
Xm17_balance m17 vdd vss delay_line_balance_double
Xm18_balance m18 vdd vss delay_line_balance_double
Xm19_balance m19 vdd vss delay_line_balance_double
Xm20_balance m20 vdd vss delay_line_balance_double
Xm21_balance m21 vdd vss delay_line_balance_double
Xm22_balance m22 vdd vss delay_line_balance_double
Xm23_balance m23 vdd vss delay_line_balance_double
Xm24_balance m24 vdd vss delay_line_balance_double
Xm25_balance m25 vdd vss delay_line_balance_double
Xm26_balance m26 vdd vss delay_line_balance_double
Xm27_balance m27 vdd vss delay_line_balance_double
Xm28_balance m28 vdd vss delay_line_balance_double
Xm29_balance m29 vdd vss delay_line_balance_double
Xm30_balance m30 vdd vss delay_line_balance_double
Xm31_balance m31 vdd vss delay_line_balance_double
Xtrail_mid_balance trail_mid vdd vss delay_line_balance_double

* MUX BUFFERS
Xmux0 n0 tap0 vdd vss delay_line_buffer
Xmux1 n1 tap1 vdd vss delay_line_buffer
Xmux2 n2 tap2 vdd vss delay_line_buffer
Xmux3 n3 tap3 vdd vss delay_line_buffer
Xmux4 n4 tap4 vdd vss delay_line_buffer
Xmux5 n5 tap5 vdd vss delay_line_buffer
Xmux6 n6 tap6 vdd vss delay_line_buffer
Xmux7 n7 tap7 vdd vss delay_line_buffer
Xmux8 n8 tap8 vdd vss delay_line_buffer
Xmux9 n9 tap9 vdd vss delay_line_buffer
Xmux10 n10 tap10 vdd vss delay_line_buffer
Xmux11 n11 tap11 vdd vss delay_line_buffer
Xmux12 n12 tap12 vdd vss delay_line_buffer
Xmux13 n13 tap13 vdd vss delay_line_buffer
Xmux14 n14 tap14 vdd vss delay_line_buffer
Xmux15 n15 tap15 vdd vss delay_line_buffer
Xmux16 n16 tap16 vdd vss delay_line_buffer
Xmux17 n17 tap17 vdd vss delay_line_buffer
Xmux18 n18 tap18 vdd vss delay_line_buffer
Xmux19 n19 tap19 vdd vss delay_line_buffer
Xmux20 n20 tap20 vdd vss delay_line_buffer
Xmux21 n21 tap21 vdd vss delay_line_buffer
Xmux22 n22 tap22 vdd vss delay_line_buffer
Xmux23 n23 tap23 vdd vss delay_line_buffer
Xmux24 n24 tap24 vdd vss delay_line_buffer
Xmux25 n25 tap25 vdd vss delay_line_buffer
Xmux26 n26 tap26 vdd vss delay_line_buffer
Xmux27 n27 tap27 vdd vss delay_line_buffer
Xmux28 n28 tap28 vdd vss delay_line_buffer
Xmux29 n29 tap29 vdd vss delay_line_buffer
Xmux30 n30 tap30 vdd vss delay_line_buffer
Xmux31 n31 tap31 vdd vss delay_line_buffer
Xmux32 n32 mux_dummy vdd vss delay_line_buffer
Xmux32_load mux_dummy vdd vss delay_line_load

* AUX BUFFERS
* Only nodes 0, 8, 24 and 32 drive a second output (ref, t8, t24, fb). Every other node carries
* the gate of a buffer input instead, so each node sees the same load and switches no buffer
* that nothing reads.
Xaux0 n0 ref vdd vss delay_line_buffer
Xaux1_balance n1 vdd vss delay_line_balance
Xaux2_balance n2 vdd vss delay_line_balance
Xaux3_balance n3 vdd vss delay_line_balance
Xaux4_balance n4 vdd vss delay_line_balance
Xaux5_balance n5 vdd vss delay_line_balance
Xaux6_balance n6 vdd vss delay_line_balance
Xaux7_balance n7 vdd vss delay_line_balance
Xaux8 n8 t8 vdd vss delay_line_buffer
Xaux9_balance n9 vdd vss delay_line_balance
Xaux10_balance n10 vdd vss delay_line_balance
Xaux11_balance n11 vdd vss delay_line_balance
Xaux12_balance n12 vdd vss delay_line_balance
Xaux13_balance n13 vdd vss delay_line_balance
Xaux14_balance n14 vdd vss delay_line_balance
Xaux15_balance n15 vdd vss delay_line_balance
Xaux16_balance n16 vdd vss delay_line_balance
Xaux17_balance n17 vdd vss delay_line_balance
Xaux18_balance n18 vdd vss delay_line_balance
Xaux19_balance n19 vdd vss delay_line_balance
Xaux20_balance n20 vdd vss delay_line_balance
Xaux21_balance n21 vdd vss delay_line_balance
Xaux22_balance n22 vdd vss delay_line_balance
Xaux23_balance n23 vdd vss delay_line_balance
Xaux24 n24 t24 vdd vss delay_line_buffer
Xaux25_balance n25 vdd vss delay_line_balance
Xaux26_balance n26 vdd vss delay_line_balance
Xaux27_balance n27 vdd vss delay_line_balance
Xaux28_balance n28 vdd vss delay_line_balance
Xaux29_balance n29 vdd vss delay_line_balance
Xaux30_balance n30 vdd vss delay_line_balance
Xaux31_balance n31 vdd vss delay_line_balance
Xaux32 n32 fb vdd vss delay_line_buffer

.ends
