Drawn line too slow to lock at ss_hot
=====================================

The first drawn delay_line added about 3.2 fF of wiring to every line node and 2.2 fF to every
middle node (Magic extraction, capacitance only), against 4 to 6 fF of device load. At a fixed
stand-in bias the extracted line took 1.6 times the schematic's delay (64.6 against 40.9 ns at
tt, block bench of the cell's own configuration). In the line and bias bench at ss_hot the
fastest delay, with vctrl at the rail, rose from 28.2 to 45.3 ns, longer than the 39.06 ns
period, so the loop could not lock there. A more compact row of the same devices gained 0.5 %.

Two changes brought it back:

- Each starving device of the line is now two bias units (8/0.5 um pMOS, 2/1 um nMOS), so the
  same bias drives twice the current into the heavier nodes. With the first cut's wire loads
  added to the schematic as capacitors, the line bench gave a lock at 0.98 V and a fastest
  delay of 28.1 ns (0.72 T) at ss_cold, and 0.90 V and 25.4 ns at ss_hot.
- The row was redrawn at a 7 um pitch, with each switch pair on one poly gate, the node wires on
  li1 and the tap buffers' inputs right under their node. Extraction now gives 1.96 fF on each
  line node, 2.01 fF on nodes 0, 8, 24 and 32 and 1.12 fF on each middle node. The extracted
  line takes 1.35 to 1.39 times the schematic's delay.

The extra line gate load would have pushed the vbn and vbp poles to 12 and 15 ns at ss_hot, over
the 10 ns budget. The line's own gates now serve as most of the decoupling: vbp has no MIM
capacitor and vbn keeps two of its four nMOS capacitors (7.5 and 8.0 ns at ss_cold, 9.4 and
8.6 ns at ss_hot in the line and bias bench). The degeneration device went to 1.5 um wide to
keep the lock voltages inside the buffer's range. With the drawn line and bias the trimmed
lock voltage is 0.73 V at tt, 0.79 V at ss_hot, 0.87 V at ss_cold and 0.70 V at ff_cold (pump
testbench, extracted).
