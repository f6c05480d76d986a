Core and start-up
=================

Design
------

The core is a MOS-only sub-bandgap cell. Three matched PMOS (MP1 to MP3, gate ``g``) each source the
core current. MP1 feeds the single-unit NMOS diode M1 at ``a``. MP2 feeds ``b``, and the current passes
R1 into the 24-unit diode M2 at ``x``. ``g`` is the gate of MPD, a fourth unit connected as a diode,
whose current comes from the G driver, MX with its source resistor RX, and the amplifier sets that
current through ``h``, the gate of MX (see *Supply steps and the G driver*). The loop sets V(a) = V(b), which forces
I·R1 = VGS1 − VGS2 = n·VT·ln(24), a PTAT current. MP3 feeds ``z``, from which R2 leads to the CTAT diode
M3 at ``d``, and the divider RA, RB gives VREF = 0.44·VZ. M3 is a thick-oxide NMOS (sg13_hv_nmos), so
VZ sits flat near 0.68 V and the corner shift of its threshold is a smaller share of VREF than with a
thin-oxide diode. A further PMOS on ``g`` gives the amplifier bias (``ibias``), and the start-up
block has two small copies of its own on ``g``.

The start-up compares a 0.2-unit copy of the core current with a PTAT replica of the core (see
*Calibration logic, latch and mid tap*). While the core current is below about 0.6 of its final
value, ``core_ok`` is low, a PMOS pump charges ``h`` and the amplifier's stage 1 is held at its reset
level, so that the pump alone moves ``h``. Once the core runs, the pump is cut off and ``core_ok`` (a
kit inverter output) goes high. The detector has no hysteresis,
so a core that stops later pulls ``core_ok`` low again and restarts the pump. The first cut's sense
copy MPS is gone with its sink, which took 130 um2 of leaking gate off ``g``.

Ports
-----

=============== ============================================ =============================================
Block           Ports                                        Notes
=============== ============================================ =============================================
``pair_array``  ``a x vss``                                  M1 at the centre of a 5 x 5 array, 24 M2 units
                                                             around it, a ring of 24 dummy units
``res_string``  ``b x z d vref vss``                         R1, R2, RA, RB and four dummies, one segment
``core``        ``vdd vss g a b vref ibias h``              internal nets ``x``, ``z``, ``d``, ``mxs``
``startup``     ``vdd vss g core_ok h``                      ``core_ok`` drives kit cell inputs
=============== ============================================ =============================================

Sizing
------

=============== =========================================================== ==============================================================
Device          Size                                                        Reason
=============== =========================================================== ==============================================================
M1, M2 unit     28 devices in series, each W/L = 9.05/0.18 um               45.6 um2, W/L(eff) = 1.8, VGS2 ≥ 4·VT at ff/wcs
M2              28 levels of 24 devices (m=24), units joined level by level one line a level keeps the run time of the whole circuit low
M3              2 sg13_hv_nmos in series, each W/L = 20/1 um                40 um2, σ(VTH) 1.1 mV, threshold spread 5.7 % of its 0 K value
MP1 to MP3      13/10 um                                                    130 um2, moderate inversion at 250 nA
MPB (ibias)     5.2/10 um                                                   0.4 of a unit, 100 nA at tt
rhigh segment   w = 1 um, l = 30.5 um, b = 0                                about 45 k at tt
R1              10 segments (about 450 k)                                   I = 250 nA at tt
R2              25 segments (R2/R1 = 2.5)                                   flat VREF at tt with the 28-level unit
RA, RB          73 and 57 segments (about 5.9 M in all)                     VREF = 0.299 V at tt, divider 116 nA
Start-up sink   10 sg13_hv_nmos in series, each 0.3/10 um, gate vdd         about 50 nA at tt
MPD             13/10 um, diode on ``g``                                    one unit, the legs mirror the driver's current
MX              4/2 um NMOS, gate ``h``                                     low VTH, so ``h`` sits near mid-rail at 0.9 V
RX              rhigh, w = 1 um, l = 960 um (about 1.3 M)                   driver gm about 1/RX, bounds the core current
Start-up pump   one PMOS, W/L = 0.4/5 um, gate core_ok                      current-limited, low off-state leakage onto ``h``
Sense node cap  cmim 8.2 x 8.2 um (0.1 pF)                                  holds the sense node low during the ramp, fast enough to follow the core
=============== =========================================================== ==============================================================

