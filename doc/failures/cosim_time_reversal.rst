Runs voided by d_cosim time reversals
=====================================

The sleep and reset runs at tt were voided because ngspice printed
`Error: time reversal (...) in Icarus Shim VPI!`. ngspice had rejected an analog step after
the Icarus side of d_cosim had already advanced to its end, and the shim reports any step back
of more than one Icarus tick. With a 1 ps time precision the steps back of 1 to 6 ps were all
reported.

The control logic now has a time precision of 100 ps. The steps back are shorter than one tick,
which the shim accepts without a message. Outputs of the logic move by less than 100 ps, far
inside the quarter-period margins of its windows.
