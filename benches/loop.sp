tapline loop alone, wake from power-down without the logic
.include benches/common/loop_circuit.spice

.control
save v(hold) v(xline.n0) v(xline.n32) v(vctrl) v(xpump.dummy) v(up) v(dn) v(ref) v(fb) i(vdd)
tran 100p 6250n 0 100p
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(hold) v(xline.n0) v(xline.n32) v(vctrl) v(xpump.dummy) v(up) v(dn) v(ref) v(fb) i(vdd)
.endc
.end
