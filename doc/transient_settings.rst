Transient settings of the whole-circuit testbenches
===================================================

The whole-circuit testbenches run with a 100 ps maximum step, trtol 7 and device bypass, as
set once in benches/common/transient.spice and the sign-off options. We check those settings
with `make convergence`, which runs the loop testbench (line, bias, detector, pump, mux and
combiner, no XSPICE device) at tt and ss_hot for 160 cycles with each candidate, and compares
the cycles from 100 on against a reference run with a 25 ps step, trtol 1 and no bypass. A
setting passes if the settled mean error and every single line delay agree with the reference
within 0.03 LSB.

The runs below were made on the schematic line with the pump of one source unit a leg (the
cells as they stood before the drawn line and the two-unit pump), since only the numerical
agreement is at stake. The reference took 55 min at each corner on one thread, with other
runs sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Candidate
     - settled, tt
     - single, tt
     - settled, ss_hot
     - single, ss_hot
   * - 100 ps, trtol 7, bypass (sign-off)
     - -0.012
     - -0.049
     - +0.026
     - +0.061
   * - 100 ps, trtol 1, bypass
     - -0.005
     - -0.034
     - -0.002
     - +0.053

Figures are candidate minus reference in LSB. The reference settled at -0.221 LSB at tt and
+0.047 LSB at ss_hot.

What we found:

- Both candidates hold the settled error within 0.03 LSB, so the static error that the wake
  rows judge is real circuit behaviour at these settings, not a numerical bias.
- Neither holds single delays within 0.03 LSB: the 100 ps step scatters single line delays by
  up to 0.06 LSB, whatever trtol is. trtol 1 took about 45 % more time and hardly helps.
- wake.lock_error_lsb is the largest single error from cycle 200 on, so at these settings it
  can read up to about 0.06 LSB high. The pulses rows time single edges too.

Runs on the pump sized for matching
-----------------------------------

`make convergence` was run again on e395b80 (schematic loop testbench, pump and detector sized
for matching), this time with the 50 ps candidate and two candidates that isolate device
bypass. All runs shared the 8 cores. Figures are candidate minus reference in LSB over cycles
100 to 152, as printed by `python3 -m pwm.convergence`, and the spread is one sigma of the
candidate's own settled delays.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Candidate
     - settled, tt
     - single, tt
     - settled, ss_hot
     - single, ss_hot
     - spread, tt and ss_hot
   * - 100 ps, trtol 7, bypass (sign-off)
     - -0.030
     - -0.101
     - +0.021
     - +0.081
     - 0.025, 0.032
   * - 100 ps, trtol 1, bypass
     - -0.012
     - -0.057
     - -0.039
     - -0.120
     - 0.018, 0.027
   * - 50 ps, trtol 7, bypass
     - -0.006
     - -0.044
     - -0.023
     - -0.089
     - 0.022, 0.026
   * - 100 ps, trtol 7, no bypass
     - -0.033
     - -0.033
     - +0.033
     - +0.034
     - 0.0002, 0.0005
   * - 25 ps, trtol 1, bypass
     - -0.010
     - -0.047
     - -0.022
     - -0.068
     - 0.015, 0.017

The reference settled at +0.008 LSB at tt and +0.022 LSB at ss_hot, and its settled delays do
not move by 0.0001 LSB from one cycle to the next. The reference took 46 min a corner, the
sign-off candidate 19 min and the 50 ps candidate 27 min, with eight to ten runs sharing the
cores. The last two candidates ran later with four runs sharing them (12 min without bypass,
31 min at 25 ps), so their times are not comparable with the others.

What we found:

- Device bypass makes the scatter. With bypass, every candidate's settled delays wander by
  0.015 to 0.03 LSB (one sigma) with a correlation of 0.5 to 0.8 between neighbouring cycles,
  whatever the step and trtol, even at the reference's own 25 ps and trtol 1. Without it,
  the 100 ps, trtol 7 run is as steady as the reference. Our reading, not traced further, is
  that a skipped device evaluation leaves a small error in the charge of each pump pulse,
  which the loop capacitor integrates, so the error walks instead of averaging out. The same
  wander is seen in the whole circuit's wake runs (note on the static phase error), which run
  with bypass.
- Without bypass, the 100 ps step leaves a fixed offset of 0.033 LSB against the reference, of
  opposite sign at the two corners, just outside the 0.03 LSB agreement.
- Bypass off costs time. The reset deck at tt (whole circuit, 40 cycles, 200 ps step), run
  twice side by side with only the bypass option changed, took 121 s with bypass and 147 s
  without, with the same number of timepoints and Newton iterations. The whole circuit
  dominates `make test`, so bypass off would put it near 90 min on 8 cores, at the edge of
  what CI allows.

