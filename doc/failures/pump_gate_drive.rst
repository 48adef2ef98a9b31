Steering pump: weak gates, skewed gate drive and a starved up source
=====================================================================

The steering pump of the previous landing left net charge at equal edges of -205 ps at ss_hot,
-331 ps at ss_cold and +203 ps at ff_cold (pump testbench), and the whole loop settled
0.225 LSB long at ss_cold. It was traced on scratch copies of the pump testbench's deck
(extracted line and bias at each corner's trimmed vctrl, detector and pump on the schematic),
with a meter in series with each of the four steering gates, and then confirmed with
`signoff sim signoff/tapline.toml pump` at tt, ss_hot, ss_cold and ff_cold. Four causes were
found and mended in this order.

1. The steering gates did not conduct at ss_cold. With vctrl at 0.88 V and vdd at 1.62 V, a
   standard nMOS of 1 um passes 0.08 uA at 50 mV and a standard pMOS 0.03 uA, so each gate
   needed about 200 mV to carry Icp: the up drain sat at 1.06 V and the dn drain at 0.64 V
   while the dummy node was at 0.87 V, and every edge moved them by a further 200 mV. The
   low-Vt devices of the kit pass 0.86 uA (nMOS) and 1.56 uA (pMOS, L = 0.35) per micrometre
   there. The gates are now low-Vt at the least size (0.42 um wide): wider ones (1.65/3 and
   3/5 um) took up to 7 fC of channel charge, several times the charge of one reset pulse,
   and left up to 860 ps at tt.
2. The two gates of a steering pair were driven one inverter apart (upb from upq, up from
   upb), about 135 ps at tt and 230 ps at ss_cold, so one gate of a pair moved while the
   other still held. With an ideal complement of up the same pump left 9 ps at tt instead of
   570 ps. The detector now drives up through a pass gate and upb through an inverter of the
   same load, each into an equal inv_2; the pass gate's pMOS is twice its nMOS, which puts
   both crossings within 15 ps of each other at every corner. Both pairs use one drive
   subcircuit, pfd_drive.
3. The up source ran 17 % short of the down source at ss_cold. It copied the line's vbp
   diode at L = 0.5, but at lock it sees 0.7 V across it against 1.15 V across the diode,
   and at that length the difference costs the current. Wider sources did not help (4.9 and
   5.1 um each gave 11 and 10 %). The up sources now have a diode of their own at L = 1 and
   W/L = 8, fed by two starving nMOS units on vbn, so Icp still follows the line's bias; the
   sources are drawn 2.5 % wider than the diode, which centres the match at 1.0 % (tt), 1.0 %
   (ss_hot), 4.3 % (ss_cold) and 2.9 % (ff_cold). With the currents matched, the dummy node's
   offset at ss_cold fell from -15.8 to -6.8 mV, since the buffer no longer carries the
   difference of the two currents.
4. The testbench's own scatter. With bypass on and the default reltol, the net charge moved
   by up to 35 ps between decks that differed only in devices away from the pump, which hid
   the effect of every change under about 30 ps. The pump testbench's deck now turns bypass
   off and sets reltol to 1e-4; two decks that differ by a small change then agree within a
   few picoseconds.

The figures of the rebuilt pump at each corner, on the pump and loop testbenches and on the
whole loop, are in the note on static phase error (Figures of the rebuilt pump).

The extra up bias draws two units, about 6 uA, so the pump with its buffer now draws about
21 uA against the 15 uA that the plan's locked-current budget gives the detector and pump;
battery_locked keeps its margin.

The clean-clone `make test` of commit 0f1792c confirmed it on the whole circuit (line and bias
extracted): wake_lock_error 0.026 to 0.074 LSB and wake_lock_cycles 24 to 43 at the four
corners, loop_stability within 0.082 LSB, and the planted enable-switch fault caught by
pump_match (38 to 55 %). The same run read battery_sleep at 0.488 uA at ff_cold (0.318 uA
before), with the current still falling over the measured cycles: in power-down the dummy node
floats and charges towards vdd through the off current of the low-Vt gates. A pull on the
dummy node in power-down, or a longer sleep run, is the next step there.

