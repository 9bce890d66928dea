"""Figures of the top-level bench, from the waveforms that the deck writes into its run folder."""

from rcosc import periods

NAMES = ("en", "ck", "ready", "vc", "ivdd", "ota_en")


def figures(waves, vdd):
    time, en, ck, ready = waves.time, waves["en"], waves["ck"], waves["ready"]
    windows = periods.enable_windows(time, en, vdd)
    if len(windows) != 2:
        raise periods.WaveformError(f"expected two enables, found {len(windows)}")
    rises = periods.crossings(time, ck, vdd / 2, True)
    final = periods.periods(rises[rises > windows[-1].start])[-1]
    result = {
        "settle_us": max(periods.settle_time(rises[rises < window.stop], window.start) for window in windows) * 1e6,
        "bad_edges": periods.bad_edges(time, ck, en, vdd, final),
        "ready_edges": [periods.ready_edges(time, ck, ready, window.start, vdd) for window in windows],
        "ready_while_disabled": periods.high_while_disabled(time, ready, en, vdd),
    }

    # current over whole periods after ready, first enable
    ready_up = periods.crossings(time, ready, vdd / 2, True)[0]
    whole = rises[(rises > ready_up) & (rises < windows[0].stop)]
    if len(whole) < 3:
        raise periods.WaveformError("fewer than two whole periods between ready and the disable")
    result["idd_ua"] = -periods.mean_over(time, waves["ivdd"], whole[0], whole[-1]) * 1e6
    result["ck_low_ns"] = periods.longest_low(time, ck, vdd, whole[1:]) * 1e9
    enabled = (waves["ota_en"] > vdd / 2).astype(float)
    result["ota_share_pct"] = periods.mean_over(time, enabled, whole[0], whole[-1]) * 100
    result["final_period_us"] = final * 1e6
    result["freq_khz"] = 1e-3 / final

    # disable details
    fall = windows[0].stop
    result["vc_discharge_us"] = periods.first_time_below(time, waves["vc"], 0.01, fall) * 1e6
    result["ready_clear_ns"] = periods.first_time_below(time, ready, vdd / 2, fall) * 1e9
    return result


if __name__ == "__main__":
    periods.post("top.dat", NAMES, figures)
