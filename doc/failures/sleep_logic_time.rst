Sleep runs three times longer with the logic on transistors
===========================================================

The synthesised logic held in power-down in the sleep deck adds 1968 transistors to about 900
of the IP, and ngspice evaluates each of them at every timepoint although none of their nodes
moves. Device bypass saved about 6 % on the logic alone. The sleep run at ff_cold went from
392 s to 1316 s of CPU, about an hour more over the four corners.

The loop now runs 45 cycles before pd instead of 60, which is past lock at every corner (42
cycles at most in wake), and the current is still averaged over cycles 15 to 30 after entry.
The run at ss_hot took 871 s of CPU with the logic in it, on a machine shared with a CI run.

That still cost about 11 minutes a corner for a current that does not change, so the held
netlist left the loop's transient. The sleep testbench is now a command that runs the loop on
the whole circuit, as before, and then the held netlist alone in a deck of its own, where its
current is that of the operating point. In the transient the held netlist never moved from its
operating point either, because its inputs are constant and its supply is its own, so both
decks solve the same equations for it. The loop also starts from the trimmed vctrl
instead of waking from minimum delay, so it runs 8 cycles at lock before pd instead of 45. In
the clean-clone run of 0616215 a sleep run took 3.1 to 3.4 min, trim search included, and the
held netlist drew 2 to 21 nA, as it had in the transient.
