# mystic-null

mystic-null is a self-calibrating, MOS-only 0.3 V sub-bandgap voltage reference for the
always-on domain of a power-management chip, on IHP SG13G2. It runs from 0.9 to 1.32 V and
0 to 70 C. Two weakly inverted NMOS diode arrays at a 1:24 ratio put a PTAT voltage across a
rhigh resistor, a third NMOS diode adds its CTAT gate-source voltage, and a tap of the string
gives 0.3 V. At every release of its reset the reference opens its loop, shorts its error
amplifier's inputs and trims the amplifier's offset with a 6-bit successive-approximation
search, so that the offset, which the PTAT gain carries into VREF, is nulled to within 0.5 mV.
The amplifier drives the mirror's gate G through a diode-connected copy of the mirror unit fed by
an NMOS transconductor, so G follows the supply while the amplifier's output stays referenced to
ground. VREF then rides through supply steps across the whole range after calibration.

## Block diagram

```
 vdd ─┬────────────┬──────────────┬──────────────┬──────────┬───────────┬─────────┐
      MP1          MP2            MP3            MPD        startup     MPB
      │A           │B             │Z             │G (diode) (copies     │ibias
      M1 (1 unit)  R1             R2 ─ RA ─┐     MX ── h    of G) ───── core_ok ──┐
      │            │X             │D       VREF  │RX   │                │         │
      │            M2 (24 units)  M3       RB    │     hold capacitor   │         │
 vss ─┴────────────┴──────────────┴────────┴─────┴─────┴────────────────┘         │
                                                                                  │
 B ──┬─ input select ── -in ┐                                                     │
 A ──┴───────────────── +in ┴─ amp (Miller, Rz, Cc switch, ── out ─┬─ loop switch ── h
                                stage-1 reset, 6-bit DAC)          │
                                                     mid tap ── latch ── dec
                                                                   │
 clk, rst_n ───────────────── logic_if (SAR state machine, d_cosim) ┴── switches, DAC code, cal_done
```

The blocks, their ports and budgets are in [Architecture](doc/architecture.rst), and the
findings of the design review with their tests in [Design review](doc/design_review.rst).
The ratings, operating conditions, characteristics and plots are in the [Datasheet](doc/datasheet.rst).

## Results

Figures from `signoff run` in a clean clone of commit 3f4605a (`.ci/run`, 24 min 35 s on 8 cores).
The figures of the power-up rows agree with those of a clean clone of commit 7dd626f, whose
power-up decks printed every 50 ns (30 min 7 s), to within 0.03 uV of offset and 0.01 us of time.
Every configuration ends `SIGNOFF PASS` except mystic_null, which ends `SIGNOFF OPEN` because the
planted fault rz_length is no longer caught (see below). The whole circuit is simulated with the
three drawn leaves (pair array, resistor string, input pair) from their extracted layouts and every
other block from its schematic with estimated wire loads. Signoff's own table calls such a run "on
the schematic", because most blocks are not drawn, and the Source column marks it S. Corners are tt
(1.2 V, 27 C), slow (ss, wcs rhigh, 0.9 V, 0 C), fast (ff, bcs rhigh, 1.32 V, 70 C) and the two
crossings ss_bcs (ss with bcs rhigh, 0.9 V, 0 C) and ff_wcs (ff with wcs rhigh, 1.32 V, 70 C). Rows
with mismatch run 10 fixed-seed samples at tt, slow and fast.

