Design review
=============

The plan was reviewed against the specification before design started, and a second reading
of the plan added one more case (S1). The first cut changed the plan (an unequal divider with
a lower R2/R1, stacked short devices in the pair and M3, an amplifier biased from the core, and
the stage-1 reset to a replica), so the changed plan was reviewed again by a reviewer who had no
part in it and read only the specification and the plan (A1 to A14). The review of the first cut
(R1 to R11, L1) and the review of the plan it changed (B1 to B5) follow in their own tables. Each
finding has the case that fails, its severity, the fix taken into the design, and the test or run
that covers it. The status column says which row judges it in CI, what has been run outside CI,
and what has not, with the reason. Figures come from the schematic unless they say extracted.

Runs outside CI are make targets (``make review-*``). Their results are recorded in
*Design-review runs* with the commit they ran on, failures included.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - A plain binary search stops on the code below the crossing, so the residual reaches a whole
       step (0.38 mV at 27 C, 0.44 mV at 70 C) and the offset budget comes to 0.6 to 0.74 mV.
     - serious
     - An extra DAC unit (half a step) is steered during the search and parked after it, so the
       search ends on the nearest code. Full scale about 10 mV at 27 C, unit device 46 um2.
     - ``dac_codes`` over all 64 codes (``make review-dac``); the offset_after row over 10
       mismatch samples at every corner in CI; the logic bench's quarter-step sweep.
     - The project's row dac_dnl judges the DAC's largest DNL over 10 mismatch samples at every
       corner in CI (0.22 LSB at most, slow sample 1, schematic). The logic bench's quarter-step
       sweep ends on the nearest code at every offset, residual within half a step (commit 1621507).
   * - D2
     - Seven equal shares of the VREF spread give 2.65% at three sigma, dominated by MP3 against
       MP1.
     - serious
     - MP units 13/10 um (130 um2) in moderate inversion, pair units 45.5 um2, rhigh 1 um wide,
       M3 20.3 um2.
     - The model prints each sigma of the spread; a 30-sample core run at the slow corner.
     - The model prints each term at every corner of CI (bench ``model``, *Error model of VREF*):
       1.47 to 1.66% at three sigma, row spread judged at slow and fast. MP1 against MP2 came out
       at 0.86 to 1.0 mV, not the 0.3 mV of the split. The 30-sample core run was not made; the
       model's block Monte Carlo (60 draws a block) stands in its place.
   * - D3
     - The Miller zero and the loop crossover sit at nearly the same frequency for any Cc, and G
       carries about 3 pF, so the phase margin comes to 35 to 46 degrees.
     - serious
     - Nulling resistor Rz of rhigh in series with Cc, loop switch below 50 k at the slow corner,
       loop crossover below 100 kHz at the fast corner.
     - ``loop`` (Tian injection at the amplifier output) at every corner in CI; one recorded
       run with Rz shorted (``make review-rz``).
     - In CI. With Rz shorted the loop is unstable at every corner (−36 degrees at tt), see
       *Design-review runs*.
   * - D4
     - With long-channel NMOS (VTH about 0.2 V) the diode M2 sits below 4·VT when fast and hot, and
       the PTAT voltage collapses.
     - serious
     - Units are stacks of short devices, which keep the short-channel VTH (first 22 of
       11.5/0.18 um, now 28 of 9.05/0.18 um after the crossings). The choice comes from the
       VTH-against-L sweep in *Core and start-up*.
     - ``core_dc`` at ff, 1.32 V, 70 C and at ss, 0.9 V, 0 C, printing VGS1, VGS2/VT and I·R1
       against n·VT·ln(24) (``make review-core``).
     - Run at tt, slow and fast (see *Core and start-up*).
   * - D5
     - With both clock edges in use, a decision could be registered before the latch had made it.
     - serious
     - Two rising edges a bit. The first registers the previous decision and resets stage 1, the
       second releases the reset and enables the latch, which fires on the falling edge.
     - powerup at the slow corner over 10 mismatch samples in CI; the logic bench with a 2 us
       comparator delay and unknown start state.
     - powerup in CI. The logic bench passes its 64 cases with the late comparator and its 16
       unknown starts (commit 1621507).
   * - D6
     - The DAC correction is PTAT while most of the offset is flat, so a trimmed large offset
       drifts enough to break the temperature coefficient.
     - serious
     - Offset before trim held near 0.5 mV (input pair 60 um2 a side, load long and in strong
       inversion).
     - tempco on the sample with the largest offset before trim (``make review-tempco-worst``);
       the model prints the spread of the TC.
     - Run (``make review-tempco-worst``, R7 below): every trim of the 10 samples at slow and fast
       lies within 3 codes of 32, and the worst TC is 72.4 ppm/C (slow sample 5). The model prints
       the mean and the largest TC of its 1000 samples with the trim held (tc_mean_ppm,
       tc_max_ppm, printed only; largest 108 ppm/C at fast, commit e0e3583).
   * - D7
     - Switch leakage at 70 C discharges the held G by 5 to 40 mV over the open phase.
     - moderate
     - Loop switch of two small transmission gates in series, 1 pF cmim from G to vdd.
     - The project's row hold_droop: ``hold`` at ff, 1.32 V, 70 C holds G for the whole 130 us open
       phase with the core's gates on it and the amplifier output at each rail.
     - Judged in CI (R4 below).
   * - D8
     - Shorting A to B through a switch carries current, so part of the offset survives the short
       and is trimmed in.
     - moderate
     - During the search the + input is moved from B to A by a series switch, so no current
       flows through any switch.
     - powerup prints the mean and the peak of V(+in) − V(−in) during the search.
     - Printed by every powerup run in CI (search_input_mv, search_input_peak_mv). No row bounds
       them.
   * - D9
     - A fixed wait can end before the core has started at the slow corner.
     - moderate
     - The wait starts once core_ok from the start-up sense leg is high, through a two-flop
       synchronizer, then 3 cycles.
     - The project's rows core_ok_level and open_settled on the startup bench; powerup prints the
       core current at the open edge over its final value.
     - Judged in CI (R2 and R3 below). core_open_ratio is printed only.
   * - D10
     - 36 calibration transients and faults that rerun them take CI past 30 minutes.
     - moderate
     - powerup within 2.5 CPU minutes at the slow corner; tempco runs a short search transient;
       faults aim at short benches.
     - One powerup at the slow corner timed by ngspice's rusage (``make review-cpu``).
     - Run: 98 s of analysis at slow, one thread (see *Design-review runs*).
   * - S1
     - The stage-1 load is in strong inversion while the second stage near weak inversion has its
       gate about 0.1 V lower. If stage 1 is reset to the load's gate, it must slew that far in the
       5 us before a decision, and the trim ends about 1 mV off.
     - serious
     - Stage 1 is reset to a replica of the second stage's gate bias (one second-stage unit as a
       diode at the same current density). The remaining error, the distance of the second
       stage's balance point from the mid tap divided by the gain reached in 5 us, is budgeted
       against A2·gm1·t/C1, not A0.
     - The project's own row reset_decision: in ``amp_ol`` the output must stand at least
       100 mV from mid supply 5 us after the reset with ±0.2 mV at the input, at every corner
       over 10 mismatch samples. powerup prints the closed-loop offset after the search.
     - Run in CI. The smallest reset_decision margin is 285 mV (slow sample 5, commit 1802842).
       With the second stage shortened and Cc taken off out during the search, the offset after
       calibration is 0.14, 0.06 and 0.09 mV at tt, slow and fast (powerup, nominal) and at most
       0.19, 0.24 and 0.22 mV over the 10 mismatch samples of each corner (commit 42c384a).
   * - A1
     - The PTAT share moves with the rhigh corner while the CTAT slope of M3 moves with its current, so at the crossing of fast transistors and slow resistors VREF changes by 5.5 mV over 0 to 70 C (296 ppm/C, reviewer's idealized core).
     - serious
     - R2/R1 re-centred at 1.4 from the whole circuit at tt (7.8 ppm/C there). Crossings are next to run; a PTAT-gain trim is the later remedy.
     - ``tempco`` at the nine pairings of MOS and resistor corners (``make
       review-tempco-pairings``); the rows at the crossing corners ss_bcs and ff_wcs in CI.
     - Fixed by the thick-oxide M3 of R1 below: 13 to 119 ppm/C over the nine pairings, and 8.5 to
       84.4 ppm/C after the resizing of the pair unit (commit 83bca3a, extracted leaves).
   * - A2
     - At ss with bcs resistors and 0 C, VA reaches 403 mV, above the 0.39 V window, and at ff with wcs resistors and 70 C VGS2 falls to 3.5·VT.
     - moderate
     - The input pair was moved to 3/5 um fingers, which raises its source and gains headroom; then the
       pair unit and the input pair were resized (see the status).
     - ``core_dc`` at every pairing (``make review-crossings``, *Crossings of the block benches*).
     - Fixed. The window was missed at four crossings (VGS2 = 3.53·VT at ff with wcs rhigh, VA =
       403 mV at ss with bcs rhigh). The bench ``window_top`` measures the top (420 mV at ss/bcs
       then, not 390), and after three recorded attempts the pair unit of 28 × 9.05/0.18 um and
       input pair fingers of 4.6/4.6 um give VGS2 ≥ 4.37·VT and VA 8.1 mV below its top of 436 mV
       at every crossing (core_dc and window_top, schematic, commits 3a3f06f and 83bca3a; *Core and
       start-up*, section Operating window at the crossings).
   * - A3
     - The offset multiplier is about 1.0, not 0.75, because M3's own 1/gm adds to R2.
     - moderate
     - Plan corrected. The model takes the multiplier from a core run at each corner.
     - Model printout, and a core run with 1 mV in series with +in.
     - Plan corrected. The model prints the gain at every corner (offset_gain, 1.12 to 1.20).
   * - A4
     - G carries 4.3 pF and the plan gave no Cc, so the phase margin could not be checked from it.
     - moderate
     - Cc about 27 pF, Rz about 240 k of rhigh, sized with the real load at G.
     - ``loop`` at every corner in CI.
     - In CI: 73 degrees at tt, 81 at slow and 59 at fast.
   * - A5
     - At ss, 0.9 V, 0 C a minimum-length transmission gate at mid-rail measures 253 k, so two in series exceed 50 k.
     - minor
     - Loop switch with 0.5 um devices, NMOS 2.5 um and PMOS 4 um wide, and a half-size PMOS dummy on G.
     - ``hold`` at slow prints the worst resistance over the range of G.
     - Run: 41.4 k at slow (see *Amplifier, trim DAC and calibration switches*).
   * - A6
     - The DAC correction is PTAT while the offset it cancels is flat, so a 4 mV offset trimmed at 27 C drifts by 0.93 mV over 0 to 70 C (44 ppm/C).
     - moderate
     - None yet. Mirroring the DAC unit from a copy of the divider current would make the correction flat.
     - Model over mismatch samples; one transistor run calibrated at 27 C and swept with the code frozen.
     - Run as D6 (``make review-tempco-worst``). The model prints the TC of its samples with
       the trim held (see D6).
   * - A7
     - The close step holds stage 1 at its reset for a whole cycle with the loop closed, so the second stage drives G open loop and a replica mismatch can move G by about 170 mV.
     - moderate
     - None yet. The sequence holds the reset while the loop switch closes, because the output sits at a rail after the search.
     - powerup prints the largest step of G during the close (close_g_step_mv) over the mismatch samples in CI.
     - In CI. The step of G is −4.3, −7.7 and −7.5 mV at tt, slow and fast (nominal) and
       at most 23 mV over the mismatch samples, and VREF settles at 210 us at every corner
       (commit 42c384a).
   * - A8
     - With Cc out, the second stage's gate-drain capacitance and the open Cc switch load stage 1 by the Miller effect, which lowers the gain reached in 5 us and raises the decision error.
     - moderate
     - Cc parked on its own replica while it is out. The decision error is budgeted against A2·gm1·t/C1.
     - powerup prints the offset after calibration over the mismatch samples in CI; the row
       reset_decision over 10 amplifier samples at every corner.
     - Judged in CI (offset_after and reset_decision).
   * - A9
     - A half unit worth Iu/2 would be only a quarter step and leave 0.27 mV of quantization at 70 C.
     - moderate
     - Already handled: the half unit is one whole unit Iu, half of the step of 2·Iu.
     - ``dac_codes``; the logic bench's quarter-step sweep.
     - DAC bench run. The logic bench's sweep passes (commit 1621507).
   * - A10
     - If each bit's first edge registers the previous decision, the last bit's decision is never registered.
     - minor
     - Already handled: the first close edge registers bit 0 before the half unit is parked.
     - ``logic_seq`` with codes whose last bit ends at 0 and at 1 (37 and 26).
     - Run (see *Calibration logic, latch and mid tap*).
   * - A11
     - A reset during the search could leave stage 1 clamped with the loop closed.
     - minor
     - Already handled: reset forces rst1 released, the loop closed and the latch disabled.
     - The Icarus reset test with a reset in every state.
     - Run: the reset test finds no unknown output bit after a reset in any state, and the logic
       bench sees rst1 released after every reset (signoff sim, commit 1621507).
   * - A12
     - 1100 PSP devices in the core (stacks and dummies) would take the powerup run past its CPU budget.
     - moderate
     - Each M2 level is one kit device with m=24 (the 24 units are joined level by level), the dummy ring is one device line.
     - ``make review-cpu``.
     - Run: 98 s of analysis at slow, one thread (see *Design-review runs*).
   * - A13
     - The thick-oxide start-up sink ranges from 8.5 to 91 nA over the corners, so core_ok can rise at 5% of the core current at the slow corner.
     - minor
     - None yet. The wait after core_ok lets the loop settle.
     - The project's row core_ok_level (R3 below).
     - Fixed by the detector of R3 and judged in CI.
   * - A14
     - VREF moves with process (261 to 333 mV over the corners) and no row binds the process part of the spread.
     - minor
     - The spread is taken about each corner's mean; the later PTAT-gain trim takes up the process shift.
     - The model prints each corner's mean with its three-sigma spread.
     - Printed at every corner of CI (vref_mean_mv, vref_3sigma_pct).

Review of the first cut
-----------------------

The first cut (commit 67916e6) was read as netlists and waveforms, with runs at the corners, at the
crossings and at other mismatch seeds. Each finding was repaired at its cause and is covered by a
row or a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The crossings of MOS and rhigh corners missed two rows: ff with wcs rhigh gave VREF 264.4 to
       267.3 mV and 158.9 ppm/C, ss with bcs 330.0 to 333.3 mV and 143.5 ppm/C (tempco, 1.2 V). The
       thin-oxide M3 moved VREF by about ±27 mV and the TC by ±75 ppm/C with the MOS corner, and
       every core current follows 1/R1.
     - serious
     - M3 is two thick-oxide NMOS of 20/1 um in series, R2/R1 = 2.6 and the divider 73/57, so VZ
       sits near 0.68 V. The MOS corner now moves VREF by +8 and −10 mV and the TC by at most
       45 ppm/C. The rhigh share (about +60 and −45 ppm/C) is the same for every diode tried,
       because n·(k/q)·ln(R/Rtyp) grows with VZ.
     - tempco at the nine pairings (``make review-tempco-pairings``); ss_bcs and ff_wcs are corners
       of the CI configuration, so every row without its own corner list is judged there.
     - Met at all nine pairings on the schematic (13 to 119 ppm/C, 278.5 to 313.0 mV, commit
       a323667), where the stretch goal of 100 ppm/C was missed at ff with wcs rhigh after three
       recorded attempts. After the resizing of the pair unit for the operating window (A2) the
       nine pairings give 8.5 to 84.4 ppm/C and 279.1 to 315.0 mV with the drawn leaves extracted
       (commit 83bca3a), so the stretch goal is met at every pairing, and in CI at its five corners
       (clean clone of commit 7280d38).
   * - R2
     - The offset before trim was taken from 50 to 59.5 us, while the loop still settled (4.85 mV
       printed at tt, −0.14 mV settled), and G was held with the core current 3.1, 5.5 and 0.8%
       above its final value.
     - serious
     - The wait after the synchronized core_ok is 10 cycles. The offset before trim is taken over
       the 4 us before the open edge.
     - The project's row open_settled: startup.open_error_mv ≤ 0.1 mV at the earliest open edge, on
       a 10 us and a 1 ms ramp with rst_n released at the end of the ramp. The settle row holds.
     - Judged in CI. At most 0.029 mV (ff_wcs) over the five corners of CI, clean clone of commit
       86906ef, drawn leaves extracted. Settle is 280.02 us, 20 us inside its row.
   * - R3
     - core_ok rose at 5% of the core current at slow, during the ramp at tt, because the fixed
       sink spanned 8 to 86 nA. The wait counter kept its count when core_ok fell.
     - moderate
     - The detector compares a 0.2-unit copy of the core current with a PTAT replica of the core
       (four degenerated NMOS units against one diode), so its threshold follows the core. The
       counter is cleared while the synchronized core_ok is low.
     - The project's row core_ok_level ≥ 0.5 on the startup bench; logic_seq drops core_ok once;
       the logic bench drops it after every edge of the wait, and the planted fault wait_count
       undoes the clearing.
     - Judged in CI (1.00 at each of the five corners, clean clone of commit 86906ef). The static threshold lies at 0.61 to
       0.73 of the final current over 13 corner, supply and temperature cases in hand runs, which
       are not kept as a bench.
   * - R4
     - G drifted 3.2 mV over the 130 us open phase at tt, while the hold bench looked at 10 us.
       The cause is gate leakage of the thin-oxide PMOS on G (about 0.2 pA/um2 at 27 C), not the
       switch.
     - moderate
     - A 16 pF hold capacitor (104 by 104 um of cmim), and the first cut's sense copy MPS, which
       only leaked onto G, removed.
     - The project's row hold_droop ≤ 2 mV at fast, over the whole open phase with the core's gates
       on G and out at either rail; powerup prints the change of G over the open phase.
     - Judged in CI. 1.70 mV with MPS (commit 6752823, schematic) and 0.45 mV without it (fast,
       clean clone of commit 86906ef).
   * - R5
     - amp_ol biased the amplifier at 0.3 V and 100 nA, not at the core's 0.386 V and 66.6 nA
       (slow) or 0.255 V and 177 nA (fast).
     - moderate
     - amp_ol takes ibias, V(a) and the level of G of the closed core at its corner, from the
       figures of core_dc at tt, slow and fast.
     - reset_decision over 10 samples at every corner in CI.
     - Judged in CI. At least 318 mV (slow sample 3) over the 30 samples, in a clean clone of
       commit 86906ef with the input pair extracted.
   * - R6
     - About 3000 um2 of DAC gate on pb, inside the loop, made a slow doublet.
     - moderate
     - The DAC has its own 50 nA bias diode (pbd), so its gate area no longer loads the tail's
       bias node. A second tail from the Rz zero below the crossover remains.
     - ``loop_step``: a 1 mV step in series with +in at the trimmed code, 1% settling printed.
     - Run: 43.9, 67.4 and 29.9 us at tt, slow and fast (schematic, commit ca3570d), inside the
       100 us wait. Moving the zero above the crossover is not done.
   * - R7
     - The PTAT drift of the DAC correction on a large trim was not run.
     - moderate
     - None needed. Every trim lies within 3 codes of 32.
     - ``make review-tempco-worst``: tempco over the 10 samples of CI at slow and fast.
     - Run (commit a323667, schematic). The largest trims (codes 35, 29, 29 at slow) give 57.7,
       38.0 and 40.9 ppm/C. The worst, 72.4 ppm/C (slow sample 5, code 33), comes from the core.
       Four fast samples were not run to the end.
   * - R8
     - Four mutations of the measurement module survived its tests, and a missing column in the
       powerup post script ended in a bare KeyError.
     - minor
     - Cases with two pulses on a coarse grid (both edges, ``after``, interpolation), a mean whose
       window ends fall between samples, and a missing column, which read_table now reports by
       name. Tolerances tightened. NumPy 2 stated in the README.
     - tests/test_measure.py
     - Each of the four mutations now fails at least one test (run by hand on copies of the
       module, not kept as a test).
   * - R9
     - The table said "In CI" for figures that are only printed, named a make target that did not
       exist and gave the DAC run no mismatch samples.
     - minor
     - The status column says which row judges a figure and which figures are printed only.
       ``make review-tempco-worst`` exists, and the DAC is judged over mismatch by the row dac_dnl.
     - This document.
     - Done.
   * - R10
     - The tempco search transient had no short steps at the clock edges and stopped with
       "Timestep too small" at ss with wcs rhigh, 1.2 V, 27 C.
     - moderate
     - The same step control as powerup, and a higher DC iteration limit for the sweep (slow
       sample 7 stopped at 6 C).
     - tempco in CI at every corner; ``make review-tempco-pairings``.
     - All nine pairings and all 22 mismatch runs of R7 finish (schematic, commit dd844d5).
   * - R11
     - linereg printed 0.1224 mV at fast with temp 0 and signoff judged the row not measured,
       because the figure seemed to lack its unit's prefix.
     - minor
     - ``as_printed = ["line_mv"]`` on the linereg bench.
     - The row line in CI.
     - Done.
   * - L1
     - With the three drawn leaves extracted, one powerup took 772 s of analysis at tt and 698 s at
       slow against the budget of 150 s, and ``signoff sim`` stopped it at its 10-minute limit.
       Magic's netlist holds one device a finger (1078 in the pair array) and the string's 1322
       coupling capacitors slowed the Sparse solver.
     - serious
     - The whole circuit simulates the pair array from Magic's netlist with the parallel fingers of
       each level merged (m set, junctions and capacitors kept), and every bench runs KLU.
     - ``make review-cpu``; the merge script's tests (tests/test_merge.py).
     - 140 s of analysis at slow (powerup, commit 44550db, circuits of the first cut).

Review of the changed plan
--------------------------

The thick-oxide M3, the start-up detector, the longer wait, the DAC bias diode and the 16 pF hold
capacitor changed the plan, so the changed plan was reviewed again by a reviewer who had no part in
it and read only the specification and the plan. The reviewer checked numbers in decks of its own
on the kit's models (an ideal PTAT source with the real output leg, and the real pair stacks with
ideal equal currents), which reproduced the plan's figures within a few millivolts.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - B1
     - If the merged pair array summed the widths of each level into one 276 um device, PSP's
       width scaling would lower VGS2 from 210.3 to 151.4 mV at tt, and VREF would come out 22%
       high in every whole-circuit run.
     - serious
     - None needed in the design. The merge sets m on the kit device and keeps its width, as the
       schematic's m=24 lines do. The plan now says so.
     - powerup at slow with the merged array against the schematic; tests/test_merge.py.
     - Run. Both give VREF 319.2 mV, code 31 and settle 210.02 us at slow (commit 44550db,
       circuits of the first cut).
   * - B2
     - The thick-oxide M3 still lets the MOS corner move VZ by 7.6% from ss to ff at 27 C, and VREF
       spans 279.4 to 313.5 mV over the crossings.
     - moderate
     - The plan's reason was worded against a half span. The thin-oxide diode moved VREF by about
       ±27 mV (±8.5% of VZ), the thick-oxide pair by +8 and −10 mV (±3.8%). The later PTAT-gain
       trim remains the remedy for the absolute value.
     - vref_corners at every corner of CI, ss_bcs and ff_wcs included.
     - Plan corrected. Judged in CI.
   * - B3
     - The offset reaches VREF with a gain of 1.16 at tt, not 1.4, because the estimate leaves out
       the divider's load at Z.
     - minor
     - Plan corrected. The model takes the gain from a core run at each corner.
     - The model's offset_gain.
     - Plan corrected. The model prints 1.12 to 1.20 over the corners of CI.
   * - B4
     - The spread budget named only the pair and the offset. MP3 against MP1 and MP2, M3, R1, RA
       against RB, MP1 against MP2 and R2 add 0.1 to 0.8 mV each at one sigma, 3.4 to 4.1 mV at
       three sigma in all.
     - minor
     - Every term is listed in the plan, and the model must print each of them.
     - The model's spread row at slow and fast.
     - Judged in CI, every term printed (*Error model of VREF*).
   * - B5
     - The supply budget counted the divider twice and left out the first cut's sense copy.
     - minor
     - Arithmetic corrected (about 1.85 uA), and the sense copy MPS removed.
     - idd at tt in CI.
     - Plan corrected. Judged in CI.

