Pulses run at ff_cold pulled vctrl away from the trimmed value
==============================================================

In a full `signoff run` (schematic) with a 200 ps maximum step, the pulses command testbench at
ff_cold found the locked vctrl at 0.910 V by its trim search, which agrees with the 0.914 V that
the wake deck ended at on the same corner. Once the preset switch released vctrl at 7.5 periods
and pfd_en rose, vctrl fell to 0.845 V in one cycle, to 0.726 V by cycle 12 and settled near
0.69 V by cycle 20, where it stayed to the end of the run. The first frame gave no pwm pulse, so
the row had no figure. At tt, ss_hot and ss_cold the same run gave 0.071, 0.159 and 0.197 LSB.

Cause: the testbench releases the loop with the line delay at exactly one period, so node 32's
edge of one cycle reaches the detector together with node 0's edge of the next, which is the
edge that arms it. A 40-cycle copy of the same testbench at ff_cold with a 100 ps step, saving
the detector's nodes, shows the margin: pfd_en rose at 8.025 periods, fb at 8.041 and armed at
8.045, so the dn flop saw fb 0.004 periods (about 160 ps) before it was armed and stayed clear;
up and dn then gave pulses of under 0.4 ns every cycle and vctrl stayed at 0.910 V. With the 200
ps step the timing of these edges is off by a similar amount (see the note on whole-circuit run
time), so fb could be taken after arming, set dn for a whole period and drag vctrl down. Which
edges the detector paired in the 200 ps run, and why vctrl then held near 0.69 V, were not
traced.

Fix: the pulses testbench runs with a 100 ps step again. The race at release is a property of
the testbench, which starts the loop at lock; the wake deck starts from the shortest delay,
where fb comes well before the arming edge.

In the full sign-off run with the 100 ps step the pulses testbench gave 0.040 LSB at ff_cold
(0.034 at tt, 0.206 at ss_hot, 0.217 at ss_cold).
