Amplifier, trim DAC and calibration switches
============================================

Design
------

The amplifier is a two-stage Miller op-amp biased from the core's PTAT current. The 100 nA that
flows into ibias is taken by an NMOS diode and halved into a PMOS diode (pb). Every PMOS current
source in the amplifier is a repeated copy of that 50 nA unit, so the tail (200 nA), the
second-stage load (300 nA), the reset replica (100 nA), the park replica (50 nA) and the DAC units
all follow one gate voltage.

Stage 1 is a PMOS pair (input_pair) with an NMOS mirror load. The load is a stack of four 1.5/10 um
devices a side (60 um2). The second stage is three stacks with the load's W/L at half its length, at
three times the load current, so o1 balances near the level of dn at every corner and temperature,
and the load's output side stays in saturation. The pair's W/L (4 fingers of 3/5 um) sets its source
high enough above dn at fast and 70 C, and low enough below vdd for the tail at 0.9 V and 0 C. Out
rises when inp is above inn.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Size
   * - Input pair
     - 4 fingers a side, ABBA BAAB
     - 3/5 um a finger, 60 um2 a side
   * - Tail
     - 4 PMOS units
     - 10/3 um each, 200 nA
   * - Stage-1 load
     - 4 in series a side
     - 1.5/10 um each (1.5/40 um), 60 um2
   * - Second stage
     - 3 stacks of 4 in series, the load's W/L at half its length
     - 0.75/5 um each (0.75/20 um a stack), 300 nA
   * - Second-stage load
     - 6 PMOS units
     - 10/3 um each
   * - Reset replica
     - 2 PMOS units, 1 second-stage stack as a diode
     - 100 nA
   * - Park replica
     - 1 PMOS unit, a 0.375/20 um stack as a diode
     - 50 nA
   * - Cc switches
     - NMOS on the o1 side; transmission gate on the out side
     - 2/0.3 um; NMOS 4/1 um, PMOS 8/1 um
   * - Cc
     - 6 cmim plates
     - 55 x 55 um each, about 27 pF
   * - Rz
     - rhigh
     - 1 x 180 um, about 240 kohm
   * - Bias mirror
     - NMOS
     - 1/30 um
   * - DAC unit
     - PMOS, gate pb
     - 1/46 um (46 um2), about 0.44 nA
   * - DAC switches
     - PMOS
     - 0.3/0.5 um
   * - Loop switch
     - two transmission gates in series
     - NMOS 2.5/0.5 um, PMOS 4/0.5 um
   * - Loop switch clamp and dummy
     - NMOS mid to b, PMOS dummy on G
     - 0.5/0.5 um, 2/0.5 um
   * - Hold capacitor
     - cmim, g to vdd
     - 26 x 26 um, 1 pF
   * - Input select
     - NMOS
     - 1/0.5 um

Compensation
~~~~~~~~~~~~

The crossover of the reference loop must stay at or below 100 kHz at the fast corner. The
second stage now has about 1.5 pF of gate on o1 and a lower gm2 than a weak-inversion device, so
the output pole sits near the crossover. Cc is about 27 pF and Rz about 240 kohm, which puts the
zero on the output pole. Rz was chosen in the loop bench, because a larger Rz raises the
crossover and a smaller one costs margin at fast. The bottom plates of Cc sit on the Rz side, so their parasitic loads
neither G nor stage 1 during the search. Cc is switched in by an NMOS on the o1 side (cc=1). While
cc=0 the free end of the network is parked on its own replica of the second-stage bias, so
closing Cc barely kicks o1.

Trim DAC
~~~~~~~~

The DAC has 64 unit PMOS sources on pb. Bit k steers 2^k units to outp when dk=1 and to outn
otherwise. The half unit goes to outn while half=1 and to vss while half=0. Outp feeds the mirror
diode (dn) and outn feeds o1, so raising the code raises out. Each bit has two kit inverters, one
for each switch, which keeps the two gate edges close in time. The unit is 46 um2, which gives
sigma(Iu)/Iu of about 1 % in weak inversion.

Stage-1 reset
~~~~~~~~~~~~~