The pair mismatch is σ(VTH) = 3.9 mV·um/sqrt(45.6 um2) = 0.58 mV for M1 and 0.12 mV for M2, so
σ(dVGS) = 0.59 mV. This assumes that a stack in weak inversion averages the VTH of its devices
evenly. A Monte Carlo run of the pair has not been made yet.

A single unit of 44 um2 cannot meet the operating window, so each unit is a stack of short devices.
Every short device keeps the halo-raised VTH of its own length, while the stack has the area and the
W/L of a long device.

VTH against L
-------------

VTH is taken as VGS of a diode-connected sg13_lv_nmos at ID = 100 nA·W/L, W = 10 um. The table comes
from the schematic, bench ``vth_sweep``, at each corner (tt 27 C, slow = ss 0 C, fast = ff 70 C).

======== ========== ========== ==========
L (um)   tt (mV)    slow (mV)  fast (mV)
======== ========== ========== ==========
0.13     373        448        289
0.18     314        389        229
0.25     270        343        186
0.35     237        308        155
0.5      213        282        132
0.7      195        262        117
1        181        246        104
2        160        221        87
5        140        195        73
10       127        179        66
======== ========== ========== ==========

This definition gives values about 0.1 V below the kit's own figures (0.50 V at 0.13 um, 0.20 V at
10 um), because it sits near the edge of weak inversion. The same bench prints VGS of whole units at
the core currents (M1 at 250 nA, one M2 unit at 250/24 nA):

=================================== ============ ============ ============
Unit                                tt VGS1/VGS2  slow         fast
=================================== ============ ============ ============
single 11/4 um                      139 / 44     196 / 105    71 / 7
single 4/11 um                      221 / 104    268 / 160    164 / 41
stack 22 x 11.5/0.18 um (first cut) 323 / 210    401 / 303    232 / 105
=================================== ============ ============ ============

A single long device puts VGS2 near or below 4·VT at the fast corner, where the PTAT voltage
collapses. The 0.18 um stack meets the window, with 15 mV to spare at fast and 4 mV at slow, once the corner
current is included (see below). In hand runs of the same stacks (not kept as a bench), 0.15 um
devices came out 35 mV higher at every corner and failed at slow, and 0.2 um devices failed at fast.

Operating point
---------------

Figures from the schematic, bench ``core_dc`` (``make review-core``) (``g`` swept by a bench source, balance where
V(a) = V(b)), at each corner. n is the slope dVGS1/d(ln I) of M1 at the balance point divided by VT.
It is larger than the pair's own average n (I·R1/(VT·ln 24), 1.37 at tt) because M1 sits at the edge
of moderate inversion.

========================= ======== ======== ========
Figure                    tt       slow     fast
========================= ======== ======== ========
vgs1_mv                   348.4    408.9    284.7
vgs2_over_vt              9.02     13.19    5.08
ir1_mv                    115.1    98.3     134.5
nvtln24_mv                127.8    108.1    153.5
vz_mv                     683.2    693.4    664.4
vref_mv                   299.6    304.0    291.3
i_core_na                 254.4    163.5    437.3
vsd_mp3_headroom_mv       395.6    100.5    509.5
g at balance (mV)         819.6    477.5    983.6
ibias (nA)                106.2    68.1     183.1
========================= ======== ======== ========

