# tapline

tapline is a 12-bit pulse-width modulator for the class-D speaker-phone amplifier of a
battery-powered handset, built on SKY130 with nfet_01v8 and pfet_01v8 on one 1.62 to 1.98 V
supply. A 7-bit counter on the 25.6 MHz clock sets the 200 kHz frame, and a delay-locked line
of 32 current-starved elements splits each 39.0625 ns clock period into 32 steps of 1.2207 ns,
which is one LSB. The upper seven code bits choose the clock cycle in which the pulse ends and
the lower five choose the tap.

```
clk ─► AND(clk, line_en) ─► input dummy ─► node 0 ─► 32 elements ─► node 32 ─► trail dummy
                                    vbn, vbp ▲       each node: next element, mux buffer; nodes 0, 8, 24, 32: aux buffer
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
and from one run of `make signoff` (`signoff run -j 8 signoff/tapline.toml`, every corner) on
the sources of this commit. That run ended SIGNOFF FAIL only because exact_corners, still on
the pending list then, passed at every corner; the row has since been taken off the list.

| Row | Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| wake_lock_cycles | wake.lock_cycles | ≤ 200 | 54 | 252 | 252 | 36 | missed at ss, pending |
| wake_lock_error | wake.lock_error_lsb | ≤ 0.25 LSB | 0.137 | 0.424 | 0.417 | 0.057 | missed at ss, pending |
| startup_below_period | wake.start_delay_ratio | ≤ 0.8 T | 0.448 | 0.615 | 0.708 | 0.333 | met |
| loop_stability | wake.overshoot_lsb | ≤ 0.25 LSB | 0 | 0 | 0 | 0.020 | met |
| exact_typ | pulses_typ.width_error_lsb | ≤ 0.5 LSB | 0.057 | | | | met |
| exact_corners | pulses.width_error_lsb | ≤ 0.5 LSB | 0.034 | 0.206 | 0.217 | 0.040 | met |
| even_taps | taps.dnl_lsb, 20 mismatch samples at tt | ≤ 0.3 LSB | 0.121 (worst sample) | | | | met |
| battery_locked | pulses_typ.supply_ma | ≤ 0.25 mA | 0.108 | | | | met on the transistors; the logic's current is not in it yet |
| battery_sleep | sleep.supply_ua at 85 °C | ≤ 1 µA | 0.460 | 0.199 | 0.199 | 2.37 | missed at ff_cold, pending |
| reset_restarts_short | reset.start_delay_ratio | ≤ 0.8 T | 0.452 | 0.620 | 0.708 | 0.344 | met |
| voice_sndr, model_agree, logic and flow rows | | | | | | | not built yet, pending |

The three widths of pulses_typ at tt are 2064.13, 3039.07 and 1056.17 LSB for the codes 2064,
3039 and 1056 (each width includes the same fixed offset), with vctrl at 0.942 V in the
reference frame. The pulses runs start from the trimmed vctrl: 0.940 V at tt, 1.010 V at
ss_hot, 1.098 V at ss_cold and 0.910 V at ff_cold.

What is open on the transistors:

- At ss the line settles about 0.42 LSB short of one period, a static phase error of which the
  pump's offset explains about half (doc/failures/).
- In power-down vbn sits at vdd and vbp at 0, so every stage and tap buffer leaks through one
  off device of minimum length: 2.37 µA at ff_cold and 85 °C.

![Wake from power-down at tt](doc/wake_lock.png)

The plot is drawn by `python3 -m pwm.plot` from the wake deck at tt of the same full run (`make` draws it again from `signoff sim ... wake --corner tt`, which runs the same deck).

The block testbenches (line_bias, pfd_pump, mux_combiner) carry no rows and are not run by
`signoff run`. Their main figures at tt, from the schematic, are:

| Block | Figure | tt | Run |
|---|---|---|---|
| delay_line, replica_bias | line delay at vctrl = vdd and vctrl = 0 | 17.5 ns, 115 ns | line_bias, after the aux buffer change |
| delay_line, replica_bias | delay slope at lock, vbn and vbp time constants | 84 ns/V, 7.8 ns, 7.4 ns | line_bias, after the aux buffer change |
| delay_line, replica_bias | line and bias current at lock | 38 µA, 61 µA | line_bias, after the aux buffer change |
| pfd, charge_pump | Icp up and dn at 1.05 V, reset pulse, static offset | 4.69 µA, 4.96 µA, 326 ps, −63 ps | pfd_pump, earlier commit |
| tap_mux, edge_combiner | tap spread over 32 taps, width spread over codes | 0.07 ps, 0.40 ps | mux_combiner, earlier commit |

`signoff sim signoff/tapline.toml BENCH --corner tt` runs one of them at one corner.

## Run times

Every testbench runs on one thread. The whole circuit takes about 5.4 s of CPU per clock cycle
at tt (the wake deck, 257 cycles, in 23 min of the full run), against the 2 s that the plan
allowed. The note on whole-circuit run time in doc/failures/ gives the causes and what brought
it down from 16 s. The sign-off stage of the full run took 51 min of wall time on 8 cores,
against the 30-minute aim.

| Testbench | Form | Cycles of the whole circuit | Wall time in the full run, per corner |
|---|---|---|---|
| wake | deck | 257 | 20 to 23 min |
| pulses_typ | deck, tt only | 435 | 40 min |
| pulses | command, trim search then whole circuit | 302 | 27 to 29 min |
| reset | command, trim search then whole circuit | 40 | 4 to 5 min |
| sleep | deck, at 85 °C | 91 | 4 to 5 min |
| taps | command, line and bias only, 20 samples at tt | none | 2 min a sample |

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
