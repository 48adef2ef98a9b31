# tapline

tapline is a 12-bit pulse-width modulator for the class-D speaker-phone amplifier of a
battery-powered handset, built on SKY130 with nfet_01v8 and pfet_01v8 on one 1.62 to 1.98 V
supply. A 7-bit counter on the 25.6 MHz clock sets the 200 kHz frame, and a delay-locked line
of 32 current-starved elements splits each 39.0625 ns clock period into 32 steps of 1.2207 ns,
which is one LSB. The upper seven code bits choose the clock cycle in which the pulse ends and
the lower five choose the tap.

```
clk ─► AND(clk, line_en) ─► lead dummy ─► node 0 ─► 32 elements ─► node 32 ─► trail dummy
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

RESULTS_TABLE

## Run times

Every testbench runs on one thread. The whole circuit takes about 16 s of CPU per clock cycle at
tt (a 70-cycle wake run took 1,133 s with KLU), far over the 2 s that the plan allowed, so a
whole `signoff run` takes over two hours on 8 cores. The note on whole-circuit run time in
doc/failures/ gives the causes.

RUN_TABLE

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
