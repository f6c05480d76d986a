import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV, PSD, METAL1, METAL2, METAL3, TOPMETAL2 = (1, 0), (14, 0), (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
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
    (METAL3, (0, 20, 11, 35)), (METAL3, (11.6, 20, 22.6, 35)),
    (TOPMETAL2, (0, 40, 6, 100)), (TOPMETAL2, (11, 40, 13, 100)),
]

VIOLATIONS = {
    "LU.b": [(ACTIV, (-25, 0, -23, 2))],
    "Metal1": [(METAL1, (-1.2, 5, -0.2, 10))],
    "Metal2": [(METAL2, (0.5 + 0.23, 18, 0.93, 19.5)), (METAL2, (0, 18, 0.5, 19.5))],
    "Metal3": [(METAL3, (-11.5, 20, -0.5, 35))],
    "TopMetal2": [(TOPMETAL2, (-10, 40, -4, 100))],
}


def test_clean_block_passes(tmp_path):
    result = run(write(tmp_path / "clean.gds", CLEAN))
    assert result.returncode == 0, result.stdout
    assert "pass" in result.stdout


@pytest.mark.parametrize("rule", VIOLATIONS)
def test_planted_violation_fails(tmp_path, rule):
    result = run(write(tmp_path / "planted.gds", CLEAN + VIOLATIONS[rule]))
    assert result.returncode == 1, result.stdout
    failures = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    assert failures and all(f": {rule}" in line for line in failures), result.stdout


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
    planted = write(tmp_path / "planted.gds", CLEAN + VIOLATIONS["LU.b"])
    result = run(clean, planted)
    assert result.returncode == 1
    assert f"pass {clean}" in result.stdout and f"FAIL {planted}" in result.stdout
