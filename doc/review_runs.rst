Design-review runs
==================

These runs stay outside CI. Each is a make target that calls ``signoff sim`` on the schematic and
writes its log under build/review/. The figures below are copied from those logs, with the commit
whose circuits and benches they ran on. Failures are kept as they came out.

Core operating window (D4)
--------------------------

``make review-core``, bench ``core_dc``, commit d966abd, schematic.

=========================== ======== ======== ========
Figure                      tt       slow     fast
=========================== ======== ======== ========
VGS1 (mV)                   322.7    386.0    255.0
VGS2/VT                     8.12     12.30    4.22
I·R1 (mV)                   112.6    96.4     130.3
n·VT·ln(24) (mV)            120.7    102.6    143.1
VREF at balance (mV)        300.1    319.1    279.8
Headroom of MP3 (mV)        589.4    273.2    717.9
=========================== ======== ======== ========

The window holds at both ends. VGS2 stays above 4·VT at fast, and VA (VGS1) stays below 0.39 V at
slow.

VTH against L (D4)
------------------

``make review-vth``, bench ``vth_sweep``, commit 55a1728, schematic. VTH is VGS of a
diode-connected sg13_lv_nmos at 100 nA·W/L with W = 10 um. Every value agrees to the millivolt
with the table in *Core and start-up* (section VTH against L), which explains the choice of the
unit length.

======== ========== ========== ==========
L (um)   tt (mV)    slow (mV)  fast (mV)
======== ========== ========== ==========
0.13     373.1      448.2      288.7
0.18     314.2      388.7      229.4
0.5      212.6      281.6      132.2
1        180.7      245.7      104.1
10       127.4      179.3      65.5
======== ========== ========== ==========

At the core currents the chosen stacks of 0.18 um devices give VGS1 = 322.9, 400.6 and 231.8 mV
and VGS2 = 210.3, 302.8 and 104.5 mV at tt, slow and fast.

Trim DAC over all 64 codes (D1, A9)
-----------------------------------

``make review-dac``, bench ``dac_codes``, commit d966abd, schematic. The slow corner is not run,
because its switch leakage is the lowest of the three corners.

======================================== ======== ========
Figure                                   tt       fast
======================================== ======== ========
Unit (nA)                                0.433    0.469
Largest DNL (LSB)                        0.0023   0.011
Largest INL (LSB)                        0.0033   0.012
Leakage of all off switches (% of unit)  0.23     2.0
======================================== ======== ========

Hold of G (D7, A5)
------------------

``make review-hold``, bench ``hold``, commit d966abd, schematic. The droop is taken over 10 us
with the loop open and the amplifier output at either rail.

======================================== ======== ======== ========
Figure                                   tt       slow     fast
======================================== ======== ======== ========
Loop switch at the G level (kohm)        6.0      22.0     4.1
Worst over G, 0.35 V to vdd − 0.3 V      6.5      41.4     4.7
Droop, out high (mV)                     0.046    0.131    0.110
Droop, out low (mV)                      0.046    0.131    0.110
Pedestal as the loop opens (mV)          0.088    −0.130   0.405
======================================== ======== ======== ========

The droop is the same for both rails, because the middle node of the switch is held at b while
the loop is open, so out does not reach G.

Loop with Rz shorted (D3)
-------------------------

``make review-rz``, bench ``loop`` on a copy of the tree whose nulling resistor is a short,
commit 739011f, schematic.

======================== ========== ========== ==========
Figure                   tt         slow       fast
======================== ========== ========== ==========
Phase margin (deg)       −36.1      (−54.0)    −34.1
Crossover (kHz)          110.7      (102.4)    135.7
Gain margin (dB)         −2.59      (−4.46)    −2.60
VREF at the op (mV)      299.9      343.6      279.7
======================== ========== ========== ==========

