.subckt pfd ref fb pfd_en up upb dn dnb slip vdd vss

* ENABLE
Xen_inv pfd_en vss vss vdd vdd pfd_enb sky130_fd_sc_hd__inv_1
Xarm_clear pfd_enb slip vss vss vdd vdd armrstb sky130_fd_sc_hd__nor2_1

* ARMING AND SLIP FLOPS ON REF
Xarm ref pfd_en armrstb armed armedb vdd vss pfd_dff
Xslip ref upq pfd_en slip slipb vdd vss pfd_dff

* DETECTOR
Xup ref armed rstb upq upqb vdd vss pfd_dff
Xdn fb armed rstb dnq dnqb vdd vss pfd_dff

* FB CLOCK DUMMIES
* Held in reset, they give fb the clock load of the arming and slip flops on ref.
Xfb_dummy1 fb vss vss dummy1q dummy1qb vdd vss pfd_dff
Xfb_dummy2 fb vss vss dummy2q dummy2qb vdd vss pfd_dff

* RESET PATH
Xrst_gate upq dnq pfd_enb slip vss vss vdd vdd rst_fast sky130_fd_sc_hd__a211oi_1
Xrst_delay rst_fast vss vss vdd vdd rstb sky130_fd_sc_hd__buf_1

* OUTPUTS
* up and dn go through one drive each, so both steering pairs see the same gates and load.
Xup_drive upq up upb vdd vss pfd_drive
Xdn_drive dnq dn dnb vdd vss pfd_drive

.ends pfd

.subckt pfd_dff clk d rstb q qb vdd vss
* Every device at twice the least width. The up and dn flops' clock-to-q and reset-to-q set the
* two pulse widths, and at the least width their mismatch made the widths differ by 17 ps (one
* sigma of 20 mismatch runs at tt, the pump's testbench); at twice the width, by 10 ps.

* CLOCK BUFFERS
Xc1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ the flop's unit width
Xc1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ 2x for equal edges
Xc2n clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ the flop's unit width
Xc2p clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ 2x for equal edges

* MASTER
Xt1n d clkb ma vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pass gate
Xt1p d clkp ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pass gate
Xm1p mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ 2x for equal edges
Xm2p mb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ as m1p
Xm1n mb ma mx vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 as=0.3712 ad=0.3712 ps=3.14 pd=3.14 $ stack of two
Xm2n mx rstb vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 as=0.3712 ad=0.3712 ps=3.14 pd=3.14 $ stack of two
Xm3n mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ the flop's unit width
Xm3p mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ 2x for equal edges
Xt2n mf clkp ma vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ feedback gate
Xt2p mf clkb ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ feedback gate

* SLAVE
Xt3n mf clkp sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pass gate
Xt3p mf clkb sa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ pass gate
Xs1p qb sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ 2x for equal edges
Xs2p qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ as s1p
Xs1n qb sa sx vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 as=0.3712 ad=0.3712 ps=3.14 pd=3.14 $ stack of two
Xs2n sx rstb vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 as=0.3712 ad=0.3712 ps=3.14 pd=3.14 $ stack of two
Xs3n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ the flop's unit width
Xs3p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ 2x for equal edges
Xt4n q clkb sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ feedback gate
Xt4p q clkp sa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ feedback gate

.ends pfd_dff

.subckt pfd_drive q on on_b vdd vss

* The two gates of a steering pair must cross together: a skew of one inverter between them
* left up to 400 ps of net charge a cycle. So on goes through a pass gate and on_b through an
* inverter of the same load, and each ends in an equal inv_2.
Xinv q vss vss vdd vdd a sky130_fd_sc_hd__inv_1
Xpass_n a vdd t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ with its partner, the delay of an inv_1 into an inv_2
Xpass_p a vss t vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ always on; twice the nMOS, so rising and falling edges cross within 15 ps at every corner
Xmid a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
Xdrive t vss vss vdd vdd on sky130_fd_sc_hd__inv_2
Xdrive_b b vss vss vdd vdd on_b sky130_fd_sc_hd__inv_2

.ends pfd_drive
