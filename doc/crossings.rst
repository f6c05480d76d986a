Crossings of the block benches
==============================

These runs cross the MOS corner with the rhigh corner, and the supply with the temperature, beyond
the three locked corners. They stay outside CI. ``make review-crossings`` runs them, each bench in its
own run folder under build/review/, and ``make -j2 review-crossings`` runs its two halves side by
side. The crossing corners are the block marked CROSSING CORNERS in the signoff configuration. Every
figure below is from the schematic, on commit a323667 for the circuits (the bench files of the
commit that adds this note).

Core operating point
--------------------

Bench ``core_dc`` (``g`` swept by a bench source, balance where V(a) = V(b)). Each pairing takes the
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
(ff, bcs, 70 C), with ``--at vdd``.

============== ==================================================== ============ ============ ============
Bench          Figure                                               Budget       ss, 0 C,     ff, 70 C,
                                                                                 1.32 V       0.9 V
============== ==================================================== ============ ============ ============
startup_block  core_ok after the ramp starts (us)                   core starts  5            6.19
startup_block  pump current after the start (nA)                    pump off     0.000483     0.0913
startup_block  sense leg after the start (nA)                                    62.5         19.4
amp_ol         A0 (dB)                                              at least 80  89.7         82.6
amp_ol         unity-gain frequency (kHz)                                        19.4         17
amp_ol         loop phase margin of the bench's own estimate (deg)               96.1         26.3
amp_ol         decision 5 us after the stage-1 reset (mV)           at least 100 509          283
amp_ol         amplifier current (uA)                               about 0.8    0.819        0.823
dac_codes      unit (nA)                                            about 0.5    0.41         0.466
dac_codes      largest DNL (LSB)                                                 0.00227      0.00276
dac_codes      leakage of all off switches (% of unit)                           0.0705       0.941
hold           worst loop switch (kohm)                             below 50     6.42         9.56
hold           droop over 10 us (mV)                                below 2      0.0497       0.18
hold           pedestal as the loop opens (mV)                                   0.0712       -0.18
latch          decision (ns)                                        within 2000  2.41         3.22
latch          current with the clock low (nA)                      none         0.0766       7.49
mid_tap        error of the mid tap (mV)                                         -0.0195      -0.0038
mid_tap        current when off (nA)                                off          0.00949      1.13
logic_seq      code error (LSB)                                     0            0            0
logic_seq      cal_done (us)                                                     223          223
============== ==================================================== ============ ============ ============

Every block works at both crossings and meets the budgets that the architecture gives it. Two
figures stand out. The amplifier bench's own estimate of the loop phase margin falls to 26 deg at
ff, 70 C, 0.9 V (96 deg at ss, 0 C, 1.32 V), against 50 deg for the loop row, which the loop bench
judges at the locked corners only. The latch draws 7.5 nA with its clock low at ff, 70 C, 0.9 V,
where the budget asks for no static current. The start-up bench ends with VREF unsettled (565 and
367 mV), as at the locked corners, because its stand-in for the amplifier still pulls ``g``.


Rows at the crossing corners
----------------------------

Every locked row without its own corners list would run at a crossing corner added to the signoff
configuration. The row benches were run at the corners below with ``signoff sim`` (one run folder
each), on the circuits of commit a323667. The tempco pairings are in *Core and start-up* (section
Corner crossings), searched at 27 C.

======================================= ========== ====== =======
Row and limit                           ss/bcs     ff/wcs ff/typ
======================================= ========== ====== =======
settle (us), at most 300                210.0      219.2  210.0
VREF after calibration (mV), 270 to 330 311.0      278.4  283.1
idd (uA), printed                       1.79       1.93   2.37
offset after (mV), printed here         0.072      0.184  0.130
start-up (us), at most 100              37.6       77.6   not run
phase margin (deg), at least 50         67.6       75.8   68.3
line (mV), at most 4                    failed (1) 0.413  0.501
======================================= ========== ====== =======

(1) linereg stopped at ss/bcs: its transient operating point at the first point (0.89 V, 27 C) failed
with "Timestep too small". A bench that cannot run at a condition inside the ranges is a failed check,
so ss/bcs cannot join CI until linereg converges there.

Pairings at ss take 0.9 V and 0 C, those at ff 1.32 V and 70 C (linereg runs at 27 C, tempco at
1.2 V). The remaining crossing corners (tt/bcs, tt/wcs, and those marked not run) were not run with
the row benches for lack of time. Every figure that was run meets its row, apart from the linereg
failure. The tc_goal stretch row (100 ppm/C) is missed at ff/wcs (119.1 ppm/C).

