tapline loop alone, candidate transient: 100 ps step, trtol 7, bypass, reltol 2e-3
.include benches/common/loop_circuit.spice
.options trtol=7 bypass=1 reltol=2e-3
.csparam loop_step=100p
.include benches/common/loop_record.spice
.end
