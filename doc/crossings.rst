Block testbenches at the crossed corners
========================================

The sign-off corners pair slow transistors with high resistors and capacitors and fast with
low. `make crossings` runs the shortest block testbenches (line and bias, and the detector and
pump at their trimmed vctrl) at three crossings of the specification's ranges, with the drawn
line and bias extracted (capacitance only) and the detector and pump on the schematic. Its rows
are the block budgets that the sign-off corners hold. The mux and combiner testbench carries
no row there and was not run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 22 22

   * - Figure
     - Budget
     - ff, 1.62 V, 85 C, RC low
     - ss, 1.62 V, 85 C, RC low
     - ff, 1.98 V, -20 C, RC high
   * - line delay at vctrl = vdd (ns)
     - at most 31.25
     - 15.2
     - 20.5
     - 12.0
   * - line delay at vctrl = 0 (ns)
     - at least 50.8
     - 69.3
     - 66.8
     - 75.4
   * - vbn time constant at lock (ns)
     - at most 10
     - 11.5
     - 11.8
     - 9.2
   * - vbp time constant at lock (ns)
     - at most 10
     - 9.8
     - 10.2
     - 7.7
   * - trimmed vctrl (V)
     -
     - 0.676
     - 0.744
     - 0.757
   * - net pump charge, positive up (ps)
     - 61 in magnitude
     - +103
     - -193
     - +166
   * - up and dn match (%)
     - at most 5
     - 2.3
     - 4.4
     - 0.6
   * - reset pulse (ps)
     - 150 to 600
     - 313
     - 472
     - 213
   * - buffer phase margin (deg)
     - at least 60
     - 81.8
     - 80.6
     - 79.6
   * - buffer follow error over vctrl +- 0.15 V (mV)
     - at most 10
     - 1.7
     - 2.4
     - 1.7

What we found:

- Every block still works at the crossings. The line starts short and reaches past 1.3
  periods at the least bias current, and the buffer follows with margin.
- The vbn pole misses its 10 ns budget at both hot crossings (11.5 and 11.8 ns), and the vbp
  pole by 0.2 ns at ss with low RC. Both misses are at 85 C and 1.62 V, where the bias
  runs at its lowest current. The cause is not traced further, and the case stays listed
  (corner_crossings) until the bias is revised.
- The pump misses its offset budget here as at the sign-off corners (pump_offset).