| Row | Limit | Worst figure | tt / slow / fast / ss_bcs / ff_wcs | Bench | Source |
|---|---|---|---|---|---|
| Settle time after the supply ramp | at most 300 us | 280.02 us (slow) | 280.01 / 280.02 / 280.01 / 280.02 / 280.01 us | powerup | S |
| VREF at the typical corner | 294 to 306 mV | 299.74 mV | 299.74 mV | powerup | S |
| VREF at every corner | 270 to 330 mV | 278.96 mV (ff_wcs) | 299.74 / 303.98 / 291.06 / 312.84 / 278.96 mV | powerup | S |
| Offset after calibration, with mismatch | at most 0.5 mV | 0.251 mV (slow sample 7) | at most 0.211 / 0.251 / 0.226 mV over the samples | powerup | S |
| Offset before trim, settled, with mismatch (printed) | none | −1.36 to 0.74 mV | −0.17 / −0.18 / −0.01 / −0.20 / 0.10 mV nominal | powerup | S |
| Supply current, clock stopped | at most 4 uA | 1.98 uA (tt) | 1.98 uA | powerup | S |
| Start-up of core and loop | at most 100 us | 60.9 us (slow) | 27.7 / 60.9 / 18.0 / 33.8 / 36.1 us | startup | S |
| Loop phase margin | at least 50 deg | 69.2 deg (fast) | 74.9 / 78.0 / 69.2 / 72.6 / 76.2 deg | loop | S |
| Temperature coefficient, 0 to 70 C at 1.2 V | at most 150 ppm/C | 91.9 ppm/C (ff_wcs) | 10.6 / 58.8 / 60.7 / 63.2 / 91.9 ppm/C | tempco | S |
| Temperature coefficient, stretch goal | at most 100 ppm/C | 91.9 ppm/C (ff_wcs), met | as above | tempco | S |
| Line regulation, 0.9 to 1.32 V at 27 C | at most 4 mV | 0.856 mV (ss_bcs) | 0.613 / 0.603 / 0.463 / 0.856 / 0.251 mV | linereg | S |
| Supply rejection at 1 kHz, stretch goal | at least 40 dB | 44.2 dB (ss_bcs), met at the five corners, below 40 dB with ss transistors and bcs rhigh at 0.9 V and 70 C | 59.9 / 47.4 / 56.7 / 44.2 / 49.2 dB | psrr | S |
| Decision 5 us after the stage-1 reset, ±0.2 mV, with mismatch (own row) | at least 100 mV | 240 mV (fast sample 3) | at least 341 / 240 / 240 mV | amp_ol | S |
| DAC differential nonlinearity, with mismatch (own row) | at most 0.5 LSB | 0.217 LSB (slow sample 1) | at most 0.195 / 0.217 / 0.178 LSB | dac_codes | S |
| Input error at the open edge, 10 us and 1 ms ramps (own row) | at most 0.1 mV | 0.026 mV (slow) | 0.000 / 0.026 / 0.000 / 0.000 / 0.000 mV | startup | S |
| Core current while core_ok is high, over its final value (own row) | at least 0.5 | 0.626 (ss_bcs) | 0.857 / 0.665 / 0.838 / 0.626 / 0.844 | startup | S |
| Droop of the held G over the open phase (own row) | at most 2 mV | 0.127 mV (fast) | 0.127 mV at fast | hold | S |
| VREF change through 1 us supply steps across the range after calibration (own row) | at most 10 % | 2.02 % (fast) | 1.31 / 1.49 / 2.02 / 1.66 / 1.79 % | supply_step | S |
| Recovery within 1 % after each supply step (own row) | at most 50 us | 15.1 us (slow) | 7.8 / 15.1 / 8.2 / 8.8 / 15.1 us | supply_step | S |
| VREF over its settled value during start-up, 10 us and 1 ms ramps (own row) | at most 10 % | 4.42 % (ff_wcs) | 4.21 / 0.07 / 2.93 / 0.55 / 4.42 % | startup | S |
| VREF over its settled value from the ramp to cal_done (own row) | at most 10 % | 0.16 % (ss_bcs) | 0.00 / 0.13 / 0.00 / 0.16 / 0.00 % | powerup | S |
| VREF back within 1 % after a 20 us dip to 0.4 V (own row) | at most 100 us | 20.3 us (slow) | 10.3 / 20.3 / 11.8 us at tt, slow and fast | powerup_events | S, logic RTL |
| Trim code bits changed by the steps and the dip (own row) | at most 0 | 0 | 0 at tt, slow and fast | powerup_events | S, logic RTL |
| Falls of cal_done through the steps and the dip (own row) | at most 0 | 0 | 0 at tt, slow and fast | powerup_events | S, logic RTL |
| VREF spread after calibration, three sigma over 1000 samples | at most 2 % at slow and fast | 1.38 % (slow) | 1.36 / 1.38 / 1.34 / 1.30 / 1.44 % (printed at tt and the crossings) | model | model |
| Model against the whole circuit, 0 to 70 C | at most 2 mV | 0.96 mV (ff_wcs) | 0.07 / 0.29 / 0.49 / 0.30 / 0.96 mV | model | model against S |
| Failed checks of the logic bench | at most 0 | 0 | 0 of 617 cases | logic | RTL |
| Calibration cases checked | at least 64 | 617 | 617 | logic | RTL |
| Output bits X or Z after reset | at most 0 | 0 | 0 of 2072 bits checked | reset | RTL, Icarus |
| Violations after detailed routing | at most 0 | 0 | 0 | flow | flow |
| Derate on cells and nets | at least 5 % | 5 % | 5 % | flow | flow |
| Setup slack, slow / fast Liberty, derated | at least 0 ns | 2998.5 ns (slow) | 2998.5 / 2999.1 ns | flow | flow |
| Hold slack, slow / fast Liberty, derated | at least 0 ns | 0.096 ns (fast) | 0.367 / 0.096 ns | flow | flow |

The planted faults rx_length (RX drawn 96 um long, on the phase-margin row), loop_pulldown_gate (on
the model's agreement row) and wait_count (on the logic bench) are caught. The fault rz_length (Rz
drawn 1.8 um long) no longer fails the phase-margin row: since the amplifier drives G through the G
driver, the loop crosses over at 9 to 25 kHz, well below the Miller zero. It stays open in
`signoff/pending`, and the design is not made weaker to catch it.

