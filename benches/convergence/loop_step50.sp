tapline loop alone, candidate transient: 50 ps step, trtol 7
.include benches/common/loop_circuit.spice
.options trtol=7 bypass=1

.control
save v(hold) v(xline.n0) v(xline.n32) v(vctrl) v(xpump.dummy) v(up) v(dn) v(ref) v(fb) i(vdd)
tran 50p 6250n 0 50p
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(hold) v(xline.n0) v(xline.n32) v(vctrl) v(xpump.dummy) v(up) v(dn) v(ref) v(fb) i(vdd)
.endc
.end
