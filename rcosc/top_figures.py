"""Figures of the top-level bench, from the waveforms that the deck writes into its run folder."""

from rcosc import periods

NAMES = ("en", "ck", "ready", "vc", "ivdd", "ota_en")

# share of the period after a ck rise within which a disable counts as taken in the middle of a discharge
MIDDLE = (0.25, 0.75)


def enable_figures(waves, vdd):
    """Start-up, bad edges and edges to ready over a stretch that holds exactly two enables."""
    time, en, ck = waves.time, waves["en"], waves["ck"]
    windows = periods.enable_windows(time, en, vdd)
    if len(windows) != 2:
        raise periods.WaveformError(f"expected two enables, found {len(windows)}")
    rises = periods.crossings(time, ck, vdd / 2, True)
    spans = periods.periods(rises[rises > windows[-1].start])
    if not len(spans):
        raise periods.WaveformError("no whole period after the last enable")
    return {
        "settle_us": max(periods.settle_time(rises[rises < window.stop], window.start) for window in windows) * 1e6,
        "bad_edges": periods.bad_edges(time, ck, en, vdd, spans[-1]),
        "ready_edges": [periods.ready_edges(time, ck, waves["ready"], window.start, vdd) for window in windows],
        "final_period_us": spans[-1] * 1e6,
    }


def figures(waves, vdd):
    time, en, ck, ready = waves.time, waves["en"], waves["ck"], waves["ready"]
    windows = periods.enable_windows(time, en, vdd)
    if len(windows) != 3:
        raise periods.WaveformError(f"expected three enables, found {len(windows)}")
    first, second, third = windows
    for window, name in ((first, "disable"), (second, "restart disable")):
        phase = periods.disable_phase(time, ck, window.stop, vdd)
        if not MIDDLE[0] <= phase <= MIDDLE[1]:
            raise periods.WaveformError(f"the {name} falls {phase:.2f} of a period after a ck rise, outside the discharge's middle")

    # the 2 us disable between the first two enables, the 50 ns one between the last two
    result = enable_figures(waves.between(time[0], third.start), vdd)
    final = result.pop("final_period_us") * 1e-6
    restart = enable_figures(waves.between((first.stop + second.start) / 2, time[-1]), vdd)
    result.update({f"restart_{name}": value for name, value in restart.items() if name != "final_period_us"})
    result["ready_while_disabled"] = periods.high_while_disabled(time, ready, en, vdd)
    result["ready_drops"] = periods.falls_while_enabled(time, ready, en, vdd)

    # current over whole periods after ready, first enable
    rises = periods.crossings(time, ck, vdd / 2, True)
    ready_up = periods.crossings(time, ready, vdd / 2, True)[0]
    whole = rises[(rises > ready_up) & (rises < first.stop)]
    if len(whole) < 3:
        raise periods.WaveformError("fewer than two whole periods between ready and the disable")
    result["idd_ua"] = -periods.mean_over(time, waves["ivdd"], whole[0], whole[-1]) * 1e6
    result["ck_low_ns"] = periods.longest_low(time, ck, vdd, whole[1:]) * 1e9
    enabled = (waves["ota_en"] > vdd / 2).astype(float)
    result["ota_share_pct"] = periods.mean_over(time, enabled, whole[0], whole[-1]) * 100
    result["final_period_us"] = final * 1e6
    result["freq_khz"] = 1e-3 / final

    # disable details
    result["disable_us"] = (second.start - first.stop) * 1e6
    result["restart_disable_ns"] = (third.start - second.stop) * 1e9
    result["vc_discharge_us"] = periods.first_time_below(time, waves["vc"], 0.01, first.stop) * 1e6
    result["ready_clear_ns"] = periods.first_time_below(time, ready, vdd / 2, first.stop) * 1e9
    result["restart_ready_clear_ns"] = periods.first_time_below(time, ready, vdd / 2, second.stop) * 1e9
    return result


if __name__ == "__main__":
    periods.post("top.dat", NAMES, figures)
