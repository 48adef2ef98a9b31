* LOOP RECORD
* The deck sets loop_step, the maximum and print step, before it includes this.
.control
save v(hold) v(xline.n0) v(xline.n32) v(vctrl) v(xpump.dummy) v(up) v(dn) v(ref) v(fb) i(vdd)
tran $&loop_step 6250n 0 $&loop_step
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(hold) v(xline.n0) v(xline.n32) v(vctrl) v(xpump.dummy) v(up) v(dn) v(ref) v(fb) i(vdd)
.endc
