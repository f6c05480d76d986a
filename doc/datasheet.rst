mystic-null datasheet
=====================

mystic-null is a 0.3 V MOS-only sub-bandgap voltage reference for an always-on supply domain on IHP
SG13G2. It uses sg13_lv and sg13_hv MOS devices, rhigh resistors and cmim capacitors, with no
bipolar device. Two NMOS diode arrays in weak inversion at a 1:24 ratio put a PTAT voltage across
an rhigh resistor, a thick-oxide NMOS diode adds a CTAT voltage, and a divider tap gives VREF.

At every release of rst_n the reference trims the offset of its error amplifier. The loop is
opened, the amplifier inputs are shorted, and a 6-bit successive-approximation search on a current
DAC nulls the offset within 0.5 mV. The loop is then closed and cal_done is asserted. After that
the clock may stop, and the trim code is held in the logic for as long as vdd is present.

Features:

- 0.3 V output, 294 to 306 mV at the typical corner and 270 to 330 mV at every corner
- 0.9 to 1.32 V supply, 0 to 70 C
- 1.90 uA supply current at 1.2 V and 27 C with the clock stopped
- offset trimmed at every reset, cal_done 280 us after the start of the supply ramp

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 0.9 to 1.32 V
   * - vref
     - out
     - 0.3 V, high impedance (1.66 MΩ source at tt). Load at most 2 pF of cmim and one MOS gate.
   * - clk
     - in
     - calibration clock, 100 kHz, may stop once cal_done is high
   * - rst_n
     - in
     - active low, driven by the chip's power-on reset. Its release starts a calibration.
   * - cal_done
     - out
     - high once the loop has closed and settled after the trim. Load one sg13g2_buf_1 input.

Absolute maximum ratings
------------------------

The ratings below are those of the kit's devices, from the SG13G2 Process Specification
(Rev. 1.2). They were not measured on this reference. Every sg13_lv gate in the circuit can see the
full supply, so the thin-oxide rating sets the supply limit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Rating
     - Source
   * - vdd, clk and rst_n to vss
     - 1.65 V
     - \|VGS\| of sg13_lv_nmos and sg13_lv_pmos at up to 125 C, sections 2.1 and 2.2
   * - VGS of the two sg13_hv_nmos devices of M3
     - 3.3 V
     - \|VGS\| of HV-NMOS at 27 C for L of at least 0.6 um, section 2.4
   * - Temperature range of the kit's models
     - −40 to 125 C
     - range over which the temperature coefficients are extracted, section 1.2

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - vdd
     - 0.9
     - 1.2
     - 1.32
     - V
     -
   * - Temperature
     - 0
     - 27
     - 70
     - C
     -
   * - clk frequency
     -
     - 100
     -
     - kHz
     - square wave from vss to vdd, the only frequency verified
   * - vref load
     -
     -
     - 2 pF and one gate
     -
     - cmim and a 1/1 um sg13_lv_nmos gate, no DC load
   * - cal_done load
     -
     -
     - one sg13g2_buf_1
     -
     -

The following rules apply to the digital inputs:

- rst_n must be held low until vdd is inside its range, and released after that. The benches
  release it 5 us after the end of a 10 us ramp, or at the end of a 1 ms ramp. A release during the
  ramp is not verified.
- clk must run at 100 kHz from the release of rst_n until cal_done is high. The wait and the search
  are counted in clock cycles, and each decision integrates for half a cycle (5 us). The clock may
  stop once cal_done is high. The benches stop it low.
- A new release of rst_n starts a new calibration, during which VREF is not guaranteed.

VREF is the tap of a resistor divider of several megohms, so it must drive no DC load.

Electrical characteristics
--------------------------

Unless a row says otherwise, the figures come from ``signoff run`` in a clean clone of commit
46728e7. Every whole-circuit run simulates the three drawn leaves (pair array, resistor string and
input pair) from their extracted layouts and every other block from its schematic with estimated
wire loads, marked "S" below. The corners are tt (1.2 V, 27 C), slow (ss, wcs rhigh, 0.9 V, 0 C),
fast (ff, bcs rhigh, 1.32 V, 70 C), ss_bcs (ss, bcs rhigh, 0.9 V, 0 C) and ff_wcs (ff, wcs rhigh,
1.32 V, 70 C). Typ is the tt figure. Min and max are taken over the corners named in the row, and
over 10 fixed-seed mismatch samples a corner where the row has samples.

