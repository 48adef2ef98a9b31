# tapline datasheet

tapline is a 12-bit pulse-width modulator for the class-D speaker-phone amplifier of a
battery-powered handset, in SKY130 on one 1.62 to 1.98 V supply from -20 to 85 °C. A 7-bit
counter on the 25.6 MHz clock sets a 200 kHz frame of 128 cycles. A delay-locked line of 32
current-starved elements splits each 39.0625 ns period into 32 steps of 1.2207 ns (one LSB), and
the pulse ends on the tap that the five low code bits select, in the cycle that the seven high
bits select. The line wakes from power-down at its shortest delay, so it locks to one period and
never to two.

Every figure below names its source: **extracted** (delay_line and replica_bias drawn in Magic
and extracted with capacitance, the detector, pump, mux and combiner as schematic with estimated
wire loads), **schematic**, **model** (the real-number model with parameters fitted from
transistor runs at the same corner), or **estimate**. Unless a figure says otherwise it comes
from the clean-clone `.ci/run` of 4b2ac97 (`signoff run -j 8`), at the corners of the table below.
The clean-clone run of 0fc15cd before it gave the same figures to the printed digit, and the
plots are drawn from that run.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 °C | typical |
| ss_hot | slow | 1.62 V | 85 °C | high |
| ss_cold | slow | 1.62 V | -20 °C | high |
| ff_cold | fast | 1.98 V | -20 °C | low |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 25.6 MHz, 40 to 60 % duty |
| rstb | input | logic reset, low active, asynchronous; clamps vctrl like pd |
| pd | input | power-down, high while asleep, asynchronous, released through a two-flop synchroniser; must be high, or rstb low, while the supply comes up (Frame timing) |
| code[11:0] | input | width code c = 32·N + k, saturated to 32 … 4063 |
| frame | output | high during the last cycle (127) of each frame |
| pwm | output | one pulse a frame, c LSB wide plus a fixed offset |

## Frame timing

