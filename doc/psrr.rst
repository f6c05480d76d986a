Supply rejection at 1 kHz
=========================

The specification's stretch goal asks for at least 40 dB of supply rejection at 1 kHz, extracted.
Since G is driven through a diode (see *Supply steps and the G driver*), the psrr bench (AC from
vdd to vref, logic pinned in the calibrated state, the three drawn leaves extracted and every other
block from its schematic) gives 59.1, 47.3, 57.1, 44.4 and 49.5 dB at tt, slow, fast, ss_bcs and
ff_wcs (commit 7e8f495). The goal is met at every corner of CI without the feed-forward plates of
attempt 3 below. G follows vdd through the diode MPD, so the mirror's VSG no longer has to be slewed
by the loop. What is left is the output conductance of MP3, which the loop does not correct, and
that of MX, MP1 and MP2, which it corrects by its gain. The lowest figure comes at ss_bcs, where MP3
has the least headroom. These paths were not split into their shares by a run, as the first design's
were below.

The rest of this note records the first design, in which the amplifier drove G directly, its
coupling path, and the three attempts made on it. The runs were made on the circuits of commit
0948b0a with the three drawn leaves extracted. After the resizing of the pair unit and the input
pair, CI gave 24.8, 20.6, 28.7, 26.1 and 23.2 dB at tt, slow, fast, ss_bcs and ff_wcs (clean clone of
commit 7280d38); the attempts were not run again.

Coupling path
-------------

Supply ripple reaches VREF through the gate-source voltage of the PMOS mirror. Above the
amplifier's dominant pole (near 25 Hz) Cc holds out, and with it G, to o1, which the NMOS second
stage references to vss. The PMOS gates need G to follow vdd, so the loop has to slew G with the
supply, and what it leaves behind is the supply divided by the loop gain. MP3 turns that VSG error
into current, R2 and M3 into VZ, and the divider into VREF.

The supply of the psrr bench was split into one AC source for each group of devices (MP1 and MP2,
MP3, MPB, start-up, amplifier, switches, hold capacitor plate, logic) and the responses were summed.
Figures at 1 kHz, tt, per volt of vdd (circuits of commit 0948b0a, drawn leaves extracted):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - V(G)/V(vdd)
     - 0.9992 at −1.5 deg
   * - vdd − V(G), the VSG error of the mirror
     - 25.5 mV, leading by 88 deg
   * - Current of MP3, and of MP2
     - 0.125 uA and 0.126 uA (gm of MP3 4.9 uS)
   * - V(Z)
     - 145 mV
   * - V(B) − V(A), the input error that slews G
     - 55 mV
   * - VREF
     - 63.6 mV (−23.9 dB)
   * - VREF through the start-up block's supply
     - 35 uV
   * - VREF through the hold capacitor's vdd plate
     - 1.5 mV
   * - Loop gain at 1 kHz (loop bench)
     - 31.7 dB at tt, 28.1 dB at slow, 34.4 dB at fast, 32.3 dB at ss_bcs, 30.2 dB at ff_wcs

VREF per volt of VSG error is about 2.5 (gm of MP3 times 1.16 Mohm at Z times 0.44), so the
rejection at 1 kHz is the loop gain less 8 dB, to within 1.2 dB at every corner. The output leg's
VSD does not matter at 1 kHz, and a cascode on MP3 changed the figure by 0.1 dB (attempt 1). That
VSD sets the floor below 100 Hz instead, −53 dB at tt and −44 dB at ss_bcs, where MP3 has about
0.1 V of headroom.

Attempts
--------

