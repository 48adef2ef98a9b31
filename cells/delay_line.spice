.subckt delay_line_stage in out vbn vbp vdd vss
Xstarve_p pull_up vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide for headroom, area for matching
Xswitch_p out in pull_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, the starving device sets the current
Xswitch_n out in pull_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xstarve_n pull_down vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ area for matching
.ends

.subckt delay_line_buffer in out vdd vss
* The first stage is long and narrow to limit its crowbar current on the 2 ns starved edge.
Xfirst_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, limits crowbar current
Xfirst_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, limits crowbar current
Xdrive_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives a mux input and its wire
Xdrive_n out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends

.subckt delay_line_load in vdd vss
Xgate_p vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as the gate of a mux switch
Xgate_n vss in vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ as the gate of a mux switch
.ends

.subckt delay_line_balance in vdd vss
Xgate_p vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a buffer input
Xgate_n vss in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ as a buffer input
.ends

.subckt delay_line in line_en vbn vbp tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 ref fb t8 t24 vdd vss

* INPUT GATE
Xnand_pa gate_b in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xnand_pb gate_b line_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xnand_na gate_b in nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ stacked, twice the inverter
Xnand_nb nand_mid line_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ stacked, twice the inverter
Xand_p gate gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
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
Xlead_mid_balance_a lead_mid vdd vss delay_line_balance
Xlead_mid_balance_b lead_mid vdd vss delay_line_balance
Xm0_balance_a m0 vdd vss delay_line_balance
Xm0_balance_b m0 vdd vss delay_line_balance
Xm1_balance_a m1 vdd vss delay_line_balance
Xm1_balance_b m1 vdd vss delay_line_balance
Xm2_balance_a m2 vdd vss delay_line_balance
Xm2_balance_b m2 vdd vss delay_line_balance
Xm3_balance_a m3 vdd vss delay_line_balance
Xm3_balance_b m3 vdd vss delay_line_balance
Xm4_balance_a m4 vdd vss delay_line_balance
Xm4_balance_b m4 vdd vss delay_line_balance
Xm5_balance_a m5 vdd vss delay_line_balance
Xm5_balance_b m5 vdd vss delay_line_balance
Xm6_balance_a m6 vdd vss delay_line_balance
Xm6_balance_b m6 vdd vss delay_line_balance
Xm7_balance_a m7 vdd vss delay_line_balance
Xm7_balance_b m7 vdd vss delay_line_balance
Xm8_balance_a m8 vdd vss delay_line_balance
Xm8_balance_b m8 vdd vss delay_line_balance
Xm9_balance_a m9 vdd vss delay_line_balance
Xm9_balance_b m9 vdd vss delay_line_balance
Xm10_balance_a m10 vdd vss delay_line_balance
Xm10_balance_b m10 vdd vss delay_line_balance
Xm11_balance_a m11 vdd vss delay_line_balance
Xm11_balance_b m11 vdd vss delay_line_balance
Xm12_balance_a m12 vdd vss delay_line_balance
Xm12_balance_b m12 vdd vss delay_line_balance
Xm13_balance_a m13 vdd vss delay_line_balance
Xm13_balance_b m13 vdd vss delay_line_balance
Xm14_balance_a m14 vdd vss delay_line_balance
Xm14_balance_b m14 vdd vss delay_line_balance
Xm15_balance_a m15 vdd vss delay_line_balance
Xm15_balance_b m15 vdd vss delay_line_balance
Xm16_balance_a m16 vdd vss delay_line_balance
Xm16_balance_b m16 vdd vss delay_line_balance
Xm17_balance_a m17 vdd vss delay_line_balance
Xm17_balance_b m17 vdd vss delay_line_balance
Xm18_balance_a m18 vdd vss delay_line_balance
Xm18_balance_b m18 vdd vss delay_line_balance
Xm19_balance_a m19 vdd vss delay_line_balance
Xm19_balance_b m19 vdd vss delay_line_balance
Xm20_balance_a m20 vdd vss delay_line_balance
Xm20_balance_b m20 vdd vss delay_line_balance
Xm21_balance_a m21 vdd vss delay_line_balance
Xm21_balance_b m21 vdd vss delay_line_balance
Xm22_balance_a m22 vdd vss delay_line_balance
Xm22_balance_b m22 vdd vss delay_line_balance
Xm23_balance_a m23 vdd vss delay_line_balance
Xm23_balance_b m23 vdd vss delay_line_balance
Xm24_balance_a m24 vdd vss delay_line_balance
Xm24_balance_b m24 vdd vss delay_line_balance
Xm25_balance_a m25 vdd vss delay_line_balance
Xm25_balance_b m25 vdd vss delay_line_balance
Xm26_balance_a m26 vdd vss delay_line_balance
Xm26_balance_b m26 vdd vss delay_line_balance
Xm27_balance_a m27 vdd vss delay_line_balance
Xm27_balance_b m27 vdd vss delay_line_balance
Xm28_balance_a m28 vdd vss delay_line_balance
Xm28_balance_b m28 vdd vss delay_line_balance
Xm29_balance_a m29 vdd vss delay_line_balance
Xm29_balance_b m29 vdd vss delay_line_balance
Xm30_balance_a m30 vdd vss delay_line_balance
Xm30_balance_b m30 vdd vss delay_line_balance
Xm31_balance_a m31 vdd vss delay_line_balance
Xm31_balance_b m31 vdd vss delay_line_balance
Xtrail_mid_balance_a trail_mid vdd vss delay_line_balance
Xtrail_mid_balance_b trail_mid vdd vss delay_line_balance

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
Xaux0 n0 ref vdd vss delay_line_buffer
Xaux1 n1 aux1 vdd vss delay_line_buffer
Xaux2 n2 aux2 vdd vss delay_line_buffer
Xaux3 n3 aux3 vdd vss delay_line_buffer
Xaux4 n4 aux4 vdd vss delay_line_buffer
Xaux5 n5 aux5 vdd vss delay_line_buffer
Xaux6 n6 aux6 vdd vss delay_line_buffer
Xaux7 n7 aux7 vdd vss delay_line_buffer
Xaux8 n8 t8 vdd vss delay_line_buffer
Xaux9 n9 aux9 vdd vss delay_line_buffer
Xaux10 n10 aux10 vdd vss delay_line_buffer
Xaux11 n11 aux11 vdd vss delay_line_buffer
Xaux12 n12 aux12 vdd vss delay_line_buffer
Xaux13 n13 aux13 vdd vss delay_line_buffer
Xaux14 n14 aux14 vdd vss delay_line_buffer
Xaux15 n15 aux15 vdd vss delay_line_buffer
Xaux16 n16 aux16 vdd vss delay_line_buffer
Xaux17 n17 aux17 vdd vss delay_line_buffer
Xaux18 n18 aux18 vdd vss delay_line_buffer
Xaux19 n19 aux19 vdd vss delay_line_buffer
Xaux20 n20 aux20 vdd vss delay_line_buffer
Xaux21 n21 aux21 vdd vss delay_line_buffer
Xaux22 n22 aux22 vdd vss delay_line_buffer
Xaux23 n23 aux23 vdd vss delay_line_buffer
Xaux24 n24 t24 vdd vss delay_line_buffer
Xaux25 n25 aux25 vdd vss delay_line_buffer
Xaux26 n26 aux26 vdd vss delay_line_buffer
Xaux27 n27 aux27 vdd vss delay_line_buffer
Xaux28 n28 aux28 vdd vss delay_line_buffer
Xaux29 n29 aux29 vdd vss delay_line_buffer
Xaux30 n30 aux30 vdd vss delay_line_buffer
Xaux31 n31 aux31 vdd vss delay_line_buffer
Xaux32 n32 fb vdd vss delay_line_buffer

