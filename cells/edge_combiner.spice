.subckt edge_combiner_flop clock d pd q vdd vss

* CLOCK AND CLEAR
Xclock_b_n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum clock load
Xclock_b_p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice n for mobility
Xclock_d_n clock_d clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xclock_d_p clock_d clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice n for mobility
Xpd_b_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xpd_b_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice n for mobility

* MASTER, OPEN WHILE CLOCK LOW
* While pd is high master_b is forced high and the hold loop pulls master low, so both latches clear.
Xmaster_in_n master clock_b d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, window is slow
Xmaster_in_p master clock_d d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, window is slow
Xmaster_b_n1 master_b master master_b_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ two in series
Xmaster_b_n2 master_b_x pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ two in series
Xmaster_b_p1 master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ matches the n stack
Xmaster_b_p2 master_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ matches the n stack
Xmaster_fb_n master_fb master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper only
Xmaster_fb_p master_fb master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper only
Xmaster_hold_n master clock_d master_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xmaster_hold_p master clock_b master_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum

* SLAVE, OPEN WHILE CLOCK HIGH
Xslave_in_n slave clock_d master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xslave_in_p slave clock_b master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xq_n1 q slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xq_n2 q pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xq_p1 q slave q_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ two in series, fast rise into the latch
Xq_p2 q_x pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ two in series, fast rise into the latch
Xslave_fb_n slave_fb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ keeper only
Xslave_fb_p slave_fb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ keeper only
Xslave_hold_n slave clock_b slave_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xslave_hold_p slave clock_d slave_fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
.ends

.subckt edge_combiner_nor3 a b c y vdd vss
Xn_a y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xn_b y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xn_c y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xp_a y a y_ab vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ three in series
Xp_b y_ab b y_bc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ three in series
Xp_c y_bc c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ three in series
.ends

.subckt edge_combiner set_in set_win rst_in rst_win pd pwm vdd vss

* FLOPS
Xset set_in set_win pd set_q vdd vss edge_combiner_flop
Xrst rst_in rst_win pd rst_q vdd vss edge_combiner_flop

* RESET-DOMINANT LATCH
* Both halves are NOR3 with a dummy input, so set_q and rst_q see the same gate.
Xlatch_b set_q vss latch_q latch_b vdd vss edge_combiner_nor3
Xlatch rst_q pd latch_b latch_q vdd vss edge_combiner_nor3

* OUTPUT DRIVER
Xdrive_n drive latch_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
Xdrive_p drive latch_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice n for mobility
Xdummy_n dummy latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ balances latch_b against latch_q
Xdummy_p dummy latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ balances latch_b against latch_q
Xpwm_n pwm drive vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ inv_4 plus 20 fF
Xpwm_p pwm drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ inv_4 plus 20 fF
.ends
