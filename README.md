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
      MP1          MP2            MP3            MPS        MPB
      │A           │B             │Z             │isense    │ibias
      M1 (1 unit)  R1             R2 ─ RA ─┐     startup ── core_ok ──┐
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

RESULTS_TABLE

Every figure above comes from the schematic (transistor level with estimated wire loads); no
block is drawn yet. Rows that are not met, and parts not built yet, are listed in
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
under `PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the sign-off command of this
machine. Only the last line of `signoff run`, `SIGNOFF PASS`, counts as signed off.

| Command | What it does |
|---|---|
| `make sim` | builds the logic model and runs the whole-circuit power-up at the typical corner, printing VREF, the trim code and the time of cal_done |
| `make test` | builds everything from source, runs the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make review` | the design-review runs that stay outside CI; their results are kept in [Design-review runs](doc/review_runs.rst) |
| `make cases` | writes the synthetic waveforms of the measurement tests again |

`.ci/run` installs what the project uses and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; `generate.py` types out the two regular netlists |
| rtl/ | the SAR state machine in SystemVerilog |
| benches/ | ngspice decks, their post scripts and the tempco command |
| mysticnull/ | settle time, offset and box-method temperature coefficient, used by the benches |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| tests/ | tests of the measurement code; `tests/cases/` holds their synthetic waveforms |
| doc/ | design notes, the design review and the records of runs outside CI |
