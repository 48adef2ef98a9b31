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
| pd | input | power-down, high while asleep, asynchronous, released through a synchroniser; must be high, or rstb low, while the supply comes up, or the line can stay at its longest delay (datasheet, Frame timing) |
| code[11:0] | input | width code c = 32·N + k, saturated to 32 … 4063, sampled at the first clock edge of a frame |
| frame | output | high during the last cycle of a frame |
| pwm | output | rises at the frame start and falls c LSB later plus a fixed offset |

## Results

delay_line and replica_bias are drawn in Magic and every row below runs them extracted
(capacitance only). The detector, pump, mux, combiner and top-level routes
are still schematic with estimated wire loads. The figures come from one `.ci/run` on a clean
clone of 4b2ac97 with an empty HOME (`signoff run -j 8` on each configuration, every corner),
and the clean-clone run of 0fc15cd before it gave every figure the same to the printed digit.
The voice rows and mux_spread come from the model, fitted from transistor runs of the same
testbench. The logic rows come from Icarus and the stock OpenROAD flow. Every other row is a
transistor figure. Every configuration ended SIGNOFF PASS in that run, and later commits change
only documents, plots and the pending list. doc/datasheet.md gives every figure with its source
and the main curves.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|
| wake_lock_cycles | wake.lock_cycles | ≤ 200 | 33 | 42 | 39 | 26 | extracted line and bias | met |
| wake_lock_error | wake.lock_error_lsb, cycle 200 to the end of the low frame | ≤ 0.25 LSB | 0.075 | 0.089 | 0.079 | 0.064 | extracted line and bias | met |
| startup_below_period | wake.start_delay_ratio | ≤ 0.8 T | 0.388 | 0.552 | 0.607 | 0.284 | extracted line and bias | met |
| loop_stability | wake.overshoot_lsb | ≤ 0.25 LSB | 0.072 | 0.089 | 0.082 | 0.130 | extracted line and bias | met |
| exact_typ | wake.width_error_lsb | ≤ 0.5 LSB | 0.076 | | | | extracted line and bias | met |
| exact_corners | wake.width_error_lsb | ≤ 0.5 LSB | 0.076 | 0.047 | 0.041 | 0.027 | extracted line and bias | met |
| even_taps | taps.dnl_lsb at the tap outputs, 20 mismatch samples at tt | ≤ 0.3 LSB | 0.186 (worst sample) | | | | extracted line and bias | met |
| voice_sndr | taps.sndr_a_db, the model with each sample's tap errors | ≥ 66 dB | 74.77 (worst sample) | | | | model | met |
| voice_stretch | taps.sndr_a_db, as voice_sndr | ≥ 72 dB | 74.77 (worst sample) | | | | model | met (stretch) |
| battery_locked | wake.supply_ma over the ref and high frames | ≤ 0.25 mA | 0.160 | | | | extracted line and bias, 0.118 mA, with the routed logic's 0.042 mA estimated | met |
| battery_sleep | sleep.supply_ua at 85 °C | ≤ 1 µA | 0.207 | 0.174 | | 0.285 | extracted line and bias, with the logic's netlist on transistors; ss_cold at 85 °C is ss_hot; taken with clk running, with the kit cells inside the IP from the kit's netlist without junction areas, so it reads low (datasheet, Supply current) | met |
| model_agree | wake.model_error_lsb | ≤ 0.2 LSB | 0.077 | 0.070 | 0.138 | 0.039 | model against extracted line and bias | met |
| mux_spread | model.mux_spread_lsb | ≤ 0.1 LSB | 0.017 | 0.009 | 0.012 | 0.031 | model fit, extracted line and bias | met |
| reset_restarts_short | reset.start_delay_ratio | ≤ 0.8 T | 0.392 | 0.557 | 0.611 | 0.299 | extracted line and bias | met |
| relock_cycles | relock.relock_cycles, 2 µs gap | ≤ 200 | | 40 | | 41 | extracted line and bias | met |
| relock_error | relock.relock_error_lsb, cycles 100 to 120 | ≤ 0.25 LSB | | 0.077 | | 0.049 | extracted line and bias | met |
| pump_offset | pump.offset_abs_ps | ≤ 61 ps | 14.3 | 37.4 | 35.6 | 22.1 | extracted line and bias, schematic detector and pump | met |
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
ngspice through d_cosim. The build routes the logic with the stock OpenROAD flow, and the wake
testbench adds an estimate of the routed block's active current at tt, 0.042 mA, made with
OpenSTA from the routed netlist and its extracted wire parasitics (clock trees and hold
buffers included), with the switching of a gate-level Icarus run of the same netlist over the
ref and high frames and the clock period of the run. The flow testbench reports 74.7 µW
(41.5 µA at 1.8 V) for the same block from the switching of its own run of 64 frames of a sine.
Both are estimates from Liberty. In power-down the sleep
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
fault (the up sources' enable switches drawn at full width) by pump_match (37 to 63 % at the four corners, against 5 %).

The three widths of the wake testbench at tt are 2064.01, 3038.93 and 1055.98 LSB for the codes
2064, 3039 and 1056 (each width includes the same fixed offset), with vctrl at 0.735 V in the
reference frame. The loop holds vctrl at 0.735 V at tt, 0.795 V at ss_hot, 0.871 V at ss_cold
and 0.698 V at ff_cold through the frames.

What is open on the transistors:

- Once locked, the line delay wanders slowly about its mean, by 0.014 to 0.027 LSB (one sigma
  over the last 50 cycles of wake) with a cycle-to-cycle correlation of 0.6 to 0.7. The loop
  testbench shows that this wander is numerical: it comes with device bypass, and a run
  without bypass is steady. It sets most of lock_error and of the single-edge width errors.
  Bypass off at 100 ps would cost a quarter more time on the whole circuit and still sits
  0.033 LSB off a fine-step reference. Bypass off at 200 ps costs less than the sign-off
  settings but moved the pwm widths at tt by up to 0.14 LSB (transient_settings, pending; note
  on transient settings).
- At two crossings of the specification's ranges the bias poles exceed their 10 ns budget
  (corner_crossings, pending; note on the crossings).
- A whole-circuit cycle costs about 8 s of CPU against the plan's 3.0 s, so CI takes 6.35
  CPU-hours against 3.5 and cannot land on a two-core machine (cycle_cost and ci_time, pending;
  Run times below).
- The supply-feedforward correction is not built yet (supply_feedforward, pending).

![Wake from power-down at tt](doc/wake_lock.png)

The plot is drawn by `make datasheet-plots` from the wake testbench at tt of the clean-clone run
of 0fc15cd (extracted line and bias), through the three frames to the fall of the low pulse.
`make typical` draws it into build/ from `signoff sim ... wake --corner tt`, which runs the same
testbench.

![Spectrum of the model's 1 kHz sine at tt](doc/spectrum.png)

The spectrum is drawn by `make datasheet-plots` from the taps testbench at tt with no mismatch
(model with the extracted line and bias, 76.0 dB A-weighted), on 0fc15cd.

![delay_line, drawn](doc/delay_line_layout.png)

![replica_bias, drawn](doc/replica_bias_layout.png)

The block testbenches (pulses, line_bias, pfd_pump, mux_combiner, loop and jitter) carry no rows
and are not run by `signoff run`. pulses runs the three frames alone from the trimmed vctrl. `signoff sim signoff/tapline.toml BENCH --corner tt` runs one of them at
one corner. The loop testbench prints the terms of the static phase error (settled error,
ref and fb skew, up and dn widths).

## Run times

Every testbench runs on one thread, and `signoff run -j 8` runs eight at a time. The clean-clone
`.ci/run` of 4b2ac97 took 69.7 min on 8 cores and 6.35 CPU-hours (user and system time of
`.ci/run`, with nothing else running), against 8.27 CPU-hours and 75.7 min for 0616215 and
about 9.8 CPU-hours and 95 min for dc1e504. The plan allows 3.5 CPU-hours (aim 3), 45 min on
8 cores (aim 30) and 45 min for the longest run, and none of the three is met (ci_time and
cycle_cost, pending). On two cores the same run would need about 3.2 hours (6.35 CPU-hours over
two, with the build, the unit tests and the drawn cells' checks, about 4 min in all, running
alone), past the landing's 120 minutes. The times below are each run's wall time in that run,
which is its CPU time within a few per cent.

| Testbench | Form | Cycles of the whole circuit | Time a run | Runs | CPU in all |
|---|---|---|---|---|---|
| wake | command, whole circuit from the release of pd through the three frames, then the model fit | 435 | 56.5 to 61.9 min | 4 | 3.94 h |
| relock | command, trim search, then a 2 µs clock gap in the whole circuit | 187 | 24.1 to 26.8 min | 2 | 0.85 h |
| pump | command, trim search, then detector, pump and buffer | none | 0.8 to 1.4 min | 4 corners and 20 samples | 0.44 h |
| taps | command, trim search in the same session, then the tap outputs and the model's SNDR | none | 0.8 to 1.4 min | 20 samples at tt | 0.34 h |
| reset | command, trim search then whole circuit | 33 | 2.9 to 3.8 min | 4 | 0.22 h |
| sleep | command at 85 °C, trim search, whole circuit, then the logic's netlist held on transistors | 47 | 4.2 to 4.4 min | 3 | 0.22 h |
| model | command, trim search, then line, bias, mux and combiner for the fit | none | 3.2 to 3.3 min | 4 | 0.21 h |
| planted faults | pump at 4 corners, model at 4 corners, logic | | 4.3 min wall | 9 | 0.20 h |
| drawn cells | DRC, LVS and extraction of delay_line and replica_bias, and their rows | | 1.5 min wall | | 0.05 h |
| flow | command, the stock OpenROAD flow and its reports | | 2.1 min | 1 | 0.03 h |
| build | `make rtl layout`: the stock flow through routing, the model, the layouts | | 2.0 min | 1 | 0.03 h |
| logic | command, two Icarus testbenches | | 0.1 min | 1 | |
| unit tests | pytest | | 31 s | 1 | |

The four wake runs start first and set the length of the run. The other testbenches filled the
remaining threads and had ended 36 min into `signoff run` on signoff/tapline.toml, so for the
last 26 min four cores stood idle. The planted faults followed the wake runs.

Nearly all of the time is whole-circuit cycles, and nearly all of a cycle is device evaluation.
The wake run's own accounting (`rusage all` in its log) gives 7.5 to 8.3 s of CPU a cycle at
the four corners, 420 to 436 timepoints a cycle (2 to 3 % rejected) and 4.4 to 5.2 Newton
iterations a timepoint, with three quarters of the time in loading the devices. The note on the
cost of a clock cycle gives the profile of each transient setting and why
none that is cheaper holds the figures; the plan's 3.0 s a cycle is not met.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make          # routes the logic, builds the model and the two layouts, runs the taps testbench at tt, draws build/spectrum.png
make test     # what CI runs: unit tests, then signoff run on every configuration in signoff/
```

`make` takes about four minutes on 8 cores, most of it the stock flow that routes the logic. It
prints the tap DNL and INL of the extracted line and bias at the trimmed vctrl at tt, and the
A-weighted SNDR that the model gives with those taps for the 0.5 full-scale 1 kHz sine, and
draws that sine's filtered spectrum into build/spectrum.png. It writes nothing outside build/.
`make typical` runs the wake testbench at tt on the whole circuit (about an hour), which
prints the wake figures, the three widths of the frames (width_ref_lsb, width_high_lsb,
width_low_lsb), the model's agreement and the locked current, and draws vctrl and the line
error into build/wake_lock.png.
`make test` prints the pending list, signoff/pending, then runs `signoff run` on
signoff/delay_line.toml and signoff/replica_bias.toml (DRC, LVS, extraction and one row on each
drawn cell) and last on signoff/tapline.toml, whose verdict is the last line. `.ci/run`
installs what the project uses and then runs `make test`.

Four more targets run outside CI and their results are recorded in doc/:

- `make datasheet-plots` draws the datasheet's curves into doc/ (wake_lock.png, wake_corners.png,
  width_error.png, tap_linearity.png, spectrum_worst.png and spectrum.png) from the run folder
  of a finished `make test`, or from `SIGNOFF_RUN=FOLDER`, and from the taps testbench at tt
  with no mismatch, which it runs. It is the only target that writes into doc/.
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
