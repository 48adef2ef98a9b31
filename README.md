# tapline

tapline is a 12-bit pulse-width modulator for the class-D speaker-phone amplifier of a
battery-powered handset, built on SKY130 with nfet_01v8 and pfet_01v8 (the pump's steering gates low-Vt) on one 1.62 to 1.98 V
supply. A 7-bit counter on the 25.6 MHz clock sets the 200 kHz frame, and a delay-locked line
of 32 current-starved elements splits each 39.0625 ns clock period into 32 steps of 1.2207 ns,
which is one LSB. The upper seven code bits choose the clock cycle in which the pulse ends and
the lower five choose the tap.

```
clk ─► AND(clk, line_en) ─► input dummy ─► node 0 ─► 32 elements ─► node 32 ─► trail dummy
                                    vbn, vbp ▲       each node: next element, mux buffer; nodes 0, 8, 24, 32: aux buffer
vctrl ─► replica_bias ──────────────────────┘
ref (node 0), fb (node 32) ─► pfd ─► up, dn ─► charge_pump ─► vctrl and loop capacitor
                                               each source steered to vctrl or to a dummy node
                                               that a unity-gain OTA holds at vctrl
                                               up sources on a diode of their own fed from vbn
tap0 … tap31 ─► tap_mux ─► edge_combiner (set and reset flops, SR latch) ─► pwm
clk, t8, t24, pd, rstb, code ─► tapline_ctrl ─► windows, selects, enables, frame
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 25.6 MHz, 40 to 60 % duty |
| rstb | input | logic reset, low active, asynchronous; clamps vctrl like pd |
| pd | input | power-down, high while asleep, asynchronous, released through a synchroniser |
| code[11:0] | input | width code c = 32·N + k, saturated to 32 … 4063, sampled at the first clock edge of a frame |
| frame | output | high during the last cycle of a frame |
| pwm | output | rises at the frame start and falls c LSB later plus a fixed offset |

## Results

delay_line and replica_bias are drawn in Magic and every row below runs them extracted
(capacitance only). The detector, pump, mux, combiner and top-level routes
are still schematic with estimated wire loads. The figures come from one `.ci/run` on a clean
clone of 0616215 with an empty HOME (`signoff run -j 8` on each configuration, every corner).
The voice rows and mux_spread come from the model, fitted from transistor runs of the same
testbench. The logic rows come from Icarus and the stock OpenROAD flow. Every other row is a
transistor figure. Every configuration ended SIGNOFF PASS in that run, and later commits change only documents,
plots, the pending list and the wording of one error message. doc/datasheet.md gives
every figure with its source and the main curves.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|
| wake_lock_cycles | wake.lock_cycles | ≤ 200 | 33 | 42 | 39 | 26 | extracted line and bias | met |
| wake_lock_error | wake.lock_error_lsb | ≤ 0.25 LSB | 0.034 | 0.070 | 0.046 | 0.028 | extracted line and bias | met |
| startup_below_period | wake.start_delay_ratio | ≤ 0.8 T | 0.388 | 0.552 | 0.607 | 0.284 | extracted line and bias | met |
| loop_stability | wake.overshoot_lsb | ≤ 0.25 LSB | 0.072 | 0.103 | 0.082 | 0.130 | extracted line and bias | met |
| exact_typ | pulses_typ.width_error_lsb | ≤ 0.5 LSB | 0.059 | | | | extracted line and bias | met |
| exact_corners | pulses.width_error_lsb | ≤ 0.5 LSB | 0.030 | 0.103 | 0.050 | 0.070 | extracted line and bias | met |
| even_taps | taps.dnl_lsb at the tap outputs, 20 mismatch samples at tt | ≤ 0.3 LSB | 0.157 (worst sample) | | | | extracted line and bias | met |
| voice_sndr | taps.sndr_a_db, the model with each sample's tap errors | ≥ 66 dB | 74.75 (worst sample) | | | | model | met |
| voice_stretch | taps.sndr_a_db, as voice_sndr | ≥ 72 dB | 74.75 (worst sample) | | | | model | met (stretch) |
| battery_locked | pulses_typ.supply_ma | ≤ 0.25 mA | 0.146 | | | | extracted line and bias, 0.118 mA, with the logic's 0.028 mA estimated | met |
| battery_sleep | sleep.supply_ua at 85 °C | ≤ 1 µA | 0.207 | 0.176 | 0.176 | 0.287 | extracted line and bias, with the logic's netlist on transistors | met |
| model_agree | pulses.model_error_lsb | ≤ 0.2 LSB | 0.083 | 0.079 | 0.122 | 0.062 | model against extracted line and bias | met |
| mux_spread | model.mux_spread_lsb | ≤ 0.1 LSB | 0.013 | 0.009 | 0.013 | 0.031 | model fit, extracted line and bias | met |
| reset_restarts_short | reset.start_delay_ratio | ≤ 0.8 T | 0.392 | 0.557 | 0.612 | 0.303 | extracted line and bias | met |
| relock_cycles | relock.relock_cycles, 2 µs gap | ≤ 200 | | 40 | | 41 | extracted line and bias | met |
| relock_error | relock.relock_error_lsb, cycles 100 to 120 | ≤ 0.25 LSB | | 0.089 | | 0.053 | extracted line and bias | met |
| pump_offset | pump.offset_abs_ps | ≤ 61 ps | 14.2 | 37.4 | 35.6 | 22.1 | extracted line and bias, schematic detector and pump | met |
| pump_offset_mismatch | pump.offset_abs_ps, 20 samples at tt | ≤ 61 ps | 46.3 (worst sample) | | | | extracted line and bias, schematic detector and pump | met |
| pump_match | pump.match_pct | ≤ 5 % | 1.3 | 0.6 | 0.9 | 2.0 | extracted line and bias, schematic detector and pump | met |
| pump_reset_width | pump.reset_ps | 150 to 600 ps | 349 | 511 | 524 | 249 | schematic | met |
| buffer_phase_margin | pump.buffer_pm_deg | ≥ 60° | 86.5 | 83.3 | 82.6 | 91.5 | schematic | met |
| buffer_range | pump.buffer_range_error_mv | ≤ 10 mV | 1.3 | 2.6 | 5.2 | 2.6 | schematic | met |
| buffer_offset_mismatch | pump.buffer_offset_mv, mean ± 3σ of 20 samples at tt | ≤ 5 mV | 4.22 | | | | schematic | met |
| logic_bench | logic.failures | 0 | 0 | | | | logic in Icarus, around the model | met |
| logic_reset | logic.reset_unknown_outputs | 0 | 0 | | | | logic in Icarus | met |
| flow_setup_slack | flow.setup_slack_ns, slow and fast views, 5 % derate | ≥ 0 ns | 4.298 | | | | routed block | met |
| flow_hold_slack | flow.hold_slack_ns, slow and fast views, 5 % derate | ≥ 0 ns | 0.131 | | | | routed block | met |
| flow_route_violations | flow.route_violations | 0 | 0 | | | | routed block | met |

The logic's current is not simulated on transistors while it runs, because the logic runs in
ngspice through d_cosim. pulses_typ adds an estimate of its active current, 0.028 mA, made with
OpenSTA at tt from the synthesised netlist with the switching of a gate-level Icarus run over
the ref and high frames and the clock period of the run. The flow testbench reports 74.7 µW
(41.5 µA at 1.8 V) for the routed block at tt, with its clock trees and hold buffers, from the
switching of its own gate-level run. Both are estimates from Liberty. In power-down the sleep
testbench solves the synthesised netlist on transistors at its operating point, held on a
supply of its own, and its 2 to 21 nA are added to supply_ua. That is far below the 0.4 µA at which the logic would need a header
switch, so it has none.

The routed logic has 276 cells (158 after synthesis, with tap cells and the flow's buffers
added) on a core of 4414 µm². The flow times the kit's ss 1.60 V and ff 1.95 V views at -40 °C,
the nearest that the kit has to the cold end of the range, which is slower than 85 °C at 1.60 V.

The planted logic fault (tests/faults/reset_window_late.patch, the reset window of taps 0 to 15
opened one cycle late, which makes code 1056 as wide as 1088) is caught by logic_bench, and the
planted mux fault (tests/faults/tap_mux_root_selects.patch, two root selects of the mux
swapped) by mux_spread in the model testbench.

The voice figure holds the mismatch of the line and its tap buffers and the quantisation of the
12-bit modulator. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise of the clocked circuit is not in this figure. `make jitter` estimates
the line's jitter at tt from `.noise` of its starving devices at the locked vctrl: 77 ps rms at
the last tap (0.063 LSB), of which 29 ps comes from the stages' own white noise and the rest
from noise between the loop's bandwidth and the clock taken as moving the whole line
(datasheet, Noise).

The drawn cells pass their own configurations: DRC clean in KLayout and Magic, LVS matched,
and one row each (element_spread of the line at a fixed stand-in bias, 1.5 to 3.7 %, at most
6 %; bias_current of the bias at vctrl = 1.0 V, 65 to 92 µA, 45 to 100 µA). The planted layout
fault (the degeneration device drawn at half length) is caught by LVS, and the planted pump
fault (the up sources' enable switches drawn at full width) by pump_match (37 to 64 % at the four corners, against 5 %).

The three widths of pulses_typ at tt are 2064.01, 3038.95 and 1055.99 LSB for the codes 2064,
3039 and 1056 (each width includes the same fixed offset), with vctrl at 0.734 V in the
reference frame. The trimmed lock voltage is 0.734 V at tt, 0.795 V at ss_hot, 0.870 V at
ss_cold and 0.698 V at ff_cold.

What is open on the transistors:

- Once locked, the line delay wanders slowly about its mean, by 0.014 to 0.027 LSB (one sigma
  over the last 50 cycles of wake) with a cycle-to-cycle correlation of 0.6 to 0.7. The loop
  testbench shows that this wander is numerical: it comes with device bypass, and a run
  without bypass is steady. It sets most of lock_error and of the single-edge width errors.
  Bypass off would cost about a fifth more time on the whole circuit, and its 100 ps step still
  sits 0.033 LSB off a fine-step reference (transient_settings, pending; note on transient
  settings).
- At two crossings of the specification's ranges the bias poles exceed their 10 ns budget
  (corner_crossings, pending; note on the crossings).

![Wake from power-down at tt](doc/wake_lock.png)

The plot is drawn by `python3 -m pwm.plot` from the wake deck at tt of an earlier clean-clone
run, of e395b80 (extracted line and bias). `make typical` draws it again from `signoff sim ...
wake --corner tt`, which runs the same deck.

![Spectrum of the model's 1 kHz sine at tt](doc/spectrum.png)

The spectrum is drawn by `make` from the taps testbench at tt with no mismatch (model with the
extracted line and bias, 76.0 dB A-weighted).

![delay_line, drawn](doc/delay_line_layout.png)

![replica_bias, drawn](doc/replica_bias_layout.png)

The block testbenches (line_bias, pfd_pump, mux_combiner, loop and jitter) carry no rows and are not
run by `signoff run`. `signoff sim signoff/tapline.toml BENCH --corner tt` runs one of them at
one corner. The loop testbench prints the terms of the static phase error (settled error,
ref and fb skew, up and dn widths).

## Run times

Every testbench runs on one thread, and `signoff run -j 8` runs eight at a time. The clean-clone
`.ci/run` of 0616215 took 75.7 min on 8 cores and 8.27 CPU-hours (user and system time of
`.ci/run`, with nothing else running), within the 90 min and 9 CPU-hours that CI may take but
well over the aim of 30 min (ci_time, pending). The times below are each run's wall time in
that run, which is its CPU time within a few per cent. The trim search before each command
testbench took 31 to 60 s.

| Testbench | Form | Cycles of the whole circuit | Time a run | Runs | CPU in all |
|---|---|---|---|---|---|
| pulses | command, trim search, whole circuit, then the model fit | 302 | 39 to 43 min | 4 | 2.7 h |
| wake | deck | 225 | 29 to 33 min | 4 | 2.1 h |
| pulses_typ | deck, tt only | 435 | 56 min | 1 | 0.9 h |
| relock | command, trim search, then a 2 µs clock gap in the whole circuit | 187 | 19 to 20 min | 2 | 0.6 h |
| pump | command, trim search, then detector, pump and buffer | none | 1.1 to 1.7 min | 4 corners and 20 samples | 0.6 h |
| taps | command, trim search in the same session, then the tap outputs and the model's SNDR | none | 1.1 to 1.4 min | 20 samples at tt | 0.4 h |
| reset | command, trim search then whole circuit | 40 | 3.2 to 4.1 min | 4 | 0.2 h |
| sleep | command at 85 °C, trim search, whole circuit, then the logic's netlist held on transistors | 47 | 3.1 to 3.4 min | 4 | 0.2 h |
| model | command, trim search, then line, bias, mux and combiner for the fit | none | 2.2 to 2.5 min | 4 | 0.2 h |
| planted faults | pump at 4 corners, model at 4 corners, logic | | 5.1 min wall | | 0.25 h |
| flow | command, the stock OpenROAD flow and its reports | | 2.0 min | 1 | |
| logic | command, two Icarus testbenches | | 0.1 min | 1 | |
| unit tests | pytest | | 37 s | 1 | |

The run started the testbenches in the order of the rows that use them, so the four wake runs,
pulses_typ and three pulses runs took the eight threads first and the fourth pulses run waited
for a wake run. That pulses run ended the testbenches 68 min after `signoff run` began on
signoff/tapline.toml, and the planted faults followed. The schematic-only blocks at four
corners and the 40 mismatch samples filled the threads that the long runs left.

Nearly all of that time is device evaluation. The reset deck at tt, run with `rusage all` on
the same sources while other runs shared the machine, solved 6924 equations at 10319 timepoints (9 % of them rejected) with 4.6
Newton iterations a timepoint, and spent 124 of its 179 s loading the devices, 24 s factoring
and 7 s solving. The step is at its 100 or 200 ps maximum for most of each cycle, because some
node of the line is always switching, so the cost follows the number of timepoints, which
the transient settings set.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make          # synthesises the logic, builds the model and the two layouts, runs the taps testbench at tt, draws doc/spectrum.png
make test     # what CI runs: unit tests, then signoff run on every configuration in signoff/
```

`make` takes about two minutes on 8 cores. It prints the tap DNL and INL of the extracted line
and bias at the trimmed vctrl at tt, and the A-weighted SNDR that the model gives with those
taps for the 0.5 full-scale 1 kHz sine, and draws that sine's filtered spectrum into
doc/spectrum.png. `make typical` runs the hour-long wake and pulses_typ decks at tt, prints
the three widths of the typical pulses (width_ref_lsb, width_high_lsb, width_low_lsb) and
draws vctrl and the line error during wake into doc/wake_lock.png.
`make test` prints the pending list, signoff/pending, then runs `signoff run` on
signoff/delay_line.toml and signoff/replica_bias.toml (DRC, LVS, extraction and one row on each
drawn cell) and last on signoff/tapline.toml, whose verdict is the last line. `.ci/run`
installs what the project uses and then runs `make test`.

Four more targets run outside CI and their results are recorded in doc/:

- `make datasheet-plots` draws the datasheet's curves (doc/wake_corners.png, width_error.png,
  tap_linearity.png and spectrum_worst.png) from the run folder of a finished `make test`, or
  from `SIGNOFF_RUN=FOLDER`. The committed plots come from the clean-clone run of 0616215.
