Wire loads
==========

Schematic benches carry an estimated capacitance on every net that joins two blocks and on every
net inside the three blocks that will be drawn (pair_array, res_string, input_pair). The load is
the kit's ``cparasitic`` capacitor to vss, so it follows the capacitor corner.

- A net between blocks gets 5 fF. This is about 25 um of Metal2 at 0.2 fF/um, fringe included,
  which covers the distances of a floorplan of about 150 um by 150 um. The nets from the pins of
  mystic_null (vref, clk, rst_n, cal_done) to their blocks count as such nets.
- A net inside a drawn block gets 2 fF for each device it joins beyond the first, and at least 2 fF.
  This covers the short Metal1 and Metal2 straps between neighbouring devices of an array.

A parent block (core, amp, mystic_null) places the loads on the nets that join its children.
Once a block is drawn, its extracted netlist replaces both its schematic and these estimates.
