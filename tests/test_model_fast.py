import math

import numpy as np
import pytest

from rcosc import model, model_bench
from rcosc.model_bench import FAST, SLOW, BenchError, core_figures, select_range, supply_figures

from test_model import synthetic_core_waves

VDD = 1.8
TAU = 815e-9


def test_fast_trim_figures_of_a_geometric_law():
    frequencies = 0.8e6 * 1.007 ** np.arange(64)
    figures = model.trim_figures(frequencies, "fast")
    assert figures["fast_trim_step_pct"] == pytest.approx(0.7, rel=1e-9)
    assert figures["fast_trim_down_pct"] == pytest.approx(21.875, rel=1e-12)
    assert figures["fast_trim_up_pct"] == pytest.approx(100 * (0.8 * 1.007 ** 63 / 1.024 - 1), rel=1e-12)
    assert "trim_up_pct" not in figures


@pytest.mark.parametrize("where", [3, 58])
def test_fast_trim_step_picks_the_largest_in_either_half(where):
    steps = np.full(63, 1.006)
    steps[where] = 1.0085
    frequencies = 0.81e6 * np.concatenate(([1.0], np.cumprod(steps)))
    figures = model.trim_figures(frequencies, "fast")
    assert figures["fast_trim_step_pct"] == pytest.approx(0.85, rel=1e-9)
    assert figures["fast_trim_step_code"] == where


def test_trim_figures_refuse_an_unknown_range():
    with pytest.raises(model.ModelError):
        model.trim_figures(np.full(64, 1e6), "medium")


def core_run(tau=TAU, v_ref=0.6):
    v_top = 1.79
    return model.CoreRun(code=32, tau=tau, v_top=v_top, v_ref=v_ref, discharge=tau * math.log(v_top / v_ref),
                         delay=60e-9, pulse=30e-9, v_trigger=0.86)


def fake_runs(errors):
    """Runs at the five supplies whose transistor frequency differs from the model's by the given shares."""
    runs, models = {}, {}
    for supply, error in zip(model_bench.SUPPLIES, errors):
        parameters = model.Parameters(supply, {32: 0.9e-6}, core_run(), 0.6, 1e-3, 50e-9)
        models[supply] = parameters
        runs[supply] = ({32: 0.9e-6}, 0.6, {32: core_run()}, parameters.frequency(32) / (1 + error))
    return runs, models.__getitem__


@pytest.mark.parametrize("errors", [(0.001, -0.004, 0, 0, 0.002), (0.002, 0, 0, -0.004, 0.001)])
def test_fast_supply_error_takes_the_worst_supply(errors):
    runs, parameters = fake_runs(errors)
    figures, records = supply_figures(runs, parameters, 32, "fast_", ("mhz", 1e6))
    assert figures["fast_supply_error_pct"] == pytest.approx(0.4, rel=1e-9)
    assert figures["fast_tau_us_18"] == pytest.approx(0.815, rel=1e-12)
    assert figures["fast_model_mhz_18"] == pytest.approx(records[2]["model_hz"] / 1e6, rel=1e-12)
    assert "supply_error_pct" not in figures


def test_fast_supply_error_of_a_missing_oscillator_run_fails():
    runs, parameters = fake_runs((0, 0, 0, 0, 0))
    del runs[1.9]
    with pytest.raises(KeyError):
        supply_figures(runs, parameters, 32, "fast_", ("mhz", 1e6))


DECK = """title
.include setup.spice
r1 a 0 1k
.if (fast_range == 1)
vfast fast 0 1
.else
vfast fast 0 0
.endif
.end
"""


@pytest.mark.parametrize("fast, kept, dropped", [(1, "vfast fast 0 1", "vfast fast 0 0"),
                                                 (0, "vfast fast 0 0", "vfast fast 0 1")])
def test_select_range_keeps_one_branch(fast, kept, dropped):
    text = select_range(DECK, fast)
    assert kept in text and dropped not in text
    assert ".if" not in text and "r1 a 0 1k" in text


@pytest.mark.parametrize("broken", [DECK.replace(".endif\n", ""), DECK.replace("(fast_range == 1)", "(fast == 1)"),
                                    DECK.replace(".if (fast_range == 1)\n", ""), DECK + ".endif\n"])
def test_select_range_refuses_a_garbled_block(broken):
    with pytest.raises(BenchError):
        select_range(broken, 1)


def fast_core_waves(periods=9, v_trigger=0.86):
    """Periods of an ideal fast core run, from 1 us, sampled every nanosecond."""
    return synthetic_core_waves(TAU, 1.79, 0.6, 60e-9, 30e-9, v_trigger, 1e-6, periods, 1e-9)


def test_core_figures_of_an_ideal_fast_run():
    waves, discharge = fast_core_waves()
    run = core_figures(waves, VDD, 32, first=FAST.first_rise, fit_window=FAST.fit_window(1.1 * discharge))
    assert run.tau == pytest.approx(TAU, rel=1e-3)
    assert run.discharge == pytest.approx(discharge, abs=2e-9)
    assert run.delay == pytest.approx(60e-9, abs=2e-9)
    assert run.pulse == pytest.approx(30e-9, abs=2e-9)
    assert run.v_trigger == pytest.approx(0.86, rel=5e-3)


def test_fast_core_run_short_of_its_measured_period_fails():
    waves, discharge = fast_core_waves(periods=3)
    with pytest.raises(BenchError):
        core_figures(waves, VDD, 32, first=FAST.first_rise, fit_window=FAST.fit_window(1.1 * discharge))


def test_tau_fit_reaching_past_near_fails():
    waves, discharge = fast_core_waves(v_trigger=1.5)
    with pytest.raises(BenchError):
        core_figures(waves, VDD, 32, first=FAST.first_rise, fit_window=FAST.fit_window(1.1 * discharge))


def test_slow_fit_window_stays_fixed():
    assert SLOW.fit_window(30e-6) == (1e-6, 6e-6)
    assert FAST.fit_window(1e-6) == pytest.approx((0.05e-6, 0.35e-6))


def test_top_level_without_a_fast_code_fails(tmp_path, monkeypatch):
    top = tmp_path / "rcosc.spice"
    top.write_text(".param nominal_code = 34\n.param nominal_tc_code = 10\n"
                   "cw_vc vc vss 20f\ncw_vref vref vss 10f\ncw_ck ck vss 10f\n")
    monkeypatch.setattr(model_bench, "TOP", top)
    assert model_bench.top_level(set())[0] == 34
    with pytest.raises(BenchError):
        model_bench.top_level(set(), FAST)


@pytest.mark.parametrize("text", ["0", "5", "two", ""])
def test_worker_count_out_of_range_fails(text, monkeypatch):
    monkeypatch.setenv("RCOSC_MODEL_WORKERS", text)
    with pytest.raises(BenchError):
        model_bench.workers()


def test_worker_count_defaults_to_four(monkeypatch):
    monkeypatch.delenv("RCOSC_MODEL_WORKERS", raising=False)
    assert model_bench.workers() == 4
