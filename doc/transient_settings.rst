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

The sign-off settings stay at 100 ps and trtol 7 for now. A candidate with a 50 ps step and
trtol 7 (loop_step50 in `make convergence`) was started and stopped unfinished to free the
cores for the sign-off run, so it has no figures yet. Such a step roughly doubles the cost of
every whole-circuit run, and the clean-clone `make test` already took 86 min on 8 cores, so the
single-delay agreement stays open (transient_settings on the pending list).
