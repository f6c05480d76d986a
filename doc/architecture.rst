Architecture
============

mystic-null is a 0.3 V MOS-only sub-bandgap reference for an always-on supply domain on IHP
SG13G2 (sg13_lv devices, rhigh, cmim). It runs from 0.9 to 1.32 V and 0 to 70 C. At every
release of its reset it trims its own error-amplifier offset with a 6-bit successive-approximation
search. This note gives the blocks, their ports and the budgets, as built. Figures marked "sim"
come from schematic runs at tt (bench named), the rest are hand estimates.

Signal path
-----------

::

   vdd ─┬────────────┬──────────────┬──────────────┬─────────┐
        MP1          MP2            MP3            startup   MPB
        │A           │B             │Z             (copies)  │ibias (to the amplifier)
        M1 (1 unit)  R1             R2 ─ RA ─┐               
        │            │X             │D       VREF
        │            M2 (24 units)  M3       RB
   vss ─┴────────────┴──────────────┴────────┴──────────────────
   amp: +in from B (or from A during the search), -in A, output to G through the loop switch

M1 and M2 carry equal currents in weak inversion, so I·R1 = ΔVGS = n·VT·ln(24), 112.6 mV at tt
(sim, ``core_dc``). MP3 drives a copy of I into Z, where it splits between R2 with the diode M3
and the divider RA, RB. VZ = VGS3 + R2·I3, with I3 the part of the current that reaches M3. M3 is
two thick-oxide NMOS (sg13_hv_nmos, 20/1 um) in series, because a thin-oxide diode changed its VGS
slope with the MOS corner and moved VREF by about ±27 mV (±8.5% of VZ) between ss and ff. The
thick-oxide pair moves VREF by +8 and −10 mV at 27 C (±3.8% of VZ). With R2/R1 = 2.6 the PTAT
term cancels the CTAT slope of the two devices and VZ is flat near 0.68 V. The divider taps
VREF = VZ·RB/(RA + RB) with RB/(RA + RB) = 0.438, so VREF = 0.299 V at tt (sim, ``core_dc``).

An amplifier offset Vos reaches VREF multiplied by about 1.16 at tt (a core run with 1 mV in the
loop). The estimate (R2/R1 + 1/(gm3·R1))·RB/(RA + RB) gives 1.4, because it leaves out the load of
the divider at Z. The model takes the gain from a core run at each corner.
A shift ΔVTH of M3 moves VREF by about 0.44·ΔVTH.

The loop gain is A(s)·gm_p·(ZB − ZA), positive through A and negative through B. In weak
inversion the feedback factor at low frequency is gm_p·R1 ≈ ln(24) ≈ 3.2, so the loop crosses
over at about 3.2 times the amplifier's own unity-gain frequency.
G carries about 19 pF (the mirror gates and a 16 pF hold capacitor, sized for the gate leakage of
the mirror while G is held), and stage 1 carries the gates of the second stage, so Cc is large. The
loop crosses over at 54 kHz at tt, 37 kHz at slow and 65 kHz at fast, with 77, 81 and 74 degrees of
margin (sim, ``loop``). A zero of Rz below the crossover leaves a settling tail of about 9 us at tt
and 15 us at slow (``loop_step``).

Operating window
----------------

M2 acts as a saturated diode only while VGS2 ≥ 4·VT. At ff, 1.32 V, 70 C this needs VGS1 of at
least 0.24 V. At ss, 0.9 V, 0 C the PMOS input pair and its tail must fit above VA, so VA ≤ about
0.39 V. Long NMOS in this kit has a low VTH (reverse short-channel effect), which would put VGS1
near 0.15 V when hot and fast. Each unit of M1 and M2 is therefore a stack of 22 devices of
11.5/0.18 um in series. Each short device keeps its high VTH, while the stack has 45.5 um2 of
gate for matching and an effective W/L of 2.9. The 24 units of M2 are joined level by level. The
window holds at both ends of the locked corners (sim, ``core_dc``): VGS1 = 255 mV and
VGS2 = 4.2·VT at fast, VA = 386 mV at slow. At the crossings it does not quite hold: VGS2 falls to
3.8·VT at ff with typical and 3.5·VT at ff with wcs rhigh, and VA rises to 393 mV at ss with typical
and 403 mV at ss with bcs rhigh (see *Crossings of the block benches*). The headroom of MP3 at
slow is 102 mV, and 77 mV at ss with bcs rhigh, against the 50 mV rule.

