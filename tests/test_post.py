import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from mysticnull import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ANSWERS = json.loads((CASES / "post_answers.json").read_text())
PRINTED = 1e-5  # relative, for figures printed with six digits
GARBLED = ["garbled_word.txt", "garbled_columns.txt", "garbled_empty.txt", "absent.txt"]


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def table(name):
    return measure.read_table(CASES / name)


def known(found, answers):
    """The figures that answers holds, out of found, so that figures added to a script are let through."""
    return {name: found[name] for name in answers}


def run(script, folder, output, case, monkeypatch, capsys):
    """main() of a post script on a copy of case in folder, with its exit code, figures and messages."""
    if (CASES / case).exists():
        shutil.copy(CASES / case, folder / output)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(ANSWERS["vdd"]))
    code = script.main()
    printed, errors = capsys.readouterr()
    figures = {}
    for line in printed.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, errors


@pytest.fixture(scope="module")
def powerup():
    return load_script("powerup_post")


@pytest.fixture(scope="module")
def startup():
    return load_script("startup_post")


# POWERUP

@pytest.mark.parametrize("case", ["powerup_done_last", "powerup_vref_last"])
def test_powerup_figures_of_known_waves(powerup, case):
    found = powerup.figures(table(f"{case}.txt"), ANSWERS["vdd"])
    assert known(found, ANSWERS[case]) == pytest.approx(ANSWERS[case], rel=1e-6)


@pytest.mark.parametrize("case", ["powerup_done_last", "powerup_vref_last"])
def test_powerup_prints_its_figures(powerup, case, tmp_path, monkeypatch, capsys):
    code, figures, _ = run(powerup, tmp_path, "powerup.txt", f"{case}.txt", monkeypatch, capsys)
    assert code == 0
    assert known(figures, ANSWERS[case]) == pytest.approx(ANSWERS[case], rel=PRINTED)


def test_powerup_fails_when_cal_done_follows_the_clock_stop(powerup, tmp_path, monkeypatch, capsys):
    with pytest.raises(measure.MeasureError, match="after the bench clock stopped"):
        powerup.figures(table("powerup_done_after_clock.txt"), ANSWERS["vdd"])
    code, figures, errors = run(powerup, tmp_path, "powerup.txt", "powerup_done_after_clock.txt", monkeypatch, capsys)
    assert code != 0 and not figures and "310.0 us" in errors


def test_powerup_fails_on_a_missing_column(powerup, tmp_path, monkeypatch, capsys):
    code, figures, errors = run(powerup, tmp_path, "powerup.txt", "powerup_no_sel.txt", monkeypatch, capsys)
    assert code != 0 and not figures and "no column v(xdut.sel)" in errors


@pytest.mark.parametrize("case", GARBLED)
def test_powerup_fails_on_a_garbled_file(powerup, case, tmp_path, monkeypatch, capsys):
    code, figures, errors = run(powerup, tmp_path, "powerup.txt", case, monkeypatch, capsys)
    assert code != 0 and not figures and errors.startswith("powerup_post: read_table")


# STARTUP

def test_settle_cycles_are_those_of_the_cases(startup):
    assert startup.settle_cycles() == ANSWERS["settle_cycles"]


@pytest.mark.parametrize("case", ["startup_fast_worst", "startup_slow_worst"])
@pytest.mark.parametrize("ramp", ["fast", "slow"])
def test_startup_figures_of_each_ramp(startup, case, ramp):
    found = startup.figures(table(f"{case}.txt"), ramp, startup.RAMPS[ramp], ANSWERS["settle_cycles"])
    answers = {name: value for name, value in ANSWERS[case].items() if ramp in name}
    assert known(found, answers) == pytest.approx(answers, rel=1e-6)


@pytest.mark.parametrize("case, worse", [("startup_fast_worst", "fast"), ("startup_slow_worst", "slow")])
def test_startup_takes_the_worse_ramp(startup, case, worse, tmp_path, monkeypatch, capsys):
    code, figures, _ = run(startup, tmp_path, "startup.txt", f"{case}.txt", monkeypatch, capsys)
    assert code == 0
    assert known(figures, ANSWERS[case]) == pytest.approx(ANSWERS[case], rel=PRINTED)
    assert figures["settle_us"] == pytest.approx(ANSWERS[case][f"settle_{worse}_ramp_us"], rel=PRINTED)
    assert figures["core_ok_ratio"] == pytest.approx(ANSWERS[case][f"core_ok_ratio_{worse}"], rel=PRINTED)
    assert figures["open_error_mv"] == pytest.approx(ANSWERS[case][f"open_error_{worse}_mv"], rel=PRINTED)


@pytest.mark.parametrize("case, worse", [("startup_fast_worst", "slow"), ("startup_slow_worst", "fast")])
def test_startup_takes_the_larger_overshoot(startup, case, worse, tmp_path, monkeypatch, capsys):
    code, figures, _ = run(startup, tmp_path, "startup.txt", f"{case}.txt", monkeypatch, capsys)
    assert code == 0
    assert figures["vref_overshoot_pct"] == pytest.approx(ANSWERS[case][f"vref_overshoot_{worse}_pct"], rel=PRINTED)
    assert figures["idd_peak_ua"] == pytest.approx(ANSWERS[case][f"idd_peak_{worse}_ua"], rel=PRINTED)


def test_startup_fails_on_a_missing_column(startup, tmp_path, monkeypatch, capsys):
    code, figures, errors = run(startup, tmp_path, "startup.txt", "startup_no_inn.txt", monkeypatch, capsys)
    assert code != 0 and not figures and "no column v(xslow.inn)" in errors


@pytest.mark.parametrize("case", GARBLED)
def test_startup_fails_on_a_garbled_file(startup, case, tmp_path, monkeypatch, capsys):
    code, figures, errors = run(startup, tmp_path, "startup.txt", case, monkeypatch, capsys)
    assert code != 0 and not figures and errors.startswith("startup_post: read_table")
