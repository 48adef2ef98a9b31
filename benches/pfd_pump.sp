pfd_pump

.param per=39.0625n high={per/2-50p} vlock=1.1

* DETECTOR AND PUMP BEHIND KIT BUFFERS
.subckt pair refsrc fbsrc ensrc pdsrc vctrl vbn vbp vdd vbuf
Xrefbuf refsrc 0 0 vbuf vbuf ref sky130_fd_sc_hd__clkbuf_4
Xfbbuf fbsrc 0 0 vbuf vbuf fb sky130_fd_sc_hd__clkbuf_4
Xenbuf ensrc 0 0 vbuf vbuf en sky130_fd_sc_hd__buf_2
Xpdbuf pdsrc 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_2
Xpfd ref fb en up upb dn dnb slip vdd 0 pfd
Xcp up upb dn dnb pd slip vctrl vbn vbp vdd 0 charge_pump
Cref ref 0 10f
Cfb fb 0 10f
Cup up 0 5f
Cupb upb 0 5f
Cdn dn 0 5f
Cdnb dnb 0 5f
Cslip slip 0 5f
.ends

* SUPPLIES
Vbuf vbuf 0 {vdd}
Vbias vbias 0 {vdd}
Vzero vdd_zero 0 {vdd}
Vpdsup vdd_pd 0 {vdd}
Vcore vdd 0 {vdd}
Vlock lockref 0 {vlock}

* LINE BIAS
* Ten units of the pump's source devices stand in for the replica diodes at 10 uA each side.
Ibn vbias vbn 10u
Cbn vbn 0 1p
Ibp vbp 0 10u
Cbp vbp vbias 1p
Xbn0 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbn1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbn2 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbn3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbn4 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbn5 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbn6 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbn7 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbn8 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbn9 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbp0 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbp1 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbp2 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbp3 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbp4 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbp5 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbp6 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbp7 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbp8 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xbp9 vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

Vref refsrc 0 pulse(0 {vdd} 10n 50p 50p {high} {per})
Ven ensrc 0 pwl(0 0 35n 0 35.05n {vdd})
Vpdoff pdoff 0 0
Vfbzero fbzero 0 pulse(0 {vdd} {10n+2*per} 50p 50p {high} {per})
Xzero refsrc fbzero ensrc pdoff vczero vbn vbp vdd_zero vbuf pair
Vhzero vczero 0 {vlock}
.control
tran 20p 225n
let t0 = 10n+2.5*39.0625n
let t1 = t0+3*39.0625n
meas tran qzero integ i(Vhzero) from=$&t0 to=$&t1
let q_zero_fc = qzero/3*1e15
let off_ps = -q_zero_fc/2.7e-3
echo "q_zero_fc = $&q_zero_fc"
echo "off_ps = $&off_ps"
.endc
.end