Blocks
------

One block a file under circuits/, each a hand-written subcircuit except the two regular ones
that circuits/generate.py types out (pair_array, res_string). The three drawn blocks are leaves,
so that a layout can replace each of them.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Contents
     - Budget (tt, 1.2 V, 27 C)
   * - pair_array
     - a x vss
     - M1 (one unit) and M2 (24 units) in a 5 by 5 common-centroid array, M1 in the centre,
       a ring of 24 dummy units
     - units in weak inversion, 45.5 um2 each, σ(ΔVGS) 0.6 mV
   * - res_string
     - b x z d vref vss
     - R1 (10), R2 (26), RA (73) and RB (57) unit segments of rhigh, w = 1 um, l = 30.5 um,
       about 45 k each, and 4 dummies, interleaved in one row
     - R1 about 450 k, divider current about 116 nA
   * - core
     - vdd vss g a b vref ibias
     - MP1, MP2, MP3 (13/10 um each), MPB (5.2/10 um), M3 (two
       sg13_hv_nmos of 20/1 um in series), pair_array, res_string
     - 3 × 250 nA, 100 nA bias
   * - startup
     - vdd vss g core_ok
     - two 0.2-unit copies of the core PMOS, one into an NMOS diode, the other into four such
       devices degenerated by an rhigh resistor (a PTAT replica of the core), an NMOS pump that
       pulls G low while the core is off, two kit inverters that give core_ok
     - core_ok high only above 0.6 of the final core current, pump off once the core runs
   * - input_pair
     - inp inn dp dn cs
     - PMOS pair, 4 fingers of 4.6/4.6 um a side (ABBA BAAB), own well on the common source
     - 85 um2 a side
   * - amp
     - vdd vss inp inn out ibias cc rst1 d5 … d0 half
     - ibias mirror, tail, NMOS mirror load, NMOS second stage (three copies of the load stack)
       with PMOS load, Cc (about 27 pF of cmim) with Rz (about 240 k of rhigh), Cc switch,
       stage-1 reset to a replica of the second stage's gate bias, input_pair, dac
     - tail 200 nA, second stage 300 nA, A0 ≥ 80 dB (83 to 88 dB, sim, ``amp_ol``)
   * - dac
     - vdd vss pb outp outn d5 … d0 half
     - 6-bit binary current steering into the stage-1 load, code c gives (2c − 63)·Iu, plus the
       half unit, steered during the search and parked in vss after it
     - unit about 0.5 nA, 46 um2, step about 0.32 mV at 27 C, fed from its own 50 nA bias
       diode (pbd), so its gate area sits outside the tail's bias node
   * - cal_switches
     - vdd vss a b inp out g loop sel
     - loop switch (two transmission gates in series), 16 pF cmim from G to vdd, input select
     - loop switch below 50 k at slow, droop of G below 2 mV over the 130 us open phase at fast
   * - latch
     - vdd vss inp inn clk dec
     - StrongARM comparator and SR latch
     - no static current with its clock low, decision within 2 us at slow
   * - mid_tap
     - vdd vss en vmid
     - two PMOS diodes in series, switched
     - off after calibration
   * - logic_if
     - vdd vss clk rst_n core_ok dec d5 … d0 half loop sel cc rst1 lclk mid_en cal_done
     - d_cosim instance of rtl/sar_control.sv, XSPICE bridges, kit cells that drive every output
     - every edge that reaches an analog block comes from a kit cell
   * - mystic_null
     - vdd vss vref clk rst_n cal_done
     - top level
     - about 1.85 uA after calibration (row: 4 uA)

The amplifier is biased from the core. MPB sources a PTAT current into ibias, and the amplifier
copies it into one PMOS gate (pb) for the tail, the second-stage load, the replicas and the DAC
units. The amplifier therefore has no current of its own until the core runs, and the start-up
pump is what starts both.

Calibration sequence
--------------------

