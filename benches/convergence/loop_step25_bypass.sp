tapline loop alone, candidate transient: 25 ps step, trtol 1, bypass
.include benches/common/loop_circuit.spice
.options trtol=1 bypass=1

.control
save v(hold) v(xline.n0) v(xline.n32) v(vctrl) v(xpump.dummy) v(up) v(dn) v(ref) v(fb) i(vdd)
tran 25p 6250n 0 25p
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(hold) v(xline.n0) v(xline.n32) v(vctrl) v(xpump.dummy) v(up) v(dn) v(ref) v(fb) i(vdd)
.endc
.end