The counter runs from 0 to 127. The code register loads `code` at the clock edge that ends
cycle 127, which is the edge at which frame falls, so `code` must be stable from half a period
before that edge (the setup that the flow's constraints give it). A code applied at any other
time takes effect in the next frame. pd must be high, or rstb low, while the supply comes up.
The line locks to one period only when it starts from this clamp, at its shortest delay. If
the detector is enabled with vctrl low, the line stays at its longest delay until pd or rstb
is asserted.

| Quantity | Value | Source |
|---|---|---|
| frame period | 128 T = 5.000 µs | logic |
| pwm rise after the clock edge that starts the frame | 2.60 (3.15 at ss_hot, 3.34 at ss_cold, 2.19 at ff_cold) ns at tt | model parameters fitted in wake |
| width | W = c · LSB + W0 | |
| fixed offset W0 | +0.01 LSB at tt after wake, -0.02 to +0.07 LSB over the corners | extracted, wake |
| codes below 32 and above 4063 | give 32 and 4063 | logic testbench |
| width error of codes 32 to 4063 against code 2064 | 0.029 LSB at most | model, parameters of wake at tt |

After pd falls the logic takes its release through two flops. bias_en rises at the third clock
edge, line_en after the fourth (on a falling clock edge, so no runt pulse enters the line),
pfd_en at the eighth and the first frame starts at the eleventh. The line is locked within
42 cycles of the release at every corner.

![Line delay during wake at each corner](wake_corners.png)

The plot is drawn by `make datasheet-plots` from the wake testbench of 0fc15cd (extracted), which
goes on through the ref, high and low frames to cycle 435.

## Characteristics

| Row | Specification | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| wake_lock_cycles | ≤ 200 cycles from pd release | 33 | 42 | 39 | 26 | extracted |
| wake_lock_error | ≤ 0.25 LSB, cycle 200 to the end | 0.075 | 0.089 | 0.079 | 0.064 | extracted |
| startup_below_period | first line delay ≤ 0.8 T | 0.388 | 0.552 | 0.607 | 0.284 | extracted |
| loop_stability | overshoot ≤ 0.25 LSB | 0.072 | 0.089 | 0.082 | 0.130 | extracted |
| exact_typ | width error ≤ 0.5 LSB after wake | 0.076 | | | | extracted |
| exact_corners | width error ≤ 0.5 LSB, each frame started with vctrl locked | 0.076 | 0.047 | 0.041 | 0.027 | extracted |
| even_taps | tap DNL ≤ 0.3 LSB, 20 mismatch samples | 0.186 (worst sample) | | | | extracted |
| voice_sndr | A-weighted SNDR ≥ 66 dB, 0.5 FS 1 kHz, worst sample | 74.77 | | | | model with extracted tap errors |
| voice_stretch | as voice_sndr, ≥ 72 dB (stretch) | 74.77 | | | | model with extracted tap errors |
| battery_locked | ≤ 0.25 mA locked | 0.160 | | | | extracted, with the routed logic's estimate |
| battery_sleep | ≤ 1 µA in power-down at 85 °C | 0.207 | 0.174 | as ss_hot | 0.285 | extracted, with the logic's netlist on transistors |
| model_agree | model against transistors ≤ 0.2 LSB | 0.077 | 0.070 | 0.138 | 0.039 | model against extracted |
| mux_spread | fitted mux path spread ≤ 0.1 LSB | 0.017 | 0.009 | 0.012 | 0.031 | model fit, extracted |
| relock_cycles | ≤ 200 cycles after a 2 µs clock gap | | 40 | | 41 | extracted |
| relock_error | ≤ 0.25 LSB, cycles 100 to 120 after the gap | | 0.077 | | 0.049 | extracted |
| reset_restarts_short | first line delay after rstb ≤ 0.8 T | 0.392 | 0.557 | 0.611 | 0.299 | extracted |
| pump_offset | static offset ≤ 61 ps | 14.3 | 37.4 | 35.6 | 22.1 | extracted line and bias, schematic pump |
| pump_offset_mismatch | ≤ 61 ps, 20 mismatch samples | 46.3 (worst sample) | | | | extracted line and bias, schematic pump |
| pump_match | ≤ 5 % | 1.3 | 0.6 | 0.9 | 2.0 | extracted line and bias, schematic pump |
| pump_reset_width | 150 to 600 ps | 349 | 511 | 524 | 249 | schematic |
| buffer_phase_margin | ≥ 60° | 86.5 | 83.3 | 82.6 | 91.5 | schematic |
| buffer_range | ≤ 10 mV | 1.3 | 2.6 | 5.2 | 2.6 | schematic |
| buffer_offset_mismatch | 3σ ≤ 5 mV, 20 mismatch samples | 4.22 | | | | schematic |
| logic_bench | 0 failures of the self-checking testbench | 0 | | | | logic, in Icarus |
| logic_reset | 0 unknown outputs after reset | 0 | | | | logic, in Icarus |
| flow_setup_slack | ≥ 0 ns, slow and fast views, 5 % derate | 4.298 (slow; fast 7.900) | | | | routed block |
| flow_hold_slack | ≥ 0 ns, slow and fast views, 5 % derate | 0.131 (fast; slow 0.611) | | | | routed block |
| flow_route_violations | 0 | 0 | | | | routed block |

The logic rows run in Icarus, which has no process corner. The flow times its own slow
(ss, 1.60 V, -40 °C) and fast (ff, 1.95 V, -40 °C) views of sky130_fd_sc_hd with a 5 % derate,
since the kit has no view at -20 °C and the cold view is the slower one at 1.60 V.

![Width error of every code in the model](width_error.png)

The width error repeats with the fine code k, because each tap and mux path has its own fitted
delay. Drawn by `make datasheet-plots` from the parameters that the wake testbench fitted at tt in 0fc15cd.

![Tap DNL and INL of the worst mismatch sample](tap_linearity.png)

The worst of the 20 mismatch samples of the taps testbench at tt (sample 5, 0.186 LSB), from the tap outputs that the mux sees (extracted line and bias at that sample's trimmed vctrl). Drawn by `make datasheet-plots` from 0fc15cd.

![Filtered spectrum of the worst mismatch sample](spectrum_worst.png)

The model with the tap errors of the sample with the lowest SNDR (sample 5, 74.77 dB A-weighted), coding the 0.5 full-scale 1 kHz sine with the naturally sampled 12-bit reference modulator, after the exact 20 kHz fifth-order Butterworth filter. Each line is one harmonic of the 1 kHz tone, relative to the tone. Drawn by `make datasheet-plots` from 0fc15cd.

## Supply current

| Condition | IP on transistors | Control logic | Total | Limit |
|---|---|---|---|---|
| locked, tt (wake, over the ref and high frames) | 0.118 mA | 0.042 mA (routed block, estimate) | 0.160 mA | 0.25 mA |
| locked, ss_hot, ss_cold and ff_cold (wake, transistors only) | 0.115, 0.118 and 0.129 mA | not estimated | | |
| power-down, 85 °C, tt | 0.204 µA | 0.003 µA | 0.207 µA | 1 µA |
| power-down, 85 °C, ss_hot (and ss_cold, the same corner at 85 °C) | 0.173 µA | 0.002 µA | 0.174 µA | 1 µA |
| power-down, 85 °C, ff_cold | 0.264 µA | 0.021 µA | 0.285 µA | 1 µA |

The power-down figures are taken with clk running. The kit cells inside the IP (clock gate,
hold gate and output buffers) are simulated from the kit's netlist without junction areas, so
these figures leave out part of the capacitance that the clock gate switches and read low.

The control logic runs in ngspice through d_cosim, so the whole-circuit decks carry no current
for it. Two figures stand in:

- Locked: the build routes the logic with the stock OpenROAD flow, and the wake testbench
  estimates the routed block's active current with OpenSTA at tt, from the routed netlist with
  its extracted wire parasitics (clock trees and hold buffers included) and the switching
  activity of a gate-level Icarus run of the same netlist over the ref and high frames, at the
  clock period of the run. It is added to the wake testbench's supply_ma at tt. The flow
  testbench reports 74.7 µW, 41.5 µA at 1.8 V, for the same block from its own gate-level run
  of 64 frames of a sine. Both are estimates from Liberty, not transistor figures.
- Power-down: the sleep testbench solves the synthesised netlist on transistors at its
  operating point, held in its power-down state on a supply source of its own, and adds its
  current to supply_ua.
  It stays far below the 0.4 µA at which a header switch for the logic's supply would be
  needed, so there is none.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so no figure
above holds the noise of the clocked circuit, the voice figure included. `make jitter` estimates
the line's jitter at tt from `.noise` at the locked vctrl (run of the deck of e5702d5 at tt, extracted line and
bias). Copies of one stage's starving devices on the line's bias nodes, with their drains held
at half the supply, give the current noise that charges each edge:

| Quantity | Value |
|---|---|
| locked vctrl found by the deck | 0.733 V |
| current of each starving device | 7.45 µA (pfet), 7.04 µA (nfet) |
| white current noise at 1 GHz | 1.24 pA/√Hz (pfet), 1.67 pA/√Hz (nfet) |
| jitter of one stage's edge | 2.9 ps (rising), 4.1 ps (falling) |
| node 32 after 64 stages, stage noise alone | 28.6 ps rms |
| line-wide term, 400 kHz to 25.6 MHz | 71.6 ps rms |
| node 32, both together | 77.1 ps rms (0.063 LSB) |

An edge's time error is its noise charge over the charging time (a 64th of the period) divided
by the current. Noise between about the loop's bandwidth and the clock moves every stage alike
and is taken as a change of the whole line delay, which bounds it from above. The 77 ps rms at the last tap is 0.063 LSB, about a fifth of the rms quantisation error of one LSB step (0.29 LSB). Taken as white and independent from frame to frame, it would add about 5 % to the error power and lower the voice figure by about 0.2 dB. This is an estimate, not a simulated figure.

## Estimates and what was not run

- The logic's locked current and the routed power are estimates from Liberty (above).
- The jitter is a `.noise` estimate at tt only.
- The detector, pump, mux, combiner and the routes between blocks are schematic with
  estimated wire loads; only delay_line and replica_bias are drawn.
- Mismatch is simulated at tt only, in the taps (20 samples) and pump (20 samples) testbenches.
- The crossings of the specification's ranges are run by `make crossings` outside CI; two bias
  poles exceed their 10 ns budget there (design note on the crossings).
