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
review-crossings-core``, first on commit a323667 and again on commit 0948b0a, which gave the same
figures to the last digit shown (the core did not change between them). Each pairing takes the
supply and temperature of the locked corner of its MOS process: tt at 1.2 V and 27 C, ss at 0.9 V
and 0 C, ff at 1.32 V and 70 C, and sf and fs at 1.2 V and 27 C. The headroom is VDD − VZ − VSD,sat
of MP3.

============== ========= ======== ========= ========= ========= ============= ==========
Pairing        VGS1 (mV) VGS2/VT  VZ (mV)   VREF (mV) I (nA)    Headroom (mV) ibias (nA)
============== ========= ======== ========= ========= ========= ============= ==========
tt/typ         322.6     8.12     681.6     298.9     248.8     397.6         103.8
tt/bcs         334.1     8.52     693.0     303.9     334.9     380.9         139.6
tt/wcs         314.1     7.82     673.5     295.3     197.9     409.2         82.7
ss/typ         393.4     12.59    699.0     306.5     201.7     92.2          84.0
ss/bcs         403.4     12.97    709.1     310.9     271.7     77.4          113.0
ss/wcs (slow)  386.0     12.30    691.6     303.3     160.3     102.5         66.8
ff/typ         241.7     3.83     646.4     283.4     313.8     534.8         131.6
ff/bcs (fast)  255.0     4.22     660.4     289.6     423.6     514.2         177.4
ff/wcs         231.6     3.53     635.9     278.8     248.8     549.3         104.5
sf             350.2     9.31     691.3     303.1     241.6     388.7         101.4
fs             296.1     7.06     665.2     291.7     250.9     413.6         104.4
============== ========= ======== ========= ========= ========= ============= ==========

The window asks for VGS2 ≥ 4·VT at ff, VA = VGS1 ≤ about 0.39 V at ss and a headroom of at least
50 mV. The headroom holds at every pairing (77 mV at ss/bcs). VGS2 falls to 3.83·VT at ff/typ and
3.53·VT at ff/wcs, and VA rises to 393 and 403 mV at ss/typ and ss/bcs. These four misses come from
the pair and R1, which M3 does not touch, so they are the same as before the thick-oxide M3. Both
ends follow the core current, which 1/R1 sets: ff/wcs needs about 38 % more current for 4·VT, which
would raise VA at ss/bcs by about 11 mV. Counts of R1 alone cannot meet both, so the unit of the pair
(its VTH through its length) is what must change.

Block benches
-------------

Each block's shortest bench at slow and cold at 1.32 V (ss, wcs, 0 C) and at fast and hot at 0.9 V
(ff, bcs, 70 C), with ``--at vdd`` (``make review-crossings-blocks``). The circuits are those of
commit 0948b0a, after the repairs of the sequence; the hold bench is that of the commit that adds
this table, with the shunt described below.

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
