Amplifier, trim DAC and calibration switches
============================================

Design
------

The amplifier is a two-stage Miller op-amp biased from the core's PTAT current. The 100 nA that
flows into ibias is taken by an NMOS diode and halved into a PMOS diode (pb). Every PMOS current
source in the amplifier is a repeated copy of that 50 nA unit, so the tail (200 nA), the
second-stage load (300 nA), the reset replica (100 nA), the park replica (50 nA) and the DAC units
all follow one gate voltage.

Stage 1 is a PMOS pair (input_pair) with an NMOS mirror load. The pair is in weak inversion, so its
source sits low enough for the tail to fit above an input common mode of 0.39 V at 0.9 V. The load
is kept in strong inversion with stacks of six 1/10 um devices, which holds its mismatch to about
0.22 mV at the input. The output of stage 1 (o1) drives a common-source NMOS second stage with a
PMOS load. Out rises when inp is above inn.

Sizes
~~~~~

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Size
   * - Input pair
     - 4 fingers a side, ABBA BAAB
     - 7.5/2 um a finger, 60 um2 a side
   * - Tail
     - 4 PMOS units
     - 10/3 um each, 200 nA
   * - Stage-1 load
     - 6 in series a side
     - 1/10 um each (1/60 um), 60 um2
   * - Second stage
     - 3 NMOS units
     - 1/16 um each, 300 nA
   * - Second-stage load
     - 6 PMOS units
     - 10/3 um each
   * - Reset replica
     - 2 PMOS units, 1 NMOS unit as a diode
     - 100 nA
   * - Cc
     - 4 cmim plates
     - 55 x 55 um each, about 18 pF
   * - Rz
     - rhigh
     - 1 x 140 um, about 190 kohm
   * - Bias mirror
     - NMOS
     - 1/30 um
   * - DAC unit
     - PMOS, gate pb
     - 1/40 um (40 um2), about 0.5 nA
   * - DAC switches
     - PMOS
     - 1/0.5 um
   * - Loop switch
     - two transmission gates in series
     - NMOS 2/0.5 um, PMOS 4/0.5 um
   * - Hold capacitor
     - cmim, g to vdd
     - 26 x 26 um, 1 pF
   * - Input select
     - NMOS
     - 1/0.5 um

Compensation
~~~~~~~~~~~~

The reference loop crosses over at about 3.2 times the amplifier's unity-gain frequency, and the
crossover must stay at or below 100 kHz at the fast corner. Cc is therefore about 18 pF, which
puts the amplifier's unity-gain frequency near 30 kHz. Rz is about 1.2/gm2, so the zero cancels
the output pole at 3 pF. The bottom plates of Cc sit on the Rz side, so their parasitic loads
neither G nor stage 1 during the search. Cc is switched in by an NMOS on the o1 side (cc=1). While
cc=0 the free end of the network is parked on its own replica of the second-stage bias, so
closing Cc barely kicks o1.

Trim DAC
~~~~~~~~

The DAC has 64 unit PMOS sources on pb. Bit k steers 2^k units to outp when dk=1 and to outn
otherwise. The half unit goes to outn while half=1 and to vss while half=0. Outp feeds the mirror
diode (dn) and outn feeds o1, so raising the code raises out. Each bit has two kit inverters, one
for each switch, which keeps the two gate edges close in time. The unit is 40 um2, which gives
sigma(Iu)/Iu of about 1.1 % in weak inversion.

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
lower threshold at 0.9 V. The hold capacitor is a 1 pF cmim from g to vdd. The input select uses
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

All figures come from schematic simulations through ``signoff sim`` (benches amp_ol, dac_codes and
hold). The amplifier bench takes ibias from a 100 nA bench source, so its currents do not follow
temperature as they do in the core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - A0 (amp_ol)
     - 84.6 dB
     - 85.9 dB
     - 64.6 dB
   * - Unity-gain frequency into 3 pF
     - 29.5 kHz
     - 29.1 kHz
     - 26.2 kHz
   * - Phase margin, amplifier alone
     - 81 deg
     - 97 deg
     - 68 deg
   * - Loop crossover estimate (gain 1/3.2)
     - 88 kHz
     - 130 kHz
     - 88 kHz
   * - Step, code 31 to 32
     - 0.320 mV
     - 0.275 mV
     - 0.380 mV
   * - Full scale
     - +-10.1 mV
     - +-8.8 mV
     - +-12.3 mV
   * - Amplifier supply current (without ibias)
     - 0.83 uA
     - 0.77 uA
     - 0.88 uA
   * - Reset case, margin at 5 us, +0.2 mV / -0.2 mV
     - 506 / 504 mV
     - 391 / 365 mV
     - 299 / 319 mV
   * - DAC unit (dac_codes)
     - 0.50 nA
     -
     - 0.54 nA
   * - DAC largest DNL / INL
     - 0.002 / 0.001 LSB
     -
     - 0.013 / 0.016 LSB
   * - Leakage of all off switches into outn
     - 0.7 % of a unit
     -
     - 6.2 % of a unit
   * - Loop switch resistance at the G level (hold)
     - 6.6 kohm
     - 28.7 kohm
     - 4.4 kohm
   * - Worst loop switch resistance, G from 0.35 V to vdd - 0.3 V
     - 6.8 kohm
     - 48.3 kohm
     - 4.8 kohm
   * - Droop of G over 10 us, out high / out low
     - 1.9 / 1.9 mV
     - 0.5 / 0.5 mV
     - 3.8 / 8.7 mV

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
- The loop switch with 0.5 um NMOS leaks about 3.5 nA from G at ff, 1.32 V, 70 C with out at vss,
  and charge injection adds 3 mV, so the droop is 8.7 mV against 2 mV allowed. Minimum-length NMOS
  cut the leakage but raised the resistance at the slow corner to 290 kohm. This is still open.
- At the fast corner stage 1 balances with o1 0.16 V below dn (0.22 V against 0.38 V), so the
  output side of the load leaves saturation and the pair's dn side has only 90 mV across it. A1
  falls to 26 dB and A0 to 64.6 dB, and the loop estimate keeps only 21 deg. The second stage
  must sit closer to 0.1 V below dn at every corner. This is still open.