The reviewer also recomputed, and found to hold, the TC at the nine pairings (11 to 116 ppm/C in its
own decks), the line change (1.2 mV at ss with bcs rhigh), the saturation of MP3 and of the input
tail at ss with bcs rhigh, 0.9 V and 0 C (tail VSD 117 mV), the 27 cycles from core_ok to cal_done
and the pole of the loop switch with the 19 pF on G, which the loop bench includes. The settle row
holds with 20 us, two clock cycles. A fall of core_ok during the wait restarts it and would take
the power-up past 300 us, which is the correct report for a core that stopped. The CPU time,
stability and start-up were not simulated by the reviewer.

Found in the runs of this work
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - At tt nominal the offset before trim is −0.14 mV and the search ends on code 31, which leaves
       0.18 mV where code 32 would leave 0.14 mV. At fast, sample 4 kept code 32 with 0.35 mV of
       residual where code 33 would have left 0.07 mV (commit 88ad868). The decision error is thus
       about 0.15 mV, against the 0.10 mV of its budget.
     - moderate
     - None yet. The likely causes are the replica's distance from the second stage's balance point
       and the mid tap's offset, divided by the gain reached in 5 us.
     - offset_after over the samples of CI; powerup prints offset_before and the code.
     - Open. offset_after holds with at most 0.262 mV (tt sample 4, clean clone of commit 86906ef).
       Over 100 samples at slow and at fast (``make review-powerup-100``, commit 0948b0a, extracted
       leaves) the worst is 0.355 mV (fast sample 15, one code from the nearest) and no sample
       exceeds 0.5 mV. On the resized circuits of commit 3a3f06f the same run gives at most 0.317 mV
       (fast sample 90, one code from the nearest) and none above 0.5 mV.
   * - C2
     - amp_ol biased from a closed reference loop in its own deck took 9 minutes a run at slow with
       the extracted leaves, and with an ideal current source into the bias diode and Cc's plate
       floating between off switches, some mismatch samples failed their operating points.
     - moderate
     - The bias diode is fed by a copy of MPB at the core's level of G from core_dc, every node gets
       1 Tohm to ground, and the deck runs Sparse.
     - reset_decision over 10 samples at every corner in CI.
     - Judged in CI. About a minute a run, every sample converges.
   * - C3
     - Datasheet and README claimed 44 dB supply rejection everywhere, and VREF settled at cal_done.
     - minor
     - Both claims narrowed.
     - psrr; ``make review-powerup-100``.
     - Done. ss_bcs at 0.9 V, 70 C was run outside the benches, and no row judges it.

