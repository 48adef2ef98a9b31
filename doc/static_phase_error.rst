Static phase error of the loop
==============================

The loop settles where the net charge into C_loop over one cycle is zero, so any charge that
the detector and pump leave at equal ref and fb edges is paid for by a phase error of
Q / Icp. We traced the first cut's error (0.40 LSB short at ss_hot and ss_cold) term by term
before the pump was rebuilt, and we keep the same terms as figures of the testbenches.

Terms
-----

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Term
     - How it is measured
     - Testbench
   * - Net pump charge at equal edges
     - charge into a held vctrl over four cycles, over the mean of Iup and Idn
     - pump (offset_ps), at the corner's trimmed vctrl
   * - Up and dn current mismatch
     - Iup and Idn at the trimmed vctrl with the legs held on
     - pump (match_pct)
   * - Reset pulse
     - up and dn pulse widths at equal edges
     - pump (reset_ps)
   * - Dummy-node offset
     - dummy minus vctrl with both legs steering into the dummy node
     - pump (buffer_offset_mv)
   * - ref and fb skew
     - node 0 to ref against node 32 to fb, median of the last 40 cycles
     - loop (ref_fb_skew_ps)
   * - Transient settings
     - settled error against a 25 ps, trtol 1 reference
     - make convergence

Figures of the first steering pump
----------------------------------

The figures below come from the clean-clone `make test` of the landing before the pump's
gates and drive were rebuilt (see the next section): the pump
testbench with the drawn line and bias extracted (capacitance only) and the detector and pump on
the schematic, at the trimmed vctrl of each corner, and the wake testbench for the whole loop.
The skew comes from the loop testbench on the schematic line. The pump testbench trims with six
runs, so its vctrl lies up to 13 mV above that of the other testbenches (0.870 V at ss_cold).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - trimmed vctrl (V)
     - 0.735
     - 0.802
     - 0.883
     - 0.698
   * - Iup, Idn (uA)
     - 5.94, 6.04
     - 6.03, 6.34
     - 5.78, 6.79
     - 6.49, 6.38
   * - match (%)
     - 1.6
     - 5.0
     - 16.0
     - 1.6
   * - reset pulse (ps)
     - 307
     - 472
     - 480
     - 213
   * - net pump charge, positive up (ps)
     - +19
     - -205
     - -331
     - +203
   * - ref and fb skew (ps)
     - 4.7
     - -1.0
     - -6.7
     - 6.3
   * - whole loop, mean of the last 50 cycles (LSB)
     - -0.016
     - +0.117
     - +0.225
     - +0.020
   * - whole loop, cycle-to-cycle spread (LSB, one sigma)
     - 0.015
     - 0.024
     - 0.020
     - 0.027

At ss_hot and ss_cold the pump's net down charge over its current predicts the loop's settled
error to about 0.05 LSB (205 ps is 0.17 LSB against 0.117 measured, 331 ps is 0.27 against
0.225). At ff_cold it does not: the pump testbench gives 203 ps of net up charge, which should
settle the line 0.17 LSB short, and the loop settles within 0.02 LSB of one period, so some term differs between the two testbenches there.
It is not traced yet.

What we found:

