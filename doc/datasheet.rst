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
- 1.98 uA supply current at 1.2 V and 27 C with the clock stopped
- VREF within 2.1 % through 1 us supply steps across the range after calibration
- supply rejection of at least 44 dB at 1 kHz at the five corners, and below the 40 dB goal with
  ss transistors and bcs rhigh at 0.9 V and 70 C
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
     - high once the loop has closed after the trim. VREF can take up to 9 us more to come within
       1 % (ff_wcs, with mismatch, ``make review-powerup-100`` on the circuits of commit 3f4605a).
       Load one sg13g2_buf_1 input.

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

The state machine's gate-level timing is checked by the kit's OpenROAD flow at the two Liberty
corners that the kit provides, 1.08 V at 125 C and 1.32 V at −40 C. The kit has no Liberty below
1.08 V, so the timing at 0.9 V is not checked. The whole-circuit benches run the state machine as
its RTL model behind kit cells, which carry the supply but not the gates' delays at 0.9 V.

VREF is the tap of a resistor divider of several megohms, so it must drive no DC load.

Electrical characteristics
--------------------------

Unless a row says otherwise, the figures come from ``signoff run`` in a clean clone of commit
3f4605a. Every whole-circuit run simulates the three drawn leaves (pair array, resistor string and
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
     - 278.96 (ff_wcs)
     - 299.74
     - 312.84 (ss_bcs)
     - mV
     - 270 to 330, checked
     - powerup, five corners, S
   * - Temperature coefficient, box method
     - 0 to 70 C at 1.2 V, calibrated at the corner's temperature
     - 10.6 (tt)
     - 10.6
     - 91.9 (ff_wcs)
     - ppm/C
     - at most 150, checked. Stretch goal 100, met
     - tempco, five corners, S
   * - Line regulation, change of VREF
     - vdd 0.9 to 1.32 V at 27 C, code pinned at 100000
     - 0.251 (ff_wcs)
     - 0.613
     - 0.856 (ss_bcs)
     - mV
     - at most 4, checked
     - linereg, five corners, S
   * - Supply rejection
     - 1 kHz, after calibration
     - 44.2 (ss_bcs)
     - 59.9
     - 59.9 (tt)
     - dB
     - stretch goal 40, met at the five corners. Below 40 with ss transistors and bcs rhigh at
       0.9 V and 70 C
     - psrr, five corners, S
   * - Change of VREF through a supply step
     - after calibration, 1 us step to the other end of the range (0.9 V, or 1.32 V at slow and
       ss_bcs), 200 us there and a 1 us step back
     - 1.31 (tt)
     - 1.31
     - 2.02 (fast)
     - %
     - at most 10, checked
     - supply_step, five corners, S
   * - Recovery within 1 % after a supply step
     - as above, the longer of the two steps
     - 7.8 (tt)
     - 7.8
     - 15.1 (slow)
     - us
     - at most 50, checked
     - supply_step, five corners, S
   * - Recovery within 1 % after a supply dip
     - after calibration, vdd at 0.4 V for 20 us, rst_n high, from the supply's return
     - 10.3 (tt)
     - 10.3
     - 20.3 (slow)
     - us
     - at most 100, checked. Code and cal_done kept
     - powerup_events, tt, slow and fast, S with the logic's RTL
   * - Supply current
     - tt, after calibration, clk stopped
     -
     - 1.98
     -
     - uA
     - at most 4, checked
     - powerup, tt, S
   * - Peak supply current during start-up
     - 10 us ramp, for about 10 ns
     - 5.4 (ss_bcs)
     - 66
     - 210 (fast)
     - uA
     - printed
     - startup, five corners, S
   * - Amplifier offset after calibration, input-referred magnitude
     - tt, slow and fast, with mismatch. Typ without mismatch.
     -
     - 0.17
     - 0.251 (slow)
     - mV
     - at most 0.5, checked
     - powerup, three corners, 30 samples, S
   * - Amplifier offset before trim, input-referred
     - tt, slow and fast, with mismatch. Typ without mismatch.
     - −1.36
     - −0.17
     - 0.74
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
   * - VREF above its settled value before cal_done
     - from the start of a 10 us supply ramp
     - 0.00
     - 0.00
     - 0.16 (ss_bcs)
     - %
     - at most 10, checked
     - powerup, five corners, S
   * - Start-up of core and loop, VREF within 1 %
     - loop closed, after the end of a 10 us or a 1 ms ramp, the worse
     - 18.0 (fast)
     - 27.7
     - 60.9 (slow)
     - us
     - at most 100, checked
     - startup, five corners, S
   * - VREF above its settled value during start-up
     - loop closed, 10 us or 1 ms ramp, the worse
     - 0.07 (slow)
     - 4.21
     - 4.42 (ff_wcs)
     - %
     - at most 10, checked
     - startup, five corners, S
   * - Loop phase margin
     - loop broken at the amplifier output
     - 69.2 (fast)
     - 74.9
     - 78.0 (slow)
     - deg
     - at least 50, checked
     - loop, five corners, S

The peak supply current of the start-up comes from the start-up detector. Its sense node rises
through the threshold of a kit inverter over about a microsecond at the end of the ramp, and that
inverter, then the one after it, conducts from supply to ground: 30 to 90 uA for about half a
microsecond and a spike of 210 uA for about 10 ns at fast (the startup deck of commit 7dd626f at
fast, run for its first 14 us with every node saved). No row bounds the figure. A current-limited
first inverter should remove the plateau, which has not been simulated.

The following figures come from the error model (bench ``model``, *Error model of VREF*), which
takes its parameters from block runs at each corner and draws 1000 fixed-seed samples. The spread
and the samples' TC come from a model that draws the two mirror terms with the correlation of their
shared MP1 (since commit 704e4f6). Its noise
figures are estimates from ``.noise`` on the closed loop with the code pinned, because ngspice has no
periodic noise analysis and its devices are silent in transient. The output impedance comes from
the zout bench (S, on the circuits of commit 7dd626f).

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
     - 1.30 (ss_bcs)
     - 1.36
     - 1.44 (ff_wcs)
     - %
     - at most 2 at slow (1.38) and fast (1.34), checked
     - model, five corners, model
   * - Agreement of the model with the whole circuit
     - 0 to 70 C, code 100000, largest difference
     - 0.07 (tt)
     - 0.07
     - 0.96 (ff_wcs)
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
     - 30.8 (tt)
     - 30.8
     - 101.7 (ff_wcs)
     - ppm/C
     - printed
     - model, five corners, model
   * - Output noise, estimate
     - 0.1 to 10 Hz
     - 19.9 (ss_bcs)
     - 21.2
     - 22.1 (ff_wcs)
     - uV rms
     - printed
     - model, five corners, S
   * - Output noise, estimate
     - 10 Hz to 100 kHz, 2 pF load
     - 76.8 (slow)
     - 81.0
     - 85.0 (fast)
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

The largest TC of the model's samples exceeds the stretch goal of 100 ppm/C at ff_wcs (101.7 ppm/C)
and comes close at slow (94.8) and fast (96.4) for the samples with the largest trims, because the DAC's step is
proportional to absolute temperature while the offset it cancels is flat. It stays within the
binding 150 ppm/C. The transistor runs of the largest trims (*Design-review runs*) reached
72.4 ppm/C.

The loop bench also prints the following figures, which no row bounds. They come from the runs
behind the plots below, on commit dafa3e0.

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
     - 15.7
     - 9.5
     - 24.8
     - kHz
     - loop, S, printed
   * - Loop gain margin
     - 19.5
     - 22.4
     - 15.1
     - dB
     - loop, S, printed
   * - Loop gain at 10 Hz
     - 63.7
     - 59.6
     - 65.7
     - dB
     - loop, S, printed

Drawn leaves
~~~~~~~~~~~~

Each drawn leaf is judged alone on its extracted layout over 30 mismatch samples at tt, in the same
clean clone of commit 3f4605a. All three are DRC clean in the kit's KLayout deck and match their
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
     - 744 um²
     - σ of the input offset
     - at most 0.43 mV
     - 0.271 mV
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
the release. In the powerup bench at tt (run of the plots below, commit dafa3e0, S), core_ok rises
at 12.4 us, the loop opens at 130.0 us, the search ends on code 32 and cal_done rises at 280.0 us.
VREF rises to its level without overshoot. While the loop is open ``h`` is held, so VREF stays near
its value, and G steps by 0.18 mV when the loop closes.

Typical performance
-------------------

The plots are drawn by ``make plots`` from runs of the benches (``doc/plots.py``), each at the
commit named in its caption and above the plot itself.

.. figure:: vref_temperature.png

   VREF against temperature at 1.2 V after a calibration at the corner's temperature, at tt, slow
   and fast. Bench tempco, commit dafa3e0, schematic with the drawn leaves extracted.

.. figure:: vref_supply.png

   VREF against vdd at 27 C with the code pinned at 100000, at tt, slow and fast. Bench linereg,
   commit dafa3e0, schematic with the drawn leaves extracted.

.. figure:: powerup.png

   Power-up at tt: vdd ramps in 10 us, rst_n is released at 15 us and clk runs at 100 kHz from
   20 us. Bench powerup, commit dafa3e0, schematic with the drawn leaves extracted.

.. figure:: supply_steps.png

   Supply steps after calibration with the logic pinned in the calibrated state: vdd steps in 1 us
   to the other end of its range at 200 us and back at 401 us. VREF is shown against its level at
   199 us. Bench supply_step, commit dafa3e0, schematic with the drawn leaves extracted.

.. figure:: loop_gain.png

   Loop gain and phase with the loop broken at the amplifier output, at tt, slow and fast. Bench
   loop, commit dafa3e0, schematic with the drawn leaves extracted.

.. figure:: spread.png

   VREF after calibration over 1000 samples of the error model at slow and fast. Bench model,
   commit dafa3e0, model with its parameters from block runs at each corner.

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

   input_pair, six fingers a side in two rows (ABBAAB and BAABBA) in its own well, 744 um².
