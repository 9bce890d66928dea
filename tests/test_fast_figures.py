
import numpy as np
import pytest

from rcosc import fast_figures, periods

import signals

VDD = 1.8
EDGE = 0.5e-9
PERIOD = 0.977e-6
LOW = 40e-9


def pulses(points, rises, falls):
    return signals.pulses(points, rises, falls, VDD, EDGE)


def fast_run(count=80, first=1.5e-6, lows=None, vref_step=0.0, ready_edge=8):
    """One enable at 2 us, a long first period, then PERIOD; vref steps by vref_step at the 40th fall."""
    lows = lows or {}
    start = 2e-6
    rises = [start + 0.2e-6]
    rises.append(rises[0] + first)
    while len(rises) < count:
        rises.append(rises[-1] + PERIOD)
    falls = [rise - lows.get(index, LOW) for index, rise in enumerate(rises) if index]
    stop = rises[-1] + 0.5e-6
    marks = [*rises, *falls, start]
    time = np.unique(np.concatenate([np.arange(0, stop, 2e-9), marks, [mark + EDGE for mark in marks]]))
    vref = np.where(time > falls[40] + 0.2e-6, 0.6 * (1 + vref_step), 0.6)
    current = np.where(np.mod(time, PERIOD) < PERIOD / 2, -3e-6, -1e-6)
    signals = {"en": pulses(time, [start], []), "ck": pulses(time, rises, falls),
               "ready": pulses(time, [rises[ready_edge - 1] + 1e-9], []), "vref": vref, "ivdd": current}
    return periods.Waveforms(time, signals)


def test_figures_of_a_known_run():
    found = fast_figures.figures(fast_run(), VDD)
    assert found["fast_settle_us"] == pytest.approx(1.7, rel=1e-3)
    assert found["fast_bad_edges"] == 0
    assert found["fast_ready_edges"] == 8
    assert found["fast_idd_ua"] == pytest.approx(2.0, rel=0.02)
    assert found["fast_ck_low_ns"] == pytest.approx([40, 40], rel=1e-3)
    assert found["fast_vref_spread_pct"] == pytest.approx(0, abs=1e-9)
    assert found["fast_final_period_ns"] == pytest.approx(977, rel=1e-4)
    assert found["fast_freq_khz"] == pytest.approx(1e6 / 977, rel=1e-4)


def test_vref_step_inside_the_last_64_periods_is_seen():
    # 0.2 % step at the 40th of 79 periods: about half the samples are 0.2 % above the others
    found = fast_figures.figures(fast_run(vref_step=2e-3), VDD)
    assert 0.08 < found["fast_vref_spread_pct"] < 0.12


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_and_longest_low_phase_in_either_order(order):
    low, high = [15e-9, 90e-9][::order]
    found = fast_figures.figures(fast_run(lows={50: low, 60: high}), VDD)
    assert found["fast_ck_low_ns"] == pytest.approx([15, 90], rel=1e-3)
    assert found["fast_bad_edges"] == 0


def test_low_phase_under_the_fast_rule_is_bad():
    assert fast_figures.figures(fast_run(lows={50: 5e-9}), VDD)["fast_bad_edges"] == 1


def test_too_few_periods_fail():
    with pytest.raises(periods.WaveformError, match="64 whole periods"):
        fast_figures.figures(fast_run(count=50), VDD)


@pytest.mark.parametrize("text", [None, "0 1 2\n"])
def test_post_fails_on_a_missing_or_garbled_waveform(tmp_path, text):
    done = signals.run_post(tmp_path, "rcosc.fast_figures", "fast_top.dat", text)
    assert done.returncode == 1
    assert "error:" in done.stderr
    assert "fast_bad_edges" not in done.stdout
