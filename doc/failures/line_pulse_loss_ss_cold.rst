Clock pulse lost along the line at ss_cold
==========================================

At vctrl = 0 and ss_cold the high time of the clock pulse grew by about 0.8 ns per element, so
the pulse vanished before node 32 (line_bias testbench, schematic). The middle node of each
element was much lighter than the tapped node, and the wide starving pMOS shared its junction
charge with it, so the two inverters of an element had unequal rise and fall times.

Every middle node now carries a gate load equal to the two tap-buffer inputs on a tapped node.
The line then passes the clock at vctrl = 0 at every corner. It costs about 45 % more line
current.
