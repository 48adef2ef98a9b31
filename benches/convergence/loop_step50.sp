tapline loop alone, candidate transient: 50 ps step, trtol 7
.include benches/common/loop_circuit.spice
.options trtol=7 bypass=1
.csparam loop_step=50p
.include benches/common/loop_record.spice
.end
