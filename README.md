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

## Results

Figures from the schematic (transistor level with estimated wire loads), from `signoff run` on
commit 42c384a, except the phase margin, from the loop bench on commit 739011f, and the reset
decision, from the amplifier bench on commit 1802842. Corners are tt (1.2 V, 27 C), slow (ss, 0.9 V,
0 C) and fast (ff, 1.32 V, 70 C). The two offset rows cover the nominal run and 10 fixed-seed
mismatch samples at each corner.

| Row | Limit | Worst figure | tt / slow / fast | Bench |
|---|---|---|---|---|
| Settle time after the supply ramp | at most 300 us | 210.02 us (slow) | 210.01 / 210.02 / 210.01 us | powerup |
| VREF at the typical corner | 294 to 306 mV | 299.9 mV | 299.9 mV | powerup |
| VREF at every corner | 270 to 330 mV | 279.65 mV (fast) | 299.9 / 319.2 / 279.65 mV | powerup |
| Offset after calibration, with mismatch | at most 0.5 mV | 0.237 mV (slow sample 8) | 0.14 / 0.06 / 0.09 mV nominal | powerup |
| Offset before trim, with mismatch (printed) | none | 1.02 to 7.67 mV | 4.85 / 6.89 / 1.73 mV nominal | powerup |
| Supply current, clock stopped | at most 4 uA | 1.75 uA (tt) | 1.75 uA | powerup |
| Start-up of core and loop | at most 100 us | 67.6 us (slow) | 56.2 / 67.6 / 41.7 us | startup |
| Loop phase margin | at least 50 deg | 59.2 deg (fast) | 73.2 / 81.3 / 59.2 deg | loop |
| Temperature coefficient, 0 to 70 C at 1.2 V | at most 150 ppm/C (goal 100) | 33.7 ppm/C (fast) | 7.8 / 26.8 / 33.7 ppm/C | tempco |
| Line regulation, 0.9 to 1.32 V | at most 4 mV | 0.186 mV (slow) | 0.178 / 0.186 / 0.123 mV | linereg |
| Decision 5 us after the stage-1 reset, ±0.2 mV, with mismatch (own row) | at least 100 mV | 285 mV (slow sample 5) | 422 / 285 / 467 mV | amp_ol (commit 1802842) |
| Supply rejection at 1 kHz (stretch) | at least 40 dB | 20.7 dB (slow), missed | 24.7 / 20.7 / 28.4 dB | psrr |

The spread and model rows, the logic bench, the reset test and the flow are not built yet.

No block is drawn yet. Rows that are not met, and parts not built yet, are listed in
`signoff/pending` with their figures and reasons.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.9 to 1.32 V |
| vref | out | 0.3 V, about 1.2 MΩ source; load 2 pF and one gate |
| clk | in | calibration clock, 100 kHz, may stop once cal_done is high |
| rst_n | in | active low; its release starts a calibration |
| cal_done | out | high once the loop has closed and settled after the trim; load one sg13g2_buf_1 |

## Using the repository

The project needs ngspice 45 with XSPICE d_cosim and vlnggen, Verilator, the IHP SG13G2 kit
under `PDK_ROOT`, Python 3 with NumPy 2 (the measurements use `np.trapezoid`) and pytest, and `signoff`, the sign-off command of this
machine, KLayout with its Python module (`klayout` from PyPI for the rule check and its tests) and
Magic, which signoff runs for extraction. Only the last line of `signoff run`, `SIGNOFF PASS`, counts as signed off.

| Command | What it does |
|---|---|
| `make layout` | draws the pair array, the resistor string and the input pair into build/gds/, runs the project's LU.b and wide-metal check on them, and writes the merged extraction of the pair array that the whole circuit simulates |
| `make pictures` | writes the layout pictures in doc/ again |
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
| benches/ | ngspice decks, their post scripts and the tempco command |
| mysticnull/ | settle time, offset and box-method temperature coefficient, used by the benches |
| signoff/ | the sign-off configurations (the whole circuit and the three drawn leaves), their locked limits and the pending list |
| review/ | the configuration with every corner crossing, for the runs outside CI |
| tests/ | tests of the measurement code, the rule check and the merge; `tests/cases/` holds their inputs, `tests/faults/` the planted faults |
| doc/ | design notes, the design review and the records of runs outside CI |
