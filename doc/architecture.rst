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
        MP1          MP2            MP3            MPS       MPB
        │A           │B             │Z             │isense   │ibias (to the amplifier)
        M1 (1 unit)  R1             R2 ─ RA ─┐      startup
        │            │X             │D       VREF
        │            M2 (24 units)  M3       RB
   vss ─┴────────────┴──────────────┴────────┴──────────────────
   amp: +in from B (or from A during the search), -in A, output to G through the loop switch

M1 and M2 carry equal currents in weak inversion, so I·R1 = ΔVGS = n·VT·ln(24), 112.6 mV at tt
(sim, ``core_dc``). MP3 drives a copy of I into Z, where it splits between R2 with the diode M3
and the divider RA, RB. VZ = VGS3 + R2·I3, with I3 the part of the current that reaches M3. With
R2/R1 = 1.4 the PTAT term cancels the CTAT slope of VGS3 and VZ is flat near 0.49 V. The divider
taps VREF = VZ·RB/(RA + RB) with RB/(RA + RB) = 0.613, so VREF = 0.300 V at tt.

An amplifier offset Vos reaches VREF multiplied by about 1.0. This is (R2/R1 + 1/(gm3·R1))·RB/(RA + RB),
because the diode M3 adds its own small-signal resistance to R2. A shift ΔVTH of M3 moves VREF
by about 0.55·ΔVTH.

The loop gain is A(s)·gm_p·(ZB − ZA), positive through A and negative through B. In weak
inversion the feedback factor at low frequency is gm_p·R1 ≈ ln(24) ≈ 3.2, so the loop crosses
over at about 3.2 times the amplifier's own unity-gain frequency.
G carries about 4.3 pF (the mirror gates and the 1 pF hold capacitor), and stage 1 carries the
gates of the second stage, so Cc is large. The loop crosses over at 75 kHz at tt, 141 kHz at
slow and 88 kHz at fast, with 67, 54 and 54 degrees of margin (sim, ``loop``).

Operating window
----------------

M2 acts as a saturated diode only while VGS2 ≥ 4·VT. At ff, 1.32 V, 70 C this needs VGS1 of at
least 0.24 V. At ss, 0.9 V, 0 C the PMOS input pair and its tail must fit above VA, so VA ≤ about
0.39 V. Long NMOS in this kit has a low VTH (reverse short-channel effect), which would put VGS1
near 0.15 V when hot and fast. Each unit of M1 and M2 is therefore a stack of 22 devices of
11.5/0.18 um in series. Each short device keeps its high VTH, while the stack has 45.5 um2 of
gate for matching and an effective W/L of 2.9. The 24 units of M2 are joined level by level. M3
is a stack of 24 devices of 6.5/0.13 um (20.3 um2). The window holds at both ends (sim,
``core_dc``): VGS1 = 255 mV and VGS2 = 4.2·VT at fast, VA = 386 mV at slow.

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
     - R1 (10), R2 (14), RA (43) and RB (68) unit segments of rhigh, w = 1 um, l = 30.5 um,
       about 45 k each, and 4 dummies
     - R1 about 450 k, divider current about 98 nA
   * - core
     - vdd vss g a b vref isense ibias
     - MP1, MP2, MP3 and the sense copy MPS (13/10 um each), MPB (5.2/10 um), M3, pair_array,
       res_string
     - 3 × 250 nA, 250 nA sense, 100 nA bias
   * - startup
     - vdd vss g isense core_ok
     - a 50 nA thick-oxide sink compared with the core's sense copy, an NMOS pump that pulls G
       low while the core is off, two kit inverters that give core_ok
     - pump off and core_ok high once the core runs
   * - input_pair
     - inp inn dp dn cs
     - PMOS pair, 4 fingers a side (ABBA BAAB), own well on the common source
     - 60 um2 a side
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
     - unit about 0.5 nA, 40 um2, step about 0.32 mV at 27 C
   * - cal_switches
     - vdd vss a b inp out g loop sel
     - loop switch (two transmission gates in series), 1 pF cmim from G to vdd, input select
     - loop switch below 50 k at slow, droop of G below 2 mV in 10 us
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
     - about 1.8 uA after calibration (row: 4 uA)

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
     - until core_ok (two-flop synchronizer), then 3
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

VREF three-sigma spread after calibration (row 2%): the offset term is smaller than in the
first plan because the multiplier is about 1.0, while the M3 term grows to 0.55·ΔVTH. MP3 against
MP1 and MP2 stays the largest single term. The model will print each term.

Temperature coefficient (row 150 ppm/C, 3.15 mV over 70 C at 0.3 V): with the code pinned at
100000 and 1.2 V, VREF moves by 0.16 mV at tt, 0.65 mV at slow and 0.63 mV at fast from 0 to
70 C (sim, ``tc_sweep``). The crossings of transistor and resistor corners move the PTAT share
by the spread of rhigh and are not run yet.

Supply current at tt (row 4 uA): core 0.75 uA, sense copy 0.25, amplifier bias 0.1, divider
0.1, amplifier with its replicas and DAC about 0.8, leakage of the kit cells and latch below
0.05, about 1.8 uA in all (sim, ``powerup``).

Timing (row 300 us from the start of the ramp): ramp 10 us, rst_n released at 15 us, core_ok and
synchronizer about 30 us, wait 30 us, open 10 us, search 120 us, close 20 us, cal_done near 210 us
and VREF settled near 240 us at tt (sim, ``powerup``).

CPU time: one powerup run must stay within 2.5 CPU minutes at the slow corner.
