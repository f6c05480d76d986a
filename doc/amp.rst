Amplifier, trim DAC and calibration switches
============================================

Design
------

The amplifier is a two-stage Miller op-amp biased from the core's PTAT current. The 100 nA that
flows into ibias is taken by an NMOS diode and mirrored at half into two PMOS diodes, pb for the
amplifier and pbd for the DAC. Every PMOS current source in the amplifier is a repeated copy of
that 50 nA unit, so the tail (200 nA), the second-stage load (300 nA), the reset replica (100 nA),
the park replica (50 nA) and the DAC units all follow the core current.

Stage 1 is a PMOS pair (input_pair) with an NMOS mirror load. The load is a stack of four 3/10 um
devices a side (120 um2). The second stage is three stacks with the load's W/L at half its length, at
three times the load current, so o1 balances near the level of dn at every corner and temperature,
and the load's output side stays in saturation. The pair's W/L (6 fingers of 9.2/2.3 um a side,
127 um2, since commit 3d9365e) puts its VSG low enough that the tail keeps 58 mV of saturation
margin at ss with bcs rhigh, 0.9 V and 0 C. The load stacks are twice as wide as before (commit
0466eb2), so that dn sits low enough below the pair's sources at fast and 70 C (the pair's margin
66.5 mV there, −6.9 mV with the narrow load). Out rises when inp is above inn. In the top level inp
is wired to A and inn is the switched input, because the amplifier now sets the core current
through the G driver (see *Supply steps and the G driver*).

While core_ok is low, a second switch beside the stage-1 reset switch holds o1 at vrst, so that the
start-up pump alone moves ``h``. The reset replica and the park leg are switched off at their foot
while cal_done and core_ok are both high, which saves about 150 nA after calibration. vrst and
vpark then rise to vdd, so the reset, hold and park switches see a negative gate drive and leak
nothing into o1.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Size
   * - Input pair
     - 6 fingers a side, ABBAAB BAABBA
     - 9.2/2.3 um a finger, 127 um2 a side (4.6/4.6 um, 3/5 um and 3.5/6 um before)
   * - Tail
     - 4 PMOS units
     - 10/3 um each, 200 nA
   * - Stage-1 load
     - 4 in series a side
     - 3/10 um each (3/40 um), 120 um2
   * - Second stage
     - 3 stacks of 4 in series, the load's W/L at half its length
     - 1.5/5 um each (1.5/20 um a stack), 300 nA
   * - Second-stage load
     - 6 PMOS units
     - 10/3 um each
   * - Reset replica
     - 2 PMOS units, 1 second-stage stack as a diode
     - 100 nA
   * - Park replica
     - 1 PMOS unit, a 0.75/20 um stack as a diode
     - 50 nA
   * - Cc switches
     - NMOS on the o1 side; transmission gate on the out side
     - 2/0.3 um; NMOS 4/1 um, PMOS 8/1 um
   * - Cc
     - 2 cmim plates
     - 55 x 55 um each, about 9 pF
   * - Rz
     - rhigh
     - 1 x 180 um, about 240 kohm
   * - Bias mirror
     - NMOS
     - 1/30 um, two as the diode, one each for pb and pbd
   * - DAC bias diode (pbd)
     - 1 PMOS unit
     - 10/3 um, 50 nA
   * - DAC unit
     - PMOS, gate pbd
     - 1/46 um (46 um2), about 0.44 nA
   * - DAC switches
     - PMOS
     - 0.3/0.5 um
   * - Loop switch
     - two transmission gates in series
     - NMOS 2.5/0.5 um, PMOS 4/0.5 um
   * - Loop switch clamp and dummy
     - NMOS mid to b, PMOS dummy on h
     - 0.5/0.5 um, 2/0.5 um
   * - Hold capacitor
     - cmim, h to vss
     - 55 x 55 um, about 4.5 pF
   * - Input select
     - NMOS
     - 1/0.5 um

Compensation
~~~~~~~~~~~~

With the G driver the loop gain carries gm_X/gm_PD, about an eighth, and the loop crosses over at
9 to 22 kHz with two plates of Cc (``loop``, commit 7e8f495, see *Architecture*, section G driver).
The rest of this section describes the first design, in which the amplifier drove G directly.

