import contextlib
import importlib.util
import io
import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from mysticnull import model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOLERANCE = 0.08  # relative, for a sigma from 1000 samples
TEMP = 27.0


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def core(name):
    fields = json.loads((CASES / "model_cores.json").read_text())[name]
    reference = fields.pop("reference")
    return model.Core(reference=reference, **{key: model.Term(*value) for key, value in fields.items()})


TEXTBOOK = core("textbook")
MISMATCH = model.Mismatch(pair=0.6e-3, mirror=0.005, mp1mp2=0.005, r1=0.003, r2=0.002, ra=0.0012, rb=0.0012, m3=1e-3)
TRIM = model.Trim(step=0.3e-3, offset=0.0, offset_sigma=1.5e-3)


def known_sigmas(core, mismatch, trim):
    """One sigma of VREF for each term of the textbook core, VREF = k (VGS3 + R2/R1 (dVGS + e)).

    MP2 against MP1 moves the current in R1 and also VGS2 by its slope, so it carries the slope too.
    """
    r1, r2 = core.r1.value, core.r2.value
    ratio = r2 / r1
    divider = core.rb.value / (core.ra.value + core.rb.value)
    ptat = core.vgs1.value - core.vgs2.value
    return {
        "pair": divider * ratio * mismatch.pair,
        "mirror": divider * ratio * ptat * mismatch.mirror,
        "mp1mp2": divider * ratio * (ptat + core.slope2.value) * mismatch.mp1mp2,
        "r2r1": divider * ratio * ptat * np.hypot(mismatch.r1, mismatch.r2),
        "divider": divider * (1 - divider) * (core.vgs3.value + ratio * ptat) * np.hypot(mismatch.ra, mismatch.rb),
        "m3": divider * mismatch.m3,
        "residual": divider * ratio * trim.step / np.sqrt(12),
    }


# TERMS ALONE

@pytest.fixture(scope="module")
def sigmas():
    return model.term_sigmas(TEXTBOOK, MISMATCH, TRIM, TEMP)


@pytest.mark.parametrize("term", model.TERMS)
def test_each_term_alone_gives_its_known_sigma(sigmas, term):
    known = known_sigmas(TEXTBOOK, MISMATCH, TRIM)[term]
    assert sigmas[term] == pytest.approx(known, rel=TOLERANCE)


@pytest.mark.parametrize("term", model.TERMS)
def test_a_doubled_term_is_caught(term):
    doubled_mismatch = replace(MISMATCH, **{name: 2 * getattr(MISMATCH, name) for name in {
        "pair": ["pair"], "mirror": ["mirror"], "mp1mp2": ["mp1mp2"], "r2r1": ["r1", "r2"],
        "divider": ["ra", "rb"], "m3": ["m3"], "residual": []}[term]})
    doubled_trim = replace(TRIM, step=2 * TRIM.step) if term == "residual" else TRIM
    found = model.term_sigmas(TEXTBOOK, doubled_mismatch, doubled_trim, TEMP)[term]
    known = known_sigmas(TEXTBOOK, MISMATCH, TRIM)[term]
    assert abs(found / known - 1) > 5 * TOLERANCE


def test_the_whole_spread_is_the_root_sum_of_the_terms(sigmas):
    values = model.samples(TEXTBOOK, MISMATCH, TRIM, TEMP)
    whole = np.std(values, ddof=1)
    assert whole == pytest.approx(np.sqrt(sum(s * s for s in sigmas.values())), rel=TOLERANCE)
    assert model.three_sigma_pct(values) == pytest.approx(300 * whole / np.mean(values), rel=1e-9)


def test_mirror_ratios_that_share_mp1_add_their_covariance(sigmas):
    shared = replace(MISMATCH, mirror_mp1mp2=0.5)
    draws = model.draw(shared, TRIM, 1000, seed=1)
    assert np.corrcoef(draws["mirror"], draws["mp1mp2"])[0, 1] == pytest.approx(0.5, abs=0.05)
    whole = np.std(model.samples(TEXTBOOK, shared, TRIM, TEMP), ddof=1)
    # A high MP2 lowers I3 while a high MP3 raises it, so MP1's share of both ratios cancels in part.
    covariance = -2 * 0.5 * sigmas["mirror"] * sigmas["mp1mp2"]
    assert whole ** 2 == pytest.approx(sum(s * s for s in sigmas.values()) + covariance, rel=2 * TOLERANCE)


