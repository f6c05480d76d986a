Design review
=============

The plan was reviewed against the specification before design started, and a second reading
of the plan added one more case (S1). The first cut changed the plan (an unequal divider with
a lower R2/R1, stacked short devices in the pair and M3, an amplifier biased from the core, and
the stage-1 reset to a replica), so the changed plan was reviewed again by a reviewer who had no
part in it and read only the specification and the plan (A1 to A14). Each finding below has the case that fails, its
severity, the fix taken into the design, and the test or run that covers it. The status column
says what has been run on the schematic so far and what has not, with the reason.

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
     - DAC bench run at tt and fast (see *Design-review runs*). The logic bench with its
       quarter-step sweep is not built yet and is listed as pending.
   * - D2
     - Seven equal shares of the VREF spread give 2.65% at three sigma, dominated by MP3 against
       MP1.
     - serious
     - MP units 13/10 um (130 um2) in moderate inversion, pair units 45.5 um2, rhigh 1 um wide,
       M3 20.3 um2.
     - The model prints each sigma of the spread; a 30-sample core run at the slow corner.
     - Not run yet. The model is not built yet and is listed as pending.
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
     - Units are stacks of 22 devices of 11.5/0.18 um, which keep the short-channel VTH. The
       choice comes from the VTH-against-L sweep in *Core and start-up*.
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
     - powerup in CI. The logic bench is not built yet and is listed as pending.
   * - D6
     - The DAC correction is PTAT while most of the offset is flat, so a trimmed large offset
       drifts enough to break the temperature coefficient.
     - serious
     - Offset before trim held near 0.5 mV (input pair 60 um2 a side, load long and in strong
       inversion).
     - tempco on the sample with the largest offset before trim (``make review-tempco-worst``);
       the model prints the spread of the TC.
     - Not run yet, because the mismatch samples of powerup must name that sample first.
   * - D7
     - Switch leakage at 70 C discharges the held G by 5 to 40 mV over the open phase.
     - moderate
     - Loop switch of two small transmission gates in series, 1 pF cmim from G to vdd.
     - ``hold`` at ff, 1.32 V, 70 C with the amplifier output at each rail
       (``make review-hold``).
     - Run at tt, slow and fast (see *Design-review runs*).
   * - D8
     - Shorting A to B through a switch carries current, so part of the offset survives the short
       and is trimmed in.
     - moderate
     - During the search the + input is moved from B to A by a series switch, so no current
       flows through any switch.
     - powerup prints the mean and the peak of V(+in) − V(−in) during the search.
     - In CI.
   * - D9
     - A fixed wait can end before the core has started at the slow corner.
     - moderate
     - The wait starts once core_ok from the start-up sense leg is high, through a two-flop
       synchronizer, then 3 cycles.
     - powerup prints the core current at the open edge over its final value; startup at every
       corner in CI.
     - In CI.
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
     - ``tc_sweep`` at the nine pairings of MOS and resistor corners.
     - Not run yet. The crossings belong to the corner work that follows the first cut.
   * - A2
     - At ss with bcs resistors and 0 C, VA reaches 403 mV, above the 0.39 V window, and at ff with wcs resistors and 70 C VGS2 falls to 3.5·VT.
     - moderate
     - None yet. The input pair was moved to 3/5 um fingers, which raises its source and gains headroom.
     - ``core_dc`` and ``amp_ol`` at those two crossings.
     - Not run yet, for the same reason as A1.
   * - A3
     - The offset multiplier is about 1.0, not 0.75, because M3's own 1/gm adds to R2.
     - moderate
     - Plan corrected. The model takes the multiplier from a core run at each corner.
     - Model printout, and a core run with 1 mV in series with +in.
     - Plan corrected. The model is not built yet.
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
     - Not run yet. Same case as D6.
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
     - powerup prints the offset after calibration over the mismatch samples in CI; an amp run over seeds at slow.
     - In CI. The amp run over seeds is not run yet.
   * - A9
     - A half unit worth Iu/2 would be only a quarter step and leave 0.27 mV of quantization at 70 C.
     - moderate
     - Already handled: the half unit is one whole unit Iu, half of the step of 2·Iu.
     - ``dac_codes``; the logic bench's quarter-step sweep.
     - DAC bench run. The logic bench is not built yet.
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
     - The reset test is not built yet.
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
     - powerup prints the core current when core_ok rises and at the open edge, against its final value.
     - In CI.
   * - A14
     - VREF moves with process (261 to 333 mV over the corners) and no row binds the process part of the spread.
     - minor
     - The spread is taken about each corner's mean; the later PTAT-gain trim takes up the process shift.
     - The model prints each corner's mean with its three-sigma spread.
     - The model is not built yet.
