Detector leakage in power-down at ff and 85 C
=============================================

The transistor flops of the detector drew 665 nA in power-down at ff and 85 C, more than half
of the 1 uA power-down limit. pfet_01v8 at L = 0.15 um leaks about 52 nA per micrometre of width
there.

Every pMOS of the detector flops, the clamp and the up switch now has L = 0.2 um (about
0.13 nA/um). A separate run of the detector and pump at ff and 85 C then gave 3.7 nA.
