import importlib.util
import json
import sys
from pathlib import Path

import pytest

from mysticnull import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ANSWERS = json.loads((CASES / "event_answers.json").read_text())
GRID = 0.1  # us, for times read off the 0.4 us grid of the cases


def load_post():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("powerup_events_post", ROOT / "benches" / "powerup_events_post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    return post


POST = load_post()


@pytest.mark.parametrize("name", ["events_kept", "events_lost"])
def test_event_figures(name):
    found = POST.figures(measure.read_table(CASES / f"{name}.txt"), ANSWERS["vdd"])
    answer = ANSWERS[name]
    for figure in ("code", "code_end", "code_changes", "cal_done_drops"):
        assert found[figure] == answer[figure], figure
    for figure in ("cal_done_us", "step_recovery_us", "dip_recovery_us"):
        assert found[figure] == pytest.approx(answer[figure], abs=GRID), figure
    for figure in ("vref_mv", "step_dev_pct", "dip_vref_min_mv"):
        assert found[figure] == pytest.approx(answer[figure], rel=1e-4), figure


def test_missing_bit_fails():
    wave = measure.read_table(CASES / "events_kept.txt")
    del wave["v(xdut.d3)"]
    with pytest.raises(measure.MeasureError, match="no column v\\(xdut.d3\\)"):
        POST.figures(wave, ANSWERS["vdd"])


def test_no_dip_fails():
    wave = measure.read_table(CASES / "events_kept.txt")
    wave["v(vdd)"] = wave["v(vdd)"].clip(min=0.9 * (wave["time"] > 20e-6))
    with pytest.raises(measure.MeasureError, match="never falls"):
        POST.figures(wave, ANSWERS["vdd"])