The crossover of the reference loop must stay at or below 100 kHz at the fast corner. The
second stage now has about 1.5 pF of gate on o1 and a lower gm2 than a weak-inversion device, so
the output pole sits near the crossover. Cc is about 27 pF and Rz about 240 kohm, which puts the
zero on the output pole. Rz was chosen in the loop bench, because a larger Rz raises the
crossover and a smaller one costs margin at fast. The bottom plates of Cc sit on the Rz side, so their parasitic loads
neither G nor stage 1 during the search. Cc is switched in by an NMOS on the o1 side (cc=1). While
cc=0 the free end of the network is parked on its own replica of the second-stage bias, so
closing Cc barely kicks o1.

The loop gain of the reference does not fall at 20 dB a decade through its crossover. With the
1 pF hold capacitor of the first cut and the DAC on its own diode, at tt it fell from 52 dB at
100 Hz to 18 dB at 5 kHz, then flattened near the Rz zero and stayed between 13 and 2 dB from 10
to 100 kHz (loop bench, schematic). A closed loop with a gain of a few in that band settles with a
time constant near the zero, not near the crossover. The closed-loop step (bench loop_step, 1 mV
in series with +in, read on V(B) - V(A), at the code that the nominal powerup run trims to) shows
it with the present 16 pF hold capacitor:

.. list-table:: loop_step, nominal, schematic, commits b6db28c (tt) and ca3570d (slow, fast), which differ only in how the bench starts
   :header-rows: 1

   * - Corner, code
     - left after 30 us
     - left after 60 us
     - within 1 %
   * - tt, 31
     - 4.4 %
     - 0.18 %
     - 43.9 us
   * - slow, 31
     - 13 %
     - 1.7 %
     - 67.4 us
   * - fast, 32
     - 1.0 %
     - 0.007 %
     - 29.9 us

The tail is about 9 us at tt and 15 us at slow. The wait before the loop opens is sized for it.
A faster loop needs the zero moved above the crossover, with a larger Cc or a faster output pole,
which we have not done.

Trim DAC
~~~~~~~~

The DAC has 64 unit PMOS sources on pbd. Bit k steers 2^k units to outp when dk=1 and to outn
otherwise. The half unit goes to outn while half=1 and to vss while half=0. Outp feeds the mirror
diode (dn) and outn feeds o1, so raising the code raises out. Each bit has two kit inverters, one
for each switch, which keeps the two gate edges close in time. The unit is 46 um2, which gives
sigma(Iu)/Iu of about 1 % in weak inversion.

The DAC units put about 3000 um2 of gate on their bias node. On pb, which also biases the tail and
the loads, they made a pole near 15 kHz inside the reference loop. pbd has its own 50 nA diode,
so that pole now moves only the DAC's common-mode current, which the mirror rejects, and the
1-unit differential current at code 32. This costs 50 nA of supply current.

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

The loop switch is two transmission gates in series between out and ``h``, with 0.5 um channels
for a lower threshold at 0.9 V. While the loop is open, a small NMOS pulls the middle node down to
b, so both devices next to ``h`` are cut off whatever out does. A half-size PMOS dummy on ``h``,
driven in antiphase, takes back the PMOS channel charge. The hold capacitor is one cmim plate of
55 um (about 4.5 pF) from ``h`` to vss. The input select connects inn to b (sel=0) or to a (sel=1)
with one NMOS each. No current flows through these, so they are small. Every complement is made
inside by kit inverters.

Until the G driver, the loop switch held G itself, and the hold capacitor was sized for the gate
leakage of the PMOS gates on G (about 490 um2, about 0.2 pA/um2 at VSG = 0.38 V and 27 C): with 1 pF
the held G rose 5.4 mV over the open phase at ff, 1.32 V, 70 C, so it became 16 pF. Now ``h`` is held,
and G follows it through the driver at about an eighth. The leakage onto ``h`` is that of MX's gate
(0.3 pA), the switch (2.8 and 11.5 pA) and, above all, the start-up pump, and one plate of 4.5 pF
leaves a change of G of 0.138 mV over the 140 us open phase at fast, 1.32 V, 70 C (``hold``, commit
3cfb045).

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