Without Rz the loop is unstable at every corner. At slow the 2 ms transient operating point ended
39 mV away from balance, because the loop does not settle, so the slow figures in parentheses are
taken about a point that is not a DC solution. An earlier run on commit d966abd, whose loop bench
stopped the transient operating point after 10 us, gave the same tt and fast figures and 96.6 deg
at slow from an unsettled point. With Rz in place the loop bench in CI gives the margins of the
amplifier note.

CPU time of one power-up (D10, A12)
-----------------------------------

``make review-cpu``, bench ``powerup`` at the slow corner without mismatch samples, commit
42c384a, schematic, one ngspice thread. The figures are ngspice's own rusage printout. Seven other
ngspice runs shared the eight cores while it ran.

==================================== ==========
Figure                               slow
==================================== ==========
Total analysis time (s)              98.2
Total elapsed time (s)               99.7
Accepted / rejected timepoints       17994 / 1863
==================================== ==========

One power-up at the slow corner takes 98 s of analysis against the budget of 2.5 CPU minutes
(150 s). In tt sample 7 run to 175 us, the short steps at the clock edges added 9 % of analysis
time.

Later runs
----------

The corner crossings, the drift of the trimmed offset and the power-up time with the drawn leaves
are recorded in the notes that own them.

* ``make review-tempco-pairings`` and ``make review-tempco-worst``: *Core and start-up*, sections
  Corner crossings and Drift of the trimmed offset.
* ``make review-crossings``: *Crossings of the block benches*. Its crossing corners are in
  review/crossings.toml, which includes the CI configuration and adds every crossing that CI does
  not run.
* ``make review-cpu`` with the drawn leaves: *Layout of the drawn leaves*, section Whole circuit with
  the layouts.
* ``make review-dac`` now runs 10 mismatch samples at tt and fast. The table above, from commit
  d966abd, has none. The same figure over mismatch at every corner is the row dac_dnl in CI.
