"""Sum up a many-sample power-up run of the design review.

Reads the figures that the powerup bench printed for each mismatch sample in a run folder of
``signoff sim`` (spec/powerup/CORNER_sample_N/post.log) and prints, for each corner, the samples
found, those that printed no offset, the worst offset after calibration and the count above the
specification's 0.5 mV. A sample without its figure is counted and named, never taken as a pass.
The summary is printed for the design-review record only; no row of CI reads it.

    python3 review/powerup_samples.py build/review/powerup100
"""

import re
import sys
from pathlib import Path

LIMIT_MV = 0.5
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(post_log):
    """The name = value lines of one sample's post-processing log."""
    found = {}
    for line in post_log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def main(run_folder):
    runs = sorted(Path(run_folder, "spec", "powerup").glob("*_sample_*"))
    if not runs:
        print(f"no samples under {run_folder}/spec/powerup", file=sys.stderr)
        return 1
    corners = {}
    for run in runs:
        corner, number = run.name.rsplit("_sample_", 1)
        post_log = run / "post.log"
        sample = figures(post_log) if post_log.exists() else {}
        corners.setdefault(corner, []).append((int(number), sample))
    missing_any = False
    for corner, samples in sorted(corners.items()):
        samples.sort()
        missing = [n for n, s in samples if "offset_after_mv" not in s]
        judged = [(abs(s["offset_after_mv"]), n, s) for n, s in samples if "offset_after_mv" in s]
        above = [n for off, n, s in judged if off > LIMIT_MV]
        print(f"{corner}: {len(samples)} samples, {len(missing)} without an offset figure"
              + (f" (samples {', '.join(map(str, missing))})" if missing else ""))
        if judged:
            worst, number, sample = max(judged, key=lambda entry: entry[0])
            print(f"{corner}: worst |offset_after| {worst:.3f} mV at sample {number}"
                  f" (code {sample.get('code', float('nan')):.0f},"
                  f" offset before {sample.get('offset_before_mv', float('nan')):.3f} mV)")
            print(f"{corner}: {len(above)} samples above {LIMIT_MV} mV"
                  + (f" (samples {', '.join(map(str, above))})" if above else ""))
            for name in ("settle_us", "vref_mv", "offset_before_mv"):
                values = [s[name] for n, s in samples if name in s]
                if values:
                    print(f"{corner}: {name} from {min(values):.4g} to {max(values):.4g}")
        missing_any = missing_any or bool(missing)
    return 1 if missing_any else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
