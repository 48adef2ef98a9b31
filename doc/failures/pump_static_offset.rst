Charge pump offset from the switched source nodes
=================================================

The first pump gave a static offset of +184 ps at tt (pfd_pump testbench, schematic). After a
rail-side switch opens, the node between switch and source goes on discharging through the
source into vctrl for about a nanosecond, and the unequal switch sizes left 0.65 fC a cycle of
net up charge.

The switches are now sized to balance, each with a half-size dummy on the opposite phase (up,
dnb) that takes back its channel charge. The offset at tt is then about -60 ps. What remains
depends on the process corner and is still over that budget at ss_hot and ff_cold.
