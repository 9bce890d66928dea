
import numpy as np
import pytest

from rcosc import periods, range_figures

import signals

VDD = 1.8
EDGE = 1e-9

# period, ck low phase and count of rising edges of one enable in each range
TIMING = {"fast": (0.977e-6, 40e-9, 12), "slow": (30e-6, 300e-9, 10)}


def pulses(points, rises, falls):
    return signals.pulses(points, rises, falls, VDD, EDGE)


def alternating_run(order, changes=None):
    """Enables in the given ranges, 2 us apart, with fast set in the middle of each disable.

    changes maps (enable, edge) to a (low, high) pair that replaces the low phase before that rising
    edge and the high phase after it.
    """
    changes = changes or {}
    rises, falls, en_rises, en_falls, fast_rises, fast_falls, ready_rises = [], [], [], [], [], [], []
    start, fast_level = 2e-6, False
    for index, name in enumerate(order):
        want = name == "fast"
        if want != fast_level:
            (fast_rises if want else fast_falls).append(start - 1e-6)
            fast_level = want
        period, low, count = TIMING[name]
        en_rises.append(start)
        edge = start + 0.3e-6
        for number in range(count):
            low_before, high_after = changes.get((index, number), (low, period - low))
            if number:
                edge = falls[-1] + low_before
            rises.append(edge)
            falls.append(edge + high_after)
            if number == 7:
                ready_rises.append(edge + 1e-9)
        stop = falls[-1] - 0.2 * period
        falls[-1] = stop
        en_falls.append(stop)
        start = stop + 2e-6
    end = en_falls[-1] + 1.5e-6
    en_falls = en_falls[:-1]
    marks = [*rises, *falls, *en_rises, *en_falls, *fast_rises, *fast_falls]
    time = np.unique(np.concatenate([np.arange(0, end, 5e-9), marks, [mark + EDGE for mark in marks]]))
    signals = {"en": pulses(time, en_rises, en_falls), "fast": pulses(time, fast_rises, fast_falls),
               "ck": pulses(time, rises, falls), "ready": pulses(time, ready_rises, [fall + 1e-9 for fall in en_falls])}
    return periods.Waveforms(time, signals)


@pytest.mark.parametrize("order", [("fast", "slow", "fast"), ("slow", "fast", "slow")])
def test_both_orders_of_a_clean_run(order):
    found = range_figures.figures(alternating_run(order), VDD)
    assert found["range_bad_edges"] == 0
    assert found["range_ready_edges"] == [8, 8, 8]
    expected = [TIMING[name][0] * 1e6 for name in order]
    assert found["range_final_period_us"] == pytest.approx(expected, rel=1e-3)
    assert found["range_fast_enables"] == order.count("fast")


def test_one_final_period_and_low_phase_for_the_run_would_fail_every_fast_edge():
    waves = alternating_run(("fast", "slow", "fast", "slow"))
    time, en, ck = waves.time, waves["en"], waves["ck"]
    assert periods.bad_edges(time, ck, en, VDD, 30e-6) >= 2 * 11


@pytest.mark.parametrize("order", [("fast", "slow", "fast"), ("slow", "fast", "slow")])
def test_a_low_phase_is_judged_by_its_own_range(order):
    slow = order.index("slow")
    fast = order.index("fast")
    # 50 ns is short for the slow range and long enough for the fast one
    waves = alternating_run(order, {(slow, 4): (50e-9, 30e-6 - 50e-9), (fast, 4): (50e-9, 0.927e-6)})
    assert range_figures.figures(waves, VDD)["range_bad_edges"] == 1
    waves = alternating_run(order, {(fast, 4): (5e-9, 0.972e-6)})
    assert range_figures.figures(waves, VDD)["range_bad_edges"] == 1


@pytest.mark.parametrize("order", [("fast", "slow", "fast"), ("slow", "fast", "slow")])
def test_a_high_phase_is_judged_by_its_own_final_period(order):
    fast = order.index("fast")
    slow = order.index("slow")
    # 0.45 us is short against half the fast period; 14 us against half the slow one
    waves = alternating_run(order, {(fast, 3): (40e-9, 0.45e-6)})
    assert range_figures.figures(waves, VDD)["range_bad_edges"] == 1
    waves = alternating_run(order, {(slow, 3): (300e-9, 14e-6)})
    assert range_figures.figures(waves, VDD)["range_bad_edges"] == 1


def test_ready_is_counted_in_each_enable():
    waves = alternating_run(("fast", "slow", "fast"))
    time = waves.time
    windows = periods.enable_windows(time, waves["en"], VDD)
    rises = periods.crossings(time, waves["ck"], VDD / 2, True)
    late = rises[rises > windows[1].start][8] + 1e-9
    waves.signals["ready"] = np.where((time > windows[1].start) & (time < late), 0.0, waves["ready"])
    assert range_figures.figures(waves, VDD)["range_ready_edges"] == [8, 9, 8]


def test_a_run_without_both_orders_fails():
    with pytest.raises(periods.WaveformError, match="both orders"):
        range_figures.figures(alternating_run(("fast", "slow")), VDD)
    with pytest.raises(periods.WaveformError, match="both orders"):
        range_figures.figures(alternating_run(("fast", "fast", "fast")), VDD)


def test_fast_moving_inside_an_enable_fails():
    waves = alternating_run(("fast", "slow", "fast"))
    windows = periods.enable_windows(waves.time, waves["en"], VDD)
    middle = (windows[1].start + windows[1].stop) / 2
    waves.signals["fast"] = np.where(waves.time > middle, VDD, waves["fast"])
    with pytest.raises(periods.WaveformError, match="fast changes"):
        range_figures.figures(waves, VDD)


def test_final_periods_need_a_whole_period_in_every_enable():
    waves = alternating_run(("fast", "slow", "fast"))
    time = waves.time
    windows = periods.enable_windows(time, waves["en"], VDD)
    waves.signals["ck"] = np.where((time > windows[1].start) & (time < windows[1].stop), 0.0, waves["ck"])
    with pytest.raises(periods.WaveformError, match="no whole ck period"):
        periods.final_periods(time, waves["ck"], waves["en"], VDD)


def test_per_enable_values_must_match_the_enables():
    waves = alternating_run(("fast", "slow", "fast"))
    with pytest.raises(periods.WaveformError):
        periods.bad_edges(waves.time, waves["ck"], waves["en"], VDD, [1e-6, 30e-6])


@pytest.mark.parametrize("text", [None, "0 1 2\n"])
def test_post_fails_on_a_missing_or_garbled_waveform(tmp_path, text):
    done = signals.run_post(tmp_path, "rcosc.range_figures", "ranges.dat", text)
    assert done.returncode == 1
    assert "error:" in done.stderr
    assert "range_bad_edges" not in done.stdout
