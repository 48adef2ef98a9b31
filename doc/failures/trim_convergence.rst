Trim search stalled on one side
===============================

The trim search finds the vctrl at which the line delay is one period. A bisection of 16 steps
over 10 cycles each cost 160 line cycles a search, so it became regula falsi from 0.5 V and vdd.
The line delay is convex in vctrl, so plain regula falsi kept the 0.5 V end and crept in from
vdd: after eight runs it stood at 0.979 V, 3.5 ns short of one period, against a locked 0.953 V.

The search now uses the Illinois rule, which halves the error of an end kept twice. In the taps
testbench at tt (schematic) it ended at 0.9528 V after eight runs of eight cycles, where the line
delay is 39.079 ns, 16 ps over one period.

Eight Illinois runs of six cycles still cost about a sixth of the CPU time of CI, because every command
testbench and mismatch sample trims its own line, and at ss_cold the eighth run was still
0.15 LSB off. The delay is far from linear in vctrl, but the line's speed, period over delay,
is close to it. The search now takes secant steps on the speed from 0.7 V and 0.85 V, each
through the newest run and the earlier run nearest one period that lies at least 5 mV away,
and runs four times. The clock starts a quarter period in, since the line and bias start from
their operating point, and each run stops at 4.25 periods. On the drawn line at the four
corners and two mismatch samples, the third and fourth runs were within 0.02 LSB of one
period, about the scatter that device bypass leaves in a single delay, at about a third of the
old cost. In the clean-clone run of 0616215 a search took 31 to 60 s, where in
that of e5702d5 six Illinois runs took 75 to 109 s and eight took 109 to 144 s.
