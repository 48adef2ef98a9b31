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

Runs that stop as the edge leaves
---------------------------------

Each run now pauses when the first edge leaves node 32, then watches node 32 from a quarter
period before the timed edge would leave with the first edge's delay, and stops at the first
step at which it is high. The clock starts 0.02 periods in. The first run is at 0.75 V and the
second steps from it on a speed slope of 2.7 a volt, by at least 10 mV. Both time the second
edge, which needs one period less. The third and fourth runs are secant steps as before and
time the third edge. A search now simulates about 400 ns of line and bias instead of about
620 ns.

The table compares the search of 34a2d4d (old) with that of bd868e7 (new) in the folders of
the taps testbench at each corner and at two mismatch samples at tt. Each pair ran side by side on the 8 cores with about seven other single-thread jobs, so
the CPU times are high but comparable. The check column is the mean error of the third edge
over 12 runs at the trimmed vctrl, 6 with the clock at 0.02 and 6 at 0.25 periods. All figures
in this section come from the extracted line and bias in those folders, with the search of
bd868e7 or variants of it.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 12 12 10 10 10 10

   * - Case
     - vctrl_trim, old (V)
     - vctrl_trim, new (V)
     - last run, old (LSB)
     - last run, new (LSB)
     - check, old (LSB)
     - check, new (LSB)
     - CPU, old (s)
     - CPU, new (s)
   * - tt
     - 0.734376
     - 0.734704
     - -0.014
     - +0.047
     - +0.006
     - -0.015
     - 39.1
     - 30.3
   * - ss_hot
     - 0.795904
     - 0.795870
     - +0.005
     - -0.024
     - -0.011
     - +0.002
     - 40.8
     - 30.5
   * - ss_cold
     - 0.871354
     - 0.871247
     - +0.012
     - -0.030
     - +0.002
     - +0.011
     - 47.8
     - 34.4
   * - ff_cold
     - 0.697907
     - 0.697893
     - -0.013
     - +0.002
     - +0.007
     - +0.013
     - 50.9
     - 34.4
   * - tt sample 1
     - 0.727980
     - 0.728068
     - +0.007
     - +0.006
     - +0.015
     - +0.004
     - 48.1
     - 37.7
   * - tt sample 2
     - 0.746943
     - 0.746659
     - +0.012
     - -0.010
     - -0.013
     - +0.013
     - 33.4
     - 22.9

What we found:

- The new search takes 21 to 32 % less CPU time. The four operating points and the parsing
  of the deck are the same in both, so the saving is smaller than the third of simulated time.
- The delay of one run scatters by about 0.015 LSB (one sigma) about its mean, and the scatter
  is common to every edge of the run. At ss_hot sample 3, 4 µV more vctrl moved edges 3 and 4
  together by 0.034 and 0.046 LSB. The last run's delay is therefore one draw of that scatter.
  Over the four corners and 19 mismatch samples (10 at tt, 3 at each other corner) the old
  search's last run was more than 0.02 LSB from one period in 5 cases and the new one in 6,
  with an RMS of 0.017 LSB for both.
- By the 12-run check both trims lie within 0.015 LSB of one period at all six cases. Where
  they differ most (0.33 mV at tt, 0.28 mV at tt sample 2, about 0.03 LSB) each is off by less
  than the scatter of one run.
- On the stand-in line the search finds the root at 0.95 V, well away from its start, at
  0.9495 V, where the old one found 0.9490 V.

What we tried and left:

- The second edge in every run. It comes out 0.02 to 0.08 LSB short of the third, which would
  move every trim by about that much.
- A 200 ps step. It made the third edge 0.27 LSB longer at tt.
- Three runs. The third run of the new search was up to 0.22 LSB from one period.
- The third and fourth edges averaged in the last two runs. Since the scatter is common to the
  edges of a run, the RMS of the last run grew to 0.021 LSB, at one period more a run.
- One transient in which vctrl steps between timed edges, with no new operating point. The
  bias settles by only a factor of about 4 a period, so the edge after a 3.5 LSB step came out
  0.8 LSB off.
- Without device bypass the delays of edges 4 to 8 agreed within 0.0005 LSB but were 0.13 to
  0.15 LSB longer (tt and ss_cold, one run each). The trim keeps bypass, since every command
  testbench runs with it.

The taps testbench records the tap outputs with the same bench clock, so it now starts 0.23
periods sooner too. Its line error at the trimmed vctrl scatters by 0.014 to 0.023 LSB from
run to run at tt and ss_hot, and its means with the clock at 0.02 and 0.25 periods agree within
0.015 LSB.
