#!/usr/bin/env python3
"""Figures of the supply-step bench: the largest excursion of VREF and its recovery after each step."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mysticnull import measure  # noqa: E402

SETTLED = 20e-6  # window before each step that gives the level VREF settles to


def steps(t, vdd, start):
    """The two supply steps after start: where vdd leaves each level by 1 % and by 10 % of the step."""
    before = float(np.interp(start, t, vdd))
    other = float(vdd[np.argmax(np.abs(vdd - before) * (t >= start))])
    if abs(other - before) < 0.1:
        raise measure.MeasureError(f"supply_step: vdd does not step after {start * 1e6:g} us")
    edges = []
    after = start
    for level, target in ((before, other), (other, before)):
        rising = target > level
        leaves = measure.crossing(t, vdd, level + 0.01 * (target - level), rising=rising, after=after)
        moved = measure.crossing(t, vdd, level + 0.1 * (target - level), rising=rising, after=after)
        edges.append((leaves, moved))
        after = moved
    return edges


def figures(wave, start=100e-6):
    t, vref = wave["time"], wave["v(vref)"]
    (starts, first), (leaves, second) = steps(t, wave["v(vdd)"], start)
    settled = measure.mean(t, vref, starts - SETTLED, starts)
    other = measure.mean(t, vref, leaves - SETTLED, leaves)
    final = measure.mean(t, vref, t[-1] - SETTLED, t[-1])
    deviation = float(np.max(np.abs(vref[t >= first] - settled))) / settled

    # The first recovery is read up to where vdd starts the step back.
    held = t < leaves
    recovery_first = measure.settle_time(t[held], vref[held], first, final=other)
    recovery_second = measure.settle_time(t, vref, second, final=final)
    return {
        "vref_mv": settled * 1e3,
        "vref_other_mv": other * 1e3,
        "step_dev_pct": deviation * 100,
        "step_recovery_first_us": recovery_first * 1e6,
        "step_recovery_back_us": recovery_second * 1e6,
        "step_recovery_us": max(recovery_first, recovery_second) * 1e6,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return measure.report("supply_step_post", folder / "supply_step.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