The window holds at both ends: VGS2 = 5.08·VT at fast (VGS1 = 285 mV), and VA = 409 mV at slow,
below its measured top (see the next section). The headroom of MP3 (VDD − VZ − VSD,sat, with VSD,sat
the model's vdss) is 101 mV at slow against 50 mV required. The table was run on commit 83bca3a
(pair unit 28 × 9.05/0.18 um, thick-oxide M3, R2/R1 = 2.5, divider 73/57).

Operating window at the crossings
---------------------------------

With the earlier unit (22 × 11.5/0.18 um, input pair fingers 3.5/6 um) core_dc missed the window at
four crossings of MOS and rhigh corners: VGS2 = 3.83·VT at ff/typ and 3.53·VT at ff/wcs, and VA = 393
and 403 mV at ss/typ and ss/bcs against the plan's estimate of about 390 mV for the top.

The top was then measured instead of estimated. The bench ``window_top`` runs the whole reference in
closed loop with the code pinned at 100000 and a 10 us ramp, and averages over 250 to 300 us. The
input pair sits in its own well on its common source, so its VSG does not move with the common
mode, and the top is VA plus the tail's VSD − VSD,sat (the model's vdss). Lowering the supply at
ss/bcs checked the reading: at 0.885 V the margin read 1.9 mV (1.6 mV predicted) and at 0.87 V
−12.5 mV. With the earlier circuits the top was 420.0 mV at ss/bcs, 430.0 at ss/typ and 437.4 at
slow (schematic, commit 0948b0a), so VA = 403 mV fitted, but the window between the top and 4·VT
at ff/wcs, 301.7 mV, was only 2.6 mV wider than the spread of VGS1 from ss/bcs to VGS2 at ff/wcs
(about 299 mV for every 0.18 um unit tried, from the process and temperature spread of the
short-channel VTH).

Three attempts, each run with core_dc and window_top (schematic) at the four crossings and at tt,
slow and fast; VA is given with its measured top in brackets:

============================== ============ ============ ================= ============ =============
Attempt                        VGS2/VT      VA at ss/typ VA at ss/bcs      Headroom at  Result
                               ff/typ, wcs                                 ss/bcs (mV)
============================== ============ ============ ================= ============ =============
earlier unit                   3.83 / 3.53  393.4 [430]  403.4 [420]       77.4         misses 4·VT
1: R1 of 7 segments (+43 %     4.31 / 4.01  405.9 [417]  416.5 [407]       13.0         misses the top
current), R2 18                                                                         and headroom
2: unit 25 × 9.8/0.18 um       4.34 / 4.04  407.7 [430]  418.2 [420]       72.7         meets by 1.5 mV,
                                                                                        not drawable
3: unit 28 × 9.05/0.18 um,     4.68 / 4.37  416.9 [446]  427.8 [436]       72.4         meets, adopted
input pair 4.6/4.6 um, R2 25
============================== ============ ============ ================= ============ =============

* Attempt 1 raises the current, but the amplifier's bias follows it, so the tail's VSG rises and the
  top falls as fast as VA rises; MP3's headroom falls to 13 mV.
* Attempt 2 lowers the unit's W/L at the same area. It meets both ends by 1.1 to 1.5 mV, and its 25
  level tracks did not fit across a unit 9.8 um wide in the drawing script as it stood.
* Attempt 3 lowers the unit's W/L further and gives the input pair a W/L of 1 (4.6/4.6 um, the same
  21 um2 a finger), which lowers its VSG by 16.6 mV at ss/bcs and so raises the top. The pair's own
  VSD at fast, 176 mV, is the floor of that step. R2 goes from 26 to 25 segments to keep VREF and its
  drift at tt. The drawing script now runs the level tracks that do not fit across the narrower unit
  in a channel below it. A shorter L was tried beside it (24 × 11.85/0.155 um): it meets the window,
  but the kit's length mismatch, which does not scale with area, took σ(VGS1 − VGS2) to 0.872 mV on
  the schematic, above the 0.85 mV of the pair's row.