* ``make review-powerup-100`` (100 fixed-seed mismatch samples of the whole-circuit power-up at slow
  and at fast, beyond the 10 of CI; ``review/powerup_samples.py`` sums them up) ran on commit
  0948b0a with the three drawn leaves extracted, four runs at a time (``REVIEW_JOBS=4``), in 87
  minutes. Every one of the 200 samples printed its figures. The 200 runs took 9819 s (slow) and
  10300 s (fast) of ngspice analysis, at most 115.7 s for one run.

  ====== =================== ========================= ============= ============ ==============
  Corner Worst |offset after| Sample, code, offset      Above 0.5 mV  VREF (mV)    Offset before
                                before                                            (mV)
  ====== =================== ========================= ============= ============ ==============
  slow   0.253 mV            94, code 28, −0.883 mV    0 of 100      300.2–309.7  −1.802 to 1.043
  fast   0.355 mV            15, code 34, 1.199 mV     0 of 100      286.3–295.0  −1.295 to 1.251
  ====== =================== ========================= ============= ============ ==============

  The same target ran again on commit 3a3f06f (the pair unit of 28 × 9.05/0.18 um, input pair
  fingers of 4.6/4.6 um, R2 of 25 segments, whose circuits are those of every later commit of this
  note), five runs at a time beside other runs and a CI run, in 92 minutes (10772 s and 15990 s of
  analysis at slow and fast, at most 255.8 s for one run while the cores were shared). Every sample
  printed its figures.

  ====== =================== ========================= ============= ============ ==============
  Corner Worst |offset after| Sample, code, offset      Above 0.5 mV  VREF (mV)    Offset before
                                before                                            (mV)
  ====== =================== ========================= ============= ============ ==============
  slow   0.188 mV            23, code 34, 0.676 mV     0 of 100      300.0–308.3  −1.598 to 1.053
  fast   0.317 mV            90, code 32, 0.317 mV     0 of 100      286.9–294.8  −1.161 to 1.154
  ====== =================== ========================= ============= ============ ==============

  settle is 280.0 us in every sample of both runs. The worst residual, 0.355 mV at fast, is larger than half a
  step there (the step is 0.415 mV, printed by amp_ol at ff, 70 C, 0.9 V in *Crossings of the block
  benches*): the search ended one code from the nearest, the decision
  error C1 of the design review. It stays inside the 0.5 mV of the specification with 0.145 mV to
  spare. On the resized circuits fast sample 90 kept code 32 with its whole 0.317 mV offset, where
  code 33 would have left about 0.1 mV: the same decision error.

  With the G driver the record was run at the two crossings that CI runs without samples, with
  ``signoff sim signoff/mystic_null.toml powerup --corner ss_bcs,ff_wcs --samples 100 -j 8`` on
  commit abb82f7 (the circuits and benches of commit 3f4605a), eight runs at a time, in 65 minutes (14336 s
  and 15252 s of analysis at ss_bcs and ff_wcs, at most 181 s for one run). Every sample printed its
  figures, and ``review/powerup_samples.py`` summed them up.

  ====== =================== ========================= ============= ============ ==============
  Corner Worst |offset after| Sample, code, offset      Above 0.5 mV  VREF (mV)    Offset before
                                before                                            (mV)
  ====== =================== ========================= ============= ============ ==============
  ss_bcs 0.169 mV            56, code 31, −0.433 mV    0 of 100      310.1–315.8  −1.236 to 0.688
  ff_wcs 0.369 mV            31, code 31, 0.040 mV     0 of 100      275.5–282.0  −0.973 to 1.013
  ====== =================== ========================= ============= ============ ==============

  The worst residual at ff_wcs is again one code from the nearest: sample 31 had 0.040 mV of offset
  before the trim and ended on code 31, so the decision error C1 remains and is not cut in this work.
  The run also shows a fault that the nominal corners do not. In 23 of the 100 samples at ff_wcs (21
  of them on code 31, 2 on code 30) VREF falls by up to 1.46% when the loop closes and is back within
  1% only 5 to 9 us after cal_done, so settle reads 284.9 to 289.0 us instead of 280.0 us. The row's
  300 us still holds. Its cause has not been traced.

Time of CI
----------

``.ci/run`` in a clean clone of commit 6dc35d0, with an empty HOME and CI=true, took 18 min 0 s on
the eight cores of this machine (126 min of user CPU), within the aim of 30 minutes. It ran the 44
Python tests and ``signoff run`` on all four configurations: input_pair, pair_array and res_string
end in SIGNOFF PASS, and mystic_null in SIGNOFF OPEN with only the items of signoff/pending open.
An earlier run on commit 86906ef took 19 min 22 s and stopped at the pair array's planted fault,
whose build then failed. One powerup at slow took 129 s of ngspice analysis in it.

A clean clone of commit 5985d0a (the crossings rerun, the hold bench's shunt and the supply-rejection
note) took 21 min 57 s (122 min of user CPU) with the same verdicts, while a design run of the window
work used two of the eight cores beside it.

A clean clone of commit 7280d38 (the resized pair unit and input pair) passed with the same verdicts
in 31 min 55 s (138 min of user CPU) while six other simulations (the 100-sample power-up and the
tempco pairings) shared the eight cores, so its time does not show the time of CI alone; one
powerup at slow took 211 s of ngspice analysis in it.

A clean clone of commit 80d7fd0 (circuits and benches as in 7280d38) passed with the same verdicts
in 20 min 7 s (130 min of user CPU) with the eight cores to itself, within the aim of 30 minutes.
One powerup at slow took 214 s of ngspice analysis in it, above the 2.5 CPU minutes that the
architecture's CPU-time budget gives one run (129 s on commit 6dc35d0); the extracted pair array of
28 levels, with more devices than the 22 before, was the first suspect.

