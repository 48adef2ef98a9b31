tapline loop alone, candidate transient: 25 ps step, trtol 1, bypass
.include benches/common/loop_circuit.spice
.options trtol=1 bypass=1
.csparam loop_step=25p
.include benches/common/loop_record.spice
.end
