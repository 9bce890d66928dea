import math

import numpy as np
import pytest

from rcosc import periods, top_figures

VDD = 1.8
EDGE = 1e-9


def pulses(points, rises, falls, start_high=False):
    """A rail-to-rail signal on the time points, with 1 ns ramps at the given edges."""
    level = np.full_like(points, VDD if start_high else 0.0)
    events = sorted([(time, True) for time in rises] + [(time, False) for time in falls])
    for time, rising in events:
        ramp = np.clip((points - time) / EDGE, 0, 1)
        if rising:
            level = np.where(points >= time, np.maximum(level, ramp * VDD), level)
        else:
            level = np.where(points >= time, np.minimum(level, (1 - ramp) * VDD), level)
    return level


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


def top_run():
    """Two enables with a 2 us disable, eight edges to ready, 30 us final period."""
    first = clock(20.5e-6, 30e-6, 300e-9, 12)
    en_fall = first[0][-1] + 15e-6
    falls_first = first[1][:-1] + [en_fall]
    # after the second enable the first period is 50 us, then 30 us
    start = en_fall + 2.5e-6
    second_rises = [start] + [start + 50e-6 + index * 30e-6 for index in range(9)]
    second_falls = [rise - 300e-9 for rise in second_rises[1:]] + [second_rises[-1] + 29.7e-6]
    rises = first[0] + second_rises
    falls = falls_first + second_falls
    time = grid(first[0][0] + 700e-6, 20e-9, [*rises, *falls, en_fall, en_fall + 2e-6])
    ck = pulses(time, rises, falls)
    en = pulses(time, [20e-6, en_fall + 2e-6], [en_fall])
    ready = pulses(time, [first[0][7] + 1e-9, second_rises[7] + 1e-9], [en_fall + 1e-9])
    vc = np.where(time > en_fall + 0.2e-6, 0.0, 1.0)
    current = np.full_like(time, -0.5e-6)
    # the ota is enabled for the last 9 us of every 30 us period
    ota_en = np.where(np.mod(time - first[0][0], 30e-6) > 21e-6, VDD, 0.0)
    waves = periods.Waveforms(time, {"en": en, "ck": ck, "ready": ready, "vc": vc, "ivdd": current, "ota_en": ota_en})
    return waves, start - (en_fall + 2e-6)


def test_top_figures_of_a_known_run():
    waves, first_high = top_run()
    found = top_figures.figures(waves, VDD)
    assert found["ready_edges"] == [8, 8]
    assert found["bad_edges"] == 0
    assert found["ready_while_disabled"] == 0
    assert found["idd_ua"] == pytest.approx(0.5, rel=1e-3)
    assert found["ota_share_pct"] == pytest.approx(30, abs=0.5)
    assert found["ck_low_ns"] == pytest.approx(300, abs=2)
    assert found["final_period_us"] == pytest.approx(30, rel=1e-4)
    # the second enable's first period is 50 us long, so its start-up ends at its second edge
    assert found["settle_us"] == pytest.approx((first_high + 50e-6) * 1e6, rel=1e-3)
    assert found["vc_discharge_us"] == pytest.approx(0.2, abs=0.03)


def test_top_figures_need_two_enables():
    waves, _ = top_run()
    waves.signals["en"] = np.full_like(waves.time, VDD)
    with pytest.raises(periods.WaveformError):
        top_figures.figures(waves, VDD)
