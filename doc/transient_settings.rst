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
