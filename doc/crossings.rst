Block testbenches at the crossed corners
========================================

The sign-off corners pair slow transistors with high resistors and capacitors and fast with
low. `make crossings` runs the shortest block testbenches (line and bias, the detector and pump
at their trimmed vctrl, and the mux and combiner) at three crossings of the specification's
ranges, with the drawn line and bias extracted (capacitance only) and the other blocks on the
schematic. Its rows are the block budgets that the sign-off corners hold, and for the mux its
path spread against the 0.1 LSB (122 ps) budget and a count of missed edges. The figures below
are from `make crossings` on cd38a2b, with the pump and detector sized for matching.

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
   * - net pump charge at equal edges (ps)
     - 61 in magnitude
     - 26.5
     - 47.0
     - 27.9
   * - up and dn match (%)
     - at most 5
     - 1.5
     - 0.8
     - 1.7
   * - reset pulse (ps)
     - 150 to 600
     - 364
     - 512
     - 249
   * - buffer phase margin (deg)
     - at least 60
     - 89.6
     - 88.3
     - 84.0
   * - buffer follow error over vctrl +- 0.15 V (mV)
     - at most 10
     - 1.4
     - 2.2
     - 1.8
   * - mux path spread over the 32 taps (ps)
     - at most 122
     - 0.64
     - 0.13
     - 0.03
   * - mux and combiner runs with an edge missed
     - 0
     - 0
     - 0
     - 0

What we found:

- Every block still works at the crossings. The line starts short and reaches past 1.3
  periods at the least bias current, the buffer follows with margin, and the mux and
  combiner find every edge.
- The pump now holds its offset, match and reset budgets at every crossing, where the first
  steering pump missed its offset by up to 193 ps.
- The mux spread is the schematic's systematic part only, since the 32 paths carry equal
  estimated wire loads. It says nothing of the drawn mux, which does not exist yet.
- The vbn pole misses its 10 ns budget at both hot crossings (11.5 and 11.8 ns), and the vbp
  pole by 0.25 ns at ss with low RC. Both misses are at 85 C and 1.62 V, where the bias
  runs at its lowest current. The line and bias are the same drawn cells as in the first
  crossings run and give the same figures. The cause is not traced further, and the case
  stays listed (corner_crossings) until the bias is revised.