The figures of this section are those of the first design, before the G driver, the wider input
pair and load, and the smaller Cc and hold capacitor. The amplifier's figures of this design are in
the *Datasheet* and in the README's results, from the clean clone named there; amp_ol with the new
pair and load gives A0 of 89.5, 89.3 and 83.2 dB and a reset decision of 456, 340 and 417 mV at tt,
slow and fast (nominal, commit 0466eb2). With the output loaded by the switches, the hold capacitor
and the latch in place of 3 pF, A0 is 87.7 to 88.1, 89.4 to 89.9 and 81.8 to 82.1 dB and the reset
decision at least 341, 240 and 240 mV over 10 samples at tt, slow and fast (commit 6f4956d).

All figures come from schematic simulations through ``signoff sim``. Corners are tt (1.2 V, 27 C),
slow (ss, 0.9 V, 0 C, wcs) and fast (ff, 1.32 V, 70 C, bcs). amp_ol takes its bias from a closed
reference loop at the same corner. Its figures are the range over fixed-seed mismatch samples
(commit b6db28c): all 10 at slow, 9 at tt and 2 at fast, because the run of the others was stopped
by its time-out (a sample takes about 4.5 minutes, most of it in the operating points of the
switched-off reference). A0 at fast is within 1 dB of its 80 dB budget. The loop and hold figures ran on the circuits of commit 6752823. The
dac_codes figures ran on commit d966abd and were not repeated, although the DAC bias now has its
own diode.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow
     - fast
   * - ibias from the reference loop (amp_ol)
     - 100.0 to 104.6 nA
     - 64.0 to 67.5 nA
     - 171.4 to 174.3 nA
   * - Input level V(A) (amp_ol)
     - 321 to 324 mV
     - 384 to 388 mV
     - 253 to 254 mV
   * - A0 (amp_ol)
     - 87.4 to 88.0 dB
     - 87.6 to 88.4 dB
     - 80.6 to 80.7 dB
   * - Amplifier supply current without ibias (amp_ol)
     - 0.89 to 0.93 uA
     - 0.54 to 0.57 uA
     - 1.54 to 1.55 uA
   * - Reset case, smaller margin at 5 us of +0.2 / -0.2 mV (amp_ol, row reset_decision)
     - 433 to 450 mV
     - 320 to 338 mV
     - 425 to 430 mV
   * - Trim step at code 32 (amp_ol)
     - 0.26 to 0.34 mV
     - 0.21 to 0.29 mV
     - 0.38 to 0.42 mV
   * - DAC full scale, half of code 0 to code 63 (amp_ol)
     - 9.7 to 10.3 mV
     - 8.0 to 8.5 mV
     - 12.9 to 13.0 mV
   * - Loop phase margin (loop, row pm)
     - 76.9 deg
     - 81.1 deg
     - 74.1 deg
   * - Loop crossover (loop)
     - 54.0 kHz
     - 37.3 kHz
     - 65.5 kHz
   * - Loop gain margin (loop)
     - 18.3 dB
     - 20.7 dB
     - 16.6 dB
   * - DAC unit (dac_codes)
     - 0.433 nA
     -
     - 0.469 nA
   * - Leakage of all off switches into outn (dac_codes)
     - 0.23 % of a unit
     -
     - 2.0 % of a unit
   * - Worst loop switch resistance, G from 0.35 V to vdd - 0.3 V (hold)
     -
     -
     - 4.7 kohm
   * - Change of the held G over 130 us, out high / out low (hold, row hold_droop)
     -
     -
     - +1.70 / +1.69 mV
   * - Change of G from 2 us after the open edge to the close edge (powerup, printed)
     - +0.83 mV
     - +0.33 mV
     - +1.54 mV

The hold bench now carries the core on G and was run at fast only, the corner of its row. The
first cut's hold figures at tt and slow (6.5 and 41.4 kohm worst resistance) came from the same
switch, which is unchanged. The powerup figures ran on commit 0023f2e.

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
- The DAC units hung about 3000 um2 of gate on pb, fed by the 50 nA diode that also biases the
  tail and the loads. The bias then lagged the core current by about 10 us inside the reference
  loop. The closed loop settled with a time constant of 13 us at tt (startup bench, commit
  11bba63) and the loop gain crossed over at 71 kHz with a shelf below it. With the DAC on its own
  diode the tail is 11 us at tt and the crossover 139 kHz at 68 deg, with 1 pF on G. The remaining
  tail comes from the Rz zero below the crossover.