Attempt 3 leaves VGS2 10.8 mV above 4·VT at ff/wcs and VA 8.1 mV below its top at ss/bcs. Its
cost: the pair array grows from 9237 to 13482 um2 and the input pair shrinks from 530 to 509 um2
(extracted, signoff's area). Over four seeds of 30 samples at tt the extracted σ(VGS1 − VGS2) has a
mean of 0.64 mV against 0.68 mV before, and the input pair's σ 0.328 against 0.329 mV.

Corner crossings
----------------

The locked corners pair ff with bcs rhigh and ss with wcs rhigh, where the MOS and the resistor
shifts partly cancel. Both act on VREF through M3. A MOS corner moves the threshold of M3, and with
a thin-oxide diode it also changed the slope of its VGS (about +46 uV/K at ss for the 0.13 um
stack at a fixed PTAT current). The pair adds about −3.5 % of PTAT slope at ff, because VGS2 falls
to 3.8·VT at 70 C. An rhigh corner scales every core current by 1/R, so VGS3 moves by n·VT·ln(R/Rtyp)
and its slope by n·(k/q)·ln(R/Rtyp), about +30 uV/K at bcs and −22 uV/K at wcs.

Tempco at the nine pairings, 1.2 V, each search at 27 C (``make review-tempco-pairings``). The
first pair of columns is commit a323667 on the schematic, the second commit 83bca3a (pair unit of
28 × 9.05/0.18 um, R2 of 25 segments) with the three drawn leaves extracted. The runs of the first
cut (commit 11bba63) are in the history of this note.

========== ====================== ========== ====================== ==========
Pairing    VREF, a323667 (mV)     TC (ppm/C) VREF, 83bca3a (mV)     TC (ppm/C)
========== ====================== ========== ====================== ==========
tt/typ     298.43 to 298.70       13.0       299.42 to 299.60       8.5
tt/bcs     302.94 to 304.31       64.3       304.36 to 305.85       70.1
tt/wcs     294.17 to 295.22       51.0       294.58 to 295.70       54.1
ss/typ     307.00 to 307.28       13.1       308.13 to 308.36       10.5
ss/bcs     311.59 to 313.02       65.7       313.55 to 315.03       67.6
ss/wcs     302.79 to 303.69       42.7       303.24 to 304.41       55.0
ff/typ     283.11 to 284.23       56.2       284.09 to 284.61       26.2
ff/bcs     288.50 to 289.48       48.7       289.63 to 290.99       66.6
ff/wcs     278.48 to 280.82       119.1      279.12 to 280.77       84.4
========== ====================== ========== ====================== ==========

Every pairing meets 270 to 330 mV and 150 ppm/C, and since commit 83bca3a also the stretch goal of
100 ppm/C: the worst is ff with wcs rhigh at 84.4 ppm/C, against 119.1 ppm/C before, while ff/bcs
rose from 48.7 to 66.6 ppm/C. The resized pair keeps VGS2 at ff at 4.4 to 5.1·VT, where M2 was at
3.5 to 3.8·VT before; the loss of PTAT slope that this caused (see above) is the likely reason for
the gain at ff/wcs, which was not separated further. The MOS corner moves VREF by about +9 and
−15 mV at typical rhigh, and the resistor corner still moves the TC by 40 to 65 ppm/C. The three
attempts made against the resistor share at ff/wcs, before the resizing, follow.

Candidates were compared in hand runs of the core alone with a bench loop (the deck that is kept as
bench ``core_tc``), with R2 re-centred for a flat VZ at tt and the divider for 300 mV. The columns give
the change of TC from tt/typ at the four outer pairings, the VREF shift at ss/bcs and ff/wcs, and the
headroom of MP3 at ss, 0.9 V, 0 C with wcs and bcs rhigh (window: at least 50 mV).

=========================================== ======= ============== ====================== =================== =============
M3 and counts                               VZ (mV) ss, ff (ppm/C) bcs, wcs at tt (ppm/C) ss/bcs, ff/wcs (mV) headroom (mV)
=========================================== ======= ============== ====================== =================== =============
24 x 6.5/0.13 lv, divider 111 (11bba63)     490     +77, −69       +77, −57               +31.2, −33.1        273, 248
20 x 6.5/0.15 lv, divider 222               517     +56, −62       +81, −59               +30.8, −32.9        246, 219
17 x 6.5/0.18 lv, divider 222               494     +45, −63       +86, −63               +31.6, −33.6        270, 244
24 x 6.5/0.13 lv, MP3 two units, divider 55 447     +121, −90      +87, −64               +36.8, −37.9        not run
6 x 5/1 hv, divider 222                     750     −2, −29        +93, −66               +18.5, −20.9        27, −3
3 x 10/1 hv, divider 74                     602     +101, −78      +74, −55               +13.2, −18.4        187, 165
2 x 20/1 hv, divider 130 (a323667)          682     +1, −43        +66, −48               +13.4, −18.0        103, 78
=========================================== ======= ============== ====================== =================== =============

Longer thin-oxide devices remove the slope change at ss but lower VZ, which raises the resistor
share, and no thin-oxide device changes the VREF shift, which is about 8.5 % of VZ at every length.
The thick-oxide diode has the same slope at every MOS corner and a threshold spread of 5.7 % of its
0 K value. With a divider of 222 segments its VZ sits near 0.75 V and MP3 runs out of headroom at
slow. The divider current, which rises with T through the rhigh temperature coefficient, pulls the
flat VZ down, to 0.66 V with 111 segments and 0.68 V with 130 segments (116 nA), which also gave the
smaller MOS shift of the two (+1 and −43 ppm/C against +8 and −47). A divider of 74 segments
lowers VZ further but makes the current of M3 a small difference, which brings the slope change at ss
back. A current-mode output (thick-oxide diode at ``z``, PTAT current injected into the divider by a
further PMOS) gave the same VREF shifts but +173 ppm/C at ss in a first hand run, so it was not taken
further.

The resistor share is n·(k/q)·ln(R/Rtyp) divided by VZ. It is about the same for every diode tried,
because a higher VZ comes with a larger n, so no choice of M3 removes it while every current of the
core follows 1/R1.

Drift of the trimmed offset
---------------------------

The DAC correction is PTAT, so a sample trimmed far from code 32 drifts with temperature. Tempco over
the ten fixed-seed mismatch samples of CI at slow (search at 0 C) and fast (search at 70 C), 1.2 V,
schematic, circuits of commit a323667 with the sweep's iteration limit of commit dd844d5
(``make review-tempco-worst``).

====== ======= ==== ================ ========== ================
Corner Sample  Code Distance from 32 TC (ppm/C) VREF (mV)
====== ======= ==== ================ ========== ================
slow   nominal 31   1                42.7       302.79 to 303.69
slow   1       31   1                55.7       299.19 to 300.36
slow   2       35   3                57.7       299.49 to 300.70
slow   3       32   0                63.0       301.55 to 302.89
slow   4       29   3                38.0       302.37 to 303.17
slow   5       33   1                72.4       303.72 to 305.27
slow   6       32   0                66.2       301.45 to 302.86
slow   7       34   2                65.2       300.78 to 302.16
slow   8       31   1                53.5       302.96 to 304.09
slow   9       31   1                60.0       305.58 to 306.86
slow   10      29   3                40.9       300.25 to 301.11
fast   nominal 32   0                49.4       288.38 to 289.38
fast   1       32   0                39.8       285.68 to 286.48
fast   2       34   2                45.2       286.55 to 287.46
fast   3       32   0                38.6       288.33 to 289.11
fast   4       31   1                54.7       288.40 to 289.51
fast   5       33   1                31.3       290.36 to 291.00
fast   6       32   0                36.8       288.32 to 289.07
fast   7       34   2                36.5       287.36 to 288.10
fast   8       32   0                43.4       289.33 to 290.21
fast   9       32   0                39.0       291.94 to 292.74
fast   10      31   1                50.3       286.38 to 287.39
====== ======= ==== ================ ========== ================

Every trim lies within three codes of 32, because the input pair of commit 11bba63 keeps the offset
before trim small. The samples furthest from code 32 are slow samples 2, 4 and 10 (codes 35, 29 and
29), at 57.7, 38.0 and 40.9 ppm/C, so the PTAT drift of the DAC correction stays well inside
150 ppm/C. The largest TC is 72.4 ppm/C (slow sample 5, code 33), which comes from the core's own
mismatch rather than from the trim.

Start-up
--------

Figures from the schematic, bench ``startup_block``: core and start-up from a 10 us supply ramp, with
``g`` held by a 50 MΩ resistor to vdd − 0.38 V (the balanced ``g`` of ``core_dc`` at tt) and a 3 pF cap
to vdd. That stand-in alone would start the core only after several RC time constants (150 us).
``core_ok_time_us`` is taken from the start of the ramp at half the final vdd. Currents are averaged
from 80 to 100 us.

====================== ========= ========= =========
Figure                 tt        slow      fast
====================== ========= ========= =========
core_ok_time_us        5.94      5.01      5.00
pump_na_after          0.0023    0.0004    0.103
startup_ua             0.0001    0.0000    0.0041
sense leg (nA)         50.7      7.8       86.0
====================== ========= ========= =========

The core starts within the ramp at every corner, and ``core_ok`` follows vdd from there. The start-up
costs 51 nA at tt, almost all of it the sense leg. The stand-in's 150 us time constant is still
pulling ``g`` back from the pump's kick at 100 us, so VREF has not settled by the end of this bench.
A second start-up instance with nothing on its sense input keeps ``core_ok`` below 3 mV through the
run at every corner.

Design failures met
-------------------

* Single long NMOS units left VGS2 at 7 to 41 mV at fast, far below 4·VT. Fix: series stacks of
  0.18 um devices, which keep the short-channel VTH.
* The flat-TC point of VZ lies below 0.6 V. With M3 from sg13_lv_nmos, VGS3 extrapolates to only
  about 0.55 V at 0 K, and the divider current taken from ``z`` lowers the flat VZ further. With
  R2/R1 = 3 and RA = RB, VREF was 0.300 V at tt but rose by about 730 ppm/C (hand run with an ideal
  amplifier). Fix: R2/R1 = 1.4, which makes VZ flat near 0.49 V, and an unequal divider
  (RB/(RA + RB) = 0.613) for VREF = 0.300 V. With the whole reference closed by its own amplifier
  and the code pinned at 100000, VREF then moved by 0.16, 0.65 and 0.63 mV from 0 to 70 C at tt,
  slow and fast, 1.2 V (``tc_sweep``, schematic, about 8, 29 and 33 ppm/C). With the thick-oxide M3
  of commit a323667 the same bench gives 13.0, 39.0 and 48.6 ppm/C.
* The whole circuit with 22-device stacks in all 25 units and 24 dummy stacks held 1100 MOS in the
  core. The 1.4 ms startup bench did not finish in 10 minutes. Fix: each level of M2 is one kit
  device with m=24, which has the mismatch of the 24 devices together, and the dummy ring is one
  device line. The layout must join the 24 stacks level by level to match.
* The start-up sink's gate ramps with vdd and coupled the sense node up to about 0.7·vdd before the
  sink conducted, so ``core_ok`` rose during the ramp with no core present. Fix: a 1 pF cmim from
  the sense node to vss.
* A single 1/0.5 um pump leaked 0.18 nA at tt with its gate low, because long devices have a low VTH.
  Fix: two 0.5/0.13 um devices in series.
* A first sink of 48 thin-oxide 0.15/10 um devices drew 20 nA at tt and 110 nA at fast through gate
  tunnelling, because all its gates sit at vdd over a grounded channel. Fix: 10 thick-oxide
  (sg13_hv_nmos) devices, which leak no gate current. The sink now spans 8 nA (slow) to 86 nA (fast),
  well below the core current at each corner.
* With the thin-oxide M3 (24 x 6.5/0.13 um) the crossings missed two rows. ff with wcs rhigh gave
  264.3 to 267.3 mV and 159 ppm/C, ss with bcs rhigh 330.0 to 333.3 mV and 143.5 ppm/C (tempco, 1.2 V,
  11bba63). The MOS corner moved the threshold of M3 by about 8.5 % of VZ and, at ss, its slope, and
  the rhigh corner added its own slope through the core current. Fix: M3 of two sg13_hv_nmos 20/1 um
  in series, R2 of 26 segments and a 73/57 divider (see Corner crossings).
* The same thick-oxide diode with a divider of 222 segments put VZ near 0.75 V, which left MP3 27 mV
  of headroom at ss, wcs, 0.9 V, 0 C (hand run). Fix: the divider of 130 segments, whose current
  pulls the flat VZ down to 0.68 V.
* ``tc_sweep`` stopped at ss with typ and bcs rhigh, because the operating point at 70 C was not
  found from scratch. Fix: the sweep starts at 72 C, outside the range, as the tempco sweep does.
* The tempco calibration transient stopped with "Timestep too small" at a clock edge at ss, wcs,
  1.2 V, 27 C (commit 67916e6). Fix: the idle source with short steps at every clock edge that the
  powerup bench has. On 11bba63 the same run already finished without it.
* The tempco sweep stopped at 6 C for mismatch sample 7 at slow ("Timestep too small" in the DC
  sweep, trouble at node ``a``), because 50 DC iterations did not reach the point from its neighbour.
  Fix: the sweep allows 400 iterations and 20 gmin steps.
* The port tables gave VREF a source of about 1.2 MΩ, taken from RA ∥ RB of an earlier divider.
  The zout bench (1 A of AC into vref, code 100000, commit 62ecc73, schematic with the drawn leaves
  extracted) gives 1.66 MΩ at tt, 1.13 MΩ at fast and 2.22 MΩ at slow, because RA ∥ RB of the
  73/57 divider alone is 1.44 MΩ at typical rhigh and the rhigh corner scales it. Fix: the port
  tables and the datasheet give the simulated figures.
* With the G driver the old NMOS pump on ``g`` would sink its current straight through MPD, so the pump
  moved to ``h``. Two 0.5/0.13 um PMOS there took ``h`` far past its level before the 1 pF sense node
  followed the core: VREF overshot by 33% at tt and 44% at fast, and their off-state leakage (0.37 nA
  at ff, 1.32 V, 70 C) set the droop of ``h`` during calibration. A weak pump stalled instead, because
  stage 1 followed ``h`` through Cc and the second stage sank the pump's current (core_ok at 76 us at
  slow). Fix: stage 1 held at the reset replica's level while core_ok is low, a 0.4/5 um pump and a
  0.1 pF sense node. Overshoot at most 0.54% with the 10 us ramp, cal_done at 280 us at every corner.
* With stage 1 held at its reset level, the current that a rising ``h`` drives through Cc into the
  replica is copied three times by the second stage, so ``h`` sees about four times Cc. A 0.15/10 um
  pump brought core_ok only at 45.7 us at slow (hand runs). Fix: the stronger pump above.
* With the wider second-stage stacks of the resized input pair, core_ok came at 20.7 us at slow with
  a 0.3/5 um pump, after the first clock edge, and cal_done moved to 290 us. Fix: the 0.4/5 um pump,
  core_ok at 18.6 us (commit 0466eb2).
* The start-up bench prints the peak supply current of each ramp, which no row bounds. It is 66 uA
  at tt and 210 uA at fast with the 10 us ramp (clean clone of commit 7dd626f). The sense node of the
  start-up detector rises through the threshold of its kit inverter over about a microsecond at the
  end of the ramp, so that inverter, and then the one after it, conduct from supply to ground: 30 to
  90 uA for about half a microsecond at fast and 210 uA for about 10 ns. Not fixed in this work. A
  current-limited first inverter should remove the plateau, which has not been simulated.
