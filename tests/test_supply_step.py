import importlib.util
import json
from pathlib import Path

import pytest

from mysticnull import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ANSWERS = json.loads((CASES / "step_answers.json").read_text())


def load_post():
    spec = importlib.util.spec_from_file_location("supply_step_post", ROOT / "benches" / "supply_step_post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    return post


POST = load_post()


@pytest.mark.parametrize("name", ["step_first_worse", "step_second_worse"])
def test_step_figures(name):
    found = POST.figures(measure.read_table(CASES / f"{name}.txt"))
    answer = ANSWERS[name]
    assert found["step_dev_pct"] == pytest.approx(answer["step_dev_pct"], rel=1e-3)
    # the waveform is sampled every 0.2 us and interpolated
    for figure in ("step_recovery_first_us", "step_recovery_back_us", "step_recovery_us"):
        assert found[figure] == pytest.approx(answer[figure], abs=0.05)


def test_step_levels():
    found = POST.figures(measure.read_table(CASES / "step_first_worse.txt"))
    assert found["vref_mv"] == pytest.approx(300.0, abs=1e-6)
    assert found["vref_other_mv"] == pytest.approx(299.0, abs=1e-3)


def test_no_step_fails():
    with pytest.raises(measure.MeasureError, match="does not step"):
        POST.figures(measure.read_table(CASES / "step_none.txt"))


def test_missing_vref_fails():
    wave = measure.read_table(CASES / "step_first_worse.txt")
    del wave["v(vref)"]
    with pytest.raises(measure.MeasureError, match="no column v\\(vref\\)"):
        POST.figures(wave)


def test_unsettled_end_fails():
    wave = measure.read_table(CASES / "step_second_worse.txt")
    wave["v(vref)"][-5:] *= 1.05
    with pytest.raises(measure.MeasureError, match="still outside the band"):
        POST.figures(wave)
