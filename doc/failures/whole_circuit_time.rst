Whole circuit far slower than planned in ngspice
================================================

The plan allowed 2 s of CPU per clock cycle for the whole circuit on one thread. The first
whole-circuit runs at tt took about 23 s per cycle.

- The print step of every transient was 20 ps, and ngspice caps its internal step at the print
  step, so the 100 ps maximum step never applied. The print step is now 100 ps.
- ngspice used its default sparse solver. The KLU solver, set in the sign-off configuration,
  is about a quarter faster on this netlist.
- What remains is the size of the netlist and its edges. About 1,350 BSIM4 devices cost about
  4 ms per Newton iteration, and the 66 tap buffers put about 130 sharp edges into every clock
  cycle, which holds ngspice near 700 timepoints a cycle. d_cosim adds a breakpoint at every
  clock, t8 and t24 edge, which accounts for about 60 % more timepoints than the same circuit
  with its logic outputs held by sources.

The whole circuit now takes about 16 s per clock cycle at tt (a 70-cycle wake run took
1,133 s). A run of `signoff run` over every corner takes over two hours of wall time on 8
cores, well over the 30-minute aim. This stays open until the whole circuit gets a faster
simulation view or the plan's run lengths change.
