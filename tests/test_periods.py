import math

import numpy as np
import pytest

from rcosc import periods, top_figures

import signals

VDD = 1.8
EDGE = 1e-9


def pulses(points, rises, falls, start_high=False):
    return signals.pulses(points, rises, falls, VDD, EDGE, start_high)


def grid(stop, step=5e-9, extra=()):
    return np.unique(np.concatenate([np.arange(0, stop, step), np.asarray(extra)]))


def clock(first_rise, period, low, count):
    rises = [first_rise + index * period for index in range(count)]
    falls = [rise + period - low for rise in rises]
    return rises, falls


def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert periods.crossings(time, value, 0.25, True) == pytest.approx([0.25, 2.25])
    assert periods.crossings(time, value, 0.25, False) == pytest.approx([1.75])


def test_period_of_a_known_clock():
    rises, falls = clock(10e-6, 30.5e-6, 300e-9, 6)
    time = grid(200e-6, 20e-9, rises + falls)
    ck = pulses(time, rises, falls)
    found = periods.periods(periods.crossings(time, ck, VDD / 2, True))
    assert found == pytest.approx([30.5e-6] * 5, rel=1e-4)


def test_settle_time_counts_from_the_first_good_period():
    start = 5e-6
    rises = np.cumsum([6e-6, 50e-6, 31e-6, 30.02e-6, 30e-6, 30e-6, 30e-6])
    # 50 us and 31 us are out, 30.02 us is within 1 % of 30 us
    assert periods.settle_time(rises, start) == pytest.approx(rises[2] - start)


@pytest.mark.parametrize("order", [1, -1])
def test_settle_time_finds_a_late_outlier_in_either_order(order):
    spans = [30e-6, 33e-6][::order] + [30e-6] * 4
    rises = np.cumsum([1e-6] + spans)
    expected = rises[2] if order == 1 else rises[1]
    assert periods.settle_time(rises, 0) == pytest.approx(expected)


def test_settle_time_needs_periods():
    with pytest.raises(periods.WaveformError):
        periods.settle_time([1e-6, 31e-6], 0)


def enabled_run(rises, falls, en_rise, en_fall=None, stop=400e-6):
    en_rises, en_falls = [en_rise], [en_fall] if en_fall else []
    time = grid(stop, 20e-9, [*rises, *falls, en_rise, *en_falls])
    return time, pulses(time, rises, falls), pulses(time, en_rises, en_falls)


def test_clean_clock_has_no_bad_edges():
    rises, falls = clock(20e-6, 30e-6, 300e-9, 8)
    time, ck, en = enabled_run(rises, falls, 19e-6)
    assert periods.bad_edges(time, ck, en, VDD, 30e-6) == 0


def test_short_high_phase_is_bad():
    rises, falls = clock(20e-6, 30e-6, 300e-9, 8)
    falls[3] = rises[3] + 10e-6
    rises.insert(4, falls[3] + 300e-9)
    falls.insert(4, rises[4] + 19.4e-6)
    time, ck, en = enabled_run(rises, falls, 19e-6)
    assert periods.bad_edges(time, ck, en, VDD, 30e-6) == 1


def test_short_low_phase_is_bad():
    rises, falls = clock(20e-6, 30e-6, 300e-9, 8)
    rises[5] = falls[4] + 50e-9
    time, ck, en = enabled_run(rises, falls, 19e-6)
    assert periods.bad_edges(time, ck, en, VDD, 30e-6) == 1


def test_runt_is_bad():
    rises, falls = clock(20e-6, 30e-6, 300e-9, 8)
    time, ck, en = enabled_run(rises, falls, 19e-6)
    ck = np.where((time > rises[2]) & (time <= falls[2]), np.minimum(ck, 0.8 * VDD), ck)
    assert periods.bad_edges(time, ck, en, VDD, 30e-6) == 1


def test_edge_while_disabled_is_bad_and_the_cut_phase_is_not():
    rises, falls = clock(20e-6, 30e-6, 300e-9, 6)
    en_fall = rises[3] + 10e-6
    falls[3] = en_fall
    rises, falls = rises[:4] + [en_fall + 5e-6], falls[:4] + [en_fall + 6e-6]
    time, ck, en = enabled_run(rises, falls, 19e-6, en_fall)
    assert periods.bad_edges(time, ck, en, VDD, 30e-6) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_longest_low_picks_the_longest_in_either_order(order):
    lows = [300e-9, 450e-9][::order] + [300e-9] * 3
    rises = list(np.cumsum([20e-6] + [30e-6] * 4))
    falls = [rise - low for rise, low in zip(rises[1:], lows)]
    time = grid(150e-6, 0.5e-9)
    ck = pulses(time, rises, falls)
    found = periods.longest_low(time, ck, VDD, periods.crossings(time, ck, VDD / 2, True)[1:])
    assert found == pytest.approx(450e-9, abs=2e-9)


