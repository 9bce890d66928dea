import numpy as np
import pytest

from rcosc import core_fast_figures, periods


def fast_run(vdd, spans, low=30e-9, delay=40e-9, en_rise=1e-6, current=2e-6):
    """ck rises after each span; the low pulse ends each period; vc crosses vref delay before the rise."""
    rises = list(en_rise + 20e-9 + np.cumsum([0.0] + list(spans)))
    falls = [rise - low for rise in rises[1:]]
    crossings = [rise - low - delay for rise in rises[1:]]
    stop = rises[-1] + 200e-9
    edges = np.array(rises + falls + [en_rise])
    time = np.unique(np.concatenate([np.arange(0, stop, 1e-9), edges, edges - 1e-13, crossings]))
    ck = np.zeros_like(time)
    for start, end in zip(rises, falls + [np.inf]):
        ck = np.where((time >= start) & (time < end), vdd, ck)
    en = np.where(time >= en_rise, vdd, 0.0)

    # vc falls through vref at each crossing and is charged back at the next ck fall
    vref = np.full_like(time, vdd / 3)
    vc = np.full_like(time, vdd)
    for crossing, fall in zip(crossings, falls):
        ramp = (time > crossing - 100e-9) & (time < fall)
        vc = np.where(ramp, vdd / 3 - (time - crossing) * 1e6, vc)
    ivdd = np.where(time >= en_rise, -current, 0.0)
    return periods.Waveforms(time, {"en": en, "ck": ck, "vc": vc, "vref": vref, "ivdd": ivdd})


def runs(periods_by_supply, **keywords):
    return {label: fast_run(level, periods_by_supply[label], **keywords) for label, level in core_fast_figures.SUPPLIES}


def test_figures_of_a_known_run():
    spans = {"1p6": [1.2e-6] + [990e-9] * 8, "1p8": [1.2e-6] + [1000e-9] * 8, "2p0": [1.2e-6] + [1010e-9] * 8}
    found = core_fast_figures.figures(runs(spans), 1.8)
    assert found["period_ns"] == pytest.approx(1000, rel=1e-4)
    assert found["td_tc_ns"] == pytest.approx(70, rel=1e-3)
    assert found["ck_low_ns"] == pytest.approx(30, rel=1e-3)
    assert found["idd_ua"] == pytest.approx(2.0, rel=1e-3)
    # the 1.2 us first period is out, so start-up runs to the second rise
    assert found["settle_us"] == pytest.approx(0.02 + 1.2, rel=1e-3)
    assert found["period_1p6_ns"] == pytest.approx(990, rel=1e-4)
    assert found["period_2p0_ns"] == pytest.approx(1010, rel=1e-4)
    # the larger of 1000/990 - 1 and 1 - 1000/1010
    assert found["supply_deviation_pct"] == pytest.approx((1000 / 990 - 1) * 100, rel=1e-3)


def test_supply_deviation_takes_the_worse_end_in_both_orders():
    low_slow = {"1p6": [1.05e-6] * 6, "1p8": [1e-6] * 6, "2p0": [0.99e-6] * 6}
    high_slow = {"1p6": [0.99e-6] * 6, "1p8": [1e-6] * 6, "2p0": [1.05e-6] * 6}
    expected = (1 - 1 / 1.05) * 100
    assert core_fast_figures.figures(runs(low_slow), 1.8)["supply_deviation_pct"] == pytest.approx(expected, rel=1e-3)
    assert core_fast_figures.figures(runs(high_slow), 1.8)["supply_deviation_pct"] == pytest.approx(expected, rel=1e-3)


def test_main_figures_come_from_the_corner_supply():
    spans = {"1p6": [900e-9] * 6, "1p8": [1000e-9] * 6, "2p0": [1100e-9] * 6}
    assert core_fast_figures.figures(runs(spans), 1.6)["period_ns"] == pytest.approx(900, rel=1e-4)
    assert core_fast_figures.figures(runs(spans), 2.0)["period_ns"] == pytest.approx(1100, rel=1e-4)
    with pytest.raises(periods.WaveformError):
        core_fast_figures.figures(runs(spans), 1.7)


def test_a_period_without_a_crossing_fails():
    waves = runs({label: [1e-6] * 6 for label, _ in core_fast_figures.SUPPLIES})
    waves["1p8"].signals["vc"] = np.full_like(waves["1p8"].time, 1.8)
    with pytest.raises(periods.WaveformError):
        core_fast_figures.figures(waves, 1.8)


def test_too_few_periods_fail():
    with pytest.raises(periods.WaveformError):
        core_fast_figures.figures(runs({label: [1e-6] * 3 for label, _ in core_fast_figures.SUPPLIES}), 1.8)


def test_a_missing_or_garbled_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "core_fast_1p6.dat").write_text("0 1 0 0\n")
    with pytest.raises(SystemExit) as stop:
        core_fast_figures.main()
    assert stop.value.code == 1
    assert "error" in capsys.readouterr().err
