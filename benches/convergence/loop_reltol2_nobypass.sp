tapline loop alone, candidate transient: reltol 2e-3, step set by the truncation error (1 ns cap), trtol 7, no bypass
.include benches/common/loop_circuit.spice
.options trtol=7 bypass=0 reltol=2e-3
.csparam loop_step=1n
.include benches/common/loop_record.spice
.end