.. list-table::
   :header-rows: 1

   * - Step
     - Clock cycles
     - State
   * - reset
     - while rst_n is low
     - loop closed, Cc in, +in on B, code 100000, half unit parked, mid tap off, latch disabled,
       cal_done low
   * - wait
     - until core_ok (two-flop synchronizer), then 10, restarted whenever core_ok falls
     - core and loop settle
   * - open
     - 1
     - G held, Cc out, +in moved to A, mid tap on, stage-1 reset asserted
   * - search
     - 12, two a bit
     - on the first edge of a bit the previous decision is registered, the next trial code is
       applied with the half unit and stage 1 is reset; on the second edge the reset is released
       and the latch is enabled, and the latch fires on the following falling edge
   * - close
     - 2
     - half unit parked, stage-1 reset asserted, loop closed, Cc in, +in back on B; then the
       reset is released and the mid tap turned off
   * - done
     -
     - cal_done high, clk may stop

Stage 1 integrates for half a cycle (5 us) before every decision. It is reset to a replica of
the second stage's gate bias, so it starts at the second stage's trip point rather than at the
load's gate, which lies about 0.1 V higher. The remaining error of a decision is the distance
of the second stage's balance point from the mid tap, divided by the gain reached in 5 us,
A2·gm1·t/C1.

Budgets
-------

Residual input-referred offset after calibration (row 0.5 mV, every sample, every corner).

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
   * - quantization, half a step at 70 C
     - 0.19 mV
   * - DAC nonlinearity at the worst transition and amplifier noise at the decision, 3σ
     - 0.17 mV
   * - decision error, (balance point − vmid)/(A2·gm1·t/C1) and replica mismatch/(gm1·t/C1)
     - 0.10 mV
   * - finite gain, latch offset divided by the gain
     - 0.04 mV
   * - total
     - 0.50 mV

Temperature coefficient (row 150 ppm/C, 3.15 mV over 70 C at 0.3 V): after a calibration at
27 C and at 1.2 V, the nine pairings of MOS and rhigh corners give 8.5 to 84.4 ppm/C, the worst at
ff with wcs rhigh (sim with the drawn leaves extracted, ``tempco``, commit 83bca3a, see *Core and
start-up*). The MOS corner moves the TC by at most
about 45 ppm/C. Each rhigh corner adds about +60 (bcs) or −45 ppm/C (wcs), because every core
current follows 1/R1 and moves VGS3 by n·VT·ln(R/Rtyp), which no choice of M3 removes.

VREF three-sigma spread after calibration (row 2%): with VZ at 0.68 V and the divider at 0.438, the
offset and pair terms reach VREF with a gain of about 1.16 rather than 1.0. The model must print
every term: the pair, MP3 against MP1 and MP2 (0.45 to 0.83 mV at one sigma, est.), M3 (0.38 to
0.49 mV), R1 (0.42 mV), RA against RB (0.31 mV), MP1 against MP2 (0.17 to 0.30 mV), R2 (0.11 mV)
and the residual offset. Their root sum at three sigma is 3.4 to 4.1 mV (1.1 to 1.4%, est.).

Supply current at tt (row 4 uA): core 0.75 uA (the divider's 0.12 uA is part of MP3's current),
start-up copies 0.1, amplifier bias 0.1, amplifier with its replicas, the DAC and its bias diode
about 0.85, leakage of the kit cells and latch below
0.05, about 1.85 uA in all, and 1.86 uA in powerup at tt (sim).

Timing (row 300 us from the start of the ramp): ramp 10 us, rst_n released at 15 us, core_ok and
synchronizer about 30 us, wait 100 us, open 10 us, search 120 us, close 20 us, cal_done near
280 us at every corner (sim, ``powerup``). The wait is set by the loop's settling, so that the
input error at the open edge lies within 0.1 mV of its settled value (row open_settled).

CPU time: one powerup run must stay within 2.5 CPU minutes at the slow corner. The whole circuit
simulates the three drawn leaves from their extractions, with KLU as the solver. In the pair array,
the parallel fingers of each level are merged into one kit device with m set to their count (never
into one wider device, whose VGS would differ), as the schematic has them.
