Degeneration resistor three times too small
===========================================

The degeneration and minimum-current resistors were sized from the sheet resistance of
sky130_fd_pr__res_high_po_0p35 taken per square. The model value is per micrometre of length
for that fixed width, so both resistors came out about three times too small and the bias
current too large.

The lengths were recomputed (l = 21 for the degeneration, l = 121 for the minimum-current leg)
and checked against the DC current of the line_bias testbench.
