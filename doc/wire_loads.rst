Wire loads
==========

Schematic benches carry an estimated capacitance on every net that joins two blocks. The three
drawn blocks (pair_array, res_string, input_pair) carry none, because their extracted netlists
replace their schematics in every bench of the whole circuit. The load is
the kit's ``cparasitic`` capacitor to vss, so it follows the capacitor corner.

- A net between blocks gets 5 fF. This is about 25 um of Metal2 at 0.2 fF/um, fringe included,
  which covers the distances of a floorplan of about 150 um by 150 um. The nets from the pins of
  mystic_null (vref, clk, rst_n, cal_done) to their blocks count as such nets.

A parent block (core, amp, mystic_null) places the loads on the nets that join its children.
