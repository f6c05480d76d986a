"""Settle time, amplifier offset and box-method temperature coefficient of mystic-null waveforms."""

import math
import sys

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


# INPUT CHECKS

def _curve(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise MeasureError(f"{what}: x and y must be one-dimensional and of equal length")
    if len(x) < 2:
        raise MeasureError(f"{what}: needs at least two points, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: the waveform holds a value that is not a finite number")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: the sweep variable must rise strictly")
    return x, y


def _window(t, y, start, stop, what):
    t, y = _curve(t, y, what)
    if not start < stop:
        raise MeasureError(f"{what}: the window {start:g} to {stop:g} is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"{what}: the window {start:g} to {stop:g} lies outside the run ({t[0]:g} to {t[-1]:g})")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, y)
    return times, values


# EDGES AND AVERAGES

def crossing(t, y, level, rising=True, after=None):
    """First time after `after` at which y crosses level in the given direction, interpolated."""
    t, y = _curve(t, y, "crossing")
    start = t[0] if after is None else after
    below = y < level
    for i in range(1, len(t)):
        if t[i] <= start:
            continue
        edge = below[i - 1] and not below[i] if rising else not below[i - 1] and below[i]
        if edge:
            return float(t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1]))
    raise MeasureError(f"crossing: y never {'rises' if rising else 'falls'} through {level:g} after {start:g}")


def mean(t, y, start, stop):
    """Time average of y over the window, trapezoidal, so an uneven time step does not bias it."""
    times, values = _window(t, y, start, stop, "mean")
    return float(np.trapezoid(values, times) / (stop - start))


def extreme(t, y, start, stop):
    """The value of largest magnitude in the window, with its sign."""
    _, values = _window(t, y, start, stop, "extreme")
    return float(values[np.argmax(np.abs(values))])


# SETTLE TIME

def settle_time(t, y, start, tolerance=0.01, final=None):
    """Time from start after which y stays within tolerance (a fraction) of its final value.

    The final value is the last sample unless given.
    """
    t, y = _curve(t, y, "settle_time")
    if final is None:
        final = y[-1]
    if final == 0:
        raise MeasureError("settle_time: the final value is 0, so a relative band has no width")
    band = abs(final) * tolerance
    outside = np.nonzero(np.abs(y - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("settle_time: the waveform is still outside the band at the end of the run")
    # Interpolate the exit from the band between the last outside sample and the next.
    edge = final + math.copysign(band, y[last] - final)
    fraction = (edge - y[last]) / (y[last + 1] - y[last])
    leaves = t[last] + fraction * (t[last + 1] - t[last])
    return float(max(leaves, start) - start)


def ready_time(t, vref, done, start, threshold, tolerance=0.01):
    """Time from start until cal_done is high and VREF is within tolerance of its settled value, the later of the two."""
    t_done = crossing(t, done, threshold, rising=True, after=start) - start
    t_vref = settle_time(t, vref, start, tolerance)
    return max(t_done, t_vref)


# OFFSET

def offset(t, plus, minus, start, stop, magnitude=False):
    """Input-referred offset: the time average of V(+in) minus V(-in) over the window."""
    t, plus = _curve(t, plus, "offset")
    _, minus = _curve(t, minus, "offset")
    value = mean(t, plus - minus, start, stop)
    return abs(value) if magnitude else value


# TEMPERATURE COEFFICIENT

def box_tc(temperature, vref):
    """Box-method temperature coefficient in ppm/C: (max - min) / (mean * span)."""
    temperature, vref = _curve(temperature, vref, "box_tc")
    span = temperature[-1] - temperature[0]
    average = float(np.mean(vref))
    if average <= 0:
        raise MeasureError("box_tc: VREF must be positive")
    return float((vref.max() - vref.min()) / (average * span) * 1e6)


# WAVEFORM FILES

class Table(dict):
    """Columns by name. A column that the file does not hold is a MeasureError that names it."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path

    def __missing__(self, name):
        raise MeasureError(f"read_table: {self.path} has no column {name} (it has {', '.join(self)})")


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by name."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"read_table: cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"read_table: {path} holds no waveform")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"read_table: {path} line {number} has {len(words)} columns, the header {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"read_table: {path} line {number} holds a word that is not a number") from None
    data = np.array(rows)
    return Table(path, {name.lower(): data[:, i] for i, name in enumerate(names)})


def report(name, path, figures):
    """Print figures(table of path) as the name = value lines that signoff reads, or the reason on
    stderr. Returns the exit code of a post script called name."""
    try:
        found = figures(read_table(path))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


def temperature_sweep(path, low=0.0, high=70.0):
    """A DC temperature sweep from a wrdata file, its points from low to high in rising order.

    The decks sweep downward from just above high and end at low, so the order is put right and the
    points above high are dropped. A sweep that does not reach both ends fails, and so does one that
    goes below low, because it was run over another range than the one it is judged on.
    """
    table = read_table(path)
    temperature = table[next(iter(table))]
    if np.any(temperature < low - 1e-9):
        raise MeasureError(f"temperature_sweep: {path} holds points below {low:g} C, where the decks end")
    order = np.argsort(temperature)
    inside = order[(temperature[order] >= low - 1e-9) & (temperature[order] <= high + 1e-9)]
    if len(inside) < 2 or temperature[inside[0]] > low + 1e-6 or temperature[inside[-1]] < high - 1e-6:
        raise MeasureError(f"temperature_sweep: {path} does not reach from {low:g} to {high:g} C")
    return temperature[inside], Table(path, {name: values[inside] for name, values in table.items()})
