Trim search stalled on one side
===============================

The trim search finds the vctrl at which the line delay is one period. A bisection of 16 steps
over 10 cycles each cost 160 line cycles a search, so it became regula falsi from 0.5 V and vdd.
The line delay is convex in vctrl, so plain regula falsi kept the 0.5 V end and crept in from
vdd: after eight runs it stood at 0.979 V, 3.5 ns short of one period, against a locked 0.953 V.

The search now uses the Illinois rule, which halves the error of an end kept twice. In the taps
testbench at tt (schematic) it ended at 0.9528 V after eight runs of eight cycles, where the line
delay is 39.079 ns, 16 ps over one period.
