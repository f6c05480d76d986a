import json
from pathlib import Path

import numpy as np
import pytest

from mysticnull import measure

CASES = Path(__file__).resolve().parent / "cases"
ANSWERS = json.loads((CASES / "answers.json").read_text())


def table(name):
    return measure.read_table(CASES / name)


# SETTLE TIME

@pytest.mark.parametrize("name", ["settle_rising", "settle_falling", "settle_ringing"])
def test_settle_time_of_known_curves(name):
    wave = table(f"{name}.txt")
    found = measure.settle_time(wave["time"], wave["v(vref)"], ANSWERS[name]["start"])
    assert found == pytest.approx(ANSWERS[name]["answer"], rel=1e-4)


def test_settle_time_counts_from_the_start_given():
    wave = table("settle_rising.txt")
    found = measure.settle_time(wave["time"], wave["v(vref)"], 5e-6)
    assert found == pytest.approx(ANSWERS["settle_rising"]["answer"] - 5e-6, rel=1e-4)


def test_settle_time_fails_when_still_moving():
    t = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError, match="still outside"):
        measure.settle_time(t, np.sin(2 * np.pi * t / 1e-4) + 2, 0, final=2.5)


@pytest.mark.parametrize("name", ["ready_done_late", "ready_done_early"])
def test_ready_time_takes_the_later_event(name):
    wave = table(f"{name}.txt")
    found = measure.ready_time(wave["time"], wave["v(vref)"], wave["v(cal_done)"], 0.0, 0.6)
    # the 20 ns edge of cal_done falls between two samples 100 ns apart, so up to 40 ns of interpolation
    assert found == pytest.approx(ANSWERS[name]["answer"], abs=50e-9)


def test_ready_time_fails_without_cal_done():
    wave = table("settle_rising.txt")
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.ready_time(wave["time"], wave["v(vref)"], np.zeros_like(wave["time"]), 0.0, 0.6)


# EDGES AND AVERAGES

def test_crossing_finds_each_edge_of_two_pulses():
    wave = table("two_pulses.txt")
    answer = ANSWERS["two_pulses"]
    t, done = wave["time"], wave["v(cal_done)"]
    assert measure.crossing(t, done, 0.6) == pytest.approx(answer["rises"][0], abs=1e-9)
    assert measure.crossing(t, done, 0.6, rising=False) == pytest.approx(answer["falls"][0], abs=1e-9)
    assert measure.crossing(t, done, 0.6, after=answer["between"]) == pytest.approx(answer["rises"][1], abs=1e-9)
    assert measure.crossing(t, done, 0.6, rising=False, after=answer["between"]) == pytest.approx(answer["falls"][1], abs=1e-9)


def test_crossing_fails_when_no_edge_follows():
    wave = table("two_pulses.txt")
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.crossing(wave["time"], wave["v(cal_done)"], 0.6, rising=False, after=90e-6)


def test_mean_keeps_the_window_ends():
    wave = table("square_law.txt")
    answer = ANSWERS["square_law"]
    exact = (answer["stop"] ** 3 - answer["start"] ** 3) / 3 / (answer["stop"] - answer["start"])
    # the trapezoid over a 0.1 s grid of t^2 errs by (0.1)^2 / 6 at most
    found = measure.mean(wave["time"], wave["v(vref)"], answer["start"], answer["stop"])
    assert found == pytest.approx(exact, abs=0.1 ** 2 / 6)


# OFFSET

@pytest.mark.parametrize("name,sign", [("offset_positive.txt", 1), ("offset_negative.txt", -1)])
def test_offset_sign_and_magnitude(name, sign):
    wave = table(name)
    answer = ANSWERS["offset"]
    after = measure.offset(wave["time"], wave["v(inp)"], wave["v(a)"], answer["start"], answer["stop"])
    assert after == pytest.approx(sign * answer["after"], rel=1e-6)
    size = measure.offset(wave["time"], wave["v(inp)"], wave["v(a)"], answer["start"], answer["stop"], magnitude=True)
    assert size == pytest.approx(answer["after"], rel=1e-6)
    before = measure.offset(wave["time"], wave["v(inp)"], wave["v(a)"], answer["before_start"], answer["before_stop"])
    assert before == pytest.approx(sign * answer["before"], rel=1e-6)


def test_offset_window_outside_the_run_fails():
    wave = table("offset_positive.txt")
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.offset(wave["time"], wave["v(inp)"], wave["v(a)"], 250e-6, 400e-6)


def test_extreme_keeps_the_sign_of_the_largest():
    t = np.linspace(0, 1, 11)
    assert measure.extreme(t, np.array([0, 1, -3, 2, 0, 0, 0, 0, 0, 0, 0.0]), 0, 1) == pytest.approx(-3)
    assert measure.extreme(t, np.array([0, -1, 3, -2, 0, 0, 0, 0, 0, 0, 0.0]), 0, 1) == pytest.approx(3)


# BOX TC

def test_box_tc_of_a_bowl():
    wave = table("tc_bowl.txt")
    assert measure.box_tc(wave["temp"], wave["v(vref)"]) == pytest.approx(ANSWERS["tc_bowl"]["answer"], rel=1e-3)


@pytest.mark.parametrize("name", ["tc_rising.txt", "tc_falling.txt"])
def test_box_tc_of_a_line_either_way(name):
    wave = table(name)
    assert measure.box_tc(wave["temp"], wave["v(vref)"]) == pytest.approx(ANSWERS["tc_line"]["answer"], rel=1e-6)


def test_box_tc_needs_a_rising_sweep():
    with pytest.raises(measure.MeasureError, match="rise strictly"):
        measure.box_tc([70, 35, 0], [0.3, 0.31, 0.3])


# GARBLED INPUT

@pytest.mark.parametrize("name,message", [
    ("garbled_word.txt", "not a number"),
    ("garbled_columns.txt", "columns"),
    ("garbled_empty.txt", "no waveform"),
    ("absent.txt", "cannot read"),
])
def test_garbled_files_fail_clearly(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(CASES / name)


def test_missing_column_fails_clearly():
    wave = table("settle_rising.txt")
    with pytest.raises(measure.MeasureError, match=r"no column v\(cal_done\)"):
        wave["v(cal_done)"]


def test_nan_in_a_waveform_fails():
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.box_tc([0, 35, 70], [0.3, float("nan"), 0.3])


# TEMPERATURE SWEEPS

def test_a_downward_sweep_comes_back_rising_within_the_range():
    temperature, columns = measure.temperature_sweep(CASES / "sweep_down.txt")
    assert temperature[0] == 0 and temperature[-1] == 70 and np.all(np.diff(temperature) > 0)
    assert columns["v(vref)"] == pytest.approx(0.3 + 1e-5 * temperature)


@pytest.mark.parametrize("name", ["sweep_short.txt", "sweep_short_hot.txt"])
def test_a_sweep_that_stops_short_fails(name):
    with pytest.raises(measure.MeasureError, match="does not reach"):
        measure.temperature_sweep(CASES / name)


def test_a_sweep_below_the_range_fails():
    with pytest.raises(measure.MeasureError, match="below 0 C"):
        measure.temperature_sweep(CASES / "sweep_below.txt")


def test_a_garbled_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.temperature_sweep(CASES / "garbled_word.txt")
