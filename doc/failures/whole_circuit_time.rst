Whole circuit far slower than planned in ngspice
================================================

The plan allowed 2 s of CPU per clock cycle for the whole circuit on one thread. The first
whole-circuit runs at tt took about 23 s per cycle, and about 16 s once the print step and the
solver were set right.

- The print step of every transient was 20 ps, and ngspice caps its internal step at the print
  step, so the 100 ps maximum step never applied. The print step became 100 ps.
- ngspice used its default sparse solver. The KLU solver, set in the sign-off configuration,
  is about a quarter faster on this netlist.

Profiling a 600 ns stretch of the wake deck at tt (ngspice `rusage all`, one thread) then
showed where the rest went: about 37,000 Newton iterations over 10,000 timepoints, 1,700 of
them rejected, and three quarters of the time in device evaluation.

- ngspice lowers trtol from 7 to 1 for the whole circuit as soon as one XSPICE device is
  present, and prints "Reducing trtol to 1 for xspice 'A' devices". An `.option trtol` cannot
  undo it. With one adc_bridge on a static node added to a chain of 20 kit inverters, the same
  run took 48 % more iterations and nearly three times as many rejected steps; in the whole
  circuit the bridges and d_cosim cost about 35 % more iterations than the same netlist with
  its logic outputs held by sources. The bridges and d_cosim integrate nothing, so the whole
  circuit decks now `set xtrtol=7`, the standard truncation tolerance that every block bench
  uses.
- With trtol back at 7 the maximum step bound the run: 100 ps gave 24,400 iterations, 200 ps
  16,300 and 500 ps no fewer. A 200 ps step was tried on every whole-circuit deck, but in the
  wake deck at tt it made single line delays come out up to 0.15 LSB short at five cycles, each
  back the next cycle, which took the settled error to 0.278 LSB; the same deck with 100 ps gave
  0.137 LSB and no such cycles. The decks whose figure is the time of single edges (wake,
  pulses_typ, pulses) therefore keep a 100 ps step, and sleep and reset, whose figures are an
  average current and a coarse ratio, use 200 ps. The trim searches and the taps bench keep
  100 ps and 50 ps.
- `bypass=1` in the sign-off options skips the evaluation of devices whose terminal voltages
  moved less than the tolerances: about a third less load time at the same iteration count.
- 29 of the 33 aux tap buffers drove nothing but dummy loads. Their nodes now carry a gate
  load equal to a buffer input instead, and each middle node's two dummy gate pairs became one
  pair of twice the width. The netlist went from 1,422 to 1,180 MOSFETs.

Check of accuracy: the wake deck at tt with the old line, trtol 7, bypass and the 200 ps step
gave lock in 55 cycles, a settled error of 0.156 LSB and a first delay of 0.464 T, against 55,
0.149 and 0.454 with trtol 1 and a 100 ps step. With the new line, trtol 7, bypass and a
100 ps step the same deck gave 54 cycles, 0.137 LSB and 0.448 T.

The whole circuit now takes about 5.4 s of CPU per clock cycle at tt (the wake deck, 257
cycles, took 23 min of wall time in a full sign-off run with eight runs sharing the cores),
and the sign-off stage of that run took 51 min on 8 cores. Both are still over the plan's 2 s
per cycle and 30 minutes, so this stays open; pulses_typ alone (435 cycles, 40 min) sets the
length of the run.