A figure is "checked" when a row of the sign-off configuration bounds it, and "printed" when the
bench prints it with no row to bound it. A stretch goal is a row that is judged but does not fail
the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 19 19 8 8 8 6 14 18

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - VREF after calibration
     - tt
     -
     - 299.74
     -
     - mV
     - 294 to 306, checked
     - powerup, tt, S
   * - VREF after calibration
     - every corner
     - 279.25 (ff_wcs)
     - 299.74
     - 312.96 (ss_bcs)
     - mV
     - 270 to 330, checked
     - powerup, five corners, S
   * - Temperature coefficient, box method
     - 0 to 70 C at 1.2 V, calibrated at the corner's temperature
     - 8.5 (tt)
     - 8.5
     - 84.4 (ff_wcs)
     - ppm/C
     - at most 150, checked. Stretch goal 100, met
     - tempco, five corners, S
   * - Line regulation, change of VREF
     - vdd 0.9 to 1.32 V at 27 C, code pinned at 100000
     - 0.418 (ff_wcs)
     - 0.682
     - 0.880 (ss_bcs)
     - mV
     - at most 4, checked
     - linereg, five corners, S
   * - Supply rejection
     - 1 kHz
     - 20.6 (slow)
     - 24.8
     - 28.7 (fast)
     - dB
     - stretch goal 40, missed
     - psrr, five corners, S
   * - Supply current
     - tt, after calibration, clk stopped
     -
     - 1.90
     -
     - uA
     - at most 4, checked
     - powerup, tt, S
   * - Amplifier offset after calibration, input-referred magnitude
     - tt, slow and fast, with mismatch. Typ without mismatch.
     -
     - 0.17
     - 0.288 (fast)
     - mV
     - at most 0.5, checked
     - powerup, three corners, 30 samples, S
   * - Amplifier offset before trim, input-referred
     - tt, slow and fast, with mismatch. Typ without mismatch.
     - −1.33
     - −0.13
     - 0.62
     - mV
     - printed
     - powerup, three corners, 30 samples, S
   * - Settle time, cal_done high and VREF within 1 %
     - from the start of a 10 us supply ramp, rst_n released at 15 us
     - 280.01
     - 280.01
     - 280.02 (slow)
     - us
     - at most 300, checked
     - powerup, five corners, S
   * - Start-up of core and loop, VREF within 1 %
     - loop closed, after the end of a 10 us or a 1 ms ramp, the worse
     - 21.0 (ss_bcs)
     - 43.6
     - 61.0 (ff_wcs)
     - us
     - at most 100, checked
     - startup, five corners, S
   * - Loop phase margin
     - loop broken at the amplifier output
     - 71.6 (fast)
     - 75.2
     - 80.0 (slow)
     - deg
     - at least 50, checked
     - loop, five corners, S

The stretch goal of at least 40 dB of supply rejection at 1 kHz is missed at every corner. The best
figure is 28.7 dB at fast and the worst 20.6 dB at slow. The supply reaches VREF through the VSG of
the PMOS mirror, which the loop corrects only by its gain, so the rejection is the loop gain at
1 kHz less about 8 dB. The attempts made are in *Supply rejection at 1 kHz*, section Attempts.

The following figures come from the error model (bench ``model``, *Error model of VREF*), which
takes its parameters from block runs at each corner and draws 1000 fixed-seed samples. Its noise
figures are estimates from ``.noise`` on the closed loop with the code pinned, because ngspice has no
periodic noise analysis and its devices are silent in transient. The output impedance comes from
the zout bench (S, commit 62ecc73).

.. list-table::
   :header-rows: 1
   :widths: 19 19 8 8 8 6 14 18

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - VREF spread after calibration, three sigma over the mean
     - 1000 model samples
     - 1.47 (ss_bcs)
     - 1.55
     - 1.66 (ff_wcs)
     - %
     - at most 2 at slow (1.59) and fast (1.51), checked
     - model, five corners, model
   * - Agreement of the model with the whole circuit
     - 0 to 70 C, code 100000, largest difference
     - 0.12 (ss_bcs)
     - 0.18
     - 0.70 (ff_wcs)
     - mV
     - at most 2, checked
     - model, five corners, model against S
   * - Mean VREF of the model's samples
     - after calibration
     - 279.7 (ff_wcs)
     - 299.7
     - 313.0 (ss_bcs)
     - mV
     - printed
     - model, five corners, model
   * - Temperature coefficient of the model's samples, largest
     - trim held from the corner's temperature, 0 to 70 C
     - 41.7 (tt)
     - 41.7
     - 108.0 (fast)
     - ppm/C
     - printed
     - model, five corners, model
   * - Output noise, estimate
     - 0.1 to 10 Hz
     - 20.7 (ss_bcs)
     - 21.8
     - 22.7 (ff_wcs)
     - uV rms
     - printed
     - model, five corners, S
   * - Output noise, estimate
     - 10 Hz to 100 kHz, 2 pF load
     - 88.5 (slow)
     - 94.2
     - 101.6 (fast)
     - uV rms
     - printed
     - model, five corners, S
   * - Output impedance
     - 10 Hz, code 100000
     - 1128 (fast)
     - 1664
     - 2219 (slow)
     - kΩ
     - printed
     - zout, tt, slow and fast, S

The largest TC of the model's samples passes the stretch goal of 100 ppm/C at slow (102.2), fast
(108.0) and ff_wcs (106.2 ppm/C) for the samples with the largest trims, because the DAC's step is
proportional to absolute temperature while the offset it cancels is flat. It stays within the
binding 150 ppm/C. The transistor runs of the largest trims (*Design-review runs*) reached
72.4 ppm/C.

