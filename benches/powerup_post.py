#!/usr/bin/env python3
"""Figures of the powerup bench, read from the waveform that its deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mysticnull import measure  # noqa: E402

DONE_DEADLINE = 307e-6
IDLE = (330e-6, 380e-6)


def figures(wave, vdd):
    t = wave["time"]
    half = vdd / 2
    done = measure.crossing(t, wave["v(cal_done)"], half)
    if done > DONE_DEADLINE:
        raise measure.MeasureError(f"cal_done rose at {done * 1e6:.1f} us, after the bench clock stopped")
    opened = measure.crossing(t, wave["v(xdut.sel)"], half)
    closed = measure.crossing(t, wave["v(xdut.sel)"], half, rising=False, after=opened)
    plus, minus = wave["v(xdut.a)"], wave["v(xdut.inn)"]
    core = wave["v(xdut.b)"] - wave["v(xdut.xcore.x)"]
    core_ok = measure.crossing(t, wave["v(xdut.core_ok)"], half)
    gate = wave["v(xdut.g)"] - measure.mean(t, wave["v(xdut.g)"], *IDLE)
    bits = [wave[f"v(xdut.d{k})"][-1] > half for k in range(6)]
    return {
        "settle_us": measure.ready_time(t, wave["v(vref)"], wave["v(cal_done)"], 0.0, half) * 1e6,
        "cal_done_us": done * 1e6,
        "vref_mv": measure.mean(t, wave["v(vref)"], *IDLE) * 1e3,
        "offset_before_mv": measure.offset(t, plus, minus, opened - 4.5e-6, opened - 0.5e-6) * 1e3,
        "offset_after_mv": measure.offset(t, plus, minus, *IDLE, magnitude=True) * 1e3,
        "idd_ua": -measure.mean(t, wave["i(vsup)"], *IDLE) * 1e6,
        "code": sum(bit << k for k, bit in enumerate(bits)),
        "core_ok_us": core_ok * 1e6,
        "open_us": opened * 1e6,
        "core_ok_ratio": float(np.interp(core_ok, t, core)) / measure.mean(t, core, *IDLE),
        "core_open_ratio": measure.mean(t, core, opened - 1e-6, opened) / measure.mean(t, core, *IDLE),
        "close_g_step_mv": measure.extreme(t, gate, closed, done) * 1e3,
        "open_g_droop_mv": (np.interp(closed - 0.5e-6, t, wave["v(xdut.g)"]) - np.interp(opened + 2e-6, t, wave["v(xdut.g)"])) * 1e3,
        "search_input_mv": measure.mean(t, plus - minus, opened + 1e-6, closed - 0.5e-6) * 1e3,
        "search_input_peak_mv": measure.extreme(t, plus - minus, opened + 1e-6, closed - 0.5e-6) * 1e3,
        "vref_overshoot_pct": (float(np.max(wave["v(vref)"][t <= done])) / measure.mean(t, wave["v(vref)"], *IDLE) - 1) * 100,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    return measure.report("powerup_post", folder / "powerup.txt", lambda wave: figures(wave, vdd))


if __name__ == "__main__":
    sys.exit(main())
