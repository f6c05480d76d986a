Layout of the drawn leaves
==========================

Design
------

Three leaves of the core and the amplifier are drawn: the pair array, the resistor string and the
input pair. ``layout/draw.py`` draws all three with klayout.db from the kit's PCells (library
SG13_dev), placed one instance at a time, and writes ``build/gds/CELL.gds``. It takes the stack
depth, the unit sizes and the segment counts from ``circuits/generate.py``, so a change of the
string's ratios there is drawn again by ``make layout``. The GDS is never committed.

Every port is labelled on metal in the top cell. The benches of the whole circuit simulate the
netlists that signoff extracts from these layouts, through the ``[[cell]]`` entries of
``signoff/mystic_null.toml``.

=============== =================================== ===========================================
Block           Port labels                         Notes
=============== =================================== ===========================================
``pair_array``  ``a`` (Metal3), ``x`` (Metal3),      ``a`` and ``x`` end at the top edge
                ``vss`` (Metal1 tie ring)
``res_string``  ``b x z d vref`` (Metal2), ``vss``   on the routing tracks above and below the row
                (Metal1 tie ring)
``input_pair``  ``inp inn`` (Metal2), ``dp dn``      ``cs`` is the well tie ring
                (Metal3), ``cs`` (Metal1)
=============== =================================== ===========================================

Pair array
~~~~~~~~~~

.. image:: pair_array.png

Each unit is one nmos PCell of 28 fingers, 9.05/0.18 um a finger. The PCell draws no contact
between neighbouring source/drain strips, so its fingers form the series stack, and strip k is
level k of the stack. A poly bar with a contact on every finger joins the gates above the active,
and strip 0 (the drain) is tied to that bar. The 7 by 7 array puts M1 in the centre, the 24 units
of M2 around it and a ring of 24 dummy units outside, with every strip and the gate of a dummy on
vss.

The 28 upper levels of each M2 unit reach 28 horizontal Metal2 tracks that run across its row of
units, one via on strip k to track k. The tracks that do not fit across the 9.05 um unit at the
least track pitch run in a channel below it, reached by Metal1 stubs from their strips, and the tie
row moves down below that channel. Over the right-hand dummy column, 28 Metal3 lines join each
track to the same track of the other four rows, so the 24 stacks are joined level by level as in
the schematic. The tracks cross M1 without a via. M1's drain and gate leave through a via stack on
its gate bar and a Metal3 line to the top edge.

A substrate tie row runs under every row of units and above the top row, and two Metal1 straps
join the rows at the sides. The sources (strip 28) of every unit are tied to the row below, so
no unit is farther than about 13 um from a tie.

Resistor string
~~~~~~~~~~~~~~~

.. image:: res_string.png

The string is one row of rhigh segments (w = 1 um, l = 30.5 um, b = 0) at a pitch of 1.9 um, two
dummies at each end. The segments of R1, R2, RA and RB are spread evenly over the row: segment i of
a resistor with n segments is placed at (i + 0.5)/n of the row, so every resistor's centroid lies
within 0.1 of a segment pitch of the row's centre. Each resistor is a serpentine, joined at the top
and the bottom ends in turn. The links and ports are Metal2 tracks in a channel above and below the
row, packed by a left-edge assignment, reached by Metal1 stubs from the segment ends. A net with
ends on both sides is joined by a Metal3 line at the right edge. The dummies' ends and the end of
RB run straight to the substrate tie ring around the row.

Input pair
~~~~~~~~~~

.. image:: input_pair.png

The twelve fingers (9.2/2.3 um, since commit 3d9365e) sit in two rows, ABBAAB above BAABBA, so both
sides have their centroid in the middle. The eight fingers of 4.6/4.6 um before sat as ABBA above
BAAB. The gates are contacted on poly beyond the active towards the channel between the
rows, where the tracks ``inp`` and ``inn`` run. Over each row, three Metal2 tracks take the drains
(``dp``, ``dn``) and the sources (``cs``). Two Metal3 lines at the right join the drain tracks of the
two rows. The devices share one n-well, which an ntap row above and below (1 um wide, because the
ntap1 PCell draws nBuLay) and two Metal1 straps tie to ``cs``. The block has no substrate tie,
since it has no vss port and no N+ active outside the well.

Areas and matching
------------------

Figures from the extracted layouts. Areas are ``CELL.area_um2`` from the report of
``signoff run signoff/CELL.toml``, and the tt column is the row as that run judged it (30 samples).
The present leaves (pair unit 28 × 9.05/0.18 um, input pair 4.6/4.6 um, R2 of 25 segments) were run
on commit 3a3f06f; the figures of the earlier leaves (commits a368ea9, 620aae6 and 03d5112) are in
brackets. The input pair of six 9.2/2.3 um fingers a side was run on commit 3d9365e, its slow and
fast figures with ``signoff sim``. ``signoff run`` draws the samples at the typical corner only, because the rows name no
corners. The earlier slow and fast figures came from ``signoff sim signoff/CELL.toml BENCH --corner
C``, printed, not judged; they were not run again after the resizing.