def test_samples_repeat_with_the_seed():
    first = model.samples(TEXTBOOK, MISMATCH, TRIM, TEMP, seed=5)
    again = model.samples(TEXTBOOK, MISMATCH, TRIM, TEMP, seed=5)
    other = model.samples(TEXTBOOK, MISMATCH, TRIM, TEMP, seed=6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# CORE EQUATIONS

def test_textbook_core_follows_its_equation():
    divider = TEXTBOOK.rb.value / (TEXTBOOK.ra.value + TEXTBOOK.rb.value)
    for temp in (0.0, 27.0, 70.0):
        ptat = TEXTBOOK.vgs1.at(temp, 27) - TEXTBOOK.vgs2.at(temp, 27)
        ratio = TEXTBOOK.r2.value / TEXTBOOK.r1.value
        for epsilon in (0.0, 1e-3):
            expected = divider * (TEXTBOOK.vgs3.at(temp, 27) + ratio * (ptat + epsilon))
            assert model.vref(TEXTBOOK, temp, epsilon) == pytest.approx(expected, rel=1e-6)


def test_measured_core_returns_its_own_operating_point():
    measured = core("slow")
    t = measured.reference
    for temp in (0.0, 35.0, 70.0):
        found = model.vref(measured, temp, measured.loop_error.at(temp, t))
        vz = measured.vgs3.at(temp, t) + measured.r2.at(temp, t) * measured.i3a.at(temp, t)
        expected = vz * measured.rb.at(temp, t) / (measured.ra.at(temp, t) + measured.rb.at(temp, t))
        assert found == pytest.approx(expected, abs=0.1e-3)  # the quadratic fits of the terms


def test_fit_term_refuses_a_value_that_is_not_a_number():
    with pytest.raises(model.ModelError, match="finite"):
        model.fit_term([0, 35, 70], [0.3, float("nan"), 0.3], 27)


# OFFSET SEARCH

def test_search_leaves_at_most_half_a_step():
    step = 0.3e-3
    offsets = np.linspace(-9e-3, 9e-3, 2001)
    code, left = model.search(offsets, model.nominal_weights(step), step / 2)
    assert np.all(left >= -step / 2 - 1e-12) and np.all(left < step / 2 + 1e-12)
    assert np.all(np.diff(code) >= 0)


def test_search_keeps_the_end_code_outside_the_range():
    step = 0.3e-3
    code, left = model.search(np.array([-0.05, 0.05]), model.nominal_weights(step), step / 2)
    assert list(code) == [0, 63]
    assert abs(left[0]) > 0.03 and abs(left[1]) > 0.03


def test_unknown_term_is_refused():
    with pytest.raises(model.ModelError, match="no term"):
        model.draw(MISMATCH, TRIM, 10, 1, ("pair", "gate"))


# BLOCK FIGURES

@pytest.fixture(scope="module")
def bench():
    return load_bench()


def test_block_run_gives_its_sigmas(bench):
    rows = bench.echoed((CASES / "model_blocks.log").read_text(), "block")
    mismatch, offset_sigma, bits, unit = bench.block_sigmas(rows)
    assert 0 < mismatch.pair < 2e-3
    assert 0 < offset_sigma < 2e-3
    assert bits[0] == unit and bits[5] == pytest.approx(unit / np.sqrt(32))


@pytest.mark.parametrize("name, message", [
    ("model_blocks_garbled.log", "not a number"),
    ("model_blocks_missing.log", "echoed no line"),
])
def test_garbled_or_missing_block_figures_fail(bench, name, message):
    with pytest.raises(bench.SimulationError, match=message):
        bench.echoed((CASES / name).read_text(), "block")


def test_short_block_line_fails(bench):
    with pytest.raises(bench.SimulationError, match="not 18"):
        bench.echoed("block 0.1 0.2 0.3\n", "block", 18)


def test_identical_block_samples_fail(bench):
    rows = bench.echoed((CASES / "model_blocks.log").read_text(), "block")
    with pytest.raises(bench.SimulationError, match="not drawn"):
        bench.block_sigmas(np.repeat(rows[:1], len(rows), axis=0))


def test_missing_core_column_fails(bench, tmp_path):
    text = (CASES / "model_core_short.txt").read_text()
    (tmp_path / "model_core.txt").write_text(text)
    with pytest.raises(bench.measure.MeasureError, match="no column"):
        wave = bench.measure.read_table(tmp_path / "model_core.txt")
        bench.core_parameters(wave[next(iter(wave))], {name: wave[name] for name in (f"{n}_{c}" for c in "ns" for n in bench.CORE_NODES)})


def test_latch_sigma_comes_from_the_kit(bench):
    assert bench.latch_sigma() == pytest.approx(0.0039 * np.sqrt(2 / 0.25), rel=1e-6)



# KNOWN BLOCK RUN AND CORE SWEEP

KNOWN = json.loads((CASES / "model_answers.json").read_text())
CORE_TERMS = [name for name in KNOWN["core"] if name != "reference"]


@pytest.fixture(scope="module")
def known_blocks(bench):
    rows = bench.echoed((CASES / "model_blocks_known.log").read_text(), "block", 10 + bench.DAC_UNITS)
    assert len(rows) == bench.BLOCK_SAMPLES
    return bench.block_sigmas(rows)


@pytest.mark.parametrize("name", ["pair", "mirror", "mp1mp2", "mirror_mp1mp2", "r1", "r2", "ra", "rb", "m3"])
def test_known_block_run_gives_each_sigma(known_blocks, name):
    mismatch = known_blocks[0]
    assert getattr(mismatch, name) == pytest.approx(KNOWN["blocks"][name], rel=1e-6)


def test_known_block_run_gives_the_offset_and_dac_sigmas(known_blocks):
    _, offset_sigma, bits, unit = known_blocks
    assert offset_sigma == pytest.approx(KNOWN["blocks"]["offset"], rel=1e-6)
    assert unit == pytest.approx(KNOWN["blocks"]["unit"], rel=1e-6)
    assert bits == pytest.approx(KNOWN["blocks"]["bits"], rel=1e-6)


@pytest.fixture(scope="module")
def known_core(bench):
    temperature, columns = bench.measure.temperature_sweep(CASES / "model_core_known.txt")
    names = [f"{node}_{copy}" for copy in "ns" for node in bench.CORE_NODES]
    return bench.core_parameters(temperature, {name: columns[name] for name in names}, KNOWN["core"]["reference"])


@pytest.mark.parametrize("name", CORE_TERMS)
def test_known_core_sweep_gives_each_term(known_core, name):
    reference = KNOWN["core"]["reference"]
    known = model.Term(*KNOWN["core"][name])
    temperatures = np.array([0.0, reference, 70.0])
    assert known_core.reference == reference
    assert getattr(known_core, name).at(temperatures, reference) == pytest.approx(known.at(temperatures, reference), rel=1e-6)


# KNOWN RUN OF THE WHOLE BENCH

PRINTED = {
    "block_pair_mv": ("pair", 1e3), "block_mirror_pct": ("mirror", 100), "block_mp1mp2_pct": ("mp1mp2", 100),
    "block_mirror_correlation": ("mirror_mp1mp2", 1),
    "block_r1_pct": ("r1", 100), "block_r2_pct": ("r2", 100), "block_ra_pct": ("ra", 100),
    "block_rb_pct": ("rb", 100), "block_m3_mv": ("m3", 1e3), "block_input_mv": ("offset", 1e3),
    "block_unit_pct": ("unit", 100),
}


@pytest.fixture(scope="module")
def known_amp(bench):
    return bench.amp_figures((CASES / "model_amp_known.log").read_text(), CASES / "model_amp_known.txt")


@pytest.fixture(scope="module")
def printed(bench, known_core, known_blocks, known_amp, tmp_path_factory):
    """Figures that the bench prints for the known runs, by the file of each whole-circuit sweep."""
    figures = {}
    for name in KNOWN["whole"]:
        temperature, columns = bench.measure.temperature_sweep(CASES / name)
        bands = dict.fromkeys(bench.NOISE_BANDS, 1e-6)
        text = io.StringIO()
        with contextlib.redirect_stdout(text):
            code = bench.report(tmp_path_factory.mktemp("model"), TEMP, known_core, known_amp, *known_blocks,
                                temperature, columns["v(vref)"], bands)
        assert code == 0
        figures[name] = {key: float(value) for key, value in (line.split(" = ") for line in text.getvalue().splitlines())}
    return figures


@pytest.mark.parametrize("name", KNOWN["whole"])
def test_agreement_is_the_largest_difference(printed, name):
    assert printed[name]["agreement_mv"] == pytest.approx(KNOWN["whole"][name]["agreement_mv"], abs=1e-3)


@pytest.mark.parametrize("figure", PRINTED)
def test_known_run_prints_each_block_sigma(printed, figure):
    key, scale = PRINTED[figure]
    for figures in printed.values():
        assert figures[figure] == pytest.approx(KNOWN["blocks"][key] * scale, rel=1e-5)


def test_known_run_prints_the_amplifier_figures(printed):
    amp = KNOWN["amp"]
    for figures in printed.values():
        assert figures["offset_code32_mv"] == pytest.approx(amp["offset_32"][0] * 1e3, rel=1e-5)
        assert figures["step_mv"] == pytest.approx(amp["step"][0] * 1e3, rel=1e-5)
        assert figures["a0_db"] == pytest.approx(20 * np.log10(amp["a0"]), rel=1e-5)


# DRIFT OF THE TRIM

def trim_drift(offset, step_slope):
    """Change of VREF from 0 to 70 C that a trim of offset adds, against no offset."""
    step = 0.3e-3
    ends = np.array([0.0, 70.0])

    def drift(untrimmed):
        trim = model.Trim(step=step, offset=untrimmed, offset_sigma=0.0)
        values = model.trimmed_vref(TEXTBOOK, model.Mismatch(), trim, TEXTBOOK.reference, model.Term(untrimmed),
                                    model.Term(step, step_slope), ends, count=4, seed=1)
        return values[1, 0] - values[0, 0]

    return drift(offset) - drift(0.0)


def expected_drift(offset, step_slope):
    """A trim of offset carried by a step that changes by step_slope per K leaves offset times the step's change."""
    gain = TEXTBOOK.rb.value / (TEXTBOOK.ra.value + TEXTBOOK.rb.value) * TEXTBOOK.r2.value / TEXTBOOK.r1.value
    return -gain * offset * step_slope * 70.0 / 0.3e-3


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_a_ptat_step_drifts_the_trim_by_its_known_amount(offset):
    slope = 0.3e-3 / (273.15 + TEXTBOOK.reference)
    assert trim_drift(offset, slope) == pytest.approx(expected_drift(offset, slope), rel=0.1)


def test_a_doubled_step_slope_doubles_the_drift():
    slope = 0.3e-3 / (273.15 + TEXTBOOK.reference)
    assert trim_drift(4e-3, 2 * slope) == pytest.approx(expected_drift(4e-3, 2 * slope), rel=0.1)
    assert abs(trim_drift(4e-3, 2 * slope) / expected_drift(4e-3, slope) - 1) > 0.5


def test_a_flat_step_holds_the_trim():
    assert abs(trim_drift(4e-3, 0.0)) < 0.02 * abs(expected_drift(4e-3, 0.3e-3 / 300))


def test_tc_of_known_curves():
    temperatures = np.array([0.0, 35.0, 70.0])
    rising = np.array([0.299, 0.300, 0.301])
    bowl = np.array([0.300, 0.2995, 0.300])
    found = model.tc_ppm(np.stack([rising, bowl], axis=1), temperatures)
    assert found == pytest.approx([0.002 / (0.3 * 70) * 1e6, 0.0005 / (0.29983333 * 70) * 1e6], rel=1e-4)


@pytest.mark.parametrize("values, temperatures", [
    (np.array([[0.3], [np.nan]]), [0.0, 70.0]),
    (np.array([[0.3], [0.3]]), [27.0, 27.0]),
    (np.array([0.3, 0.3]), [0.0, 70.0]),
])
def test_a_garbled_curve_fails_tc(values, temperatures):
    with pytest.raises(model.ModelError):
        model.tc_ppm(values, temperatures)