Figures from the psrr and loop benches with the three drawn leaves extracted and every other block
from its schematic ("on the schematic" in signoff's table). Some runs were made with ngspice on
signoff's own decks with the change typed in, which reproduce signoff's baseline figures exactly.
PM is the loop bench's phase margin.

.. list-table::
   :header-rows: 1

   * - Change
     - PSRR tt / slow / fast / ss_bcs / ff_wcs (dB)
     - PM tt / slow / fast (deg)
     - Cost
   * - None
     - 23.9 / 19.9 / 27.6 / 25.1 / 22.3
     - 76.9 / 81.2 / 74.2
     -
   * - 1: cascode under MP3, gate ideal and vdd-referenced
     - 24.0 / − / 27.7 / − / −
     - not run
     - one 13/10 um PMOS and a bias; no room at slow
   * - 1: cascodes under MP1, MP2 and MP3
     - 24.0 / − / 27.6 / − / −
     - not run
     - three PMOS and a bias
   * - 2: Cc of four plates
     - 27.4 / 23.4 / 31.1 / 28.6 / 25.8
     - 66.6 / 71.4 / 62.6
     - 6050 um2 less
   * - 2: Cc of three plates
     - 29.9 / 25.9 / 33.6 / 31.0 / 28.3
     - 58.3 / 63.4 / 53.7
     - 9075 um2 less; crossover 84 kHz at fast
   * - 2: Cc of two plates, Rz 540 um
     - 33.4 / − / 37.1 / − / −
     - 40.6 / 47.6 / 42.3
     - misses the pm row
   * - 3: 6 cmim plates of 55 um (Cc) from vdd to dn
     - 44.8 / 39.5 / 48.5 / 51.1 / 39.6
     - not run
     - 18150 um2
   * - 3: 6 plates of 63 um from vdd to ml1
     - 46.2 / 41.4 / 49.2 / 52.8 / 40.7
     - 85.0 / 88.3 / 83.8
     - 23800 um2
   * - 3: Cc of three plates, 3 plates of 63 um to ml1
     - 61.0 / 59.1 / 58.2 / 46.3 / 49.8
     - 66.9 / 70.5 / 64.6
     - 2830 um2
   * - 3: as above, switched by cc
     - 59.3 / 59.3 / 52.1 / 46.4 / 45.1
     - 66.9 / 70.4 / 64.6
     - one switch
   * - 3: as above, also switched by core_ok, parked, thick-oxide switches
     - 61.0 / 59.8 / 58.2 / 46.5 / 49.7
     - 66.8 / 70.3 / 64.5
     - three devices, one inverter, a core_ok port on the amplifier

Attempt 2 raises gm1/Cc. The loop gain at 1 kHz follows 1/Cc, but the output pole at G, set by
gm2 and the 22 pF on G, stays near 65 kHz, so the margin runs out at about 6 dB. Reaching 40 dB by
loop gain alone needs 16 dB more, a crossover near 400 kHz at tt.

Attempt 3 makes out follow vdd without an input error. Cc draws Cc·dvdd/dt through o1 when out
follows vdd, so a capacitor from vdd into the diode side of the load, which the mirror turns into
the same current drawn from o1, cancels it. On dn the plates add a pole in the mirror near 10 kHz,
which limits the cancellation at slow and ff_wcs and lifts the supply gain to +0.4 dB near 10 kHz.
On ml1, between the first and second device of the diode stack, the needed capacitance is 1.3 times
Cc and the supply gain stays below −2 dB at every frequency. With Cc halved and the plates scaled
with it, the loop gain rises by 6 dB and the phase margin stays above 64 deg, because the plates'
loading of ml1 adds margin. The optimum plate is 63 um. 60 and 66 um give at least 44.6 dB. At
ss_bcs the figure sits on the low-frequency floor.

Why attempt 3 is not adopted
----------------------------

The G driver made attempt 3 unnecessary. The reasons it was not adopted before that are kept below,
and a further one came with the supply-step rows: for a falling step the mirror can lower its sink
current only from about 100 nA to zero, while Cc·dV/dt asks for 4 to 8 uA in 1 us, so the plates do
not cancel the kick of a large step.

The plates feed the supply forward during the supply ramp as well, and that breaks start-up.

- Connected whenever cc is high (reset state), the plates charged ml1 to 0.7 V during the 10 us ramp
  at slow, while the amplifier was unbiased. The loop then drove G to 0.58 V, where the core carries
  5 % of its current and core_ok stays high, for 100 us. startup gave 69.1 / 202.2 / 28.8 / 139.7 /
  49.7 us and core_ok_level 0.25 / 0.044 / 0.66 / 0.022 / 0.69 at tt / slow / fast / ss_bcs / ff_wcs.
  With the same plates to vss instead of vdd the slow run gave 28.2 us and 0.98, so the injection,
  not the loading, is the cause.
- Connected only while core_ok is high, and parked at vss otherwise, slow gave 42.5 us and 0.93.
  At tt and fast, though, the core starts at 6.6 us, before the ramp ends, and the rest of the ramp
  is fed forward. At tt the core fell to 0.36 of its final current at 25 us with core_ok high
  (row core_ok_level, at least 0.5), and with thick-oxide switches the slow run stopped at 5.9 us on
  "timestep too small".
- Left on ml1 during the search, the plates turned supply ripple at 30 kHz into 0.53 V/V at the
  input of the open amplifier with Cc out, at tt, against 0.87 mV/V without them. A switch on cc
  brings it back to 0.91 mV/V.
- Thin-oxide switches with their gate at vdd leak gate current into ml1 that follows vdd. At
  ff_wcs the rejection below 100 Hz fell from −61 dB to −50 dB with one 2/0.3 um switch, −45 dB
  with two and −34 dB with two of 8/0.3 um. Thick-oxide switches (2/0.45 um) match an ideal short.
- The psrr bench needed a nodeset on G to find its operating point at ss_bcs with the plates in.
- With Cc of three plates and the plates to ml1, the planted Rz fault gave 38.9 to 45.0 deg at four
  corners and no operating point at slow, still below 50 deg.

The change is kept as a patch against commit 0948b0a in doc/attempts/ (psrr_feedforward.patch), which
no test applies.
