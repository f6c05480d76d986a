Error model of VREF
===================

Equations
---------

The loop holds V(b) at V(a) + e, where e is what is left of the amplifier offset after the trim.
With I1 the current of MP1 and M1, MP2 feeds I2 = I1 (1 + d12) through R1 into M2, so::

    VGS1(I1) - VGS2(I2) + dP + e = R1 I2,    VGS(I) = VGS(I0) + n VT ln(I / I0)

where dP is the mismatch of the pair and n VT the slope of each diode per e-fold of its current.
MP3 copies I3 = I1 (1 + d31) into Z. There it splits between R2 in series with M3 and the divider,
so with I3a the part in M3::

    VZ = VGS3(I3a) + dM3 + R2 I3a = (RA + RB) (I3 - I3a),    VREF = RB / (RA + RB) VZ

With the divider unloaded and equal diode slopes this is the familiar
VREF = RB / (RA + RB) (VGS3 + R2/R1 (dVGS + e)). The model keeps the load of the divider and the
slopes, because together they set the gain from e to VREF (1.14 to 1.17 at slow, where the simple
form gives 1.10). The equations are solved by Newton's method for all samples at once
(``mysticnull/model.py``).

Every quantity is a term with a value at 27 C, a slope and a curvature in temperature, fitted to the
core's sweep from 0 to 70 C. The slopes at tt are -872 uV/K for VGS3 and +351 uV/K for the pair
voltage dVGS, and VREF drifts by -1.1 uV/K.

The residual e is found as the search finds it. An untrimmed offset is drawn, the six bits are
decided from the top with the half unit steered, and a trial code stays while the amplifier still
needs a positive input. e is then the offset at the final code, at most half a step away, plus the
distance between the mid tap and the level of G divided by A0. The latch offset over A0 shifts every
decision of a sample, and each bit and the half unit carry their own unit mismatch.

Parameters
----------

The bench ``model`` (``benches/model.py``) simulates the blocks at the corner through the
configuration's header and netlist, so the three drawn leaves are their extractions. Nothing is
typed in.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
   * - VGS1, VGS2, VGS3, I1, I2, I3, I3a, R1, R2, RA, RB against temperature
     - the core with an ideal loop, DC sweep 72 to 0 C
   * - diode slopes n VT
     - a second copy of the core in the same sweep with 5 mV in its loop
   * - offset at codes 32 and 31 (the step), against temperature
     - the amplifier with its output held at the core's level of G, inputs at V(a), bias from a copy
       of MPB
   * - A0, mid tap level, DAC bias level
     - the same deck at the corner's temperature
   * - dP, d31, d12, dM3, R1, R2, RA, RB, input pair offset, DAC unit
     - the blocks alone with the kit's mismatch sections, 60 draws
   * - latch offset
     - the kit's VTH mismatch (sg13g2_lv_nmos_delvto_mm, read from the kit) over the area of the
       latch's input pair in ``circuits/latch.sp``, times the square root of 2
   * - VREF against temperature at code 32
     - the whole circuit with the code pinned, DC sweep 72 to 0 C

The mismatch comes from Monte Carlo runs of the blocks, not from sensitivities. MP1 to MP3 and M3
are taken line by line from ``circuits/core.sp`` and the DAC unit from ``circuits/dac.sp``, so the
runs follow the schematic. The latch is the one exception, because its offset is divided by A0 and
a transient Monte Carlo of it would cost more than its 0.4 uV is worth.

ngspice evaluates agauss when it builds the circuit. A ``reset`` builds it again and draws new
values, but only when the deck sets no seed in ``.option``, because that seed is applied again at
every reset and gives the same sample each time. The block deck therefore removes the header's seed
and calls ``setseed`` once. The bench stops when the draws come out the same.

Results
-------

