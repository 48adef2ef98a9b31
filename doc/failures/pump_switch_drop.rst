Up and dn currents unmatched through the switch drop
====================================================

The first pump matched up and dn within 8 to 12 % only. The drop across each rail-side switch
sits in series with the source of its current source, and near threshold 10 mV there costs about
15 % of the current.

The pMOS switch was widened to 10/0.2, so its drop is a few millivolts. The legs now match
within 6 % at vctrl = 1.05 V and 10.3 % at 1.3 V (pfd_pump testbench, tt).