============== =============== ===================== ========= ============ =============== =================
Block          Area (um2)      Row                   Limit     Bench        tt              slow / fast
============== =============== ===================== ========= ============ =============== =================
pair_array     13482 (9237)    pair_mismatch         0.85 mV   pair         0.567 (0.800)   not run (0.814 / 0.784)
res_string     12790 (12865)   string_mismatch       0.71 mV   string       0.447 (0.384)   not run
input_pair     744 (509, 530)  pair_offset           0.43 mV   input_pair   0.271 (0.357)   0.271 / 0.271
============== =============== ===================== ========= ============ =============== =================

Sample draws move these figures: over three further seeds of 30 samples at tt the pair array gave
0.637, 0.700 and 0.641 mV (0.601, 0.743 and 0.554 mV for the earlier unit), so the means of four
draws are 0.64 against 0.68 mV; for the input pair and the string the four-draw means are 0.328
against 0.329 mV and 0.371 against 0.374 mV. The pair's sigma stays above the 0.59 mV that the core
note estimates by averaging the VTH of a stack's devices evenly, and its margin to the 0.85 mV row is
about 0.2 mV.

Benches
~~~~~~~

Each bench is a plain deck that feeds the block through source impedances and prints its row's
figure. Levels that differ by corner are taken from the core's DC bench (tt, slow, fast) and picked
by the corner's supply.

* ``pair``: M1 and M2 each take the core's leg current (254, 164 and 437 nA at tt, slow and fast) from a current source
  with 1 GΩ beside it, and the deck prints VGS1 − VGS2 (``dvgs_mv``) and VGS1.
* ``string``: x is held at M2's level and b at the pair's PTAT voltage above it, each through
  1 kΩ. A current-controlled source outside the block copies R1's current into z, and d is held at
  M3's level through 1 kΩ. The deck prints the tap (``vref_mv``), VZ and R1's current. At tt the
  tap is at 300 mV, as in the core.
* ``input_pair``: 200 nA into the common source, the drains held at 0.34 V, the inputs at VA
  through 450 kΩ and 130 kΩ (the resistances of b and a). A DC sweep of the input difference in
  20 uV steps finds where the drain currents are equal (``offset_mv``).

Whole circuit with the layouts
------------------------------

Figures at tt with the three extracted leaves in and every other block from its schematic, from
``signoff sim signoff/mystic_null.toml BENCH --corner tt`` on commit 69a7239.

=========== ==================================== ===================================
Bench       With the three layouts                From the schematic (README, tt)
=========== ==================================== ===================================
loop        PM 72.98 deg, UGF 70.6 kHz,           PM 73.2 deg
            gain margin 19.3 dB, VREF 299.9 mV
linereg     0.178 mV                              0.178 mV
=========== ==================================== ===================================

The extraction does not merge parallel devices. The extracted pair array has 1078 MOS lines (22 of
M1, 528 of M2, 528 of the dummies), where the schematic has one line a level with m=24 for M2 and
one m=528 line for the dummies. The whole circuit then holds 1214 MOS lines instead of 181. The
extracted string has its 139 segments and 1322 coupling capacitors between its nets, and the input
pair its 8 fingers (12 since the wider pair).

This breaks the CPU budget of the power-up bench. ngspice's own figures for one power-up at tt
without mismatch samples, one thread, on the decks that ``signoff sim`` wrote on commit 69a7239.
The KLU rows are the same decks with ``klu`` added to their ``.option`` line, run by hand.

=========================================== ============= ============= ============= =========
Leaves simulated                            Solver        Analysis (s)  Load (s)      Equations
=========================================== ============= ============= ============= =========
all from the schematic (``--schematic``)    Sparse        137.8         115.5         2262
all from the schematic                      KLU           102.1         88.2          2262
string and input pair extracted             Sparse        357.0         129.5         2402
string and input pair extracted             KLU           114.3         96.3          2402
all three extracted (run outside signoff)   Sparse        771.9         449.8         5501
all three extracted                         KLU           450.8         395.0         5501
=========================================== ============= ============= ============= =========