Bench ``model`` at commit 704e4f6, the three drawn leaves extracted,
all other blocks on their schematics. The spread and its terms are model figures at the corner's own temperature, 1000
samples with a fixed seed. Agreement compares the model at code 32 with the extracted whole circuit
at code 32 from 0 to 70 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - ss_bcs
     - ff_wcs
   * - Spread, three sigma over the mean (%)
     - 1.36
     - 1.38
     - 1.34
     - 1.30
     - 1.44
   * - Mean VREF after calibration (mV)
     - 299.7
     - 304.1
     - 291.4
     - 312.9
     - 279.7
   * - Agreement with the whole circuit (mV)
     - 0.07
     - 0.29
     - 0.49
     - 0.30
     - 0.96
   * - Pair, dP (mV)
     - 0.82
     - 0.86
     - 0.81
     - 0.88
     - 0.79
   * - MP3 against MP1 (mV)
     - 0.64
     - 0.68
     - 0.58
     - 0.60
     - 0.65
   * - MP1 against MP2 (mV)
     - 1.10
     - 1.16
     - 1.00
     - 1.05
     - 1.11
   * - R1 and R2 (mV)
     - 0.36
     - 0.31
     - 0.43
     - 0.33
     - 0.41
   * - RA and RB (mV)
     - 0.26
     - 0.26
     - 0.25
     - 0.27
     - 0.24
   * - M3 (mV)
     - 0.36
     - 0.36
     - 0.36
     - 0.36
     - 0.36
   * - Residual offset (mV)
     - 0.093
     - 0.081
     - 0.113
     - 0.083
     - 0.111
   * - Root sum, terms taken as independent (mV)
     - 1.62
     - 1.69
     - 1.54
     - 1.59
     - 1.63
   * - Gain from e to VREF
     - 1.14
     - 1.17
     - 1.14
     - 1.20
     - 1.12
   * - Step at code 32 (mV)
     - 0.274
     - 0.236
     - 0.336
     - 0.238
     - 0.335
   * - A0 (dB)
     - 89.5
     - 89.3
     - 83.7
     - 88.4
     - 82.7
   * - Noise estimate, 0.1 to 10 Hz (uV rms)
     - 21.2
     - 21.6
     - 20.5
     - 19.9
     - 22.1
   * - Noise estimate, 10 Hz to 100 kHz (uV rms)
     - 81
     - 77
     - 85
     - 77
     - 84
   * - CPU time of one run (s)
     - 44
     - 56
     - 38
     - 48
     - 38

The block runs behind these terms gave:

.. list-table::
   :header-rows: 1

   * - Block, one sigma
     - tt
     - slow
     - fast
     - ss_bcs
     - ff_wcs
   * - dP, pair at equal currents (mV)
     - 0.694
     - 0.707
     - 0.681
     - 0.707
     - 0.679
   * - MP3 against MP1 (%)
     - 0.52
     - 0.62
     - 0.40
     - 0.53
     - 0.47
   * - MP2 against MP1 (%)
     - 0.66
     - 0.79
     - 0.51
     - 0.68
     - 0.60
   * - Correlation of the two mirror ratios
     - 0.58
     - 0.58
     - 0.58
     - 0.58
     - 0.58
   * - R1, R2, RA, RB (%)
     - 0.27 / 0.20 / 0.08 / 0.12
     - 0.27 / 0.20 / 0.08 / 0.12
     - 0.27 / 0.20 / 0.08 / 0.12
     - 0.27 / 0.20 / 0.08 / 0.12
     - 0.27 / 0.20 / 0.08 / 0.12
   * - VGS3 (mV)
     - 1.01
     - 1.01
     - 1.01
     - 1.01
     - 1.01
   * - Input pair offset (mV)
     - 0.291
     - 0.290
     - 0.291
     - 0.291
     - 0.290
   * - DAC unit (%)
     - 1.08
     - 1.22
     - 0.90
     - 1.18
     - 0.93

Both rows are met: the spread (at most 2 %, judged at slow and fast) is 1.30 to 1.44 % at every
corner, and the model stays within 0.96 mV of the whole circuit (at most 2 mV).

The two mirror ratios MP3/MP1 and MP2/MP1 share MP1, and the block runs give them a correlation of
0.58. MP3 above MP1 raises VREF while MP2 above MP1 lowers it, so the part they share cancels and
the spread lies below the root sum of the terms. Drawn independently, as at first, the model gave
1.53 to 1.74 % (clean clone of commit 7dd626f).

