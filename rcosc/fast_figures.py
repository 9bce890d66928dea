"""Figures of the fast range's long bench: one enable after a supply ramp and at least 64 periods."""

import numpy as np

from rcosc import periods
from rcosc.range_figures import MIN_LOW

NAMES = ("en", "ck", "ready", "vref", "ivdd")

# periods over which vref is sampled, two refreshes of the divider
VREF_PERIODS = 64


def figures(waves, vdd):
    time, en, ck = waves.time, waves["en"], waves["ck"]
    windows = periods.enable_windows(time, en, vdd)
    if len(windows) != 1:
        raise periods.WaveformError(f"expected one enable, found {len(windows)}")
    start = windows[0].start
    rises = periods.crossings(time, ck, vdd / 2, True)
    rises = rises[rises > start]
    falls = periods.crossings(time, ck, vdd / 2, False)
    spans = periods.periods(rises)
    if not len(spans):
        raise periods.WaveformError("no whole period after the enable")
    settle = periods.settle_time(rises, start)

    # the last 64 whole periods, which must all lie after the start-up
    if len(spans) < VREF_PERIODS or rises[-VREF_PERIODS - 1] < start + settle:
        raise periods.WaveformError(f"fewer than {VREF_PERIODS} whole periods after the start-up")
    whole = rises[-VREF_PERIODS - 1:]

    # vref when the latch is set, at each ck fall inside those periods
    crossing = falls[(falls > whole[0]) & (falls < whole[-1])]
    vref = np.interp(crossing, time, waves["vref"])
    lows = [rise - falls[falls < rise][-1] for rise in whole[1:]]
    return {
        "fast_settle_us": settle * 1e6,
        "fast_bad_edges": periods.bad_edges(time, ck, en, vdd, spans[-1], MIN_LOW["fast"]),
        "fast_ready_edges": periods.ready_edges(time, ck, waves["ready"], start, vdd),
        "fast_idd_ua": -periods.mean_over(time, waves["ivdd"], whole[0], whole[-1]) * 1e6,
        "fast_ck_low_ns": [min(lows) * 1e9, max(lows) * 1e9],
        "fast_vref_spread_pct": float(np.max(np.abs(vref / vref.mean() - 1)) * 100),
        "fast_final_period_ns": spans[-1] * 1e9,
        "fast_freq_khz": 1e-3 / spans[-1],
    }


if __name__ == "__main__":
    periods.post("fast_top.dat", NAMES, figures)
