.subckt pfd ref fb pfd_en up upb dn dnb slip vdd vss

* ENABLE
Xeninv pfd_en vss vss vdd vdd pfd_enb sky130_fd_sc_hd__inv_1
Xarmclr pfd_enb slip vss vss vdd vdd armrstb sky130_fd_sc_hd__nor2_1

* ARMING AND SLIP FLOPS ON REF
Xarm ref pfd_en armrstb armed armedb vdd vss pfd_dff
Xslip ref upq pfd_en slip slipb vdd vss pfd_dff

* DETECTOR
Xup ref armed rstb upq upqb vdd vss pfd_dff
Xdn fb armed rstb dnq dnqb vdd vss pfd_dff

* fb carries the clock load of the arming and slip flops
Xfbload1 fb vss vss fbload1q fbload1qb vdd vss pfd_dff
Xfbload2 fb vss vss fbload2q fbload2qb vdd vss pfd_dff

* RESET PATH
Xrstgate upq dnq pfd_enb slip vss vss vdd vdd rstraw sky130_fd_sc_hd__a211oi_1
Xrstdly rstraw vss vss vdd vdd rstb sky130_fd_sc_hd__buf_1

* OUTPUTS
Xupinv upq vss vss vdd vdd upb sky130_fd_sc_hd__inv_1
Xupbuf upb vss vss vdd vdd up sky130_fd_sc_hd__inv_1
Xdninv dnq vss vss vdd vdd dnb sky130_fd_sc_hd__inv_1
Xdnbuf dnb vss vss vdd vdd dn sky130_fd_sc_hd__inv_1

.ends

.subckt pfd_dff clk d rstb q qb vdd vss

* CLOCK BUFFERS
Xc1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xc1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xc2n clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xc2p clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* MASTER
Xt1n d clkb ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xt1p d clkp ma vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xm1p mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xm2p mb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xm1n mb ma mx vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
Xm2n mx rstb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
Xm3n mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xm3p mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xt2n mf clkp ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xt2p mf clkb ma vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* SLAVE
Xt3n mf clkp sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xt3p mf clkb sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xs1p qb sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xs2p qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xs1n qb sa sx vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
Xs2n sx rstb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.1856 ad=0.1856 ps=1.86 pd=1.86
Xs3n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xs3p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xt4n q clkb sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xt4p q clkp sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends
