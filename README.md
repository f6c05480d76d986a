# mystic-null

mystic-null is a self-calibrating, MOS-only 0.3 V sub-bandgap voltage reference for the
always-on domain of a power-management chip, on IHP SG13G2. It runs from 0.9 to 1.32 V and
0 to 70 C. Two weakly inverted NMOS diode arrays at a 1:24 ratio put a PTAT voltage across a
rhigh resistor, a third NMOS diode adds its CTAT gate-source voltage, and a tap of the string
gives 0.3 V. At every release of its reset the reference opens its loop, shorts its error
amplifier's inputs and trims the amplifier's offset with a 6-bit successive-approximation
search, so that the offset, which the PTAT gain carries into VREF, is nulled to within 0.5 mV.

## Block diagram

```
 vdd ─┬────────────┬──────────────┬──────────────┬──────────┐
      MP1          MP2            MP3            startup    MPB
      │A           │B             │Z             (copies    │ibias
      M1 (1 unit)  R1             R2 ─ RA ─┐     of G) ──── core_ok ──┐
      │            │X             │D       VREF                       │
      │            M2 (24 units)  M3       RB                         │
 vss ─┴────────────┴──────────────┴────────┴──────                    │
                                                                      │
 B ──┬─ input select ── +in ┐                                         │
 A ──┴───────────────── -in ┴─ amp (Miller, Rz, Cc switch, ── out ─┬─ loop switch ── G (MP1..MPB)
                                stage-1 reset, 6-bit DAC)          │
                                                     mid tap ── latch ── dec
                                                                   │
 clk, rst_n ───────────────── logic_if (SAR state machine, d_cosim) ┴── switches, DAC code, cal_done
```

The blocks, their ports and budgets are in [Architecture](doc/architecture.rst), and the
findings of the design review with their tests in [Design review](doc/design_review.rst).
The ratings, operating conditions, characteristics and plots are in the [Datasheet](doc/datasheet.rst).

## Results

Figures from `signoff run` in a clean clone of commit 46728e7 (`.ci/run`, 21 min 1 s on 8 cores;
a clean clone of e60e553 gave the same figures in 22 min 26 s),
with the pair unit of 28 × 9.05/0.18 um and the input pair of 4.6/4.6 um fingers. Every
configuration ends `SIGNOFF PASS`; the one row missed, the stretch goal of supply rejection, gates
nothing and stays on `signoff/pending` with its figures. The whole circuit is
simulated with the three drawn leaves (pair array, resistor string, input pair) from their
extracted layouts and every other block from its schematic with estimated wire loads; signoff's
own table calls such a run "on the schematic", because most blocks are not drawn. The leaves' rows
come from their extracted layouts alone. Corners are tt (1.2 V, 27 C), slow (ss, wcs rhigh, 0.9 V,
0 C), fast (ff, bcs rhigh, 1.32 V, 70 C) and the two crossings ss_bcs (ss with bcs rhigh, 0.9 V,
0 C) and ff_wcs (ff with wcs rhigh, 1.32 V, 70 C). Rows with mismatch run 10 fixed-seed samples at
tt, slow and fast.

| Row | Limit | Worst figure | tt / slow / fast / ss_bcs / ff_wcs | Bench |
|---|---|---|---|---|
| Settle time after the supply ramp | at most 300 us | 280.02 us (slow) | 280.01 / 280.02 / 280.01 / 280.02 / 280.01 us | powerup |
| VREF at the typical corner | 294 to 306 mV | 299.74 mV | 299.74 mV | powerup |
| VREF at every corner | 270 to 330 mV | 279.25 mV (ff_wcs) | 299.74 / 304.08 / 291.13 / 312.96 / 279.25 mV | powerup |
| Offset after calibration, with mismatch | at most 0.5 mV | 0.288 mV (fast sample 5) | at most 0.152 / 0.167 / 0.288 mV over the samples | powerup |
| Offset before trim, settled, with mismatch (printed) | none | −1.33 to 0.62 mV | −0.13 / −0.18 / 0.07 / −0.20 / 0.17 mV nominal | powerup |
| Supply current, clock stopped | at most 4 uA | 1.90 uA (tt) | 1.90 uA | powerup |
| Start-up of core and loop | at most 100 us | 61.0 us (ff_wcs) | 43.6 / 49.4 / 28.7 / 21.0 / 61.0 us | startup |
| Loop phase margin | at least 50 deg | 71.6 deg (fast) | 75.2 / 80.0 / 71.6 / 76.0 / 76.1 deg | loop |
| Temperature coefficient, 0 to 70 C at 1.2 V | at most 150 ppm/C | 84.4 ppm/C (ff_wcs) | 8.5 / 55.0 / 66.6 / 67.6 / 84.4 ppm/C | tempco |
| Temperature coefficient, stretch goal | at most 100 ppm/C | 84.4 ppm/C (ff_wcs), met | as above | tempco |
| Line regulation, 0.9 to 1.32 V at 27 C | at most 4 mV | 0.880 mV (ss_bcs) | 0.682 / 0.634 / 0.625 / 0.880 / 0.418 mV | linereg |
| Supply rejection at 1 kHz (stretch) | at least 40 dB | 20.6 dB (slow), missed; attempts in [Supply rejection](doc/psrr.rst) | 24.8 / 20.6 / 28.7 / 26.1 / 23.2 dB | psrr |
| Decision 5 us after the stage-1 reset, ±0.2 mV, with mismatch (own row) | at least 100 mV | 318 mV (slow sample 3) | at least 432 / 318 / 431 mV | amp_ol |
| DAC differential nonlinearity, with mismatch (own row) | at most 0.5 LSB | 0.217 LSB (slow sample 1) | at most 0.195 / 0.217 / 0.178 LSB | dac_codes |
| Input error at the open edge, 10 us and 1 ms ramps (own row) | at most 0.1 mV | 0.019 mV (slow) | 0.001 / 0.019 / 0.000 / 0.000 / 0.015 mV | startup |
| Core current while core_ok is high, over its final value (own row) | at least 0.5 | 1.00 | 1.00 at every corner | startup |
| Droop of the held G over the open phase (own row) | at most 2 mV | 0.52 mV (fast) | 0.52 mV at fast | hold |
| VREF spread after calibration, three sigma over 1000 samples (model) | at most 2 % at slow and fast | 1.59 % (slow) | 1.55 / 1.59 / 1.51 / 1.47 / 1.66 % (printed at tt and the crossings) | model |
| Model against the whole circuit, 0 to 70 C | at most 2 mV | 0.70 mV (ff_wcs) | 0.18 / 0.20 / 0.38 / 0.12 / 0.70 mV | model |
| Failed checks of the logic bench (RTL, no corner) | at most 0 | 0 | 0 of 493 cases | logic |
| Calibration cases checked (RTL) | at least 64 | 493 | 493 | logic |
| Output bits X or Z after reset (RTL, Icarus) | at most 0 | 0 | 0 of 2072 bits checked | reset |
| Violations after detailed routing | at most 0 | 0 | 0 | flow |
| Derate on cells and nets | at least 5 % | 5 % | 5 % | flow |
| Setup slack, slow / fast Liberty, derated | at least 0 ns | 2998.9 ns (slow) | 2998.9 / 2999.3 ns | flow |
| Hold slack, slow / fast Liberty, derated | at least 0 ns | 0.096 ns (fast) | 0.367 / 0.096 ns | flow |