These are the three recorded attempts at settings that hold single delays within 0.03 LSB
(trtol 1, a 50 ps step, and bypass off at 100 ps), none of which meets it. The sign-off
settings stay at 100 ps, trtol 7 and bypass, and transient_settings stays on the pending list
with the best figure, 0.034 LSB (bypass off). With bypass the figures that time single edges
(wake.lock_error_lsb and the pulses widths) carry up to about 0.1 LSB of numerical scatter,
which adds to their error. The next step is bypass off together with a cut in CI time
elsewhere.

Runs for a cheaper clock cycle
------------------------------

The whole circuit costs its clock cycles, so we looked for settings that cost less and are no
less accurate than the sign-off settings above (100 ps, trtol 7, bypass). `make convergence` was
run again on the schematic loop testbench (cells unchanged since e395b80) with the reference
and seven candidates at tt and ss_hot, eight to twelve runs sharing the 8 cores. Figures are
candidate minus reference in LSB over cycles 100 to 152. The reference settled at +0.008 LSB at
tt and +0.022 LSB at ss_hot, as before.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 14

   * - Candidate
     - settled, tt
     - single, tt
     - settled, ss_hot
     - single, ss_hot
   * - 100 ps, trtol 7, bypass (sign-off)
     - -0.030
     - -0.101
     - +0.021
     - +0.081
   * - 200 ps, trtol 7, no bypass
     - -0.017
     - +0.064
     - -0.004
     - -0.021
   * - 200 ps, trtol 7, bypass
     - +0.011
     - +0.089
     - +0.001
     - +0.093
   * - 100 ps, trtol 7, bypass, reltol 2e-3
     - +0.005
     - -0.114
     - -0.006
     - +0.078
   * - 200 ps, trtol 7, no bypass, reltol 2e-3
     - -0.201
     - -0.207
     - -0.001
     - -0.001
   * - step set by the truncation error (1 ns cap), bypass
     - -6.2
     - -22.3
     - +0.030
     - -0.358
   * - the same, no bypass
     - -0.895
     - -8.23
     - +0.015
     - -0.317
   * - the same with reltol 2e-3, with and without bypass
     - -5.6, -25.4
     - -25.8, -25.4
     - -9.1, -6.1
     - -21.9, -21.9

What we found:

- With the step left to the truncation error, the loop is lost. Steps grow to nearly a
  nanosecond between edges, and at tt the detector slipped twice in 160 cycles, each time
  clamping vctrl and relocking from the short side. With bypass the single delays that stayed
  locked scattered by up to 0.36 LSB. A maximum step is needed for the detector's reset pulse,
  which lasts 250 to 600 ps.
- At 200 ps without bypass both figures are better than at the sign-off settings at both
  corners, and the profile puts its cost 19 % lower (note on the cost of a clock cycle). The
  whole circuit did not bear this out. The wake testbench at this setting on b80ff15 (tt,
  ss_hot and ss_cold, with the model's fit at the same setting; the ff_cold run was stopped)
  kept every row, but the three widths at tt came out 0.06 to 0.14 LSB longer than in the
  same testbench at 100 ps with bypass on f5c53e2 (2064.13, 3039.07 and 1056.04 LSB against
  2064.01, 3038.93 and 1055.98), while the model fitted at either setting gave the same widths
  within 0.03 LSB. The figures of the f5c53e2 run were computed from its records with
  pwm.wake, because its own logic-current step failed on a script changed during the run.
  model_agree at tt went from 0.077 to 0.196 LSB against 0.2,
  lock_error from 0.075 to 0.130 LSB and width_error from 0.076 to 0.089 LSB, and model_agree
  read 0.126 and 0.152 LSB at ss_hot and ss_cold. The loop testbench times only the line's
  slow edges, and the pwm's fast edges through the combiner are not in it. We did not take
  the setting, since it brings a met row to within 2 % of its limit with numerical error.
- Bypass at 200 ps and reltol 2e-3 at 100 ps each make one single figure worse than the
  sign-off settings, and reltol 2e-3 at 200 ps moves the settled delay at tt by 0.2 LSB. None
  of them was taken.
- The sign-off settings stay at 100 ps, trtol 7 and bypass, and transient_settings stays listed.
  The best single figures remain those of 100 ps without bypass (0.033 and 0.034 LSB), which
  costs a quarter more. The cost of each setting is in the note on the cost of a clock cycle.