``make review-cpu`` on commit 8f1afb4 (the same circuits) separated the two. One powerup at slow,
nominal, run alone with about three other jobs on the machine, took 117.3 s of ngspice analysis
(19949 time points, 51079 iterations), within the 150 s budget. The 211 to 214 s in CI therefore
come from the eight cores all running ngspice at once (each run slows down when every core is
busy), not from the larger netlist. The budget is a figure for one run alone, and CI's own time is
what the aim of 30 minutes bounds.

A clean clone of commit 46728e7 (the error model, the logic bench, the reset test and the flow added)
passed in 21 min 1 s with the eight cores to itself. All four configurations ended SIGNOFF PASS,
mystic_null with its 26 rows and its three planted faults (rz_length caught by pm at 33.5 to
44.0 deg, loop_pulldown_gate by model_agreement at 74.4 to 172.6 mV, wait_count by
logic_failures at 18). The powerups at slow took 113 to 125 s of ngspice analysis each, within the
150 s budget, while the other runs of CI shared the cores.

A clean clone of commit e60e553 (the deck helpers shared by tempco and model, the plot script's
commit stamp, docs) passed in 22 min 26 s with the same verdicts and every figure of the
specification table the same as on 46728e7. Its powerups at slow took up to 132 s of ngspice
analysis.

``signoff run --release`` ran once on each configuration in the clean clone of e60e553: mystic_null
ended SIGNOFF PASS in 20 min 53 s (its three faults caught again), and pair_array, res_string and
input_pair ended SIGNOFF PASS.

A clean clone of commit b716aa0 (one reader of the downward temperature sweeps for tempco and the
model, the plot script folded) with nothing beside it passed in 21 min 51 s. Every configuration
ended SIGNOFF PASS, the lock check not applicable because no lock lies beside the clone, and every
figure of the specification table was the same as on e60e553. The one row missed is the supply
rejection stretch goal, which signoff/pending lists.

With the G driver the CI ran longer, because the supply-step, event and overshoot rows added
whole-circuit runs. A submission on commit b70ceb2 took 31 min 52 s in CI and failed on one amp_ol
mismatch sample, whose operating point did not converge. A clean clone of commit 7dd626f (amp_ol by
DC sweeps, the event rows at tt, slow and fast) passed in 30 min 7 s with the eight cores to itself,
still above the aim of 30 minutes. Its powerup runs took 188 s of analysis on average. With a
100 ns print step in the power-up decks (137 s on average, the figures within 0.03 uV of offset) a
clean clone of commit 6352c0b passed in 25 min 54 s, and one of commit 3f4605a, with the model's
correlated mirror terms and the state machine's recovery, in 24 min 35 s. In both, input_pair,
pair_array and res_string end in SIGNOFF PASS, and mystic_null in SIGNOFF OPEN with only the
planted fault rz_length open, which signoff/pending lists.

Failures of the run scripts
---------------------------

* The slow powerup's 211 to 214 s of analysis in CI were first put down to the larger extracted
  pair array. Cause: the figure was read from runs that shared all eight cores. Fix: the budget is
  read from ``make review-cpu`` run alone (117 s on 8f1afb4), and CI's own time is bounded by the
  aim of 30 minutes.
* The first datasheet plots named commit 65c299a-dirty. Cause: the plot script took each run's
  commit stamp after the run, with ``git describe --dirty``, and by then it had rewritten the PNGs of
  the earlier plots. Fix: the stamp is taken before each run and ignores doc/*.png (commit bad6b70),
  and the plots were made again.
* Plots made while a note under doc/ was being edited were stamped dirty, because the stamp looked
  at every tracked file but the PNGs. Fix: the stamp ignores doc/, which no bench reads (commit
  dafa3e0), and the plots were made again from a clean tree.
* A 200 ns print step in the start-up deck, tried on a copy to shorten CI, ended after its initial
  solution without writing its waveform. The start-up deck keeps 100 ns, and the cause was not
  looked into.