- `make jitter` runs the jitter deck at tt, the `.noise` estimate of the line's edge jitter.

- `make convergence` runs the loop testbench at tt and ss_hot with the sign-off transient
  settings and four candidates (trtol 1, a 50 ps step, bypass off, and a 25 ps step with
  bypass), each against a 25 ps, trtol 1 reference without device bypass.
- `make crossings` runs the line, pump, and mux and combiner testbenches at the crossings of the
  specification's ranges (fast transistors at 1.62 V and 85 C, and each process with its
  resistors and capacitors at the opposite extreme).

The project needs these tools on the machine: ngspice 45 with d_cosim, Icarus Verilog, Magic,
Netgen, KLayout, Yosys with read_slang, OpenROAD and OpenSTA, OpenROAD-flow-scripts under
`FLOW_HOME`, Python 3.11 with the packages in requirements.txt, the SKY130 kit under
`PDK_ROOT`, and `signoff`, which judges every figure against the locked limits in
signoff/tapline.limits.toml. The last line of `signoff run` is its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the top cell tapline.spice, and estimated routes between blocks in cells/wires/ |
| layout/ | Magic Tcl scripts that draw delay_line and replica_bias from the kit's device generators, and the PNG plotter |
| rtl/ | tapline_ctrl.sv, the control logic, run in ngspice through d_cosim and Icarus, and the real-number model tapline_model.sv with its frame testbench |
| flow/ | the stock OpenROAD flow's configuration of the logic, its constraints, its report script and the gate-level stimulus of its power figure |
| benches/ | plain ngspice testbenches, their shared stimulus and transient settings, the logic's Icarus testbenches and power estimate, and the configurations of `make convergence` and `make crossings` |
| pwm/ | measurement scripts, the trim search, the command testbenches, the model's fit and the SNDR script |
| tests/ | unit tests of the measurement scripts, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the whole IP, and delay_line and replica_bias drawn), the locked limits and the pending list |
| doc/ | the datasheet, design review table, design notes, failure notes and plots |
