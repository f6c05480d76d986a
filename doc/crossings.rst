Crossings of the block benches
==============================

These runs cross the MOS corner with the rhigh corner, and the supply with the temperature, beyond
the three locked corners. They stay outside CI. ``make review-crossings`` runs them, each bench in its
own run folder under build/review/, and ``make -j2 review-crossings`` runs its two halves side by
side. The crossing corners are the block marked CROSSING CORNERS in the signoff configuration. Every
figure below is from the schematic. The commit of each run is given in its section.

Core operating point
--------------------

Bench ``core_dc`` (``g`` swept by a bench source, balance where V(a) = V(b)), ``make
review-crossings-core``, on commit 83bca3a, with the pair unit of 28 × 9.05/0.18 um and R2 of 25
segments. The runs on commits a323667 and 0948b0a, with the earlier unit of 22 × 11.5/0.18 um and
R2 of 26 segments, gave VGS2 = 3.83·VT at ff/typ and 3.53·VT at ff/wcs, and VA = 393 and 403 mV at
ss/typ and ss/bcs. Each pairing takes the
supply and temperature of the locked corner of its MOS process: tt at 1.2 V and 27 C, ss at 0.9 V
and 0 C, ff at 1.32 V and 70 C, and sf and fs at 1.2 V and 27 C. The headroom is VDD − VZ − VSD,sat
of MP3.

============== ========= ======== ========= ========= ========= ============= ==========
Pairing        VGS1 (mV) VGS2/VT  VZ (mV)   VREF (mV) I (nA)    Headroom (mV) ibias (nA)
============== ========= ======== ========= ========= ========= ============= ==========
tt/typ         348.4     9.02     683.2     299.6     254.4     395.6         106.2
tt/bcs         360.9     9.43     696.4     305.3     344.5     376.9         143.7
tt/wcs         339.2     8.71     674.0     295.5     201.6     408.4         84.2
ss/typ         416.9     13.49    701.7     307.7     206.6     89.1          86.0
ss/bcs         427.8     13.87    713.6     312.9     280.2     72.4          116.6
ss/wcs (slow)  408.9     13.19    693.4     304.0     163.5     100.5         68.1
ff/typ         270.3     4.68     648.8     284.5     322.5     531.8         135.3
ff/bcs (fast)  284.7     5.08     664.4     291.3     437.3     509.5         183.1
ff/wcs         259.6     4.37     637.6     279.6     255.2     547.2         107.2
sf             375.6     10.20    693.3     304.0     247.3     386.3         103.8
fs             321.8     7.96     666.5     292.2     256.5     411.9         106.8
============== ========= ======== ========= ========= ========= ============= ==========

