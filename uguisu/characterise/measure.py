"""Figures from simulated waveforms."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_waveforms(path, names, scale="time"):
    """Columns of an ngspice wrdata file (single scale, with vector names) as arrays by name.

    An operating point has no time scale, and ngspice then heads the first column with any vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < (3 if scale == "time" else 2):
        raise MeasureError(f"{path.name} holds too few rows")
    header = lines[0].split()
    expected = [scale or header[0], *names]
    if [h.lower() for h in header] != [n.lower() for n in expected]:
        raise MeasureError(f"{path.name}: columns {header}, expected {expected}")
    try:
        data = np.array([[float(v) for v in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path.name}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: rows are ragged or not finite")
    if scale == "time" and np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: time does not increase")
    return {name: data[:, i] for i, name in enumerate(expected)}


def crossing(time, values, level, direction, after=None):
    """First time VALUES passes LEVEL going up (rise) or down (fall), interpolated."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction {direction!r}")
    sign = 1.0 if direction == "rise" else -1.0
    below = sign * (values - level) < 0
    hits = np.nonzero(below[:-1] & ~below[1:])[0]
    if after is not None:
        hits = hits[time[hits + 1] >= after]
    if hits.size == 0:
        raise MeasureError(f"the waveform never {direction}s through {level:.4g}")
    i = hits[0]
    v0, v1 = values[i], values[i + 1]
    return float(time[i] + (level - v0) / (v1 - v0) * (time[i + 1] - time[i]))


def transition(time, values, vdd, direction, lower_pct, upper_pct):
    """Time between the slew thresholds of a rising or falling edge."""
    low, high = vdd * lower_pct / 100, vdd * upper_pct / 100
    first, second = (low, high) if direction == "rise" else (high, low)
    start = crossing(time, values, first, direction)
    return crossing(time, values, second, direction, after=start) - start


def integral(time, values, start=None, stop=None):
    """Trapezoidal integral between START and STOP, which lie within the waveform."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    # the analysis line rounds its stop time, so a stop within a millionth of the span is the last point
    if 0 < stop - time[-1] <= 1e-6 * (time[-1] - time[0]):
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"integral from {start:.4g} to {stop:.4g} lies outside the waveform")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.interp(t, time, values)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def settled(values, target, vdd, share=0.01):
    return abs(float(values[-1]) - target) <= share * vdd