def test_longest_low_needs_a_low_phase():
    time = grid(10e-6, 20e-9)
    with pytest.raises(periods.WaveformError):
        periods.longest_low(time, np.full_like(time, VDD), VDD, [5e-6])


def test_ready_edges_counts_to_the_raising_edge():
    rises, falls = clock(20e-6, 30e-6, 300e-9, 12)
    time = grid(400e-6, 20e-9, rises + falls)
    ck = pulses(time, rises, falls)
    for edges in (7, 8, 9):
        ready = pulses(time, [rises[edges - 1] + 2e-9], [])
        assert periods.ready_edges(time, ck, ready, 19e-6, VDD) == edges


def test_ready_edges_fails_without_ready():
    rises, falls = clock(20e-6, 30e-6, 300e-9, 4)
    time = grid(200e-6, 20e-9, rises + falls)
    with pytest.raises(periods.WaveformError):
        periods.ready_edges(time, pulses(time, rises, falls), np.zeros_like(time), 19e-6, VDD)


def test_ready_while_disabled_counts_grid_samples_after_the_delay():
    time = grid(20e-6, 10e-9, [5e-6])
    en = pulses(time, [], [5e-6], start_high=True)
    ready = pulses(time, [], [10e-6], start_high=True)
    # high from 6 us (1 us after en falls) to 10 us on a 100 ns grid
    assert periods.high_while_disabled(time, ready, en, VDD) == pytest.approx(40, abs=1)


def test_falls_while_enabled_leave_out_the_clear_at_a_disable():
    time = grid(40e-6, 10e-9, [5e-6, 20e-6, 25e-6])
    en = pulses(time, [2e-6, 25e-6], [20e-6])
    ready = pulses(time, [5e-6, 12e-6, 30e-6], [10e-6, 20e-6 + 2e-9, 35e-6])
    assert periods.falls_while_enabled(time, ready, en, VDD) == 2


def test_mean_over_a_pulse():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where((time >= 2e-6) & (time < 4e-6), 1e-6, 0.0)
    assert periods.mean_over(time, current, 0, 10e-6) == pytest.approx(0.2e-6, rel=0.02)
    with pytest.raises(periods.WaveformError):
        periods.mean_over(time, current, 0, 20e-6)


def test_first_time_below():
    time = np.linspace(0, 1e-6, 101)
    value = 1 - time / 1e-6
    assert periods.first_time_below(time, value, 0.5, 0.1e-6) == pytest.approx(0.41e-6, abs=0.011e-6)
    assert math.isnan(periods.first_time_below(time, value, -1, 0))


def write(path, columns):
    data = np.column_stack([part for column in columns[1:] for part in (columns[0], column)])
    np.savetxt(path, data)


def test_read_wrdata(tmp_path):
    time = np.linspace(0, 1, 5)
    write(tmp_path / "w.dat", [time, time * 2, time * 3])
    waves = periods.read_wrdata(tmp_path / "w.dat", ("a", "b"))
    assert waves["b"] == pytest.approx(time * 3)
    with pytest.raises(periods.WaveformError):
        waves["c"]


def test_read_wrdata_refuses_bad_files(tmp_path):
    with pytest.raises(periods.WaveformError):
        periods.read_wrdata(tmp_path / "missing.dat", ("a",))
    (tmp_path / "garbled.dat").write_text("0 1\n1 x\n")
    with pytest.raises(periods.WaveformError):
        periods.read_wrdata(tmp_path / "garbled.dat", ("a",))
    write(tmp_path / "short.dat", [np.linspace(0, 1, 5), np.zeros(5)])
    with pytest.raises(periods.WaveformError):
        periods.read_wrdata(tmp_path / "short.dat", ("a", "b"))
    (tmp_path / "back.dat").write_text("0 1\n2 1\n1 1\n")
    with pytest.raises(periods.WaveformError):
        periods.read_wrdata(tmp_path / "back.dat", ("a",))


def enable(start, first_period, count, period=30e-6, delay=0.5e-6):
    """Rising ck edges of one enable from start: the first after delay, then first_period, then period."""
    rises = [start + delay] + [start + delay + first_period + index * period for index in range(count - 1)]
    return rises, [rise - 300e-9 for rise in rises[1:]]


