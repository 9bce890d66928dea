import dataclasses
import math

import numpy as np
import pytest

from rcosc import model
from rcosc.model_bench import BenchError, core_figures, parse_figures, require
from rcosc.periods import Waveforms

TAU = 26e-6
VDD = 1.8


def core_run(code=34, tau=TAU, delay=700e-9, v_ref=0.58):
    v_top = 1.801
    return model.CoreRun(code=code, tau=tau, v_top=v_top, v_ref=v_ref,
                         discharge=tau * math.log(v_top / v_ref) + 0.1e-6,
                         delay=delay, pulse=290e-9, v_trigger=0.78)


def parameters(bank, v_offset=2e-3, t_fixed=600e-9):
    return model.Parameters(VDD, bank, core_run(), 0.58, v_offset, t_fixed)


def test_ideal_rc_reaches_a_third_in_tau_ln3():
    assert model.discharge_time(TAU, VDD, VDD / 3) == pytest.approx(TAU * math.log(3), rel=1e-12)


def test_discharge_that_does_not_fall_fails():
    with pytest.raises(model.ModelError):
        model.discharge_time(TAU, 0.5, 0.6)


def test_twice_the_bank_time_doubles_every_term_in_tau():
    bank = {34: 24e-6, 10: 48e-6}
    params = parameters(bank)
    fixed = params.t_fixed + params.core.pulse
    assert params.tau(10) == pytest.approx(2 * params.tau(34), rel=1e-12)
    assert params.period(10) - fixed == pytest.approx(2 * (params.period(34) - fixed), rel=1e-12)


def test_model_reproduces_the_core_run_at_its_own_code():
    run = core_run()
    ratio = math.log(run.v_ref / (run.v_ref - 2e-3))
    params = model.Parameters(VDD, {34: 24e-6}, run, run.v_ref, 2e-3, run.delay - ratio * run.tau)
    assert params.period(34) == pytest.approx(run.discharge + run.delay + run.pulse, rel=1e-12)


def test_offset_sign():
    v_ref, v_offset, t_fixed = 0.6, 6e-3, 500e-9
    later = model.comparator_delay(TAU, v_ref, v_offset, t_fixed)
    earlier = model.comparator_delay(TAU, v_ref, -v_offset, t_fixed)
    assert later - t_fixed == pytest.approx(TAU * math.log(0.6 / 0.594), rel=1e-9)
    assert earlier < t_fixed < later


def test_comparator_fit_recovers_offset_and_delay():
    v_ref, v_offset, t_fixed = 0.58, -3e-3, 620e-9
    runs = [(tau, model.comparator_delay(tau, v_ref, v_offset, t_fixed)) for tau in (21e-6, 33e-6)]
    fitted_offset, fitted_delay = model.fit_comparator(runs, v_ref)
    assert fitted_offset == pytest.approx(v_offset, rel=1e-6)
    assert fitted_delay == pytest.approx(t_fixed, rel=1e-6)


def test_comparator_fit_needs_two_time_constants():
    with pytest.raises(model.ModelError):
        model.fit_comparator([(TAU, 700e-9)], 0.58)
    with pytest.raises(model.ModelError):
        model.fit_comparator([(TAU, 700e-9), (TAU * 1.001, 701e-9)], 0.58)


def test_missing_bank_code_fails():
    with pytest.raises(model.ModelError):
        parameters({34: 24e-6}).period(35)


def test_trim_figures_of_a_geometric_law():
    frequencies = 26000 * 1.007 ** np.arange(64)
    figures = model.trim_figures(frequencies)
    assert figures["trim_step_pct"] == pytest.approx(0.7, rel=1e-9)
    assert figures["trim_down_pct"] == pytest.approx(100 * (1 - 26000 / 32768), rel=1e-12)
    assert figures["trim_up_pct"] == pytest.approx(100 * (frequencies[-1] / 32768 - 1), rel=1e-12)


@pytest.mark.parametrize("where", [5, 50])
def test_trim_step_picks_the_largest_in_either_half(where):
    steps = np.full(63, 1.006)
    steps[where] = 1.009
    frequencies = 26000 * np.concatenate(([1.0], np.cumprod(steps)))
    figures = model.trim_figures(frequencies)
    assert figures["trim_step_pct"] == pytest.approx(0.9, rel=1e-9)
    assert figures["trim_step_code"] == where


@pytest.mark.parametrize("bad", [np.full(63, 30e3), np.append(np.full(63, 30e3), np.nan), np.append(np.full(63, 30e3), 0.0)])
def test_trim_figures_refuse_bad_input(bad):
    with pytest.raises(model.ModelError):
        model.trim_figures(bad)


@pytest.mark.parametrize("order", [(1.001, 0.996), (0.996, 1.001)])
def test_supply_error_takes_the_worst_supply(order):
    measured = {1.6: 32000.0, 2.0: 33000.0}
    predicted = {1.6: 32000.0 * order[0], 2.0: 33000.0 * order[1]}
    assert model.supply_error(predicted, measured) == pytest.approx(0.4, rel=1e-9)


