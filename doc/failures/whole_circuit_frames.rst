Frames wrong in the whole circuit
=================================

The whole circuit wakes and locks, but its pulses are wrong. In `signoff sim
signoff/tapline.toml pulses --corner tt` (schematic) pwm rose at cycles 9 and 103 and fell at
cycles 54.6 and 239, so only two whole pulses came out, of 45.5 and 136 cycles, where the frames
should be 128 cycles apart with widths of 64.5, 95 and 33 cycles. A 20-cycle debug run of the
wake deck showed the logic's frame and set_win outputs never rising, while the tap selects did
change at t8 of cycle 15, one cycle before the frame start that the logic should give.

The control logic alone, run through the same d_cosim bridges from ideal sources with the same
clock, pd and line timing, raises pfd_en at cycle 13, frame at cycle 15 and set_win a quarter
period later, as planned. In the whole circuit pfd_en rose at cycle 12, and the frames of the
pulses run are about 1.4 counts a cycle apart (94 cycles where 128 are due). The logic is
therefore receiving extra clock edges, so that count 127 lasts too briefly to reach the frame
pin.

A debug copy of the logic that prints every clock edge, run in the wake deck at tt, shows the
cause. Some edges of clk and t24 arrive twice, 0.1 ns apart (clk at 586.3 and 586.4 ns, count
126 to 127 to 0 within one cycle). d_cosim cannot abandon a timestep. When ngspice rejects an
analog step after an edge was given to Icarus, the bridge's input falls back to its old value
and the edge is given again.

The top cell now passes gclk, t8 and t24 through inertial XSPICE buffers of 0.3 ns, longer than
any analog step, ahead of d_cosim. In the same debug run every edge then arrived once and count
127 fell in cycle 16 as in the logic alone. The pulse testbenches have not been rerun since, so
exact_typ, exact_corners and battery_locked stay open until they are.
