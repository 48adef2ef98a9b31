tapline loop alone, wake from power-down without the logic
.include benches/common/loop_circuit.spice
.csparam loop_step=100p
.include benches/common/loop_record.spice
.end
