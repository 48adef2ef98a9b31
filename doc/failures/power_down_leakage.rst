Power-down leakage through short pMOS devices
=============================================

The first whole circuit drew 2.37 uA in power-down at ff_cold and 85 C against the 1 uA limit
(sleep testbench, schematic). In power-down vbn sits at vdd and vbp at 0, so every starving
device of the line is fully on, and in each stage and each tap buffer one pMOS stands off
against vdd. At L = 0.15 um pfet_01v8 leaks about 57 nA per micrometre of width at ff and
85 C, against 0.13 nA/um at L = 0.2 um and 45 pA/um for nfet_01v8 at L = 0.15 um (a single
device held off with 1.98 V across it, operating point at ff and 85 C). The tap buffers'
output pMOS (0.84 um each, 37 of them) and half of the stage switches made up most of it.
The bias added about 0.5 uA through its enable switches, which stand off against the
degenerated leg and the vbp diodes.

Every pMOS that stands off against vdd in power-down is now drawn at L = 0.2 um: the line's
stage switches, the output devices of the tap buffers and of the input gate, every pMOS of the
bias, the edge combiner, the tap mux select inverters and output buffer, and the pump. The
pass gates of the tap mux keep L = 0.15 um because both their ends rest low. The sleep
testbench then gave 0.297 uA at ff_cold and 85 C (schematic, the logic in d_cosim), and
0.318 uA with the drawn line and bias extracted, in the clean-clone run that the README quotes.

The longer stage switches slowed the line, and the lock voltage rose by 60 to 110 mV, up to
1.20 V at ss_cold, where neither the pump sources nor the dummy-node buffer had headroom left.
The note on the drawn line load gives the change that brought it back.