- With 1 pF of hold capacitor G rose 3.2 mV over the open phase at tt in the whole circuit and
  5.4 mV at ff, 1.32 V, 70 C in the hold bench with the core on G. The cause is gate leakage of
  the thin-oxide PMOS on G, not the switch, since out at either rail gave the same droop. The old
  hold bench had an ideal 2 pF in place of the core and ran 10 us, so it showed 0.11 mV. The hold
  capacitor is now about 16 pF.
- amp_ol biased the amplifier at 0.3 V and 100 nA. The circuit gives 386 mV and 66.6 nA at slow
  and 255 mV and 177 nA at fast, and at slow the tail then carries about 141 nA. The bench now
  took ibias, the input level and the G level from a closed reference loop at the same corner,
  then switched the reference off.
- With the drawn leaves extracted, that reference loop made one amp_ol run take 9 minutes at slow,
  because its string's capacitors stayed in every one of the bench's hundred operating points. The
  bench now takes V(a) and the level of G from the figures of core_dc at the corner that its
  temperature names, and feeds the bias diode from a copy of the core's MPB at that level of G.
- Two slow mismatch samples then failed operating points in the stage-1 reset search, at the bias
  diode fed by an ideal current source and at Cc's plate, which floats between two off switches
  while Cc is out. The copy of MPB, 1 Tohm from every node to ground (.options rshunt) and the
  Sparse solver in this deck let all 30 samples converge, at about a minute a run.
- The input pair of four 4.6/4.6 um fingers a side left the tail 7.6 mV of saturation margin at ss
  with bcs rhigh, 0.9 V, 0 C. Six 9.2/2.3 um fingers a side lower VSG to 319.5 mV and give 58 mV, but
  the VSG drop of a wider pair grows with absolute temperature, and at fast the pair's drains at dn
  left it −6.9 mV of margin and A0 fell from 81.7 to 75.4 dB. No pair size gives both ends. Fix: load,
  second-stage, replica and park stacks twice as wide, which lowers dn at fast (margin 66.5 mV, A0
  83.2 dB).
- amp_ol was loaded with what the output drives during the search (the open loop switch, the hold
  capacitor and MX on ``h``, the latch and its mid tap). With ``h`` held only by leakage, 8 of 10 reset
  searches at slow failed their operating points, and 1 Gohm from ``h`` to mid-supply broke the
  nominal slow run. The load now is the calibration-switch block itself with its inputs on −in, ``h``
  kept at its level in the closed reference through 1 Gohm, the latch and the wire estimate, in place
  of an ideal 3 pF. The lighter output follows stage 1 during the reset, so out starts the decision
  below mid supply, and the smallest reset margin fell from 326 to 240 mV (slow sample 7 and fast
  sample 3, 10 samples a corner, commit 6f4956d). The latch's operating point drew 24 uA with its
  clock low in half the samples, so the load runs from the bench's supply and not from the
  amplifier's.
- The code sweep and the reset search found their balances by bisection, with every operating point
  solved from scratch. One of those failed next to the balance now and then (tt sample 7, slow
  sample 10 once the load changed), which left the row without a figure in CI. Each search is now a
  DC sweep from the high end, which carries every point from the one before, coarse in 50 uV and
  fine in 5 uV over 40 uV either side. A sweep from the low end failed at tt sample 7 as well. The
  run takes about half the time of the bisection's (20 to 70 s a sample with nine runs at once).
- Closing Cc and the loop on the same edge dumped the output's charge from a rail onto ``h``, which
  stepped G by −1.6 mV at fast and −1.25 mV at ff_wcs with two hold plates, scaling with the distance
  of the rail from ``h``. Fix: Cc goes in one cycle before the loop, while stage 1 is held at vrst, so
  the output settles near ``h`` first. Parking Cc's output-side plate on a replica of ``h`` was tried
  once at fast and dropped, because vpark sits 13 mV from o1's level and stepped ``h`` at both edges.
