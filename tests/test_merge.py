import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

CASE = (ROOT / "tests/cases/extracted_parallel.spice").read_text()


def devices(text):
    return [line for line in text.splitlines() if " sg13_lv_nmos " in line]


def value(line, name):
    return float(re.search(rf"\b{name}=(\S+)", line)[1])


def test_parallel_fingers_become_one_device():
    lines = devices(merge.merge(CASE))
    assert len(lines) == 2
    level = next(line for line in lines if " x x x_1 " in line or " x_1 x x " in line)
    assert value(level, "m") == 3
    assert "m=1" in next(line for line in lines if line.startswith("X3 "))


def test_junctions_keep_their_total():
    level = next(line for line in devices(merge.merge(CASE)) if "m=3" in line)
    # node x carries 4 + 4 + 1 pF of junction over the three fingers, x_1 carries 2 + 2 + 2 pF
    drain, source = level.split()[1], level.split()[3]
    on_x = "as" if source == "x" else "ad"
    on_x1 = "ad" if on_x == "as" else "as"
    assert value(level, on_x) * 3 == pytest.approx(9e-12)
    assert value(level, on_x1) * 3 == pytest.approx(6e-12)
    assert {drain, source} == {"x", "x_1"}


def test_capacitors_and_ports_pass_unchanged():
    merged = merge.merge(CASE)
    assert "C0 x vss 1.5f" in merged and "C1 a x 0.2f" in merged
    assert ".subckt cell a x vss" in merged and ".ends cell" in merged


def test_other_sizes_stay_apart():
    text = CASE.replace("X1 x x x_1 vss sg13_lv_nmos ad=4p pd=20u as=2p ps=10u w=11.5u", "X1 x x x_1 vss sg13_lv_nmos ad=4p pd=20u as=2p ps=10u w=11u")
    assert len(devices(merge.merge(text))) == 3


@pytest.mark.parametrize("text,message", [
    ("* nothing\n.subckt cell a\nC0 a 0 1f\n.ends\n", "no MOS"),
    (CASE.replace("pre_layout=0\nX3", "pre_layout=0 m=2\nX3"), "already has m"),
    (CASE.replace("as=1p", "as=1q"), "cannot read"),
    (CASE.replace("pre_layout=0\nX3", "pre_layout=0 stray\nX3"), "not a name=value"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(merge.MergeError, match=message):
        merge.merge(text)


def test_missing_file_fails(tmp_path):
    assert merge.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
