#!/usr/bin/env python3
"""Figures of the power-up with supply events after calibration: the code and cal_done kept, the steps and the dip."""

import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
from mysticnull import measure  # noqa: E402
import supply_step_post  # noqa: E402

DIP_LEVEL = 0.4
SETTLED = 20e-6


def code(wave, time, vdd):
    return sum((float(np.interp(time, wave["time"], wave[f"v(xdut.d{bit})"])) > vdd / 2) << bit for bit in range(6))


def figures(wave, vdd):
    t = wave["time"]
    supply = wave["v(vdd)"]
    done = measure.crossing(t, wave["v(cal_done)"], vdd / 2)

    # The dip is where vdd falls halfway to 0.4 V, which no step inside the range does, and it returns
    # where vdd starts to rise again.
    steps_end = done + 10e-6
    middle = measure.crossing(t, supply, (vdd + DIP_LEVEL) / 2, rising=False, after=steps_end)
    dip = measure.crossing(t, supply, vdd - 0.01 * (vdd - DIP_LEVEL), rising=False, after=middle - 5e-6)
    bottom = float(np.min(supply[t > dip]))
    back = measure.crossing(t, supply, bottom + 0.01 * (vdd - bottom), rising=True, after=dip)

    # STEPS
    before = t < dip - 10e-6
    steps = supply_step_post.figures(measure.Table(wave.path, {name: values[before] for name, values in wave.items()}),
                                     start=steps_end)

    # DIP
    level = measure.mean(t, wave["v(vref)"], dip - SETTLED, dip)
    recovery = measure.settle_time(t, wave["v(vref)"], back, final=level)

    # CODE AND CAL_DONE
    high = wave["v(cal_done)"] > supply / 2
    after = t > done + 1e-6
    drops = int(np.count_nonzero(high[after][:-1] & ~high[after][1:]))
    kept = code(wave, steps_end, vdd)
    final = code(wave, t[-1], vdd)
    return {
        "cal_done_us": done * 1e6,
        "code": kept,
        "code_end": final,
        "code_changes": bin(kept ^ final).count("1"),
        "cal_done_drops": drops,
        "vref_mv": level * 1e3,
        "step_dev_pct": steps["step_dev_pct"],
        "step_recovery_us": steps["step_recovery_us"],
        "dip_vref_min_mv": float(np.min(wave["v(vref)"][t > dip])) * 1e3,
        "dip_recovery_us": recovery * 1e6,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    return measure.report("powerup_events_post", folder / "powerup_events.txt", lambda wave: figures(wave, vdd))


if __name__ == "__main__":
    sys.exit(main())
