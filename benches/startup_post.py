#!/usr/bin/env python3
"""Figures of the startup bench for each supply ramp: VREF settle time, core_ok against the core current, and the amplifier input at the earliest open edge."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mysticnull import measure  # noqa: E402

RAMPS = {"fast": 10e-6, "slow": 1e-3}
CLOCK_PERIOD = 10e-6


def settle_cycles():
    """SETTLE_CYCLES of the state machine, the clock edges with the synchronized core_ok high before the loop opens."""
    text = (ROOT / "rtl" / "sar_control.sv").read_text()
    found = re.search(r"localparam\s+int\s+SETTLE_CYCLES\s*=\s*(\d+)\s*;", text)
    if not found:
        raise measure.MeasureError("SETTLE_CYCLES not found in rtl/sar_control.sv")
    return int(found.group(1))


def figures(wave, name, ramp_end, cycles):
    t = wave["time"]
    core = wave[f"v(x{name}.b)"] - wave[f"v(x{name}.xcore.x)"]
    final = core[-1]
    if final <= 0:
        raise measure.MeasureError(f"{name} ramp: the core carries no current at the end of the run")
    core_ok = wave[f"v(x{name}.core_ok)"]
    half = core_ok[-1] / 2
    if core_ok[-1] < 0.8 * wave[f"v(vdd_{name})"][-1]:
        raise measure.MeasureError(f"{name} ramp: core_ok is low at the end of the run")

    # rst_n is held low until vdd is inside its range, so core_ok counts from the end of the ramp on.
    # There, wherever core_ok is high, the core must carry at least the row's share of its final current.
    high = core_ok > half
    rises = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    falls = np.nonzero(~high[1:] & high[:-1])[0] + 1
    counted = high & (t >= ramp_end)
    if not np.any(counted):
        raise measure.MeasureError(f"{name} ramp: core_ok is never high after the ramp")
    last_rise = measure.crossing(t, core_ok, half, after=t[rises[-1] - 1]) if len(rises) else t[0]

    # The first clock edge after both core_ok and reset release can follow at once, so the earliest
    # open edge comes SETTLE_CYCLES + 1 periods after the later of the two. rst_n is released at the
    # end of the ramp, once vdd is inside its range.
    opened = max(last_rise, ramp_end) + (cycles + 1) * CLOCK_PERIOD
    offset = wave[f"v(x{name}.a)"] - wave[f"v(x{name}.inn)"]
    vref = wave[f"v(vref_{name})"]
    return {
        f"settle_{name}_ramp_us": measure.settle_time(t, wave[f"v(vref_{name})"], ramp_end) * 1e6,
        f"core_ok_us_{name}": last_rise * 1e6,
        f"core_ok_ratio_{name}": float(np.min(core[counted])) / final,
        f"core_ok_falls_{name}": len(falls),
        f"open_{name}_us": opened * 1e6,
        f"open_error_{name}_mv": abs(float(np.interp(opened, t, offset)) - offset[-1]) * 1e3,
        f"offset_settled_{name}_mv": offset[-1] * 1e3,
        f"vref_overshoot_{name}_pct": (float(np.max(vref)) / vref[-1] - 1) * 100,
        f"idd_peak_{name}_ua": float(np.max(-wave[f"i(v{name})"])) * 1e6,
        f"core_peak_{name}": float(np.max(core)) / final,
    }


def both_ramps(wave):
    """The figures of each ramp, and each bound figure taken at the worse ramp."""
    cycles = settle_cycles()
    found = {}
    for name, end in RAMPS.items():
        found.update(figures(wave, name, end, cycles))
    found["settle_us"] = max(found[f"settle_{name}_ramp_us"] for name in RAMPS)
    found["core_ok_ratio"] = min(found[f"core_ok_ratio_{name}"] for name in RAMPS)
    found["open_error_mv"] = max(found[f"open_error_{name}_mv"] for name in RAMPS)
    found["vref_overshoot_pct"] = max(found[f"vref_overshoot_{name}_pct"] for name in RAMPS)
    found["idd_peak_ua"] = max(found[f"idd_peak_{name}_ua"] for name in RAMPS)
    found["core_peak"] = max(found[f"core_peak_{name}"] for name in RAMPS)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return measure.report("startup_post", folder / "startup.txt", both_ramps)


if __name__ == "__main__":
    sys.exit(main())