The terms are one sigma at VREF. The largest are the pair (0.79 to 0.88 mV) and the two mirror
terms. MP1 against MP2 (1.00 to 1.16 mV) is larger than MP3 against MP1, because an error of MP2
changes the current that R1 must carry, and so I3, with a gain of about 1.4. The estimate of 0.17 to 0.30 mV in
*Architecture* left this out. A shift of M3 reaches VREF with a gain of 0.35, not 0.44, because
the current in M3 falls as its VGS rises.

Each block run draws 60 samples with one seed at every corner, so a block's sigma is known to about
9 % and the same draws stand behind every corner. The pair's 0.68 to 0.71 mV lies above the 0.567 mV
of the pair array's own row (30 samples of its unmerged extraction) and the 0.64 mV mean of four
seeds recorded in *Core and start-up*. The input pair's 0.29 mV is close to its row's 0.271 mV.

Noise
-----

The noise figures are estimates. They come from ``.noise`` on the whole circuit with the code
pinned, closed loop, at the corner's temperature. ngspice has no periodic noise analysis and its
devices are silent in transient, so the calibration's own noise and any noise folded by the clock
are not included. The deck selects Sparse, because KLU breaks ``.noise``. rhigh does make thermal
noise in ``.noise``: a divider of two rhigh resistors of about 1 Mohm gave 2.93 uV from 1 Hz to 1 kHz
with no current, against 2.88 uV for two ideal resistors, and 3.31 uV with 1 V across it, which
adds the flicker noise of the kit's model.

Drift of the trim
-----------------

The DAC is mirrored from the amplifier's tail, so its step is proportional to absolute temperature,
while most of the offset it cancels is flat. A trim found at one temperature therefore drifts over
0 to 70 C by the trimmed offset times the step's relative change. The model holds each sample's
code from the search at the corner's temperature, scales the DAC's weights by the step against
temperature from the amplifier sweep, keeps the sample's mismatch offset flat, and gives the box
temperature coefficient of every sample (``trimmed_vref`` and ``tc_ppm``). The bench prints the
mean and the largest over the 1000 samples (tc_mean_ppm, tc_max_ppm). These figures are printed
only, the row tc judges the transistors.

.. list-table:: Model, bench ``model``, commit 704e4f6, 1000 samples
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Mean TC of the samples (ppm/C)
     - 13.2
     - 62.0
     - 70.9
   * - Largest TC of the samples (ppm/C)
     - 30.8
     - 94.8
     - 96.4

The largest figure stays within the row's 150 ppm/C. At ff_wcs it exceeds the stretch goal of
100 ppm/C for the samples with the largest trims (101.7 ppm/C), a case that the transistor run of
the ten largest trims (``make review-tempco-worst``) did not sample.

Planted fault
-------------

``tests/faults/loop_pulldown_gate.patch`` gates the pull-down of the loop switch's middle node with
loopt instead of loopb. It then conducts while the loop is closed, which no block run of the model
contains. The row model_agreement read 89.5, 86.0, 150.7, 74.4 and 172.6 mV at tt, slow, fast,
ss_bcs and ff_wcs against at most 2 mV on the first design, and 45.7 to 51.2 mV with the G driver
(faults of the clean clone of commit 7dd626f).

Design failures
---------------

- The first block deck redrew the mismatch with ``reset`` in a loop and kept the header's
  ``.option seed=1``. Every sample came out the same. The seed is now removed and ``setseed`` is
  called once.
- Sixty copies of every block in one deck took 287 CPU s at tt, almost all of it parsing, against
  45 s for the reset loop. Most of each redraw went to the DAC's 107 kit devices, so eight copies of
  one unit line now stand in for the DAC, and a run takes 19 to 24 CPU s.
- One draw of the input pair settled with its input at 4.4 V, where the unlimited balancing source
  found a second solution. The source is now limited to 50 mV, and the bench stops if a sample
  reaches 40 mV.
- The noise deck needs Sparse, which took minutes to find the operating point of the whole circuit
  at slow. It now starts from the node voltages of the KLU sweep, written by ``wrnodev``. At ss with
  bcs rhigh it still found none until 1 Tohm was put from every node to ground.
- The first test of the correlated mirror terms expected the shared MP1 to widen the spread. It
  narrows it, because MP3 above MP1 raises VREF while MP2 above MP1 lowers it, so the covariance
  enters with a minus sign. The test now says so, and dropping the correlation fails it.