* AUX DUMMY LOADS
* Two mux-gate loads stand in for the clock inputs of a detector flop and a combiner flop.
Xaux1_load_a aux1 vdd vss delay_line_load
Xaux1_load_b aux1 vdd vss delay_line_load
Xaux2_load_a aux2 vdd vss delay_line_load
Xaux2_load_b aux2 vdd vss delay_line_load
Xaux3_load_a aux3 vdd vss delay_line_load
Xaux3_load_b aux3 vdd vss delay_line_load
Xaux4_load_a aux4 vdd vss delay_line_load
Xaux4_load_b aux4 vdd vss delay_line_load
Xaux5_load_a aux5 vdd vss delay_line_load
Xaux5_load_b aux5 vdd vss delay_line_load
Xaux6_load_a aux6 vdd vss delay_line_load
Xaux6_load_b aux6 vdd vss delay_line_load
Xaux7_load_a aux7 vdd vss delay_line_load
Xaux7_load_b aux7 vdd vss delay_line_load
Xaux9_load_a aux9 vdd vss delay_line_load
Xaux9_load_b aux9 vdd vss delay_line_load
Xaux10_load_a aux10 vdd vss delay_line_load
Xaux10_load_b aux10 vdd vss delay_line_load
Xaux11_load_a aux11 vdd vss delay_line_load
Xaux11_load_b aux11 vdd vss delay_line_load
Xaux12_load_a aux12 vdd vss delay_line_load
Xaux12_load_b aux12 vdd vss delay_line_load
Xaux13_load_a aux13 vdd vss delay_line_load
Xaux13_load_b aux13 vdd vss delay_line_load
Xaux14_load_a aux14 vdd vss delay_line_load
Xaux14_load_b aux14 vdd vss delay_line_load
Xaux15_load_a aux15 vdd vss delay_line_load
Xaux15_load_b aux15 vdd vss delay_line_load
Xaux16_load_a aux16 vdd vss delay_line_load
Xaux16_load_b aux16 vdd vss delay_line_load
Xaux17_load_a aux17 vdd vss delay_line_load
Xaux17_load_b aux17 vdd vss delay_line_load
Xaux18_load_a aux18 vdd vss delay_line_load
Xaux18_load_b aux18 vdd vss delay_line_load
Xaux19_load_a aux19 vdd vss delay_line_load
Xaux19_load_b aux19 vdd vss delay_line_load
Xaux20_load_a aux20 vdd vss delay_line_load
Xaux20_load_b aux20 vdd vss delay_line_load
Xaux21_load_a aux21 vdd vss delay_line_load
Xaux21_load_b aux21 vdd vss delay_line_load
Xaux22_load_a aux22 vdd vss delay_line_load
Xaux22_load_b aux22 vdd vss delay_line_load
Xaux23_load_a aux23 vdd vss delay_line_load
Xaux23_load_b aux23 vdd vss delay_line_load
Xaux25_load_a aux25 vdd vss delay_line_load
Xaux25_load_b aux25 vdd vss delay_line_load
Xaux26_load_a aux26 vdd vss delay_line_load
Xaux26_load_b aux26 vdd vss delay_line_load
Xaux27_load_a aux27 vdd vss delay_line_load
Xaux27_load_b aux27 vdd vss delay_line_load
Xaux28_load_a aux28 vdd vss delay_line_load
Xaux28_load_b aux28 vdd vss delay_line_load
Xaux29_load_a aux29 vdd vss delay_line_load
Xaux29_load_b aux29 vdd vss delay_line_load
Xaux30_load_a aux30 vdd vss delay_line_load
Xaux30_load_b aux30 vdd vss delay_line_load
Xaux31_load_a aux31 vdd vss delay_line_load
Xaux31_load_b aux31 vdd vss delay_line_load

.ends