The drawn leaves, each judged alone on its extracted layout over 30 samples at tt (DRC clean in the
kit's KLayout deck, LVS matched):

| Block | Area | Row | Limit | Figure | Run |
|---|---|---|---|---|---|
| pair_array | 13482 um² | σ(VGS1 − VGS2) | at most 0.85 mV | 0.567 mV | clean clone of 3f4605a |
| res_string | 12790 um² | σ of the tap | at most 0.71 mV | 0.456 mV | clean clone of 3f4605a |
| input_pair | 744 um² | σ of the input offset | at most 0.43 mV | 0.271 mV | clean clone of 3f4605a |

Over 100 fixed-seed mismatch samples at slow and at fast (`make review-powerup-100`, extracted
leaves, outside CI) the worst offset after calibration was 0.317 mV (fast sample 90) on the circuits
of commit 3a3f06f, before the G driver. On the circuits of commit 3f4605a, 100 samples at ss_bcs and
at ff_wcs give at most 0.169 and 0.369 mV, none above 0.5 mV. At ff_wcs 23 of them settle 5 to
9 us after cal_done (at most 289.0 us, within the 300 us row), because VREF falls by up to 1.46% as
the loop closes.
See [Design-review runs](doc/review_runs.rst).
The nine pairings of MOS and rhigh corners and each block's shortest bench at the crossings of
supply and temperature are in [Core and start-up](doc/core.rst) and
[Crossings of the block benches](doc/crossings.rst), run before the G driver. The supply steps and
their cause are in [Supply steps and the G driver](doc/supply_steps.rst). The logic bench, the
reset test and the flow of the state machine meet their rows (see
[Calibration logic, latch and mid tap](doc/logic.rst)). The spread and agreement rows come from the
error model ([Error model of VREF](doc/model.rst)). Rows that are not met, and parts not built yet,
are listed in `signoff/pending` with their figures and reasons.

## Release

`signoff run --release` was last run on each configuration in a clean clone of commit e60e553,
before the G driver, and every configuration ended `SIGNOFF PASS` there. It has not been run on
this design. Its release bars allow nothing open, and mystic_null holds one open item, the planted
fault rz_length, so mystic_null would not pass them.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.32 V |
| vref | out | 0.3 V, 1.66 MΩ source at tt (1.13 to 2.22 MΩ over the corners, zout on the circuits of commit 7dd626f); load 2 pF and one gate |
| clk | in | calibration clock, 100 kHz, may stop once cal_done is high |
| rst_n | in | active low; its release starts a calibration |
| cal_done | out | high once the loop has closed after the trim, and VREF can take up to 9 us more to come within 1 % (ff_wcs, with mismatch); load one sg13g2_buf_1 |

## Using the repository

The project needs ngspice 45 with XSPICE d_cosim and vlnggen, Verilator, the IHP SG13G2 kit
under `PDK_ROOT`, Python 3 with NumPy 2 (the measurements use `np.trapezoid`) and pytest, matplotlib for `make plots` (the only
place the project imports it), and `signoff`, the sign-off command of this
machine, KLayout with its Python module (`klayout` from PyPI for the rule check and its tests) and
Magic, which signoff runs for extraction. The logic's benches and flow also need a C++ compiler
for the Verilator bench, Icarus Verilog (iverilog, vvp) for the reset test, and Yosys, OpenROAD and
OpenROAD-flow-scripts under `FLOW_HOME` with its ihp-sg13g2 platform. Only the last line of `signoff run`, `SIGNOFF PASS`, counts as signed off.

| Command | What it does |
|---|---|
| `make layout` | draws the pair array, the resistor string and the input pair into build/gds/, runs the project's LU.b and wide-metal check on them, and writes the merged extraction of the pair array that the whole circuit simulates |
| `make pictures` | writes the layout pictures in doc/ again |
| `make plots` | runs the benches behind the datasheet's plots into build/plots/ and writes the plots in doc/ |
| `make sim` | builds the logic model and runs the whole-circuit power-up at the typical corner, printing VREF, the trim code and the time of cal_done |
| `make pytest` | runs the Python tests alone (`python3 -m pytest -q tests`), in a few seconds and without a simulator |
| `make test` | builds everything from source, runs the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make review` | the design-review runs that stay outside CI; their results are kept in [Design-review runs](doc/review_runs.rst) |
| `make review-tempco-pairings`, `review-tempco-worst`, `review-crossings`, `review-powerup-100` | the corner crossings, the drift of the largest trims and the 100-sample power-up, outside CI |
| `make cases` | writes the synthetic waveforms and timing reports of the tests again |

`.ci/run` installs what the project uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; `generate.py` types out the two regular netlists |
| layout/ | the klayout.db script that draws the three leaves, the rule check, the merge of parallel extracted devices and the picture script |
| rtl/ | the SAR state machine in SystemVerilog |
| flow/ | the OpenROAD-flow-scripts configuration, constraints and timing report of the state machine |
| benches/ | ngspice decks, their post scripts, the tempco and model commands, the logic bench and the reset test |
| mysticnull/ | settle time, offset and box-method temperature coefficient, used by the benches, and the error model of VREF |
| signoff/ | the sign-off configurations (the whole circuit and the three drawn leaves), their locked limits and the pending list |
| review/ | the configuration with every corner crossing, for the runs outside CI |
| tests/ | tests of the measurement code, the error model, the rule check, the merge and the flow's slack figures; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| doc/ | design notes, the datasheet with its plot script, the design review and the records of runs outside CI |