Review of the signed-off design
-------------------------------

The design as signed off (commit 84e4b6b) was read again, as netlists, benches, tests and docs, and
run at other supplies, temperatures and seeds. The findings V1 to V21 are listed here with their
status. Those marked open are not taken up in this work.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - V1
     - The model's tests missed a factor of 2 in the bench's conversion from block figures to the
       model's parameters. With the pair sigma halved, the mirror sigma halved or the diode slopes
       doubled, every test passed and the slow spread moved only from 1.59 to 1.51%.
     - serious
     - A synthetic block log with known sigmas and correlations (MP1 to MP3 sharing a common
       spread), and a core sweep whose terms have exact answers, both written by a generator in
       tests/cases/.
     - tests/test_model.py, test_known_block_run_gives_each_sigma, test_known_block_run_gives_the_offset_and_dac_sigmas
       and test_known_core_sweep_gives_each_term.
     - Done. Each of the three mutations, applied to a copy, fails at least one of them (pair:
       the pair sigma test; mirror: the mirror sigma test; slopes: the three slope tests).
   * - V2
     - The latch offset is typed from the kit's mismatch parameter over a 0.5/0.5 um pair
       (11.03 mV at every corner), not taken from a block run at the corner.
     - moderate
     - Take it from the latch bench with mismatch samples at the corner.
     - The model's block run.
     - Open.
   * - V3
     - MP3 against MP1 and MP2 against MP1 are drawn independently, which counts MP1's mismatch
       twice (correlation 0.65).
     - moderate
     - Draw the three mirror devices with their covariance.
     - The model's spread row; tests/test_model.py (a known correlation of 0.5 in the synthetic block
       run, and the covariance of the samples).
     - Done. The block run gives the two ratios a correlation of 0.58 at every corner, and the
       spread falls from 1.53 to 1.74% to 1.30 to 1.44% (model, commit 704e4f6). The model note's
       tables are written again from that run. Dropping the correlation, applied to a copy, fails
       the tests.
   * - V4
     - The untrimmed offset sigma covers the input pair only (0.32 mV against about 0.5 mV for
       the whole amplifier).
     - moderate
     - Include the load mirror and the DAC at its reset code.
     - The model's block run.
     - Open.
   * - V5
     - The model's planted fault (loop_pulldown_gate) is gross (74 to 173 mV) and also fails the
       VREF rows.
     - minor
     - Add a subtler circuit slip that only the spread or agreement row catches, and keep the old one.
     - A [[fault]] on model_agreement or spread.
     - Open.
   * - V6
     - "Passes the stretch goal" is written where the model's sample TC (102 to 108 ppm/C)
       exceeds 100 ppm/C.
     - minor
     - Say what was measured.
     - None.
     - Done. The datasheet says that the largest sample TC exceeds 100 ppm/C at slow, fast and ff_wcs
       (101.8 to 109.2 ppm/C, model, clean clone of commit 7dd626f). With the correlated mirror
       terms it exceeds it at ff_wcs only (101.7 ppm/C, commit 704e4f6), and the datasheet says so.
   * - V7
     - The RTL's ``default: ;`` leaves an illegal state stuck until rst_n.
     - moderate
     - Recover to WAIT, and force an illegal state in the logic bench.
     - The logic bench.
     - Done. The unused state codes 6 and 7 return to WAIT with the reset values on the next edge,
       and the state keeps its binary code in synthesis, because a one-hot re-encoding dropped the
       recovery from the netlist. The logic bench loads both codes after every edge from 2 to 32
       (617 cases, 0 failures, commit 4a9866e), and five slips of the recovery, each applied to a
       copy, fail it. A routed netlist of the flow recovered from 22 such loads in a one-off Icarus
       run with the kit's cell models. A corrupted datapath register (the trial bit at zero during
       the search) can still hold the search until rst_n.
   * - V8
     - The flow times the logic at the 1.08 and 1.32 V Liberty corners only, while the part runs
       from 0.9 V.
     - minor
     - State plainly that 0.9 V timing is not checked and why.
     - None.
     - Done in the datasheet (Recommended operating conditions): the kit has no Liberty below
       1.08 V, and the whole-circuit benches run the RTL model.
   * - V9
     - The rule check misses a wide-metal violation where the wide line tapers, and its test
       plants 5 of its 12 rule entries.
     - moderate
     - Fix the taper and plant one violation of every entry.
     - tests/test_layout_rules.py.
     - Done. The wide-metal run is measured along the wide part of a tapered line only, and the test
       plants one violation of each of the twelve rule entries, a tapered line that must fail and its
       narrow end that must pass. The old check fails the taper test. The three drawn leaves pass.
   * - V10
     - The hold bench drove the loop switch from ideal sources with no source impedance, and the
       amplifier bench loaded the output with an ideal 3 pF.
     - moderate
     - The hold bench now holds ``h`` in two whole loops (core, start-up, amplifier, switches, mid
       tap, latch) and drives the output to either rail by a full-scale code at the open edge, through
       the amplifier's own second stage. amp_ol loads the output with the calibration-switch block
       and its hold capacitor, ``h`` kept at its level through 1 Gohm, the latch and the wire
       estimate. With ``h`` held by leakage alone, 8 of 10 reset-search operating points had failed
       at slow.
     - ``hold``; ``amp_ol``.
     - Done. hold_droop is judged in CI on the new hold bench. The reset decision is at least 341,
       240 and 240 mV at tt, slow and fast over 10 samples each (amp_ol, schematic with the input
       pair extracted, commit 6f4956d), against 407, 326 and 366 mV with the ideal 3 pF (commit
       3733132).
   * - V11
     - About 150 nA of replica and park legs stayed on after calibration.
     - minor
     - NMOS switches at the foot of the stage-1 reset replica and of the park leg of Cc, on while
       cal_done is low or core_ok is low (a kit nand2). With the legs cut at the foot, vrst and vpark
       rise to vdd, so the reset, hold and park switches see a negative gate drive and leak nothing
       into stage 1. They must be on while core_ok is low, because stage 1 is then held at vrst.
     - idd at tt in CI; powerup_events.
     - Done. idd at tt 1.98 uA against 2.15 uA with the legs on (powerup, nominal, commit
       047d1cb). A new calibration after rst_n falls turns the legs on with cal_done at once, more
       than 100 us before the first open edge (reasoning, not run).
   * - V12
     - The input pair's tail is 8.1 mV from the edge of saturation at ss with bcs rhigh.
     - moderate
     - The input pair is six fingers of 9.2/2.3 um a side (127 um2 a side, two rows ABBAAB and
       BAABBA), and the NMOS load, second-stage, replica and park stacks are twice as wide, so that
       the pair's drains stay clear of its sources at fast.
     - ``window_top`` at ss_bcs, fast and ff_wcs (schematic, ``make review-window``); the input pair's
       configuration.
     - Done. Tail margin 58.0 mV at ss_bcs, the pair's own margin 66.5 mV at fast and 63.3 mV at ff_wcs
       (commit 0466eb2). With the wider pair alone the pair's margin at fast was −6.9 mV and A0 fell to
       75.4 dB, 83.2 dB with the wider stacks. The pair's offset sigma is 0.271 mV at tt, slow and fast
       (30 samples, extracted, limit 0.43 mV).
   * - V13
     - The layout note quotes stale figures, and the plots were made on commit bad6b70 before the
       plot script changed.
     - minor
     - Redraw the plots from new runs and name the commit.
     - ``make plots``.
     - Done. The plots come from runs of commit dafa3e0, with a new plot of the supply steps, and
       the layout note gives the present figures beside the first cut's, each with its commit.
   * - V14
     - The power-up and start-up post scripts compute binding figures and had no tests. Taking the
       better of the two ramps, one clock cycle fewer before the open edge, or the offset-before
       window after the open edge all left every test passing.
     - serious
     - Synthetic waveforms with known figures, each ramp the worst in turn in both orders, and a
       known offset before the open edge that differs from the one after it.
     - tests/test_post.py, on the cases of tests/cases/make_post_cases.py.
     - Done. Each mutation, applied to a copy, fails at least two tests; a missing column, a garbled
       file and cal_done after the clock stop fail as they must.
   * - V15
     - The block sigmas and the agreement figure of the model bench had no known-answer test.
     - moderate
     - Known standard deviations, and an outlier of 3 mV at 0 C and again at 70 C for agreement.
     - tests/test_model.py, on synthetic core, block, amplifier and whole-circuit runs written by
       tests/cases/make_model_cases.py.
     - Done. The bench's report is run on known inputs, so the printed pair, input-offset and R1
       sigmas and the agreement (a single 3 mV outlier at 0 C, and separately −3 mV at 70 C) are
       each checked. Halving the pair sigma, doubling the input-offset or the R1 sigma, or taking
       the mean instead of the largest difference, each applied to a copy, fails at least one test.
       Doubling the input-offset sigma where it enters the samples is not caught, because the trim
       removes it and the spread moves by under 1% (1.628 to 1.631%).
   * - V16
     - The flow's figure script takes the worst slack over path groups untested.
     - minor
     - A report with two groups in both orders.
     - tests/test_flow_figures.py, on reports written by tests/cases/make_flow_cases.py.
     - Done. Setup and hold reports with the asynchronous and the clock group in both orders. Taking
       the largest slack, applied to a copy, fails all four.
   * - V17
     - The temperature-sweep reader accepts a sweep that stops short at the hot end or holds
       points below 0 C.
     - minor
     - Add those cases.
     - tests/test_measure.py.
     - Done. The reader rejects a sweep with points below 0 C, and the tests cover sweeps that stop
       short at 70 C, at 0 C, or run below 0 C. Every deck sweeps from 72 down to 0 C.
   * - V18
     - Three decks included the kit's standard-cell netlist by an absolute path.
     - minor
     - Leave the kit's cells to signoff.
     - The decks run through signoff.
     - Done in startup_block, dac_codes and amp_ol.
   * - V19
     - The README's results table says which source gave a figure only for the spread row, and
       cites commits older than the last change to the readers. Two ngspice outputs in tests/cases/
       do not say which run wrote them.
     - minor
     - A source column, the commit of the clean clone, and a line in each case file.
     - None.
     - Done. The README's table has a source column and its figures come from a clean clone of
       commit 7dd626f, and the README lists ``make pytest``. The ngspice outputs in tests/cases/
       start with a line naming the model bench's run and commit c665148, which added them; the
       corner and commit of the run itself were not recorded.
   * - V20
     - The hold row judged the droop of G only at fast with 1.32 V, while the power-up's own figure of
       the same droop was larger at low supply (1.81 mV at fast with 0.9 V, 1.70 mV at sf).
     - moderate
     - Find what moves G at low supply and judge the row where it is largest.
     - ``hold`` at fast and ff_wcs, 0.9 and 1.32 V, 0 and 70 C.
     - Done. The larger droop at low supply came from the amplifier driving G directly. With the G
       driver the droop is largest at fast, 1.32 V, 70 C (0.138 mV on G, against 0.063 mV at 0.9 V,
       commit 3cfb045), set by the start-up pump's off-state leakage, and the row judges it there.
   * - V21
     - offset_after draws samples at tt, slow and fast only; ten samples of another seed gave
       0.43 mV at ff_wcs, one code from the nearest.
     - moderate
     - Run the 100-sample record at ss_bcs and ff_wcs, and cut the one-code decisions.
     - ``make review-powerup-100``; the same bench at ss_bcs and ff_wcs (*Design-review runs*).
     - Run, not fixed. Over 100 samples at each crossing the worst offset after calibration is
       0.169 mV at ss_bcs and 0.369 mV at ff_wcs, none above 0.5 mV, the latter one code from the
       nearest (circuits of commit 3f4605a). The one-code decisions are not cut. The run also found
       23 samples at ff_wcs where VREF falls by up to 1.46% at the loop's close and settle reads up
       to 289.0 us, cause not traced.

