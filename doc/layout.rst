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

The eight fingers (4.6/4.6 um) sit in two rows, ABBA above BAAB, so both sides have their centroid in
the middle. The gates are contacted on poly beyond the active towards the channel between the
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
brackets. ``signoff run`` draws the samples at the typical corner only, because the rows name no
corners. The earlier slow and fast figures came from ``signoff sim signoff/CELL.toml BENCH --corner
C``, printed, not judged; they were not run again after the resizing.

============== =============== ===================== ========= ============ =============== =================
Block          Area (um2)      Row                   Limit     Bench        tt              slow / fast
============== =============== ===================== ========= ============ =============== =================
pair_array     13482 (9237)    pair_mismatch         0.85 mV   pair         0.567 (0.800)   not run (0.814 / 0.784)
res_string     12790 (12865)   string_mismatch       0.71 mV   string       0.447 (0.384)   not run
input_pair     509 (530)       pair_offset           0.43 mV   input_pair   0.357 (0.326)   not run (0.326 / 0.326)
============== =============== ===================== ========= ============ =============== =================

Sample draws move these figures: over three further seeds of 30 samples at tt the pair array gave
0.637, 0.700 and 0.641 mV (0.601, 0.743 and 0.554 mV for the earlier unit), so the means of four
draws are 0.64 against 0.68 mV; for the input pair and the string the four-draw means are 0.328
against 0.329 mV and 0.371 against 0.374 mV. The pair's sigma stays above the 0.59 mV that the core
note estimates by averaging the VTH of a stack's devices evenly, and its margin to the 0.85 mV row is
about 0.2 mV.
