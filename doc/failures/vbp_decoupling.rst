Too little capacitance on vbp
=============================

vbp was decoupled with 140 um² of pMOS gate. With about 1 V from source to gate this gave only
0.62 to 0.77 pF, under the 1 pF that keeps the line's kick-back below 1 mV.

vbp now has a 24 x 24 um MIM capacitor (about 1.1 pF). Its diode was widened to 7 pMOS units, so
that the extra capacitance still leaves the vbp time constant under 10 ns at every corner.