The drawn leaves, each judged alone on its extracted layout over 30 samples at tt (DRC clean in the
kit's KLayout deck, LVS matched):

| Block | Area | Row | Limit | Figure | Run |
|---|---|---|---|---|---|
| pair_array | 13482 um² | σ(VGS1 − VGS2) | at most 0.85 mV | 0.567 mV | clean clone of 46728e7 |
| res_string | 12790 um² | σ of the tap | at most 0.71 mV | 0.456 mV | clean clone of 46728e7 |
| input_pair | 509 um² | σ of the input offset | at most 0.43 mV | 0.357 mV | clean clone of 46728e7 |

At tt nominal the search ends on code 31, which leaves 0.17 mV where code 32 would leave about 0.13 mV.
The decision error behind this, about 0.16 mV against the 0.10 mV of its budget, is printed only.
Over 100 fixed-seed mismatch samples at slow and at fast (`make review-powerup-100`, extracted
leaves, outside CI) the worst offset after calibration is 0.317 mV (fast sample 90) on the resized
circuits of commit 3a3f06f, and 0.355 mV on those of commit 0948b0a before the resizing; no sample
of either run exceeds 0.5 mV. See [Design-review runs](doc/review_runs.rst).
The nine pairings of MOS and rhigh corners and each block's shortest bench at the crossings of
supply and temperature are in [Core and start-up](doc/core.rst) and
[Crossings of the block benches](doc/crossings.rst); every pairing meets 270 to 330 mV and
the stretch goal of 100 ppm/C (extracted leaves, commit 83bca3a), and the core's operating window
holds at every pairing after the resizing of the pair unit and the input pair. The logic bench, the
reset test and the flow of the state machine meet their rows (see
[Calibration logic, latch and mid tap](doc/logic.rst)). The spread and agreement rows come from the error model ([Error model of VREF](doc/model.rst)). Rows that are not met, and parts not built yet, are listed in `signoff/pending`
with their figures and reasons.

## Release

`signoff run --release` was run once on each configuration in a clean clone of commit e60e553.
Its last lines:

| Configuration | Last line |
|---|---|
| mystic_null | `SIGNOFF PASS mystic_null: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` |
| pair_array | `SIGNOFF PASS pair_array: 6 passed; not applicable: lef, rebuilt, goals` |
| res_string | `SIGNOFF PASS res_string: 5 passed; not applicable: lef, rebuilt, goals, faults` |
| input_pair | `SIGNOFF PASS input_pair: 5 passed; not applicable: lef, rebuilt, goals, faults` |

The stretch goal of supply rejection stays missed and listed in `signoff/pending`; a stretch row
gates neither CI nor the release.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.32 V |
| vref | out | 0.3 V, 1.66 MΩ source at tt (1.13 to 2.22 MΩ over the corners); load 2 pF and one gate |
| clk | in | calibration clock, 100 kHz, may stop once cal_done is high |
| rst_n | in | active low; its release starts a calibration |
| cal_done | out | high once the loop has closed and settled after the trim; load one sg13g2_buf_1 |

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
| `make test` | builds everything from source, runs the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make review` | the design-review runs that stay outside CI; their results are kept in [Design-review runs](doc/review_runs.rst) |
| `make review-tempco-pairings`, `review-tempco-worst`, `review-crossings`, `review-powerup-100` | the corner crossings, the drift of the largest trims and the 100-sample power-up, outside CI |
| `make cases` | writes the synthetic waveforms of the measurement tests again |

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
| tests/ | tests of the measurement code, the error model, the rule check and the merge; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| doc/ | design notes, the datasheet with its plot script, the design review and the records of runs outside CI |