The load's gate sits near 0.42 V while the second stage balances with its gate near 0.27 V. If
stage 1 were reset to the load's gate, o1 would have to travel more than 0.1 V after each reset,
and with gm1 near 3.5 uS and C1 near 0.3 pF that costs over 1 mV at the input within the 5 us
before a decision. We reset o1 instead to vrst, the gate of a diode-connected second-stage unit
that carries one third of the second-stage load current. Stage 1 then starts within millivolts of
its balance, and what is left is the replica mismatch divided by the gain gm1*t/C1 reached in
5 us (about 50), not by A0.

Calibration switches
~~~~~~~~~~~~~~~~~~~~

The loop switch is two transmission gates in series between out and g, with 0.5 um channels for a
lower threshold at 0.9 V. While the loop is open, a small NMOS pulls the middle node down to b, so
both devices next to G are cut off by about 0.4 V whatever out does. A half-size PMOS dummy on G,
driven in antiphase, takes back the PMOS channel charge, which dominates at the G level. The hold capacitor is a 1 pF cmim from g to vdd. The input select uses
one NMOS for b (sel=0) and one for a (sel=1). No current flows through these, so they are small.
Every complement is made inside by kit inverters.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Ports
   * - input_pair
     - inp inn dp dn cs
   * - dac
     - vdd vss pb outp outn d5 d4 d3 d2 d1 d0 half
   * - amp
     - vdd vss inp inn out ibias cc rst1 d5 d4 d3 d2 d1 d0 half
   * - cal_switches
     - vdd vss a b inp out g loop sel

Results
-------

All figures come from schematic simulations through ``signoff sim``. The amplifier bench takes
ibias from a 100 nA bench source, so its currents do not follow temperature as they do in the core.
Corners are tt (1.2 V, 27 C), slow (ss, 0.9 V, 0 C, wcs) and fast (ff, 1.32 V, 70 C, bcs). The
amp_ol figures ran on commit 1802842, the loop figures on commit 739011f, the dac_codes and hold
figures on commit d966abd, whose amplifier, DAC and switches are the same.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow
     - fast
   * - A0 (amp_ol)
     - 87.5 dB
     - 86.5 dB
     - 82.9 dB
   * - Amplifier supply current without ibias (amp_ol)
     - 0.82 uA
     - 0.77 uA
     - 0.88 uA
   * - Reset case, margin at 5 us, +0.2 mV / -0.2 mV (amp_ol)
     - 472 / 443 mV
     - 354 / 307 mV
     - 497 / 485 mV
   * - Reset case, smallest margin over 10 mismatch samples (amp_ol)
     - 422 mV
     - 285 mV
     - 467 mV
   * - Trim step at code 32 (amp_ol)
     - 0.317 mV
     - 0.277 mV
     - 0.381 mV
   * - Loop phase margin (loop)
     - 73.2 deg
     - 81.3 deg
     - 59.2 deg
   * - Loop crossover (loop)
     - 70.6 kHz
     - 53.0 kHz
     - 84.8 kHz
   * - Loop gain margin (loop)
     - 20.5 dB
     - 23.0 dB
     - 13.9 dB
   * - DAC unit (dac_codes)
     - 0.433 nA
     -
     - 0.469 nA
   * - Leakage of all off switches into outn (dac_codes)
     - 0.23 % of a unit
     -
     - 2.0 % of a unit
   * - Worst loop switch resistance, G from 0.35 V to vdd - 0.3 V (hold)
     - 6.5 kohm
     - 41.4 kohm
     - 4.7 kohm
   * - Droop of G over 10 us, out high / out low (hold)
     - 0.05 / 0.05 mV
     - 0.13 / 0.13 mV
     - 0.11 / 0.11 mV

At slow the loop bench finds its operating point only through ngspice's transient operating
point, which every bench runs for 2 ms.

Design failures
---------------

- The code sweep first reported the same offset for every code. After ``alter`` of a bit source,
  a ``dc`` sweep in the control section kept the old source values. The offset is now found by
  bisection on ``op``.
- The NMOS bias mirror (2/4 um, then 2/20 um) gave 50 % and then 12 % more current than intended,
  because its output sits at 0.9 V against 0.3 V on the diode, which is drain-induced barrier
  lowering in weak inversion. It is now 1/30 um and in moderate inversion.
- With 2/2 um second-stage units the stage-1 balance sat 0.17 V below the load's gate, where the
  load is close to triode. A0 was 76 dB. Second-stage units of 1/16 um raise the balance level
  and A0 reached 85 dB.
