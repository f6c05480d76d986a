Core and start-up
=================

Design
------

The core is a MOS-only sub-bandgap cell. Three matched PMOS (MP1 to MP3, gate ``g``) each source the
core current. MP1 feeds the single-unit NMOS diode M1 at ``a``. MP2 feeds ``b``, and the current passes
R1 into the 24-unit diode M2 at ``x``. The amplifier sets ``g`` so that V(a) = V(b), which forces
I·R1 = VGS1 − VGS2 = n·VT·ln(24), a PTAT current. MP3 feeds ``z``, from which R2 leads to the CTAT diode
M3 at ``d``, and the divider RA, RB gives VREF = VZ/2. Two further PMOS on ``g`` give the start-up sense
copy (``isense``) and the amplifier bias (``ibias``).

The start-up compares ``isense`` with a fixed sink of about 50 nA. While the core current is below the
sink, the sense node stays low, ``core_off`` is high and a two-device NMOS pump pulls ``g`` to ground.
Once the core runs, the sense node rises to vdd, the pump is cut off and ``core_ok`` (a kit inverter
output) goes high. After the start the sense leg carries only the sink current, which flows from the
core's supply through the sense PMOS. The sink has no hysteresis, so a core that stops later pulls
``core_ok`` low again and restarts the pump.

Ports
-----

=============== ============================================ =============================================
Block           Ports                                        Notes
=============== ============================================ =============================================
``pair_array``  ``a x vss``                                  M1 at the centre of a 5 x 5 array, 24 M2 units
                                                             around it, a ring of 24 dummy units
``res_string``  ``b x z d vref vss``                         R1, R2, RA, RB and four dummies, one segment
``core``        ``vdd vss g a b vref isense ibias``          internal nets ``x``, ``z``, ``d``
``startup``     ``vdd vss g isense core_ok``                 ``core_ok`` drives one kit cell input
=============== ============================================ =============================================

Sizing
------

================ ======================================================= ===========================================
Device           Size                                                    Reason
================ ======================================================= ===========================================
M1, M2 unit      22 devices in series, each W/L = 11.5/0.18 um           45.5 um2, W/L(eff) = 2.9, weak inversion
M2               22 levels of 24 devices (m=24), units joined level by level one line a level keeps the run time of the whole circuit low
M3               24 devices in series, each W/L = 6.5/0.13 um            20.3 um2, highest VTH for the CTAT term
MP1 to MP3, MPS  13/10 um                                                130 um2, moderate inversion at 250 nA
MPB (ibias)      5.2/10 um                                               0.4 of a unit, 100 nA at tt
rhigh segment    w = 1 um, l = 30.5 um, b = 0                            about 45 k at tt
R1               10 segments (about 450 k)                               I = 250 nA at tt
R2               14 segments (R2/R1 = 1.4)                               flat VZ, about 0.49 V
RA, RB           43 and 68 segments (about 5 M in all)                   VREF = 0.300 V at tt, divider 98 nA
Start-up sink    10 sg13_hv_nmos in series, each 0.3/10 um, gate vdd      about 50 nA at tt
Start-up pump    2 devices in series, each W/L = 0.5/0.13 um             short L for a low off-state leakage
Sense node cap   cmim 26 x 26 um (1 pF)                                  holds the sense node low during the ramp
================ ======================================================= ===========================================

The pair mismatch is σ(VTH) = 3.9 mV·um/sqrt(45.5 um2) = 0.58 mV for M1 and 0.12 mV for M2, so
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
stack 22 x 11.5/0.18 um (chosen)    323 / 210    401 / 303    232 / 105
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
vgs1_mv                   322.7    386.0    255.0
vgs2_over_vt              8.12     12.30    4.22
ir1_mv                    112.6    96.4     130.3
nvtln24_mv                120.7    102.6    143.1
vz_mv                     489.8    520.9    456.8
vref_mv                   300.1    319.1    279.8
i_core_na                 248.8    160.3    423.6
vsd_mp3_headroom_mv       589.4    273.2    717.9
g at balance (mV)         820.7    478.4    985.7
isense (nA)               248.9    160.6    423.7
ibias (nA)                103.9    66.8     177.4
========================= ======== ======== ========

The window holds at both ends: VGS2 = 4.22·VT at fast (VGS1 = 255 mV), and VA = 386 mV at slow. The
headroom of MP3 (VDD − VZ − VSD,sat, with VSD,sat the model's vdss) is 273 mV at slow against 50 mV
required. The table was run with R2/R1 = 1.4 and the 43/68 divider, on the commit that adds this
note.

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
  and the code pinned at 100000, VREF now moves by 0.16, 0.65 and 0.63 mV from 0 to 70 C at tt,
  slow and fast, 1.2 V (``tc_sweep``, schematic, about 8, 29 and 33 ppm/C).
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