def test_supply_error_needs_the_same_supplies():
    with pytest.raises(model.ModelError):
        model.supply_error({1.6: 1.0}, {1.6: 1.0, 2.0: 1.0})
    with pytest.raises(model.ModelError):
        model.supply_error({}, {})


def test_printed_figures_are_read_and_checked():
    figures = parse_figures("noise\nbank_discharge_ns_3 = 2.5e4\nfreq_hz = 3.2e+04\n", "run")
    assert require(figures, ["freq_hz", "bank_discharge_ns_3"], "run") == [32000.0, 25000.0]
    with pytest.raises(BenchError):
        require(figures, ["bank_settled_3"], "run")
    with pytest.raises(BenchError):
        parse_figures("freq_hz = 3.2e+0x4\n", "run")
    with pytest.raises(BenchError):
        require(parse_figures("freq_hz = nan\n", "run"), ["freq_hz"], "run")


def synthetic_core_waves(tau=25e-6, v_top=1.8, v_ref=0.6, delay=0.7e-6, pulse=0.3e-6, v_trigger=0.78,
                         lead=2e-6, periods=3, sample=5e-9):
    """Periods of an ideal core run: an exponential discharge, a fixed delay and a square charge pulse."""
    discharge = tau * math.log(v_top / v_ref)
    period = discharge + delay + pulse
    time = np.arange(0, lead + periods * period, sample)
    phase = (time - lead) % period
    charging = (time < lead) | (phase >= discharge + delay)
    vc = np.where(charging, v_top, v_top * np.exp(-phase / tau))
    ck = np.where(charging, 0.0, VDD)
    near = np.where(~charging & (vc < v_trigger), VDD, 0.0)
    return Waveforms(time, {"vc": vc, "vref": np.full_like(time, v_ref), "ck": ck, "near": near}), discharge


def test_core_figures_of_an_ideal_run():
    waves, discharge = synthetic_core_waves()
    run = core_figures(waves, VDD, 34)
    assert run.tau == pytest.approx(25e-6, rel=1e-4)
    assert run.v_top == pytest.approx(1.8, rel=1e-4)
    assert run.discharge == pytest.approx(discharge, abs=10e-9)
    assert run.delay == pytest.approx(0.7e-6, abs=10e-9)
    assert run.pulse == pytest.approx(0.3e-6, abs=10e-9)
    assert run.v_trigger == pytest.approx(0.78, rel=2e-3)
    assert run.trigger_step() == pytest.approx(0.0, abs=2e-3)


def test_core_figures_need_three_rises():
    waves, _ = synthetic_core_waves()
    short = waves.time < 2e-6 + 1.5 * 30e-6
    cut = Waveforms(waves.time[short], {name: value[short] for name, value in waves.signals.items()})
    with pytest.raises(BenchError):
        core_figures(cut, VDD, 34)


def test_trip_jitter_is_noise_over_slope():
    params = parameters({34: 24e-6})
    slope = params.slope(34)
    assert slope == pytest.approx(0.58 / TAU, rel=1e-12)
    assert model.trip_jitter(100e-6, slope) == pytest.approx(100e-6 * TAU / 0.58, rel=1e-12)
    assert model.trip_jitter(200e-6, slope) == pytest.approx(2 * model.trip_jitter(100e-6, slope), rel=1e-12)
    with pytest.raises(model.ModelError):
        model.trip_jitter(100e-6, -slope)


# tc trim

def test_sag_share_is_the_log_of_the_supply_over_the_top():
    core = dataclasses.replace(core_run(), v_top=1.79)
    params = model.Parameters(VDD, {34: 24e-6}, core, 0.58, 2e-3, 600e-9)
    expected = 100 * TAU * math.log(VDD / 1.79) / params.period(34)
    assert params.sag_pct(34) == pytest.approx(expected, rel=1e-12)


def test_sag_above_the_supply_fails():
    with pytest.raises(model.ModelError):
        parameters({34: 24e-6}).sag_pct(34)


def test_tau_scale_lengthens_only_the_terms_in_tau():
    params = parameters({34: 24e-6})
    fixed = params.t_fixed + params.core.pulse
    assert params.period(34, 1.1) - fixed == pytest.approx(1.1 * (params.period(34) - fixed), rel=1e-12)


def test_true_resistance_adds_the_body_coefficient_about_its_tnom():
    coefficients = model_coefficients(-2e-3, 1e-6, 25.0)
    simulated = np.array([1000.0, 1000.0, 1000.0])
    true = model.true_resistance(simulated, 200.0, np.array([0.0, 25.0, 70.0]), coefficients)
    assert true == pytest.approx([1000 + 200 * (-2e-3 * -25 + 1e-6 * 625), 1000.0,
                                  1000 + 200 * (-2e-3 * 45 + 1e-6 * 2025)], rel=1e-12)


def model_coefficients(tc1, tc2, tnom):
    from rcosc.kit import Coefficients
    return Coefficients(tc1, tc2, tnom)