- ref and fb now carry equal loads (the combiner's set flop on ref and an equal flop on fb),
  and their skew stays within 7 ps (0.006 LSB) at every corner, so it no longer counts.
- The first cut's pump left +143 to +224 ps at ss_hot from the node between each rail switch
  and its source. Steering removes that node: the drains stay near vctrl whichever way the
  current goes.
- The current mismatch costs its share of the reset pulse: 4 % of 472 ps at ss_hot is 19 ps.
  At ss_cold the up source runs out of source-drain voltage and the mismatch reaches 16 %, so
  75 ps.
- What is left is not the mismatch. Doubling the pump current (one unit to two) did not halve
  the error in picoseconds, and neither did a buffer with half the offset, so the charge grows
  with the current. Wider steering gates moved it by about 80 ps and the sign changes from ff
  (net up) to ss (net down). We read this as the conduction windows of the steering gates,
  which open and close at different points of the gate edges for the up leg (drain above
  vctrl) and the dn leg (drain below). It is not traced further yet.

Figures of the rebuilt pump
---------------------------

The traced causes were the steering gates, which barely conducted at ss; the one-inverter
skew between the two gates of each pair; the up source, which ran short of source-drain
voltage at ss_cold; and the pump testbench's own scatter of up to 35 ps. The note on the
pump's gates and drive gives each and its fix. The figures below come from
`signoff sim signoff/tapline.toml pump --corner C --samples 0` on the rebuilt pump at each
corner (line and bias extracted, detector and pump on the schematic), and from the loop
testbench on the schematic line.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Iup, Idn (uA)
     - 6.10, 6.04
     - 6.27, 6.34
     - 6.54, 6.82
     - 6.57, 6.38
   * - match (%)
     - 1.0
     - 1.0
     - 4.3
     - 2.9
   * - dummy node offset (mV)
     - +0.7
     - -2.6
     - -6.8
     - +3.9
   * - reset pulse (ps)
     - 322
     - 483
     - 504
     - 226
   * - net pump charge, positive up (ps)
     - -22
     - -31
     - -37
     - -27
   * - loop testbench, settled error (LSB)
     - -0.012
     - +0.007
     - +0.024
     - +0.005
   * - whole loop (wake), mean of the last 50 cycles (LSB)
     - -0.003
     - -0.007
     - +0.013
     - +0.054
   * - whole loop (wake), cycle-to-cycle spread (LSB, one sigma)
     - 0.011
     - 0.015
     - 0.018
     - 0.011

The loop testbench ran with the pass gates' pMOS at 0.42 um, before it was widened to 0.84 um
to bring the falling crossings together at ss; the pump testbench's figures are for the
final drive. The whole-loop rows come from the wake decks of the clean-clone `make test` of
commit 0f1792c (line and bias extracted), read from each deck's waveform file: the mean and
spread of the last 50 line delays against one period. At ff_cold the whole loop settles
0.054 LSB long where the loop testbench settles 0.005 LSB long; the difference is not traced.

Figures after sizing for matching
---------------------------------

Over 20 mismatch runs at tt the rebuilt pump reached 111 ps (pump_offset_mismatch) and its
dummy node 17.3 mV (buffer_offset_mismatch). The note on the pump under mismatch traces both
to the sources' current difference, which flows through the buffer, and to the detector's
flops, and gives the sizes that mend them. With those sizes, `signoff sim
signoff/tapline.toml pump --samples 20` (line and bias extracted, detector and pump on the
schematic) gives:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Iup, Idn (uA)
     - 6.15, 6.07
     - 6.26, 6.22
     - 7.69, 7.76
     - 6.54, 6.41
   * - match (%)
     - 1.3
     - 0.6
     - 0.9
     - 2.0
   * - dummy node offset (mV)
     - +0.8
     - -1.0
     - -3.9
     - +2.3
   * - reset pulse (ps)
     - 349
     - 511
     - 524
     - 249
   * - net pump charge, positive up (ps)
     - -14
     - -36
     - -36
     - -22

At tt over the 20 mismatch runs the net charge lies between -46.3 and +26.4 ps (mean -19.0,
sigma 21.2) and the dummy node's offset between -2.3 and +2.7 mV (mean plus three sigma
4.2 mV).

The clean-clone `make test` of e395b80, which carries these sizes, gives the same pump figures
at the four corners and the same 20 samples. Its wake decks (line and bias extracted) settle
as follows, read from each deck's waveform file over the last 50 line delays:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Whole loop (wake)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - mean error (LSB)
     - -0.003
     - +0.023
     - +0.007
     - -0.012
   * - spread (LSB, one sigma)
     - 0.017
     - 0.027
     - 0.027
     - 0.014
   * - correlation of neighbouring cycles
     - 0.73
     - 0.72
     - 0.65
     - 0.63

The mean is now within 0.025 LSB at every corner, and the ff_cold offset of the earlier pump is
gone. The spread is wider than with the earlier pump (0.011 to 0.018 LSB), and it is not white:
neighbouring cycles are strongly correlated, so the line wanders slowly about its lock point
over several cycles. The loop testbench runs of `make convergence` compare that wander at the
sign-off settings with a fine-step reference (note on transient settings). There the wander
is numerical: it comes with device bypass at any step, and a run without bypass is as steady
as the reference. It is not a property of the circuit.
