Cost of a whole-circuit clock cycle
===================================

Nearly all of CI's CPU goes into whole-circuit clock cycles in ngspice: the wake testbench at
four corners (435 cycles each), relock at two, reset and sleep. The plan allows 3.0 s of CPU a
cycle, so that everything CI runs fits in 3.5 CPU-hours on two cores.

What the matrix holds
---------------------

The whole circuit has 1262 MOSFETs, 1894 capacitors and 6924 equations. The MOSFETs are the
delay line (554, extracted), the detector (190, built from kit cells), the mux (100), the
combiner and the fb balance flop (96), the bias (67), the pump (41) and 214 in the kit cells of
the top cell and the testbench (logic buffers, clock gate, input and load cells). Every kit
MOSFET carries internal drain and source nodes (sheet resistance with nrd and nrs) and three
body nodes (rbodymod = 1), which is where most of the equations come from. None of this is ours
to cut: no device is removed and the kit's models are used as they are.

Profile
-------

We ran 20 locked cycles of the reset testbench's circuit at tt (preset vctrl, no reset pulse)
with `rusage all`, changing one setting at a time. Six to eight runs shared the 8 cores, as in
CI, so the times are those of a loaded machine. Figures are per clock cycle.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Setting
     - timepoints
     - rejected
     - iterations a timepoint
     - CPU (s)
   * - 100 ps step, bypass (sign-off)
     - 426
     - 9
     - 4.17
     - 7.65
   * - 100 ps step, no bypass
     - 427
     - 9
     - 4.17
     - 9.61
   * - 200 ps step, bypass
     - 256
     - 22
     - 4.64
     - 5.17
   * - 200 ps step, no bypass
     - 258
     - 23
     - 4.66
     - 6.23
   * - step set by the truncation error, bypass
     - 205
     - 55
     - 5.54
     - 4.28
   * - the same, no bypass
     - 208
     - 56
     - 5.47
     - 5.82
   * - the same, trtol 3
     - 399
     - 123
     - 4.67
     - 7.55
   * - the same, trtol 1
     - 708
     - 224
     - 4.15
     - 12.32
   * - the same, reltol 2e-3
     - 105
     - 15
     - 8.25
     - 3.34
   * - the same, abstol 1e-9, vntol 1e-4 or itl4 40
     - 205 to 214
     - 55 to 58
     - 5.41 to 5.54
     - 4.16 to 4.49
   * - 100 ps step, gear integration
     - 486
     - 42
     - 4.03
     - 8.52
   * - 200 ps step, no bypass, gear integration (run beside a trapezoidal run at 6.66 s)
     - 432
     - 111
     - 4.38
     - 10.77
   * - 100 ps step, logic outputs held by sources (no XSPICE device)
     - 424
     - 9
     - 4.45
     - 7.78

What we found:

- At 100 ps the step limit alone sets 390 of the 426 timepoints. With the step left to the
  truncation error ngspice takes about 205, because some element of the line is always
  switching, and a 200 ps limit costs only a quarter more than that.
- Every timepoint takes four to five Newton iterations. abstol, vntol and itl4 leave that
  count as it is, so the iterations follow the switching edges, not a node held to a tight
  tolerance, and the rejected points are truncation-error rejections. Without the XSPICE
  devices the count is the same.
- An iteration loads every device. Bypass skips a device whose terminal voltages hardly moved,
  which saves a quarter of the load time and no more. Our reading, not traced further, is that
  the kick-back of each switching element moves the bias lines and the nodes near them by more
  than the tolerances.
- Each cut of cost in this table either breaks the loop (no step limit, reltol 2e-3) or makes
  a figure of the convergence testbench worse, except the 200 ps step without bypass. That one
  is more accurate than the sign-off settings in the loop testbench, but in the whole circuit
  it moved the pwm widths at tt by up to 0.14 LSB and brought model_agree from 0.077 to 0.196
  LSB against 0.2, so it was not taken (note on transient settings).

Cuts made
---------

- One whole-circuit run a corner: the wake testbench goes on into the three frames, which
  replaces the pulses runs at four corners and pulses_typ (2,543 cycles of wake, pulses and
  pulses_typ become 1,740), and the four trim searches of pulses go with them.
- The reset run ends at 33 cycles instead of 40, a little over two cycles after the first edge
  that enters the line after the reset leaves it.
- The sleep row runs at three corners, since its ss_cold corner is its ss_hot corner at 85 °C.
- In all, CI simulates 2,387 whole-circuit cycles instead of 3,265.
- The trim search before each command testbench takes about a quarter less CPU (note on trim
  convergence).
- The transient settings are unchanged: 100 ps and bypass for the single-edge decks, 200 ps
  and bypass for reset and sleep.

What the cuts left
------------------

Three attempts at a cheaper cycle are recorded above and in the note on transient settings:
the step left to the truncation error, reltol 2e-3 (at 100 and 200 ps), and 200 ps with and
without bypass. None holds the figures, so a cycle still costs about 7.7 s of CPU on a loaded
machine against the 3.0 s that the plan needs, and the whole-circuit cycles alone cost about
5 CPU-hours against the 3.5 that CI may take in all.

The clean-clone `.ci/run` of 0fc15cd took 6.37 CPU-hours and 70.9 min on 8 cores, and that of
4b2ac97, with the same figures, 6.35 CPU-hours and 69.7 min, against 8.27 CPU-hours and 75.7
min for 0616215. Testbench by testbench (wall time of each run, which is its CPU time within a
few per cent):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Testbench
     - 0616215 (h)
     - 0fc15cd (h)
     - 4b2ac97 (h)
   * - wake, pulses and pulses_typ (now wake alone)
     - 5.7
     - 4.03
     - 3.94
   * - relock
     - 0.6
     - 0.82
     - 0.85
   * - pump
     - 0.6
     - 0.43
     - 0.44
   * - taps
     - 0.4
     - 0.29
     - 0.34
   * - reset
     - 0.2
     - 0.22
     - 0.22
   * - model
     - 0.2
     - 0.18
     - 0.21
   * - sleep
     - 0.2
     - 0.16
     - 0.22
   * - planted faults
     - 0.25
     - 0.20
     - 0.20

The relock runs took longer than in 0616215 with the same cycles and transient settings, and the
reset runs, seven cycles shorter, took about as long as before. Both ran while every core was
busy, and the cause was not traced further. The wake runs cost 7.5 to 8.6 s a cycle by their own
accounting in the two runs (README, Run times), and set the length of the run at 57 to 64 min
each.