def test_chord_coefficient_of_a_linear_resistance():
    celsius = np.array([0.0, 27.0, 70.0])
    resistance = 1000 * (1 + 1e-3 * (celsius - 27))
    assert model.chord_coefficient(resistance, celsius) == pytest.approx(1e-3, rel=1e-12)
    assert model.chord_coefficient(resistance[::-1] * 0 + 1000, celsius) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_best_code_takes_the_smallest_worst_drift_in_either_order(order):
    drifts = np.array([[-0.6, 0.2], [0.1, -0.3], [0.4, 0.45]])[::order]
    code, worst = model.best_code(drifts)
    assert worst == pytest.approx(-0.3)
    assert drifts[code].tolist() == [0.1, -0.3]


def test_best_code_fails_on_a_missing_drift():
    with pytest.raises(model.ModelError):
        model.best_code(np.array([[0.1, math.nan]]))
    with pytest.raises(model.ModelError):
        model.best_code(np.array([0.1, 0.2]))


def bank_tc_log(ohm=6e6, body=1.2e6, skip=None, outlier=None, highest=1.7):
    lines = []
    for celsius in (0, 27, 70):
        for tc in range(16):
            if (celsius, tc) == skip:
                continue
            value = ohm * 10 if (celsius, tc) == outlier else ohm * (1 + 1e-4 * tc)
            lines.append(f"bank_ohm_{celsius}c_tc{tc} = {value:g}")
    lines += [f"bank_xhigh_ohm_tc{tc} = {body * (1 - tc / 32):g}" for tc in range(16)]
    lines += ["bank_node_lowest = 0", f"bank_node_highest = {highest:g}"]
    return "\n".join(lines)


def test_bank_tc_log_reads_every_code_and_temperature():
    from rcosc.model_bench import read_bank_tc
    resistance, body = read_bank_tc(bank_tc_log(), 1.8, "known")
    assert resistance.shape == (16, 3)
    assert resistance[15, 2] == pytest.approx(6e6 * 1.0015, rel=1e-5)
    assert resistance[3, 0] == pytest.approx(6e6 * 1.0003, rel=1e-6)
    assert body[0] == pytest.approx(1.2e6) and body[15] == pytest.approx(1.2e6 * 17 / 32, rel=1e-5)


@pytest.mark.parametrize("broken", [dict(skip=(70, 3)), dict(outlier=(27, 9)), dict(body=7e6), dict(highest=1.9)])
def test_bank_tc_log_missing_or_off_its_solution_fails(broken):
    from rcosc.model_bench import read_bank_tc
    with pytest.raises(BenchError):
        read_bank_tc(bank_tc_log(**broken), 1.8, "broken")


def test_bank_tc_log_garbled_fails():
    from rcosc.model_bench import read_bank_tc
    with pytest.raises(BenchError):
        read_bank_tc(bank_tc_log().replace("bank_ohm_27c_tc4 = 6.0024e+06", "bank_ohm_27c_tc4 = nan?"), 1.8, "garbled")


def other_set_ohm(centre):
    """Resistance of a bank whose coefficient crosses zero at the tc code centre, 30 ppm/K a code."""
    celsius = np.array([0.0, 27.0, 70.0])
    return np.array([6e6 * (1 + (tc - centre) * 30e-6 * (celsius - 27)) for tc in range(16)])


@pytest.mark.parametrize("centre", [6, 12])
def test_temperature_figures_pick_the_code_with_the_least_xhigh_po(centre):
    from rcosc.model_bench import CELSIUS, read_bank_tc, temperature_figures
    params = parameters({34: 24e-6, 0: 30e-6, 63: 20e-6})
    banks = {code: read_bank_tc(bank_tc_log(ohm=6e6, body=1.2e6), 1.8, "known") for code in (34, 0, 63)}
    for resistance, _ in banks.values():
        resistance[:] = 6e6
    figures, block = temperature_figures({celsius: params for celsius in CELSIUS}, 34, 10, banks, "nom",
                                         other_set_ohm(centre))
    assert figures["best_tc_combined"] == 15 and figures["tc_margin_combined"] == 0
    # the other set's own runs, not the combined share, place its best code
    assert figures["best_tc_other"] == centre and figures["tc_margin_other"] == min(centre, 15 - centre)
    assert figures["raw_drift_other_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["tc_lsb_other_ppm"] == pytest.approx(30, rel=1e-6)
    assert figures["tc_resistance_change_pct"] == 0
    # the bodies fall with temperature, so the frequency rises from 0 to 70 C
    assert figures["nominal_tc_drift_0c_combined_pct"] < 0 < figures["nominal_tc_drift_70c_combined_pct"]
    # above the centre the other set's resistance rises with temperature, so its frequency falls
    assert figures["nominal_tc_drift_70c_other_pct"] < 0 if centre < 10 else figures["nominal_tc_drift_70c_other_pct"] > 0
    assert block["nominal_tc"] == 10 and len(block["frequency_hz"]["combined"]) == 16
    assert len(block["frequency_hz"]["other"]) == 16
