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
are still schematic with estimated wire loads. The figures come from one `make test` on a clean
clone with an empty HOME (`signoff run -j 8` on each configuration, every corner) of the
commit that stops the trim search at six periods (e395b80), which follows the sizing of the
pump and detector for matching. Later commits change documents and the configuration of
`make crossings`, which CI does not run.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|
| wake_lock_cycles | wake.lock_cycles | ≤ 200 | 33 | 42 | 39 | 26 | extracted line and bias | met |
| wake_lock_error | wake.lock_error_lsb | ≤ 0.25 LSB | 0.045 | 0.080 | 0.069 | 0.035 | extracted line and bias | met |
| startup_below_period | wake.start_delay_ratio | ≤ 0.8 T | 0.388 | 0.552 | 0.607 | 0.284 | extracted line and bias | met |
| loop_stability | wake.overshoot_lsb | ≤ 0.25 LSB | 0.072 | 0.103 | 0.082 | 0.130 | extracted line and bias | met |
| exact_typ | pulses_typ.width_error_lsb | ≤ 0.5 LSB | 0.059 | | | | extracted line and bias | met |
| exact_corners | pulses.width_error_lsb | ≤ 0.5 LSB | 0.063 | 0.024 | 0.015 | 0.058 | extracted line and bias | met |
| even_taps | taps.dnl_lsb, 20 mismatch samples at tt | ≤ 0.3 LSB | 0.132 (worst sample) | | | | extracted line and bias | met |
| battery_locked | pulses_typ.supply_ma | ≤ 0.25 mA | 0.118 | | | | extracted line and bias | met on the transistors; the logic's current is not in it yet |
| battery_sleep | sleep.supply_ua at 85 °C | ≤ 1 µA | 0.202 | 0.176 | 0.176 | 0.266 | extracted line and bias | met |
| reset_restarts_short | reset.start_delay_ratio | ≤ 0.8 T | 0.392 | 0.557 | 0.611 | 0.302 | extracted line and bias | met |
| relock_cycles | relock.relock_cycles, 2 µs gap | ≤ 200 | | 40 | | 41 | extracted line and bias | met |
| relock_error | relock.relock_error_lsb | ≤ 0.25 LSB | | 0.070 | | 0.045 | extracted line and bias | met |
| pump_offset | pump.offset_abs_ps | ≤ 61 ps | 14.3 | 36.1 | 35.7 | 22.1 | extracted line and bias, schematic detector and pump | met |
| pump_offset_mismatch | pump.offset_abs_ps, 20 samples at tt | ≤ 61 ps | 46.3 (worst sample) | | | | extracted line and bias, schematic detector and pump | met |
| pump_match | pump.match_pct | ≤ 5 % | 1.3 | 0.6 | 0.9 | 2.0 | extracted line and bias, schematic detector and pump | met |
| pump_reset_width | pump.reset_ps | 150 to 600 ps | 349 | 511 | 524 | 249 | schematic | met |
| buffer_phase_margin | pump.buffer_pm_deg | ≥ 60° | 86.5 | 83.3 | 82.5 | 91.5 | schematic | met |
| buffer_range | pump.buffer_range_error_mv | ≤ 10 mV | 1.3 | 2.7 | 5.6 | 2.6 | schematic | met |
| buffer_offset_mismatch | pump.buffer_offset_mv, mean ± 3σ of 20 samples at tt | ≤ 5 mV | 4.20 | | | | schematic | met |
| voice_sndr, model_agree, logic and flow rows | | | | | | | | not built yet, pending |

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

The plot is drawn by `python3 -m pwm.plot` from the wake deck at tt of the clean-clone run
(extracted line and bias). `make` draws it again from `signoff sim ... wake --corner tt`, which
runs the same deck.

![delay_line, drawn](doc/delay_line_layout.png)

![replica_bias, drawn](doc/replica_bias_layout.png)

The block testbenches (line_bias, pfd_pump, mux_combiner and loop) carry no rows and are not
run by `signoff run`. `signoff sim signoff/tapline.toml BENCH --corner tt` runs one of them at
one corner. The loop testbench prints the terms of the static phase error (settled error,
ref and fb skew, up and dn widths).

