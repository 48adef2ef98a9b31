Pump dummy node: a slow charging tail in power-down
===================================================

With the rebuilt steering pump, the power-down current at ff_cold and 85 C rose from 0.318 to
0.488 uA (sleep testbench, clean-clone `make test` of commit 0f1792c), over the plan's 0.4 uA
for the transistors, and it was still falling over the measured window (0.55 uA in cycle 15
after pd, 0.43 uA in cycle 30).

Cause. In power-down the buffer's tail switch is open, so nothing drives the dummy node. Its
0.4 pF MIM and the low-Vt steering gates' junctions charged towards vdd through the off
devices around the node (the buffer's output pMOS and the steering gates; the path was not
traced device by device) for several microseconds, and that charging current is what the
testbench measured. A DC operating point of the detector and pump alone in power-down draws
under 5 nA, so the figure was the tail, not a leak.

Fix. A pMOS of 0.42/0.2 um on bias_en (Xdummy_pull) holds the dummy node at vdd in
power-down, where the clamp already holds vctrl, so both ends of every steering gate sit at
vdd within a few nanoseconds of pd. It is off while the bias is on, where its off current is
picoamperes against the buffer's microamperes.

Result. `signoff sim signoff/tapline.toml sleep --corner ff_cold --samples 0` with the pull and
nothing else changed: 0.266 uA at ff_cold and 85 C (schematic detector and pump, line and bias
extracted).