At tt, all six runs take the same 20,700 time points and give the same figures, the offset within
0.1 uV: settle 210.01 us, VREF 299.90 mV, offset after the trim 0.142 mV, supply current 1.750 uA
and code 32 (``powerup_post.py`` on each run's output, printed, not judged). The string's coupling
capacitors cost matrix solution time that KLU removes. The pair array's 1033 further PSP instances
cost device evaluation that no solver removes, and with KLU they still put the run at three times
the budget of 2.5 CPU minutes (set for the slow corner). ``signoff sim`` stops the Sparse run with
all three layouts at its 10-minute limit, so the power-up rows give no figure with the layouts in.
The kit notes warn that KLU breaks ``.noise``, which the power-up deck does not run.

At the slow corner, where the budget is set, the same decks with the slow corner's model sections,
0 C and 0.9 V in their header (Sparse, run by hand) take 94.6 s from the schematics and 698.4 s
(load 396.9 s) with all three layouts, both about 21,200 time points. Settle comes out at 215.4 and
215.7 us, and both give VREF 319.34 mV, offset after the trim 0.077 mV, supply current 1.137 uA and code 31.

We therefore simulate the pair array in the whole circuit from a merged copy of Magic's netlist.
``layout/merge.py`` joins every group of extracted devices that share terminals, model and size into
one line with m set to their count, shares their junction areas out evenly so that each node keeps
the total that Magic found, and keeps every capacitor. The 24 fingers of each M2 level and the 528
dummy fingers merge, so the array comes back to 45 device lines, as in the schematic, with its 800
extracted capacitors. ``make layout`` writes the copy to build/merged/ from ``signoff extract``, and
the ``[[cell]]`` entry of the pair array names it as its ``extracted`` netlist, which signoff matches
against the schematic. Every bench of the whole circuit runs KLU.

Note that a merged group draws one mismatch sample for its m devices, as the schematic's m=24 lines
do. The kit scales the threshold and mobility mismatch by sqrt(m) but not the width and length
mismatch, so the whole circuit sees somewhat more M2 mismatch than the drawn array has. The pair's
own row is judged on Magic's unmerged netlist.

With the merged array, the extracted string and input pair, and KLU, one power-up at the slow corner
takes 140.1 s of analysis (ngspice rusage, ``signoff sim signoff/mystic_null.toml powerup --corner
slow --samples 0``, commit 44550db, circuits of the first cut), within the budget of 150 s. It gives settle 210.02 us, VREF
319.2 mV, offset after the trim 0.062 mV and code 31, the figures of the schematic. On the circuits
of the G driver with the wider input pair and a 100 ns print step the same run takes 148.0 s of
analysis, measured while five other power-ups shared the machine (the decks of commit 145da04), and gives
settle 280.02 us, VREF 303.98 mV, offset after the trim 0.028 mV and code 31.

Own rule check
--------------

``layout/rules.py`` measures two kit rules on each GDS and is run by ``make layout``. It fails on a
missing file, a file with other than one top cell, or a file with no Activ or Metal1.

* LU.b: every part of an N+ active outside an n-well lies within 20 um of a substrate tie (P+
  active outside a well). The reach is a 64-sided polygon inside the 20 um circle, so it errs
  short.
* Wide-metal spacing: 0.22 um on Metal1 beside parts wider than 0.3 um, 0.24 um on Metal2 to
  Metal5 beside parts wider than 0.39 um, each over a parallel run above 1 um; 0.6 um where width
  and run exceed 10 um; 5 um on TopMetal2 beside parts wider than 5 um over a run above 50 um.
  The run is measured along the wide part alone, so a line that tapers is judged by its wide part
  even where one straight edge carries both parts.

``tests/test_layout_rules.py`` writes a clean block and copies of it with one planted violation of
each of the twelve rule entries, a tapered line beside a narrow one that must fail, the same line
with only its narrow end beside the other and a short run beside a wide line that must pass, a
missing file and a file with no Activ.

Planted fault
-------------

``tests/faults/pair_tap_row.patch`` leaves out the tie row under the centre row of the pair array.
The sources of that row's units and its two dummies are then cut off from vss. ``signoff run
signoff/pair_array.toml`` reports it caught by LVS.

Design failures met
-------------------

* The ptap1 and ntap1 PCells take w along x and l along y. With the two exchanged, the tie bars
  came out 1 um wide and 30 um tall, with contact bars (CntB) where contacts were meant and LU.a
  errors. The script now passes the horizontal size as w.
* The ptap1 PCell covers only the middle 0.26 um of a 0.6 um tie with Metal1. Strips drawn to the
  edge of the tie's active missed it, so the dummies and the sources floated and LVS failed. The
  script now draws Metal1 over the whole tie.
* The level tracks of the pair array were spaced by 10.8/21 um and fell off the 5 nm grid. They are
  rounded to 10 nm.
* rhigh segments at a 1.8 um pitch left 0.40 um between their SalBlock shapes (Sal.b, 0.42 um). The
  pitch is 1.9 um.
* A net with one pin on a side got a track only as long as its via, under the Metal2 minimum area
  (M2.d). Tracks are at least 0.35 um longer than a pad.
* With the three layouts in, the whole-circuit power-up runs 5.6 times longer than from the
  schematics and passes signoff's 10-minute limit at tt (see above). The cause is that the
  extraction keeps the 24 parallel M2 devices of each level and the 528 dummies apart, and that
  the string's coupling capacitors fill the matrix. Fix: the merged copy of the pair array and
  KLU (see above).
* ``klayout -zz -r`` exits with status 0 on SystemExit, so a failure in the script would have left
  ``make layout`` passing. The scripts raise RuntimeError, and the make rule checks that each GDS
  exists.
