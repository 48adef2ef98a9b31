tapline loop alone, reference transient: 25 ps step, trtol 1, no bypass
.include benches/common/loop_circuit.spice
.options trtol=1 bypass=0
.csparam loop_step=25p
.include benches/common/loop_record.spice
.end
