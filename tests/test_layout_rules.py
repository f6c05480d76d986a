import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
SPEC = importlib.util.spec_from_file_location("rules", RULES)
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)

ACTIV, PSD, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (1, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


def write(path, shapes):
    """Boxes are given as (left, bottom, right, top), polygons as a list of points."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    for layer, shape in shapes:
        if isinstance(shape[0], tuple):
            cell.shapes(layout.layer(*layer)).insert(db.DPolygon([db.DPoint(*point) for point in shape]))
        else:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*shape))
    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(RULES), *map(str, paths)], capture_output=True, text=True)


# CLEAN CASE
# An NMOS active 15 um from a tie, and every wide line beside another at exactly its least space.
CLEAN = [
    (ACTIV, (0, 0, 2, 2)),
    (ACTIV, (17, 0, 18, 1)), (PSD, (16.97, -0.03, 18.03, 1.03)),
    (METAL1, (0, 5, 1, 10)), (METAL1, (1.22, 5, 1.42, 10)),
    (METAL2, (0, 12, 0.5, 17)), (METAL2, (0.74, 12, 0.94, 17)),
    (TOPMETAL2, (0, 40, 6, 100)), (TOPMETAL2, (11, 40, 13, 100)),
    *[(layer, (0, 20, 11, 35)) for layer in (METAL1, METAL2, METAL3, METAL4, METAL5)],
    *[(layer, (11.6, 20, 22.6, 35)) for layer in (METAL1, METAL2, METAL3, METAL4, METAL5)],
    *[(layer, (0, 12, 0.5, 17)) for layer in (METAL3, METAL4, METAL5)],
    *[(layer, (0.74, 12, 0.94, 17)) for layer in (METAL3, METAL4, METAL5)],
]

# PLANTED VIOLATIONS
# One a rule entry, each with the start of the message it must give. A violation of a 10 um entry
# keeps the space of the narrower entry, so that only its own entry can fail.
def narrow_entry(layer):
    return [(layer, (-0.43, 12, -0.23, 17))]


def wide_entry(layer):
    return [(layer, (-11.5, 20, -0.5, 35))]


VIOLATIONS = {
    "LU.b": ("LU.b", [(ACTIV, (-25, 0, -23, 2))]),
    "Metal1 above 0.3 um": ("Metal1: space under 0.22 um beside a line wider than 0.3 um", [(METAL1, (-1.2, 5, -0.2, 10))]),
    "Metal1 above 10 um": ("Metal1: space under 0.6 um beside a line wider than 10 um", wide_entry(METAL1)),
    "Metal2 above 0.39 um": ("Metal2: space under 0.24 um beside a line wider than 0.39 um",
                             [(METAL2, (0.5 + 0.23, 18, 0.93, 19.5)), (METAL2, (0, 18, 0.5, 19.5))]),
    "Metal2 above 10 um": ("Metal2: space under 0.6 um beside a line wider than 10 um", wide_entry(METAL2)),
    "Metal3 above 0.39 um": ("Metal3: space under 0.24 um beside a line wider than 0.39 um", narrow_entry(METAL3)),
    "Metal3 above 10 um": ("Metal3: space under 0.6 um beside a line wider than 10 um", wide_entry(METAL3)),
    "Metal4 above 0.39 um": ("Metal4: space under 0.24 um beside a line wider than 0.39 um", narrow_entry(METAL4)),
    "Metal4 above 10 um": ("Metal4: space under 0.6 um beside a line wider than 10 um", wide_entry(METAL4)),
    "Metal5 above 0.39 um": ("Metal5: space under 0.24 um beside a line wider than 0.39 um", narrow_entry(METAL5)),
    "Metal5 above 10 um": ("Metal5: space under 0.6 um beside a line wider than 10 um", wide_entry(METAL5)),
    "TopMetal2 above 5 um": ("TopMetal2: space under 5 um beside a line wider than 5 um", [(TOPMETAL2, (-10, 40, -4, 100))]),
}

# TAPERED LINES
# Metal1 1 um wide for 5 um, then 0.2 um wide for 5 um more, with its straight side 0.2 um from a
# narrow line over the whole 10 um. The wide part alone runs 5 um beside it.
TAPERED = [(METAL1, [(0, 45), (1, 45), (1, 55), (0.8, 55), (0.8, 50), (0, 50)]), (METAL1, (1.2, 45, 1.4, 55))]
# The same line with a wide part of 0.8 um, so that only its narrow part runs beside the other.
NARROW_END = [(METAL1, [(0, 45), (1, 45), (1, 55), (0.8, 55), (0.8, 45.8), (0, 45.8)]), (METAL1, (1.2, 45, 1.4, 55))]


def test_clean_block_passes(tmp_path):
    result = run(write(tmp_path / "clean.gds", CLEAN))
    assert result.returncode == 0, result.stdout
    assert "pass" in result.stdout


@pytest.mark.parametrize("rule", VIOLATIONS)
def test_planted_violation_fails(tmp_path, rule):
    message, shapes = VIOLATIONS[rule]
    found = rules.check(write(tmp_path / "planted.gds", CLEAN + shapes))
    assert found and all(line.startswith(message) for line in found), found


def test_every_rule_entry_has_a_planted_violation():
    entries = {"LU.b"} | {f"{name} above {width:g} um" for _, name, width, _, _ in rules.WIDE_METAL}
    assert len(entries) == 1 + len(rules.WIDE_METAL)
    assert entries == set(VIOLATIONS)


def test_tapered_line_fails_beside_its_wide_part(tmp_path):
    found = rules.check(write(tmp_path / "tapered.gds", CLEAN + TAPERED))
    assert found and all(line.startswith("Metal1: space under 0.22 um beside a line wider than 0.3 um") for line in found), found


def test_tapered_line_passes_beside_its_narrow_end(tmp_path):
    assert rules.check(write(tmp_path / "narrow_end.gds", CLEAN + NARROW_END)) == []


def test_short_run_beside_wide_line_passes(tmp_path):
    # 0.2 um from a wide Metal1 line, but over a run of only 0.8 um
    result = run(write(tmp_path / "short.gds", CLEAN + [(METAL1, (1.2, 11.2, 1.4, 12)), (METAL1, (0, 10.5, 1, 12))]))
    assert result.returncode == 0, result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stdout


def test_missing_layer_fails(tmp_path):
    result = run(write(tmp_path / "no_activ.gds", [(METAL1, (0, 0, 1, 1))]))
    assert result.returncode == 2
    assert "Activ" in result.stdout


def test_every_file_is_checked(tmp_path):
    clean = write(tmp_path / "clean.gds", CLEAN)
    planted = write(tmp_path / "planted.gds", CLEAN + VIOLATIONS["LU.b"][1])
    result = run(clean, planted)
    assert result.returncode == 1
    assert f"pass {clean}" in result.stdout and f"FAIL {planted}" in result.stdout