- The free end of the Cc network was first parked on vrst. While out slewed during the search,
  current through Cc moved vrst and so the reset level. It now has its own park replica.
- The first DAC unit (1/30 um) gave 0.75 nA and a full scale of 13.7 mV. The unit is now 1/40 um.
- The loop switch with 0.5 um NMOS leaked about 3.5 nA from G at ff, 1.32 V, 70 C with out at vss,
  and charge injection added 3 mV, so the droop was 8.7 mV against 2 mV allowed. Minimum-length
  NMOS cut the leakage but raised the resistance at the slow corner to 290 kohm. Pulling the
  middle node to vdd while open made the droop equal for both rails but left 4.7 mV (PMOS leakage
  at zero VSG and a 3 mV pedestal). Pulling it to b instead and adding a PMOS dummy on G gives
  0.11 mV.
- At the fast corner stage 1 balanced with o1 0.16 V below dn, so the output side of the load left
  saturation. A0 fell to 64.6 dB, and in the whole circuit V(inp) - V(a) grew to 58 mV at 70 C. The
  second stage is now made of copies of the load stack at the load's current density.
- With 1/60 um load stacks and the old pair (7.5/2 um fingers) the pair's source sat only 10 to
  80 mV above dn at fast and 70 C, because the input common mode falls to 0.26 V there. The load
  went to 1.5/40 um (dn about 0.34 V at every corner) and the pair to 3/5 um fingers.
- The larger o1 capacitance of the new second stage cut the loop margin to 39 deg at tt with the
  old Cc and Rz. Six plates and 180 um of Rz restored it.
- The lower gm1 of the new pair raised the trim step to 0.37 mV at tt. The DAC unit went to
  1/46 um.
- The DAC leakage at ff, 70 C scales with the switch width (6.2 % at 1 um). The switches are now
  0.3 um wide.
- The whole-circuit DC sweeps at slow and the slow loop run stopped without an operating point,
  with singular-matrix warnings inside the resistor string. The loop bench now sets a nodeset on G
  near its live value. The first operating point of a sweep stays fragile at slow. linereg at
  1.32 V and tempco at 70 C found none in a whole signoff run, and at 0.9 V ngspice reached one
  only through its transient operating point, which stopped 28 mV short of the settled VREF. Both
  sweeps now begin one step outside the range (linereg upward from 0.89 V, tempco downward from
  72 C) and drop that point. Every later point starts from its neighbour.
- In the whole-circuit power-up the search ended one code off at tt and fast (0.39 and 0.49 mV
  after trim). Cc stayed on out during the search, with only its stage-1 side switched, so out
  could swing a few tens of mV in 5 us and each decision followed out's starting level rather
  than the residual. A second switch (a 4/1 um and 8/1 um transmission gate, long for a low VTH
  at mid-rail) now takes Cc off out as well.
- With Cc off out, the residual error was set by the gain that stage 1 reaches in 5 us, which the
  1.5 pF of second-stage gate on o1 held to about 8. The second stage and both replicas now use
  the load's W/L at half its length (0.75/5 um devices), a quarter of the gate area. The residual
  after trim fell to 0.14, 0.06 and 0.09 mV at tt, slow and fast (powerup, nominal, schematic),
  and the loop margin rose to 73 and 59 degrees at tt and fast.
- The reset case of amp_ol with mismatch first failed at slow sample 4, where out stayed 427 mV on
  the wrong side of mid supply 5 us after the reset with +0.2 mV at the input. The bench found its
  operating points only through ngspice's transient operating point, which stops after 10 us. The
  bias of the DAC units (about 3000 um2 of gate on pb) was still settling, and vrst started at
  0.18 V and was still rising through 0.32 V at 15 us. With the transient operating point run for
  2 ms, the same sample decides correctly with 338 mV to spare.
- The loop and psrr benches at slow took their operating point from the same 10 us transient
  operating point. In psrr VREF sat at 293.5 mV with A and B 29 mV apart, and the bench gave
  25.8 dB. The loop bench gave 72.9 deg at 132 kHz. Run for 2 ms, the operating point has VREF at
  318.8 mV with A and B 0.2 mV apart (the untrimmed offset at code 32), and the benches give
  20.7 dB and 81.3 deg at 53 kHz. The 2 ms setting is now made once for every bench in the
  signoff configuration.
