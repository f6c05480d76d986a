#!/usr/bin/env python3
"""Settle time of VREF after the end of each supply ramp of the startup bench, the worse of the two."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mysticnull import measure  # noqa: E402

RAMPS = {"fast": 10e-6, "slow": 1e-3}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = measure.read_table(folder / "startup.txt")
        times = {name: measure.settle_time(wave["time"], wave[f"v(vref_{name})"], end) * 1e6 for name, end in RAMPS.items()}
    except measure.MeasureError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    for name, value in times.items():
        print(f"settle_{name}_ramp_us = {value:.6g}")
    print(f"settle_us = {max(times.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