The loop bench also prints the following figures, which no row bounds. They come from the runs
behind the plots below, on commit bad6b70, whose circuits are those of 46728e7.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
     - Run
   * - Loop crossover
     - 59.4
     - 40.6
     - 73.1
     - kHz
     - loop, S, printed
   * - Loop gain margin
     - 17.7
     - 20.2
     - 15.8
     - dB
     - loop, S, printed
   * - Loop gain at 10 Hz
     - 72.4
     - 68.7
     - 75.1
     - dB
     - loop, S, printed

Drawn leaves
~~~~~~~~~~~~

Each drawn leaf is judged alone on its extracted layout over 30 mismatch samples at tt, in the same
clean clone of commit 46728e7. All three are DRC clean in the kit's KLayout deck and match their
schematics in LVS.

.. list-table::
   :header-rows: 1
   :widths: 15 12 33 15 10 15

   * - Leaf
     - Area
     - Figure
     - Limit
     - Value
     - Run
   * - pair_array
     - 13482 um²
     - σ(VGS1 − VGS2)
     - at most 0.85 mV
     - 0.567 mV
     - pair, tt, extracted leaf
   * - res_string
     - 12790 um²
     - σ of the tap
     - at most 0.71 mV
     - 0.456 mV
     - string, tt, extracted leaf
   * - input_pair
     - 509 um²
     - σ of the input offset
     - at most 0.43 mV
     - 0.357 mV
     - input_pair, tt, extracted leaf

Calibration sequence
--------------------

A state machine clocked on the rising edge of clk runs the calibration. core_ok from the start-up
block passes a two-flop synchronizer first, and the loop opens on the tenth edge that sees it high.
The search then takes two cycles a bit, most significant bit first, and the latch decides on the
falling edge 5 us after the stage-1 reset is released.

.. list-table::
   :header-rows: 1
   :widths: 12 30 14 44

   * - Step
     - Clock cycles
     - Time at 100 kHz
     - State
   * - reset
     - while rst_n is low
     -
     - loop closed, code 100000, cal_done low
   * - wait
     - 2 for the synchronizer, then 10 with core_ok high
     - 110 to 120 us
     - core and loop settle. The count restarts whenever the synchronized core_ok is low.
   * - open
     - 1
     - 10 us
     - ``h`` held on about 4.5 pF, Cc out, −in moved to A, mid tap on, stage-1 reset asserted
   * - search
     - 12, two a bit
     - 120 us
     - trial code with the half unit, stage-1 reset, then one latch decision a bit
   * - close
     - 2
     - 20 us
     - half unit parked and Cc in with the loop still open, then the loop closed, −in back on B,
       reset released, mid tap off
   * - done
     - until the next reset
     -
     - cal_done high, calibration replicas off, clk may stop

If core_ok is already high when rst_n is released, cal_done rises on the 27th rising clk edge after
the release. In the powerup bench at tt (run of the plots below, commit bad6b70, S), core_ok rises
at 6.6 us, the loop opens at 130.0 us, the search ends on code 31 and cal_done rises at 280.0 us.
The start-up overshoots, and VREF peaks at 464 mV at 18 us before it settles near 0.3 V. While the
loop is open G is held, so VREF stays near its value. It steps by about 6 mV when the loop closes
at 263 us and is back within 1 % before cal_done rises.

Typical performance
-------------------

The plots are drawn by ``make plots`` from runs of the benches (``doc/plots.py``), each at the
commit named in its caption and above the plot itself.

.. figure:: vref_temperature.png

   VREF against temperature at 1.2 V after a calibration at the corner's temperature, at tt, slow
   and fast. Bench tempco, commit bad6b70, schematic with the drawn leaves extracted.

.. figure:: vref_supply.png

   VREF against vdd at 27 C with the code pinned at 100000, at tt, slow and fast. Bench linereg,
   commit bad6b70, schematic with the drawn leaves extracted.

.. figure:: powerup.png

   Power-up at tt: vdd ramps in 10 us, rst_n is released at 15 us and clk runs at 100 kHz from
   20 us. Bench powerup, commit bad6b70, schematic with the drawn leaves extracted.

.. figure:: loop_gain.png

   Loop gain and phase with the loop broken at the amplifier output, at tt, slow and fast. Bench
   loop, commit bad6b70, schematic with the drawn leaves extracted.

.. figure:: spread.png

   VREF after calibration over 1000 samples of the error model at slow and fast. Bench model,
   commit bad6b70, model with its parameters from block runs at each corner.

Layout
------

The three drawn leaves are placed by a klayout.db script from the kit's PCells. Each is DRC clean in
the kit's KLayout deck and matches its schematic in LVS, and every whole-circuit figure above
simulates their extracted netlists.

.. figure:: pair_array.png

   pair_array, 5 by 5 common centroid with a dummy ring, 13482 um².

.. figure:: res_string.png

   res_string, rhigh unit segments of R1, R2, RA and RB interleaved, with dummies, 12790 um².

.. figure:: input_pair.png

   input_pair, common centroid in its own well, 509 um².
