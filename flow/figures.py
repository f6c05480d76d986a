#!/usr/bin/env python3

import json
import re
import sys
from pathlib import Path


class ReportError(RuntimeError):
    pass


def route_violations(metrics):
    data = json.loads(Path(metrics).read_text())
    if "detailedroute__route__drc_errors" not in data:
        raise ReportError(f"{metrics} holds no violation count of the detailed router")
    return int(data["detailedroute__route__drc_errors"])


def derate_percent(sdc):
    """The smaller deviation of the early and late derates from 1, for cells and nets alike."""
    found = {}
    for line in Path(sdc).read_text().splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if any(option in words for option in ("-cell_check", "-clock", "-data", "-rise", "-fall")):
            continue
        value = float(words[-1])
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words] or ["cell_delay", "net_delay"]
        for when in ("early", "late"):
            if f"-{when}" in words:
                for kind in kinds:
                    found[when, kind] = value
    wanted = [(when, kind) for when in ("early", "late") for kind in ("cell_delay", "net_delay")]
    missing = [f"{when} {kind}" for when, kind in wanted if (when, kind) not in found]
    if missing:
        raise ReportError(f"{sdc} holds no derate for: {', '.join(missing)}")
    return min(min(1 - found["early", kind], found["late", kind] - 1) for kind in ("cell_delay", "net_delay")) * 100


def slack(report):
    """The worst slack over the path groups of a report_checks report."""
    text = Path(report).read_text()
    values = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", text, re.M)
    if not values:
        raise ReportError(f"{report} holds no slack")
    return min(float(value) for value in values)


def main():
    metrics, folder = sys.argv[1:3]
    folder = Path(folder)
    try:
        figures = {
            "route_violations": route_violations(metrics),
            "derate_pct": derate_percent(folder / "timer.sdc"),
        }
        for corner in ("slow", "fast"):
            figures[f"setup_slack_{corner}_ns"] = slack(folder / f"setup_{corner}.rpt")
            figures[f"hold_slack_{corner}_ns"] = slack(folder / f"hold_{corner}.rpt")
    except (OSError, ValueError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
