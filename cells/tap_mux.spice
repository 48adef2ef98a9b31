.subckt tap_mux_gate a y on on_b vdd vss
Xn y on a vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ pulls the rising edge's start
Xp y on_b a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ carries the rising edge's top
.ends

.subckt tap_mux_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice n for mobility
.ends

.subckt tap_mux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 slo0 slo1 slo2 slo3 slo4 slo5 slo6 slo7 shi0 shi1 shi2 shi3 out vdd vss

* SELECT COMPLEMENTS
Xslo0_b slo0 slo0_b vdd vss tap_mux_inv
Xslo1_b slo1 slo1_b vdd vss tap_mux_inv
Xslo2_b slo2 slo2_b vdd vss tap_mux_inv
Xslo3_b slo3 slo3_b vdd vss tap_mux_inv
Xslo4_b slo4 slo4_b vdd vss tap_mux_inv
Xslo5_b slo5 slo5_b vdd vss tap_mux_inv
Xslo6_b slo6 slo6_b vdd vss tap_mux_inv
Xslo7_b slo7 slo7_b vdd vss tap_mux_inv
Xshi0_b shi0 shi0_b vdd vss tap_mux_inv
Xshi1_b shi1 shi1_b vdd vss tap_mux_inv
Xshi2_b shi2 shi2_b vdd vss tap_mux_inv
Xshi3_b shi3 shi3_b vdd vss tap_mux_inv

* FIRST RANK, FOUR 8:1
* slo selects one leaf in every group, so each group node is driven and none floats
Xleaf0 tap0 group0 slo0 slo0_b vdd vss tap_mux_gate
Xleaf1 tap1 group0 slo1 slo1_b vdd vss tap_mux_gate
Xleaf2 tap2 group0 slo2 slo2_b vdd vss tap_mux_gate
Xleaf3 tap3 group0 slo3 slo3_b vdd vss tap_mux_gate
Xleaf4 tap4 group0 slo4 slo4_b vdd vss tap_mux_gate
Xleaf5 tap5 group0 slo5 slo5_b vdd vss tap_mux_gate
Xleaf6 tap6 group0 slo6 slo6_b vdd vss tap_mux_gate
Xleaf7 tap7 group0 slo7 slo7_b vdd vss tap_mux_gate

Xleaf8 tap8 group1 slo0 slo0_b vdd vss tap_mux_gate
Xleaf9 tap9 group1 slo1 slo1_b vdd vss tap_mux_gate
Xleaf10 tap10 group1 slo2 slo2_b vdd vss tap_mux_gate
Xleaf11 tap11 group1 slo3 slo3_b vdd vss tap_mux_gate
Xleaf12 tap12 group1 slo4 slo4_b vdd vss tap_mux_gate
Xleaf13 tap13 group1 slo5 slo5_b vdd vss tap_mux_gate
Xleaf14 tap14 group1 slo6 slo6_b vdd vss tap_mux_gate
Xleaf15 tap15 group1 slo7 slo7_b vdd vss tap_mux_gate

Xleaf16 tap16 group2 slo0 slo0_b vdd vss tap_mux_gate
Xleaf17 tap17 group2 slo1 slo1_b vdd vss tap_mux_gate
Xleaf18 tap18 group2 slo2 slo2_b vdd vss tap_mux_gate
Xleaf19 tap19 group2 slo3 slo3_b vdd vss tap_mux_gate
Xleaf20 tap20 group2 slo4 slo4_b vdd vss tap_mux_gate
Xleaf21 tap21 group2 slo5 slo5_b vdd vss tap_mux_gate
Xleaf22 tap22 group2 slo6 slo6_b vdd vss tap_mux_gate
Xleaf23 tap23 group2 slo7 slo7_b vdd vss tap_mux_gate

Xleaf24 tap24 group3 slo0 slo0_b vdd vss tap_mux_gate
Xleaf25 tap25 group3 slo1 slo1_b vdd vss tap_mux_gate
Xleaf26 tap26 group3 slo2 slo2_b vdd vss tap_mux_gate
Xleaf27 tap27 group3 slo3 slo3_b vdd vss tap_mux_gate
Xleaf28 tap28 group3 slo4 slo4_b vdd vss tap_mux_gate
Xleaf29 tap29 group3 slo5 slo5_b vdd vss tap_mux_gate
Xleaf30 tap30 group3 slo6 slo6_b vdd vss tap_mux_gate
Xleaf31 tap31 group3 slo7 slo7_b vdd vss tap_mux_gate

* SECOND RANK, 4:1
Xroot0 group0 sum shi0 shi0_b vdd vss tap_mux_gate
Xroot1 group1 sum shi1 shi1_b vdd vss tap_mux_gate
Xroot2 group2 sum shi2 shi2_b vdd vss tap_mux_gate
Xroot3 group3 sum shi3 shi3_b vdd vss tap_mux_gate

* OUTPUT BUFFER
Xsum_n sum_b sum vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ light load on the tree
Xsum_p sum_b sum vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice n for mobility
Xout_n out sum_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ fan-out of two
Xout_p out sum_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ sharp clock into the reset flop
.ends
