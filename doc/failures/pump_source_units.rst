Pump sources unlike the bias diodes
===================================

The first pump used 1/1 sources on both vbn and vbp. The line's pMOS starving unit is 4/0.5, so
the up current came out about an eighth of the dn current.

Each pump source is now exactly one starving unit of the line (nMOS 1/1, pMOS 4/0.5), so Icp is
one unit's current and tracks the line over the corners. A change of the starving units changes
Icp with them.