The window asks for VGS2 ≥ 4·VT at ff, VA = VGS1 at ss below the top that the amplifier's tail
and input pair leave, and a headroom of at least 50 mV. VGS2 is at least 4.37·VT (ff/wcs), the
headroom at least 72 mV (ss/bcs), and VA at most 428 mV (ss/bcs), below its measured top of 436 mV
there. The top is measured by the bench ``window_top`` (the whole reference in closed loop, code
pinned, VA plus the tail's VSD − VSD,sat), because the plan's estimate of about 0.39 V was about
30 mV low. The earlier unit missed the window at four pairings; the three attempts that led to the
present sizes are in *Core and start-up*, section Operating window at the crossings.

Block benches
-------------

Each block's shortest bench at slow and cold at 1.32 V (ss, wcs, 0 C) and at fast and hot at 0.9 V
(ff, bcs, 70 C), with ``--at vdd`` (``make review-crossings-blocks``). The circuits are those of
commit 0948b0a, after the repairs of the sequence and before the resizing of the pair unit and the
input pair (commit 3a3f06f), after which this table was not run again; the hold bench is that of
the commit that adds this table, with the shunt described below.

============== ==================================================== ============ ============ ============
Bench          Figure                                               Budget       ss, 0 C,     ff, 70 C,
                                                                                 1.32 V       0.9 V
============== ==================================================== ============ ============ ============
startup_block  core_ok after the ramp starts (us)                   core starts  6.38         6.63
startup_block  pump current after the start (nA)                    pump off     0.382        0.126
startup_block  start-up legs after the start, with the stand-in (uA)             1.42         0.784
amp_ol         A0 (dB)                                              at least 80  91.2         80.2
amp_ol         unity-gain frequency (kHz)                                        12.7         26.2
amp_ol         loop phase margin of the bench's own estimate (deg)               104.9        61.9
amp_ol         decision 5 us after the stage-1 reset (mV)           at least 100 528          246
amp_ol         amplifier current (uA)                                            0.600        1.50
amp_ol         ibias from the core's figures (nA)                                67.1         176.5
dac_codes      unit (nA)                                            about 0.5    0.410        0.466
dac_codes      largest DNL (LSB)                                                 0.00227      0.00280
dac_codes      leakage of all off switches (% of unit)              below 5      0.0706       0.941
hold           worst loop switch (kohm)                             below 50     6.42         9.59
hold           droop over the 130 us of the open phase (mV)         below 2      0.153        1.718
hold           pedestal as the loop opens (mV)                                   0.027        0.011
latch          decision (ns)                                        within 2000  2.41         3.22
latch          current with the clock low (nA)                      none         0.0766       7.49
mid_tap        error of the mid tap (mV)                                         -0.0195      -0.0038
mid_tap        current when off (nA)                                off          0.00949      1.13
logic_seq      code error (LSB)                                     0            0            0
logic_seq      cal_done in the bench's own timing (us)                           322.5        322.5
============== ==================================================== ============ ============ ============

Every block works at both crossings and meets the budgets that the architecture gives it, with three
remarks.

* The hold bench first failed at ss, 0 C, 1.32 V: the transient operating point of the two held
  instances stopped with "Timestep too small" (singular matrix at the noise nodes of the extracted
  pair, then NaN). The bench now gives every node 1 Tohm to ground, as amp_ol does. That shunt pulls
  G down by about a picoampere, against the droop, which runs toward vdd: at ff, 70 C, 0.9 V the
  droop read 1.718 mV with it and 1.750 mV without it, both below 2 mV. The droop row of CI (fast,
  1.32 V) reads 0.395 mV with the shunt.
* The latch draws 7.5 nA with its clock low at ff, 70 C, 0.9 V, where the budget asks for no static
  current: it is the leakage of its devices, printed, not bounded by a row; the supply-current row
  of the whole circuit holds it.
* The start-up bench's stand-in for the amplifier pulls ``g`` toward vdd − 0.38 V, the level of tt.
  At other supplies and corners the core then runs away from its balance (VREF 573 and 381 mV at the
  end), so the start-up legs' 1.42 and 0.78 uA here are the stand-in's, not the circuit's. The whole
  circuit's current after calibration is the row idd of powerup.

The decision margin of amp_ol at ff, 70 C, 0.9 V (246 mV) is the smallest of the table and still
2.5 times the row's 100 mV; the bench's own phase-margin estimate, 26 deg on the circuits of commit
a323667, is 62 deg after the amplifier repairs.


Rows at the crossing corners
----------------------------

ss_bcs and ff_wcs are corners of the signoff configuration, so every locked row without its own
corners list runs there in CI; their figures are in the README's results table. The linereg
failure at ss_bcs recorded before (its transient operating point at 0.89 V stopped with "Timestep
too small") was mended before those corners joined CI. The other pairings were run with the row
benches once, on the circuits of commit a323667:

======================================= ======
Row and limit                           ff/typ
======================================= ======
settle (us), at most 300                210.0
VREF after calibration (mV), 270 to 330 283.1
idd (uA), printed                       2.37
offset after (mV), printed here         0.130
phase margin (deg), at least 50         68.3
line (mV), at most 4                    0.501
======================================= ======

Pairings at ff take 1.32 V and 70 C (linereg runs at 27 C). ss/typ, tt/bcs, tt/wcs, sf and fs were
not run with the row benches; their core operating points above and their tempco runs (in *Core
and start-up*, section Corner crossings) were. The tc_goal stretch row (100 ppm/C) is missed at
ff/wcs.

Design failures met in this work
--------------------------------

* hold at ss, 0 C, 1.32 V: the transient operating point of the held instances stopped with
  "Timestep too small" (singular matrix at the extracted pair's noise nodes, then NaN). Cause: no DC
  path on nodes that the open switches leave floating. Fix: 1 Tohm from every node to ground, its
  effect on the droop stated above.
* loop with the planted Rz fault at slow, after the pair was resized: no operating point, so the
  fault read as not caught. Cause: the nodeset on g alone left a and b free to find the zero-current
  state. Fix: a and b start near their core_dc levels as well; the unfaulted margins did not move.
* Operating window at four crossings: missed with the pair unit of 22 × 11.5/0.18 um. Cause: the
  window between the amplifier's headroom and 4·VT at ff/wcs was only 2.6 mV wider than the spread
  of the short-channel VTH. Fix: the resized pair unit and input pair (*Core and start-up*, section
  Operating window at the crossings).
* Drawing the resized pair: 28 level tracks did not fit across a 9.05 um unit at the least track
  pitch. Fix: the tracks that do not fit run in a channel below the unit (*Layout*, Pair array).
