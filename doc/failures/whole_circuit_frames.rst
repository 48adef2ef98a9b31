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

A debug copy of the logic that prints every clock edge, run in the wake deck at tt, showed some
edges of clk and t24 arriving twice, 0.1 ns apart (clk at 586.3 and 586.4 ns, count 126 to 127
to 0 within one cycle). A first fix put inertial XSPICE buffers of 0.3 ns on gclk, t8 and t24
ahead of d_cosim, on the guess that the repeats came from analog steps that ngspice rejected. A
16-cycle debug run then happened to show every edge once, but the pulses run at tt with the
faster transient settings still gave frames 110 cycles apart.

Cause: the input bridge had a band between in_low (0.45 vdd) and in_high (0.55 vdd) in which
it gives an unknown state. Whenever an accepted timepoint fell inside the band, the logic saw
clk go from 0 to x and then from x to 1, and Verilog takes each of these as a rising edge. A
copy of the logic writing every edge of clk to a file, run for 30 cycles of the pulses deck at
tt, showed clk at x at 625.7 ns and a second count 0.1 ns later, six times in 30 cycles.

Fix: the bridge now has one threshold at half the supply (in_low = in_high = 0.5 vdd), as a
CMOS input has, so no unknown state exists. The same 30-cycle run then gave one count per
clock cycle and no x. The 0.3 ns inertial buffers stay; they swallow any clock pulse shorter
than 0.3 ns.
