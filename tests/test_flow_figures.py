import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ANSWERS = json.loads((CASES / "flow_answers.json").read_text())

SPEC = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)


# WORST SLACK OVER PATH GROUPS
# Each report holds the asynchronous and the clk group, in both orders.
@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("order", ["asynchronous_first", "clk_first"])
def test_slack_is_the_worst_over_both_path_groups(check, order):
    assert figures.slack(CASES / f"flow_{check}_{order}.rpt") == pytest.approx(ANSWERS[check], abs=1e-4)


def test_report_without_slack_fails(tmp_path):
    empty = tmp_path / "setup_slow.rpt"
    empty.write_text("No paths found.\n")
    with pytest.raises(figures.ReportError, match="no slack"):
        figures.slack(empty)