## Run times

Every testbench runs on one thread. In the clean-clone run the whole circuit took about 6.5 s
of CPU per clock cycle (the wake deck, 263 cycles, in 28 min, with eight runs sharing the 8
cores). The trim search before each command testbench takes about 75 s.

| Testbench | Form | Cycles of the whole circuit | Wall time in the clean-clone run, per corner |
|---|---|---|---|
| wake | deck | 263 | 28 to 30 min |
| pulses_typ | deck, tt only | 435 | 48 min |
| pulses | command, trim search then whole circuit | 302 | 34 min |
| reset | command, trim search then whole circuit | 40 | 4 to 5 min |
| sleep | deck, at 85 °C | 91 | 5 to 6 min |
| relock | command, trim search, then a 2 µs clock gap in the whole circuit | 267 | 24 to 27 min |
| taps | command, line and bias only, 20 samples at tt | none | about 2 min a sample |
| pump | command, trim search, then detector, pump and buffer, 20 samples at tt | none | about 2 min a sample |

Nearly all of that time is device evaluation. The reset deck at tt, run with `rusage all` on
the same sources while other runs shared the machine, solved 6924 equations at 10319 timepoints (9 % of them rejected) with 4.6
Newton iterations a timepoint, and spent 124 of its 179 s loading the devices, 24 s factoring
and 7 s solving. The step is at its 100 or 200 ps maximum for most of each cycle, because some
node of the line is always switching, so the cost follows the number of timepoints, which
the transient settings set.

`make test` took 74 min on 8 cores, against the 30-minute aim (ci_time, pending). A second
clean-clone run, of 5af1b00 (documents, a plot title and the outside-CI targets changed since
e395b80), gave every figure above to the printed digit in 77 min. Runs of earlier commits took
70 to 108 min (108 in a CI run whose machine is not on record), so the time varies widely.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make          # builds the logic and the two layouts, runs the typical wake and pulses, draws doc/wake_lock.png
make test     # what CI runs: unit tests, then signoff run on every configuration in signoff/
```

`make` prints the three widths of the typical pulses run (width_ref_lsb, width_high_lsb,
width_low_lsb) and draws vctrl and the line error during wake into doc/wake_lock.png.
`make test` prints the pending list, signoff/pending, then runs `signoff run` on
signoff/delay_line.toml and signoff/replica_bias.toml (DRC, LVS, extraction and one row on each
drawn cell) and last on signoff/tapline.toml, whose verdict is the last line. `.ci/run`
installs what the project uses and then runs `make test`.

Two more targets run outside CI and their results are recorded in doc/:

- `make convergence` runs the loop testbench at tt and ss_hot with the sign-off transient
  settings and four candidates (trtol 1, a 50 ps step, bypass off, and a 25 ps step with
  bypass), each against a 25 ps, trtol 1 reference without device bypass.
- `make crossings` runs the line, pump, and mux and combiner testbenches at the crossings of the
  specification's ranges (fast transistors at 1.62 V and 85 C, and each process with its
  resistors and capacitors at the opposite extreme).

The project needs these tools on the machine: ngspice 45 with d_cosim, Icarus Verilog, Magic,
Netgen and KLayout, Python 3.11 with the packages in requirements.txt, the SKY130 kit under
`PDK_ROOT`, and `signoff`, which judges every figure against the locked limits in
signoff/tapline.limits.toml. The last line of `signoff run` is its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the top cell tapline.spice, and estimated routes between blocks in cells/wires/ |
| layout/ | Magic Tcl scripts that draw delay_line and replica_bias from the kit's device generators, and the PNG plotter |
| rtl/ | tapline_ctrl.sv, the control logic, run in ngspice through d_cosim and Icarus |
| benches/ | plain ngspice testbenches, their shared stimulus and transient settings, and the configurations of `make convergence` and `make crossings` |
| pwm/ | measurement scripts, the trim search and the command testbenches |
| tests/ | unit tests of the measurement scripts, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (the whole IP, and delay_line and replica_bias drawn), the locked limits and the pending list |
| doc/ | design review table, design notes, failure notes and plots |
