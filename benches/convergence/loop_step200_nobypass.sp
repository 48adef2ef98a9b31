tapline loop alone, candidate transient: 200 ps step, trtol 7, no bypass
.include benches/common/loop_circuit.spice
.options trtol=7 bypass=0
.csparam loop_step=200p
.include benches/common/loop_record.spice
.end
