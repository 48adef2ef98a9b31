tapline loop alone, candidate transient: 100 ps step, trtol 1
.include benches/common/loop_circuit.spice
.options trtol=1 bypass=1
.csparam loop_step=100p
.include benches/common/loop_record.spice
.end
