tapline loop alone, candidate transient: 100 ps step, trtol 7, no bypass
.include benches/common/loop_circuit.spice
.options trtol=7 bypass=0

.control
save v(hold) v(xline.n0) v(xline.n32) v(vctrl) v(xpump.dummy) v(up) v(dn) v(ref) v(fb) i(vdd)
tran 100p 6250n 0 100p
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(hold) v(xline.n0) v(xline.n32) v(vctrl) v(xpump.dummy) v(up) v(dn) v(ref) v(fb) i(vdd)
.endc
.end