def top_run(last_period=70e-6, restart_phase=0.5, runt_in_restart=False, restart_ready_edge=8):
    """Three enables, a 2 us and then a 50 ns disable, each half a period after a ck rise, 30 us final periods.

    The first periods of the three enables are 30, 50 and last_period us long.
    """
    rises, falls, en_rises, en_falls, ready_rises = [], [], [], [], []
    start = 20e-6
    plan = [(30e-6, 12, 2e-6, 0.5, 8), (50e-6, 10, 50e-9, restart_phase, 8),
            (last_period, 10, None, 0.5, restart_ready_edge)]
    for first_period, count, disable, phase, ready_edge in plan:
        en_rises.append(start)
        edges, lows = enable(start + 1e-9, first_period, count)
        ready_rises.append(edges[ready_edge - 1] + 1e-9)
        fall = edges[-1] + phase * 30e-6
        rises += edges
        falls += lows + [fall]
        if disable:
            en_falls.append(fall)
            start = fall + disable
    stop = falls[-1] - 1e-6
    en_edges = [*en_rises, *en_falls]
    time = grid(stop, 20e-9, [*rises, *falls, *en_edges, *(edge + EDGE for edge in en_edges)])
    ck = pulses(time, rises, falls)
    if runt_in_restart:
        runt = rises[-3]
        ck = np.where((time > runt) & (time <= runt + 29.7e-6), np.minimum(ck, 0.8 * VDD), ck)
    en = pulses(time, en_rises, en_falls)
    ready = pulses(time, ready_rises, [fall + 1e-9 for fall in en_falls])
    vc = np.where((time > en_falls[0] + 0.2e-6) & (time < en_rises[1]), 0.0, 1.0)
    current = np.full_like(time, -0.5e-6)
    # the ota is enabled for the last 9 us of every 30 us period
    ota_en = np.where(np.mod(time - rises[0], 30e-6) > 21e-6, VDD, 0.0)
    return periods.Waveforms(time, {"en": en, "ck": ck, "ready": ready, "vc": vc, "ivdd": current, "ota_en": ota_en})


def test_top_figures_of_a_known_run():
    found = top_figures.figures(top_run(), VDD)
    assert found["ready_edges"] == [8, 8]
    assert found["restart_ready_edges"] == [8, 8]
    assert found["bad_edges"] == 0
    assert found["restart_bad_edges"] == 0
    assert found["ready_while_disabled"] == 0
    assert found["ready_drops"] == 0
    assert found["idd_ua"] == pytest.approx(0.5, rel=1e-3)
    assert found["ota_share_pct"] == pytest.approx(30, abs=0.5)
    assert found["ck_low_ns"] == pytest.approx(300, abs=2)
    assert found["final_period_us"] == pytest.approx(30, rel=1e-4)
    # each start-up ends at the edge after the long first period: 50 us over the first two enables, 70 us after
    assert found["settle_us"] == pytest.approx(50.5, rel=1e-3)
    assert found["restart_settle_us"] == pytest.approx(70.5, rel=1e-3)
    assert found["disable_us"] == pytest.approx(2, rel=1e-3)
    assert found["restart_disable_ns"] == pytest.approx(50, rel=1e-2)
    assert found["vc_discharge_us"] == pytest.approx(0.2, abs=0.03)


def test_top_figures_keep_the_two_stretches_apart():
    found = top_figures.figures(top_run(runt_in_restart=True, restart_ready_edge=7), VDD)
    assert (found["bad_edges"], found["restart_bad_edges"]) == (0, 1)
    assert (found["ready_edges"], found["restart_ready_edges"]) == ([8, 8], [8, 7])


def test_top_figures_need_three_enables():
    waves = top_run()
    second_fall = periods.enable_windows(waves.time, waves["en"], VDD)[1].stop
    waves.signals["en"] = np.where(waves.time > second_fall, 0.0, waves["en"])
    with pytest.raises(periods.WaveformError, match="three enables"):
        top_figures.figures(waves, VDD)


@pytest.mark.parametrize("phase", [0.05, 0.9])
def test_top_figures_need_the_disable_in_a_discharge(phase):
    with pytest.raises(periods.WaveformError, match="restart disable"):
        top_figures.figures(top_run(restart_phase=phase), VDD)


def test_disable_phase_of_a_known_clock():
    rises, falls = clock(10e-6, 30e-6, 300e-9, 3)
    time = grid(100e-6, 20e-9, rises + falls)
    ck = pulses(time, rises, falls)
    assert periods.disable_phase(time, ck, rises[2] + 9e-6, VDD) == pytest.approx(0.3, abs=1e-3)
    assert periods.disable_phase(time, ck, rises[1] + 21e-6, VDD) == pytest.approx(0.7, abs=1e-3)
    with pytest.raises(periods.WaveformError):
        periods.disable_phase(time, ck, rises[1] - 1e-6, VDD)


def test_between_keeps_the_points_inside():
    time = np.linspace(0, 1e-6, 11)
    waves = periods.Waveforms(time, {"a": time * 2})
    part = waves.between(0.3e-6, 0.6e-6)
    assert part.time == pytest.approx([0.3e-6, 0.4e-6, 0.5e-6, 0.6e-6])
    assert part["a"] == pytest.approx(part.time * 2)
    with pytest.raises(periods.WaveformError):
        waves.between(0.31e-6, 0.39e-6)


@pytest.mark.parametrize("text", [None, "0 1 2\n", "0 0 0 1 0 1 0 1 0 1 0 x\n1 0 1 1 1 1 1 1 1 1 1 1\n"])
def test_top_post_fails_on_a_missing_or_garbled_waveform(tmp_path, text):
    done = signals.run_post(tmp_path, "rcosc.top_figures", "top.dat", text)
    assert done.returncode == 1
    assert "error:" in done.stderr
    assert "bad_edges" not in done.stdout
