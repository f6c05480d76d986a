#!/usr/bin/env python3

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mysticnull import measure, model  # noqa: E402

CONFIG = "signoff/mystic_null.toml"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
LEAVES = "schematic, drawn leaves extracted"

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})


class MissingData(RuntimeError):
    pass


# RUNS

def commit():
    """The commit of the sources, marked dirty when a tracked file outside doc/ has changed."""
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    # doc/ is left out, because this script rewrites the plots between its runs and no bench reads it.
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                             cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or changed.returncode != 0:
        return "unknown"
    return head.stdout.strip() + ("-dirty" if changed.stdout.strip() else "")


def simulate(runs, bench, corners):
    """Run one bench at the corners into runs/BENCH and note the commit it ran on."""
    out = runs / bench
    log = runs / f"{bench}.log"
    runs.mkdir(parents=True, exist_ok=True)
    (runs / f"{bench}.commit").unlink(missing_ok=True)
    sources = commit()
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "-j", "2", "--out", str(out)]
    print(" ".join(command), flush=True)
    with open(log, "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    (runs / f"{bench}.commit").write_text(sources + "\n")


def run_commit(runs, bench):
    stamp = runs / f"{bench}.commit"
    if not stamp.is_file():
        raise MissingData(f"{bench}: no record of the commit its runs were made on ({stamp}); run without --reuse")
    return stamp.read_text().strip()


def data_file(runs, bench, corner, name):
    """The file a run wrote in its run folder. The folder is named after the corner, followed by the
    row's own conditions where it has any (tt_temp_27)."""
    base = runs / bench / "spec" / bench
    found = [path for path in base.glob(f"{corner}*/{name}")
             if path.parent.name == corner or path.parent.name.startswith(corner + "_")]
    if not found:
        log = runs / f"{bench}.log"
        lines = log.read_text().splitlines() if log.is_file() else []
        last = f" (signoff: {lines[-1]})" if lines else ""
        raise MissingData(f"{bench} at {corner}: no {name} in a run folder under {base}{last}; "
                          f"see {log} and the run's run.log")
    if len(found) > 1:
        raise MissingData(f"{bench} at {corner}: more than one {name} under {base}")
    return found[0]


def table(runs, bench, corner, name):
    try:
        return measure.read_table(data_file(runs, bench, corner, name))
    except measure.MeasureError as error:
        raise MissingData(f"{bench} at {corner}: {error}") from None


def samples(path):
    lines = path.read_text().split()
    if not lines or lines[0] != "vref_mv":
        raise MissingData(f"{path}: the first line must be vref_mv")
    try:
        values = np.array([float(word) for word in lines[1:]])
    except ValueError:
        raise MissingData(f"{path}: a sample is not a number") from None
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MissingData(f"{path}: holds {len(values)} samples, or one that is not finite")
    return values


# FIGURES

def source(figure, text):
    figure.suptitle(text, x=0.01, ha="left", fontsize=6, color="0.4")


def save(figure, path):
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def vref_curves(runs, out, bench, data, abscissa, span, xlabel, title, name):
    """VREF of one bench at tt, slow and fast against the swept quantity, inside span."""
    figure, axis = plt.subplots(figsize=(4.8, 3.0), layout="constrained")
    for corner in CORNERS:
        wave = table(runs, bench, corner, data)
        swept = wave[abscissa] if abscissa else wave[next(iter(wave))]
        inside = (swept >= span[0] - 1e-9) & (swept <= span[1] + 1e-9)
        axis.plot(swept[inside], wave["v(vref)"][inside] * 1e3, color=COLOURS[corner], label=corner)
    axis.set_xlabel(xlabel)
    axis.set_ylabel("VREF (mV)")
    axis.set_xlim(*span)
    axis.legend(title=title, frameon=False, ncol=3, loc="center", bbox_to_anchor=(0.5, 0.35))
    source(figure, f"{bench}, commit {run_commit(runs, bench)}, {LEAVES}")
    save(figure, out / name)


def vref_temperature(runs, out):
    vref_curves(runs, out, "tempco", "sweep.txt", None, (0, 70), "Temperature (C)", "vdd 1.2 V", "vref_temperature.png")


def vref_supply(runs, out):
    vref_curves(runs, out, "linereg", "linereg.txt", "v-sweep", (0.9, 1.32), "vdd (V)", "27 C, code 100000", "vref_supply.png")


def powerup(runs, out):
    wave = table(runs, "powerup", "tt", "powerup.txt")
    time = wave["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(4.8, 3.6), sharex=True, layout="constrained",
                                         height_ratios=(1, 1.4))
    top.plot(time, wave["v(vdd)"], color="black", label="vdd")
    top.plot(time, wave["v(cal_done)"], color="tab:green", linestyle="--", label="cal_done")
    top.set_ylabel("V")
    top.legend(frameon=False, loc="center right")
    bottom.plot(time, wave["v(vref)"] * 1e3, color="tab:red")
    bottom.set_ylabel("VREF (mV)")
    bottom.set_ylim(bottom=0)
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(0, time[-1])
    source(figure, f"powerup at tt, 10 us ramp, commit {run_commit(runs, 'powerup')}, {LEAVES}")
    save(figure, out / "powerup.png")


def supply_steps(runs, out):
    """VREF against its level before the first step, while the supply steps to the other end of its
    range and back, at tt, slow and fast."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(4.8, 3.6), sharex=True, layout="constrained",
                                         height_ratios=(1, 1.4))
    for corner in CORNERS:
        wave = table(runs, "supply_step", corner, "supply_step.txt")
        time = wave["time"] * 1e6
        settled = np.interp(199.0, time, wave["v(vref)"])
        shown = time >= 150.0
        top.plot(time[shown], wave["v(vdd)"][shown], color=COLOURS[corner], label=corner)
        bottom.plot(time[shown], (wave["v(vref)"][shown] / settled - 1) * 100, color=COLOURS[corner])
    top.set_ylabel("vdd (V)")
    top.legend(frameon=False, ncol=3, loc="center")
    bottom.set_ylabel("VREF error (%)")
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(150, time[-1])
    source(figure, f"supply_step, commit {run_commit(runs, 'supply_step')}, {LEAVES}")
    save(figure, out / "supply_steps.png")


def loop_gain(runs, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(4.8, 3.8), sharex=True, layout="constrained")
    for corner in CORNERS:
        wave = table(runs, "loop", corner, "loop.txt")
        frequency = wave["frequency"]
        gain.semilogx(frequency, wave["gain_db"], color=COLOURS[corner], label=corner)
        phase.semilogx(frequency, wave["phase_deg"], color=COLOURS[corner])
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    gain.set_ylabel("Loop gain (dB)")
    gain.set_ylim(-40, 90)
    gain.legend(frameon=False)
    phase.set_ylabel("Phase (deg)")
    phase.set_ylim(-360, 0)
    phase.set_yticks(range(-360, 1, 90))
    phase.set_xlabel("Frequency (Hz)")
    phase.set_xlim(frequency[0], 1e7)
    source(figure, f"loop, broken at the amplifier output, commit {run_commit(runs, 'loop')}, {LEAVES}")
    save(figure, out / "loop_gain.png")


def spread(runs, out):
    figure, axis = plt.subplots(figsize=(4.8, 3.0), layout="constrained")
    for corner in ("slow", "fast"):
        values = samples(data_file(runs, "model", corner, "model_samples.txt"))
        label = (f"{corner}: mean {values.mean():.1f} mV, 3 sigma {model.three_sigma_pct(values):.2f} %, "
                 f"{len(values)} samples")
        axis.hist(values, bins=40, histtype="stepfilled", alpha=0.5, color=COLOURS[corner], label=label)
    axis.set_xlabel("VREF after calibration (mV)")
    axis.set_ylabel("Samples")
    axis.set_ylim(top=axis.get_ylim()[1] * 1.3)
    axis.legend(frameon=False, fontsize=7)
    source(figure, f"model, commit {run_commit(runs, 'model')}, error model")
    save(figure, out / "spread.png")


PLOTS = {
    "tempco": (vref_temperature, CORNERS),
    "linereg": (vref_supply, CORNERS),
    "powerup": (powerup, ("tt",)),
    "supply_step": (supply_steps, CORNERS),
    "loop": (loop_gain, CORNERS),
    "model": (spread, ("slow", "fast")),
}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from bench runs")
    parser.add_argument("benches", nargs="*", metavar="BENCH",
                        help=f"benches to plot, of {', '.join(PLOTS)} (default all)")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "plots", help="folder of the runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNGs")
    parser.add_argument("--reuse", action="store_true", help="draw from the runs already in --runs")
    options = parser.parse_args()
    unknown = set(options.benches) - set(PLOTS)
    if unknown:
        parser.error(f"no plot for {', '.join(sorted(unknown))}")

    failures = []
    for bench in options.benches or PLOTS:
        draw, corners = PLOTS[bench]
        if not options.reuse:
            simulate(options.runs, bench, corners)
        try:
            draw(options.runs, options.out)
        except (MissingData, measure.MeasureError) as error:
            failures.append(str(error))
            print(f"plots: {error}", file=sys.stderr)
    if failures:
        print(f"plots: {len(failures)} plot(s) not drawn, their runs left no data", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
