Steering pump: buffer headroom and unequal source currents
==========================================================

The charge pump now steers each source's current between vctrl and a dummy node that a
five-transistor OTA holds at vctrl. Three faults were met while it was built, each on the
detector and pump alone (pump testbench and scratch decks of the same cells, schematic).

- The first buffer had pMOS loads of 2/4 um. Their source-gate voltage left the mirror node
  near 0.3 V at ss_hot, so the nMOS input pair left saturation above about 0.92 V and the dummy
  node sat 126 mV under a 1.05 V vctrl. Every switch edge then shared charge between the two.
  Loads of 16/2 um keep the pair in saturation up to about 1.15 V at ss_cold and 1.35 V at
  ss_hot, with a phase margin of 72 to 74 degrees.
- With the source enable switches drawn as wide as the bias diodes' switches, the up source
  ran 45 % above the down source at tt on the real replica bias (8.35 against 5.56 uA). The
  vbp diodes' switch carries seven units and drops 40 mV, which the pump's lone unit did not
  see. Each enable switch is now the diodes' switch scaled to one unit (0.57 um against 4 um
  for the pMOS, 0.8 against 4 um for the nMOS), so both drops match.
- The up source then still ran about 7 % low, because at lock it sees less source-drain
  voltage than the diode that sets vbp. It is drawn 7.5 % wider.

What remains is set by headroom at ss_cold, where the up source and the buffer run out of
source-drain voltage, and by the charge the steering gates inject. The budget note on static
phase error gives the figures at each corner.