Review of the G driver
----------------------

Supply steps after calibration collapsed the first design (see *Supply steps and the G driver*),
and the mend changed the architecture: G is driven through a diode from the held node ``h``. The
changed plan was reviewed by a reviewer who had no part in it and read only the specification and
the plan. The reviewer built decks of its own on the kit's models (the core on transistors, the
amplifier as a linear model of its own sizing, ideal sources where the plan gives a current), which
reproduced the plan's VA at ss with bcs rhigh within 0.1 mV and ``h``, the core current and VREF at
tt within a few millivolts. E1 is the finding that started the change.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 20 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - A 1 us supply step after calibration collapsed the reference: at tt from 1.2 to 0.9 V VREF fell
       to 23.6 mV and was back within 1% only 180 us later, at slow from 0.9 to 1.32 V it rose to
       505 mV, and back to 0.9 V it fell to 2 mV for the rest of the run. Cc carried the step of the
       vdd-referenced G and output into stage 1 and cut off the second stage.
     - serious
     - The G driver (diode MPD on G, MX with RX from ``h``, hold capacitor on ``h`` to vss).
     - The rows step_deviation and step_recovery (``supply_step``, every corner), and the power-up
       with the steps and a dip after calibration (``powerup_events``).
     - Judged in CI. At most 2.3% and 17.6 us at the five corners (commit 7e8f495).
   * - G1
     - With a plain loop switch of two 2/0.13 um gates, channel leakage of 1.0 nA at ff, 70 C,
       1.32 V moves ``h`` by 29 mV over the open phase on 4.5 pF, and G by 3.6 mV against the 2 mV row.
     - serious
     - None needed in the switch: it pulls its middle node to B while open, and its devices next to
       ``h`` leak 2.8 and 11.5 pA there. The start-up pump's off-state leakage dominated instead
       (368 pA with two 0.5/0.13 um PMOS). The pump is now one 0.3/5 um PMOS, and one plate of 55 um
       stays on ``h``.
     - The row hold_droop at fast, where the droop is largest. The hold bench now drives the
       amplifier's output to either rail through its own second stage.
     - Judged in CI. Droop of G 0.138 mV at fast, 1.32 V, 70 C, 0.063 mV at 0.9 V, 70 C and
       0.116 mV at ff_wcs (hold, commit 3cfb045).
   * - G2
     - The input pair's tail margin of 50 mV at ss with bcs rhigh cannot come from the core:
       lowering VA by the missing 42 mV breaks the 4·VT window of M2 at ff with wcs rhigh, 70 C.
     - moderate
     - A wider, shorter input pair with a lower VSG, and wider load stacks for the pair's own margin at
       fast.
     - ``window_top`` at ss_bcs; the input pair's own configuration.
     - Done (V12).
   * - G3
     - In reset the loop switch is closed with Cc in, so stage 1 follows ``h`` through Cc and the
       second stage sinks the pump's current: a 100 nA pump brought the core to 0.6 of its current
       only 97 us into the start-up at slow, and cal_done would come near 350 us.
     - moderate
     - Stage 1 is held at the reset replica's level while core_ok is low, so the second stage sinks
       what its load sources and the pump alone moves ``h``. The pump is one 0.3/5 um PMOS (0.8 uA
       at slow, 2.7 uA at fast with ``h`` at 0.5 V), and the detector's capacitor is 0.1 pF instead of
       1 pF, so core_ok follows the core within microseconds.
     - The rows startup, core_ok_level, open_settled, vref_overshoot and vref_overshoot_cal at every
       corner; settle in powerup.
     - Judged in CI. Start-up settle 19 to 59 us, core_ok ratio at least 0.621 (ss_bcs), overshoot
       at most 5.24% with the 1 ms ramp (ff_wcs) and 0.54% with the 10 us ramp, cal_done at 280 us
       at every corner (startup and powerup, commit 047d1cb).
   * - G4
     - A planted fault that changes Rz no longer fails the 50 degree row: the loop crosses over at
       9 to 22 kHz, far below the Miller zero.
     - moderate
     - The fault rz_length stays and is listed as a miss. A new fault, rx_length, draws RX 96 um
       long instead of 960 um, which strengthens the feedback through the amplifier's bias.
     - The faults of the pm row.
     - rx_length gives −1.2 to 30.4 degrees over the five corners of CI, and rz_length 55.2 to 65.5
       degrees, which stays on the pending list (faults of the clean clone of commit 7dd626f).
   * - G5
     - The plan said a dip leaves ``h`` held. After calibration the loop switch is closed, so ``h``
       follows the amplifier toward the low supply (0.58 to 0.40 V at tt).
     - minor
     - Plan corrected. The logic's input bridges now read against half the present supply, because
       with a fixed level the dip read rst_n low and reset the RTL model.
     - The rows dip_recovery, events_code and events_done (``powerup_events``).
     - Judged in CI. At slow VREF is back within 1% 21.6 us after the supply returns, with the code
       and cal_done kept (commit 9aa898e).
   * - G6
     - G moves by 0.109 to 0.125 of a change of ``h``, not 0.1.
     - minor
     - Budgets use 0.125.
     - hold_droop.
     - Plan corrected.
   * - G7
     - At ss with bcs rhigh, 0.9 V, 70 C MX has 74 mV across it (about 2.5·VT), and the driver's
       gain falls by 15%.
     - minor
     - Accepted and written in the plan, because a shorter RX strengthens the feedback through the
       amplifier's bias.
     - The loop bench at ss_bcs.
     - Plan corrected. 63.7 to 68.8 degrees at ss_bcs in the runs of this work.
   * - G8
     - RX bounds the core current at 2.75 times its final value, but VREF is 10% high already at 1.2
       to 1.3 times, so RX does not protect VREF.
     - minor
     - The pump and core_ok must hand ``h`` to the loop close to its settled level.
     - vref_overshoot and vref_overshoot_cal.
     - Plan corrected. Judged in CI (G3).
   * - G9
     - The plan moved −in while the switches' ports named the switched input inp.
     - minor
     - The switched node is inn. The swap is made at the top level, so the DAC's sign against the
       latch decision is unchanged.
     - powerup over the samples of CI, and a calibration with 3 mV of either sign in series with
       +in.
     - Done. With 3 mV in series with +in, of either sign, the search ends on codes 41 and 22 and
       leaves 0.145 and −0.128 mV between A and −in (powerup at tt on a copy of commit 3cfb045 with
       the source typed in, not kept). The samples of CI cover offsets of both signs too.
