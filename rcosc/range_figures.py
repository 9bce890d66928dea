"""Figures of the bench whose enables alternate the range, each enable judged in its own range."""

import numpy as np

from rcosc import periods

NAMES = ("en", "fast", "ck", "ready")

# shortest ck low phase that each range may give
MIN_LOW = {"slow": 100e-9, "fast": 10e-9}


def ranges(time, en, fast, vdd):
    """The range of each enable, read from the fast pin, which must not move while en is high."""
    names = []
    for window in periods.enable_windows(time, en, vdd):
        level = fast[(time >= window.start) & (time <= window.stop)] > vdd / 2
        if level.min() != level.max():
            raise periods.WaveformError(f"fast changes inside the enable from {window.start:g} s")
        names.append("fast" if level[0] else "slow")
    return names


def figures(waves, vdd):
    time, en, ck = waves.time, waves["en"], waves["ck"]
    names = ranges(time, en, waves["fast"], vdd)
    changes = set(zip(names, names[1:]))
    if not {("fast", "slow"), ("slow", "fast")} <= changes:
        raise periods.WaveformError(f"the enables run {' '.join(names)}, not a change of range in both orders")
    finals = periods.final_periods(time, ck, en, vdd)
    windows = periods.enable_windows(time, en, vdd)
    return {
        "range_bad_edges": periods.bad_edges(time, ck, en, vdd, finals, [MIN_LOW[name] for name in names]),
        "range_ready_edges": [periods.ready_edges(time, ck, waves["ready"], window.start, vdd) for window in windows],
        "range_final_period_us": [final * 1e6 for final in finals],
        "range_fast_enables": int(np.count_nonzero([name == "fast" for name in names])),
    }


if __name__ == "__main__":
    periods.post("ranges.dat", NAMES, figures)
