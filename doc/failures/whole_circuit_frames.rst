Frames wrong in the whole circuit
=================================

The whole circuit wakes and locks, but its pulses are wrong. In `signoff sim
signoff/tapline.toml pulses --corner tt` (schematic) pwm rose at cycles 9 and 103 and fell at
cycles 54.6 and 239, so only two whole pulses came out, of 45.5 and 136 cycles, where the frames
should be 128 cycles apart with widths of 64.5, 95 and 33 cycles. A 20-cycle debug run of the
wake deck showed the logic's frame and set_win outputs never rising, while the tap selects did
change at t8 of cycle 15, one cycle before the frame start that the logic should give.

The control logic alone, run through the same d_cosim bridges from ideal clk, t8 and t24
sources, raises frame at cycle 15 and places set_win and rst_win as planned. The fault therefore
lies between the line and the logic (the t8 and t24 bridges, the clock gate, or the d_cosim
input handling while ngspice rejects steps) and is not found yet. exact_typ, exact_corners and
battery_locked stay open until it is.
