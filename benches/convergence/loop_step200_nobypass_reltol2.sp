tapline loop alone, candidate transient: 200 ps step, trtol 7, no bypass, reltol 2e-3
.include benches/common/loop_circuit.spice
.options trtol=7 bypass=0 reltol=2e-3
.csparam loop_step=200p
.include benches/common/loop_record.spice
.end
