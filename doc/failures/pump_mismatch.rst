Detector and pump: static offset and buffer offset under mismatch
=================================================================

With the steering rebuilt, the detector and pump met their nominal rows at every corner, but
over the 20 fixed-seed mismatch runs at tt the net charge at equal edges reached 111 ps
(pump_offset_mismatch, 61 ps; 5 of 20 over) and the dummy node sat 17.3 mV (3 sigma) off
vctrl in the idle pump (buffer_offset_mismatch, 5 mV). Both figures are from the clean-clone
`make test` of commit 0f1792c.

Trace
-----

Each of the 20 sample decks of `signoff sim signoff/tapline.toml pump --samples 20` (same
seeds, same trimmed vctrl) was copied and run again with a meter in series with each source
and with the gate that steers it into vctrl. That gives, for the pump under test itself, each
source's current, the charge that each leg put on vctrl (over the source's own current, the
leg's effective on-time), the up and dn pulse widths at the steering gates, and the mean of
the dummy node. The pump testbench's own figures could not show this: it takes Iup, Idn and
the buffer offset from three other pump instances, which draw their own mismatch.

Over the 20 runs (one sigma):

- Iup - Idn of one pump spread by 6.3 %. The difference flows through the buffer whenever both
  legs steer into the dummy node, and the buffer's closed-loop output resistance of about
  16 kOhm turned it into about 1 mV of dummy offset per per cent. A dummy offset moves the
  charge by about 2 ps per mV (a 5 mV shift of the buffer's input at tt, nominal devices,
  moved the net charge from -22.3 to -12.0 ps), and the current difference adds its own share
  over the reset pulse.
- The up and dn pulses differed by 17 ps in width. The up and dn flops of the detector were
  at the least width; an upsized output drive (inv_2 stages, a pass gate of twice the width)
  left the spread at 17.5 ps and moved the mean by 13 ps, so the flops set it.
- The follower on its own (no load current) was off by 1.6 mV, so the buffer's own
  mismatch was the smaller part of the 17.3 mV.

Fix
---

Each step below was run on the same 20 copied decks; the last line is the pump testbench
itself on the final circuit. Sigma is taken over the 20 runs as a population; the dummy offset
is the pump's own dummy node less the trimmed vctrl, averaged over the measured cycles.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Circuit
     - worst abs offset (ps)
     - mean (ps)
     - sigma (ps)
     - dummy offset, 3 sigma (mV)
   * - before: sources of one vbn unit (1/1 um), flops at the least width, buffer pair 8/2
     - 110.9
     - -27.1
     - 43.5
     - 20.2
   * - down sources and up feeds 2/2.5 um (current 15 % higher)
     - 72.7
     - -24.4
     - 27.4
     - 11.9
   * - and every device of the detector's flops at twice its width
     - 59.2
     - -21.9
     - 24.6
     - 11.9
   * - and the buffer's pair at 32/2 um
     - 56.3
     - -22.8
     - 22.6
     - 8.3
   * - down sources and up feeds 3/5 um (the former current), up diode and sources at L = 2
     - 47.5
     - -21.4
     - 18.2
     - 4.8
   * - pump testbench, final circuit (buffer loads 32/2 um as well)
     - 46.3
     - -19.0
     - 20.6
     - 3.2

The final circuit's figures come from `signoff sim signoff/tapline.toml pump --samples 20`
(line and bias extracted, detector and pump on the schematic); its dummy offset is the
testbench's own buffer_offset_mv, taken from the idle pump instance, which signoff judges as
the mean plus three sigma: 0.87 + 3.33 = 4.2 mV. The flops at three times the width gave no
further gain (width spread 9.0 against 9.9 ps, worst offset 59.9 against 59.2 ps). The buffer's
loads went from 16/2 to 32/2 um because the wider pair had moved the buffer's range error at
ss_cold to 9.6 mV against 10 mV (5.6 mV with the wider loads). The buffer's tail stays at three
units, the most that the plan's 10 uA allows.

Rows met after the fix: pump_offset_mismatch 46.3 ps (worst of 20) and buffer_offset_mismatch
4.2 mV (mean plus 3 sigma), with pump_match 0.55 to 1.96 %, pump_offset 14 to 36 ps, reset 249
to 524 ps, phase margin 82.5 to 91.5 degrees and range error 1.3 to 5.6 mV at the four corners.
