Replica bias short of current at ss_hot
=======================================

The first bias fed the degenerated nMOS straight into the vbp diode. At ss_hot with vctrl = vdd,
vbp sat near 0.55 V, the degenerated nMOS went into triode, and the line could not reach 0.7 T
(line_bias testbench, schematic).

The degenerated nMOS now feeds a wide pMOS diode of its own, mirrored 1:5 into the vbn diode,
and a replica leg of 7 nMOS units feeds the vbp diode. The line delay at vctrl = vdd is then
24.5 ns (0.63 T) at ss_hot.
