# tapline

tapline is a 12-bit pulse-width modulator for the class-D speaker-phone amplifier of a
battery-powered handset, built on SKY130 with nfet_01v8 and pfet_01v8 on one 1.62 to 1.98 V
supply. A 7-bit counter on the 25.6 MHz clock sets the 200 kHz frame, and a delay-locked line
of 32 current-starved elements splits each 39.0625 ns clock period into 32 steps of 1.2207 ns,
which is one LSB. The upper seven code bits choose the clock cycle in which the pulse ends and
the lower five choose the tap.

```
clk ─► AND(clk, line_en) ─► input dummy ─► node 0 ─► 32 elements ─► node 32 ─► trail dummy
                                    vbn, vbp ▲       each node: next element, mux buffer, aux buffer
vctrl ─► replica_bias ──────────────────────┘
ref (node 0), fb (node 32) ─► pfd ─► up, dn ─► charge_pump and loop capacitor ─► vctrl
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

Every figure below comes from the schematic (estimated wire loads, junction areas, no layout)
and names the run that made it. `signoff sim signoff/tapline.toml BENCH --corner C` runs one
testbench at one corner. A whole `signoff run` over every corner has not been completed yet.

| Row | Figure | Limit | tt | Other corners run | Status |
|---|---|---|---|---|---|
| wake_lock_cycles | wake.lock_cycles | ≤ 200 | 55 | 252 at ss_hot and ss_cold, 33 at ff_cold | missed at ss, pending |
| wake_lock_error | wake.lock_error_lsb | ≤ 0.25 LSB | 0.149 | 0.354 at ss_hot, 0.401 at ss_cold, 0.055 at ff_cold | missed at ss, pending |
| startup_below_period | wake.start_delay_ratio | ≤ 0.8 T | 0.454 | 0.624 at ss_hot, 0.717 at ss_cold, 0.339 at ff_cold | met |
| loop_stability | wake.overshoot_lsb | ≤ 0.25 LSB | 0 | 0 at every corner | met |
| exact_typ | pulses_typ.width_error_lsb | ≤ 0.5 LSB | no figure | | frames wrong in the whole circuit, pending |
| exact_corners | pulses.width_error_lsb | ≤ 0.5 LSB | no figure (2 whole pulses) | | frames wrong in the whole circuit, pending |
| even_taps | taps.dnl_lsb, 20 mismatch samples | ≤ 0.3 LSB | 0.0035 without mismatch | | the 20 samples not run yet |
| battery_locked | pulses_typ.supply_ma | ≤ 0.25 mA | no figure | | needs whole frames, pending |
| battery_sleep | sleep.supply_ua at 85 °C | ≤ 1 µA | 0.599 | 3.42 at ff_cold | missed at ff, pending |
| reset_restarts_short | reset.start_delay_ratio | ≤ 0.8 T | 0.454 | | met at tt |
| voice_sndr, model_agree, logic and flow rows | | | | | not built yet, pending |

The wake runs come from `signoff sim signoff/tapline.toml wake --corner tt` (and the other three
corners), the sleep figures from `sleep --corner tt` and `--corner ff_cold` (both
at 85 °C), the reset figure from `reset --corner tt` and the tap linearity from
`taps --corner tt --samples 0`. The locked vctrl is 0.953 V at tt (trim search of the taps
and reset testbenches) against 0.955 V after wake. These runs were made before the clock
filter ahead of the logic was added, which moves pfd_en one cycle later.

![Wake from power-down at tt](doc/wake_lock.png)

The pulses run at tt gave two whole pulses of 45.5 and 136 cycles, because d_cosim gave the
logic some clock edges twice. The top cell now filters the logic's clock inputs (see the note
on wrong frames in doc/failures/), but the pulse testbenches have not been rerun since, so the
pulse rows have no figure yet.

The block testbenches (line_bias, pfd_pump, mux_combiner) carry no rows. Their main figures
at tt, from the schematic, are:

| Block | Figure | tt |
|---|---|---|
| delay_line, replica_bias | line delay at vctrl = vdd and vctrl = 0 | 17.9 ns, 121 ns |
| delay_line, replica_bias | delay slope at lock, vbn and vbp time constants | 84 ns/V, 7.7 ns, 7.3 ns |
| pfd, charge_pump | Icp up and dn at 1.05 V, reset pulse, static offset | 4.69 µA, 4.96 µA, 326 ps, −63 ps |
| tap_mux, edge_combiner | tap spread over 32 taps, width spread over codes | 0.07 ps, 0.40 ps |

## Run times

Every testbench runs on one thread. The whole circuit takes about 16 s of CPU per clock cycle at
tt (a 70-cycle wake run took 1,133 s with KLU), far over the 2 s that the plan allowed, so a
whole `signoff run` takes over two hours on 8 cores. The note on whole-circuit run time in
doc/failures/ gives the causes.

| Testbench | Form | Cycles of the whole circuit | Wall time at tt, one thread |
|---|---|---|---|
| wake | deck | 257 | 74 min (17 s per cycle) |
| pulses_typ | deck | 435 | not finished when this table was written (about 2 h at 17 s per cycle) |
| pulses | command, trim search then whole circuit | 302 | 93 min |
| reset | command, trim search then whole circuit | 40 | 14 min |
| sleep | deck, at 85 °C | 91 | 22 min |
| taps | command, line and bias only | none | 4 min a sample |

These times were taken with eight runs sharing the 8 cores.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the project's root:

```
make          # builds the logic, runs the typical wake and pulses, draws doc/wake_lock.png
make test     # what CI runs: unit tests, then signoff run on the whole configuration
```

`make` prints the three widths of the typical pulses run (width_ref_lsb, width_high_lsb,
width_low_lsb) and draws vctrl and the line error during wake into doc/wake_lock.png.
`make test` ends with `signoff run -j $(nproc) signoff/tapline.toml` and prints the pending
list, signoff/pending, before it. `.ci/run` installs what the project uses and then runs
`make test`.

The project needs these tools on the machine: ngspice 45 with d_cosim, Icarus Verilog, Python
3.11 with the packages in requirements.txt, the SKY130 kit under `PDK_ROOT`, and `signoff`,
which judges every figure against the locked limits in signoff/tapline.limits.toml. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the top cell tapline.spice, and estimated wire loads in cells/wires/ |
| rtl/ | tapline_ctrl.sv, the control logic, run in ngspice through d_cosim and Icarus |
| benches/ | plain ngspice testbenches and their shared stimulus |
| pwm/ | measurement scripts, the trim search and the command testbenches |
| tests/ | unit tests of the measurement scripts |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | design review table, design notes and plots |
