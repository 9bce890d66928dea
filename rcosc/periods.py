"""Edges, periods, start-up and bad edges of the oscillator from ngspice waveforms."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


@dataclass
class Waveforms:
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        if name not in self.signals:
            raise WaveformError(f"no signal {name!r} in the waveforms")
        return self.signals[name]

    def between(self, start, stop):
        """The simulator's points from start to stop, both included."""
        inside = (self.time >= start) & (self.time <= stop)
        if np.count_nonzero(inside) < 2:
            raise WaveformError(f"fewer than two points from {start:g} to {stop:g} s")
        return Waveforms(self.time[inside], {name: value[inside] for name, value in self.signals.items()})


def read_wrdata(path, names):
    """Read an ngspice wrdata file, whose columns are time and value for each vector in turn."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveformError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise")
    return Waveforms(time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)})


def crossings(time, value, level, rising):
    """Times at which value crosses level upwards (rising) or downwards, by linear interpolation."""
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    step = value[index + 1] - value[index]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / step


def periods(rises):
    return np.diff(np.asarray(rises, dtype=float))


def settle_time(rises, start, tolerance=0.01):
    """Time from start until every later period lies within tolerance of the final period.

    The final period is the last whole one. The result runs to the rising edge that begins the
    first period of the run of good periods that lasts to the end.
    """
    rises = np.asarray([rise for rise in rises if rise > start])
    spans = periods(rises)
    if len(spans) < 3:
        raise WaveformError(f"only {len(spans)} whole periods after {start:g} s, too few to judge start-up")
    final = spans[-1]
    good = np.abs(spans / final - 1) <= tolerance
    first = len(spans) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return rises[first] - start


def rises_after_enable(waves, vdd, averaged):
    """The start of the one enable and the rising ck edges after it, at least averaged + 1 of them."""
    windows = enable_windows(waves.time, waves["en"], vdd)
    if len(windows) != 1:
        raise WaveformError(f"expected one enable, found {len(windows)}")
    start = windows[0].start
    rises = crossings(waves.time, waves["ck"], vdd / 2, True)
    rises = rises[rises > start]
    if len(rises) < averaged + 1:
        raise WaveformError(f"{len(rises)} rising ck edges after en rises, too few for {averaged} whole periods")
    return start, rises


@dataclass
class Window:
    """A stretch with en high, from start to stop (stop is the end of the run for the last one)."""

    start: float
    stop: float
    closed: bool


def enable_windows(time, en, vdd):
    rises = crossings(time, en, vdd / 2, True)
    falls = crossings(time, en, vdd / 2, False)
    windows = []
    for rise in rises:
        after = falls[falls > rise]
        windows.append(Window(rise, after[0], True) if len(after) else Window(rise, time[-1], False))
    return windows


def final_periods(time, ck, en, vdd):
    """The last whole ck period inside each enable."""
    rises = crossings(time, ck, vdd / 2, True)
    finals = []
    for window in enable_windows(time, en, vdd):
        spans = periods(rises[(rises > window.start) & (rises < window.stop)])
        if not len(spans):
            raise WaveformError(f"no whole ck period in the enable from {window.start:g} s")
        finals.append(float(spans[-1]))
    return finals


def per_enable(value, count, name):
    values = list(value) if np.ndim(value) else [value] * count
    if len(values) != count:
        raise WaveformError(f"{len(values)} values of {name} for {count} enables")
    return values


def bad_edges(time, ck, en, vdd, final_period, min_low=100e-9, settle_after_disable=1e-6):
    """Count ck edges that break the output rules.

    A rising edge is bad when the high phase that it starts is shorter than half the final period,
    when the low phase before it is shorter than min_low, or when ck does not swing rail to rail
    around it. Any ck crossing while en is low, from settle_after_disable after en falls, is bad too.
    A high phase that en cuts short, and the phases the run ends in, are not judged. final_period and
    min_low are either one value for the run or a sequence with one value for each enable, so that
    each enable is judged in its own range.
    """
    half = vdd / 2
    rises = crossings(time, ck, half, True)
    falls = crossings(time, ck, half, False)
    windows = enable_windows(time, en, vdd)
    finals = per_enable(final_period, len(windows), "the final period")
    lows = per_enable(min_low, len(windows), "the shortest low phase")
    count = 0

    def enclosing(moment):
        return next((index for index, window in enumerate(windows) if window.start <= moment <= window.stop), None)

    for rise in rises:
        index = enclosing(rise)
        if index is None:
            count += 1
            continue
        window = windows[index]
        before = falls[(falls < rise) & (falls > window.start)]
        after = falls[falls > rise]
        if len(before) and rise - before[-1] < lows[index]:
            count += 1
            continue
        if len(after) and (after[0] < window.stop or not window.closed):
            if after[0] - rise < finals[index] / 2:
                count += 1
                continue
        stop = after[0] if len(after) else time[-1]
        start = before[-1] if len(before) else window.start
        high = ck[(time >= rise) & (time <= stop)]
        low = ck[(time >= start) & (time <= rise)]
        if high.max() < 0.9 * vdd or low.min() > 0.1 * vdd:
            count += 1
    for fall in falls:
        if enclosing(fall) is None and not any(abs(fall - window.stop) < settle_after_disable for window in windows if window.closed):
            count += 1
    return count


def disable_phase(time, ck, fall, vdd):
    """Share of the ck period, from the two rising edges before fall, that has passed when en falls."""
    rises = crossings(time, ck, vdd / 2, True)
    before = rises[rises < fall]
    if len(before) < 2:
        raise WaveformError(f"fewer than two rising ck edges before en falls at {fall:g} s")
    return float((fall - before[-1]) / (before[-1] - before[-2]))


def longest_low(time, ck, vdd, rises):
    """Longest low phase of ck that ends at one of the given rising edges."""
    falls = crossings(time, ck, vdd / 2, False)
    lows = [rise - falls[falls < rise][-1] for rise in rises if np.any(falls < rise)]
    if not lows:
        raise WaveformError("no low phase of ck ends at the given edges")
    return max(lows)


def ready_edges(time, ck, ready, start, vdd):
    """Rising ck edges after start, up to and including the one that raises ready."""
    up = crossings(time, ready, vdd / 2, True)
    up = up[up > start]
    if not len(up):
        raise WaveformError(f"ready never rises after {start:g} s")
    rises = crossings(time, ck, vdd / 2, True)
    return int(np.count_nonzero((rises > start) & (rises <= up[0])))


def high_while_disabled(time, value, en, vdd, delay=1e-6, step=100e-9):
    """Samples on a fixed grid, from delay after each fall of en until it rises again, with value above vdd/2."""
    grid = np.arange(time[0], time[-1], step)
    en_grid = np.interp(grid, time, en)
    value_grid = np.interp(grid, time, value)
    falls = crossings(time, en, vdd / 2, False)
    low = en_grid < vdd / 2
    settled = np.zeros_like(low)
    for fall in falls:
        settled |= grid >= fall + delay
    settled &= low
    return int(np.count_nonzero(settled & (value_grid > vdd / 2)))


def falls_while_enabled(time, value, en, vdd):
    """Falls of value through vdd/2 inside an enable, before en itself falls."""
    falls = crossings(time, value, vdd / 2, False)
    windows = enable_windows(time, en, vdd)
    return int(sum(np.count_nonzero((falls > window.start) & (falls < window.stop)) for window in windows))


def mean_over(time, value, start, stop):
    """Time average of value between start and stop, by the trapezoid rule on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (stop - start))


def first_time_below(time, value, level, start):
    """First time after start at which value is below level, or nan."""
    mask = (time >= start) & (value < level)
    return float(time[mask][0] - start) if mask.any() else math.nan


def post(data_name, names, figures):
    """Print the figures of one run, read from SIGNOFF_DIR, and exit non-zero on a bad waveform."""
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
        waves = read_wrdata(Path(folder) / data_name, names)
        for name, value in figures(waves, vdd).items():
            for one in value if isinstance(value, list) else [value]:
                print(f"{name} = {one:.6g}")
    except (KeyError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
