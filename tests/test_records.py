import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from rcosc import model, records
from rcosc.records import Coefficients, RecordError

PERIOD = 30.5e-6
SIGMA = 10e-9
CYCLES = 1_000_000
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def tolerance(count, cycles=CYCLES):
    """Three standard errors of an rms taken over about cycles / count independent windows."""
    return 3 / math.sqrt(2 * cycles / count)


# jitter records

@pytest.fixture(scope="module")
def white():
    return records.white_periods(PERIOD, SIGMA, CYCLES, seed=7)


def test_white_periods_give_sqrt2_cycle_to_cycle(white):
    # successive differences share a period, which widens the error by sqrt(1.5)
    assert records.cycle_to_cycle(white) == pytest.approx(math.sqrt(2) * SIGMA, rel=math.sqrt(1.5) * tolerance(1))


@pytest.mark.parametrize("count", records.ACCUMULATED)
def test_white_periods_accumulate_as_sqrt_n(white, count):
    measured = records.accumulated(white, PERIOD, count)
    assert measured == pytest.approx(math.sqrt(count) * SIGMA, rel=tolerance(count))


def test_alternating_periods_have_known_jitter():
    step = 4e-9
    periods = PERIOD + step * (-1.0) ** np.arange(1000)
    assert records.cycle_to_cycle(periods) == pytest.approx(2 * step, rel=1e-9)
    assert records.accumulated(periods, PERIOD, 1) == pytest.approx(step, rel=1e-9)
    assert records.accumulated(periods, PERIOD, 2) == pytest.approx(0, abs=1e-15)
    assert records.accumulated(periods, PERIOD, 3) == pytest.approx(step, rel=1e-9)


def test_accumulated_jitter_is_taken_against_the_model_period():
    offset = 1e-9
    periods = np.full(5000, PERIOD + offset)
    assert records.cycle_to_cycle(periods) == pytest.approx(0, abs=1e-15)
    assert records.accumulated(periods, PERIOD, 100) == pytest.approx(100 * offset, rel=1e-6)


def test_record_too_short_for_its_sums_fails():
    with pytest.raises(RecordError, match="too short"):
        records.accumulated(np.full(100, PERIOD), PERIOD, 100)


def test_same_seed_gives_the_same_record():
    first = records.jitter_record(SIGMA, PERIOD, seed=3, cycles=20000, counts=(1, 10))
    second = records.jitter_record(SIGMA, PERIOD, seed=3, cycles=20000, counts=(1, 10))
    other = records.jitter_record(SIGMA, PERIOD, seed=4, cycles=20000, counts=(1, 10))
    assert first == second
    assert first["cycle_to_cycle_ns"] != other["cycle_to_cycle_ns"]
    assert first["accumulated_expected_ns"]["10"] == pytest.approx(math.sqrt(10) * 10, rel=1e-12)


def jitter_figures(comparator=30.0, s2=40.0, rc_node=0.0, slope=25.0):
    estimate = math.sqrt(2) * math.sqrt(comparator ** 2 + s2 ** 2 + rc_node ** 2) * 1e-6 / (slope * 1e3) * 1e9
    return {"comparator_uv": comparator, "s2_uv": s2, "rc_node_uv": rc_node, "slope_mv_us": slope,
            "estimate_ns": estimate}


def test_contributors_add_in_power_over_the_model_slope():
    # 30 and 40 uV make 50 uV, over 25 mV/us 2 ns, and over the model's 20 mV/us 2.5 ns
    sigma, noise = records.period_jitter(jitter_figures(), 20e3)
    assert noise == pytest.approx(50e-6, rel=1e-12)
    assert sigma == pytest.approx(2.5e-9, rel=1e-12)
    assert records.period_jitter(jitter_figures(), 25e3)[0] == pytest.approx(2e-9, rel=1e-12)


def test_estimate_that_does_not_follow_from_its_contributors_fails():
    figures = jitter_figures()
    figures["estimate_ns"] *= 2
    with pytest.raises(RecordError, match="estimate_ns"):
        records.period_jitter(figures, 25e3)
    figures = jitter_figures()
    figures["rc_node_uv"] = 20.0
    with pytest.raises(RecordError, match="estimate_ns"):
        records.period_jitter(figures, 25e3)


@pytest.mark.parametrize("slope", [18e3, 32e3])
def test_slope_far_from_the_bench_fails(slope):
    with pytest.raises(RecordError, match="slope"):
        records.period_jitter(jitter_figures(), slope)


# temperature

def flat(celsius):
    return np.ones_like(np.asarray(celsius, dtype=float))


def test_no_coefficients_give_the_transistor_drift_back():
    ftau = [1.002, 1.0, 0.997]
    zero = Coefficients(0.0, 0.0, 25.0)
    raw, ftau_drift = records.raw_drift(ftau, zero.factor, zero.factor)
    np.testing.assert_allclose(raw, ftau_drift, rtol=0, atol=1e-12)
    assert ftau_drift[records.index_at(0)] == pytest.approx(0.2, rel=1e-9)
    assert ftau_drift[records.index_at(70)] == pytest.approx(-0.3, rel=1e-9)


@pytest.mark.parametrize("tc1", [-2e-3, 1.5e-3])
def test_first_order_coefficient_gives_its_drift(tc1):
    resistance = Coefficients(tc1, 0.0, 27.0)
    raw, _ = records.raw_drift([1.0, 1.0, 1.0], resistance.factor, flat)
    assert raw[records.index_at(70)] == pytest.approx(100 * (1 / (1 + 43 * tc1) - 1), rel=1e-9)
    assert raw[records.index_at(0)] == pytest.approx(100 * (1 / (1 - 27 * tc1) - 1), rel=1e-9)
    # a resistance that falls with temperature makes the oscillator faster when hot
    assert np.sign(raw[records.index_at(70)]) == -np.sign(tc1)


def test_capacitor_and_resistor_factors_multiply():
    resistance = Coefficients(-2e-3, 3e-6, 25.0)
    capacitance = Coefficients(1e-4, 0.0, 27.0)
    raw, _ = records.raw_drift([1.0, 1.0, 1.0], resistance.factor, capacitance.factor)
    tau_70 = (1 - 2e-3 * 45 + 3e-6 * 45 ** 2) / (1 - 2e-3 * 2 + 3e-6 * 4) * (1 + 1e-4 * 43)
    assert raw[records.index_at(70)] == pytest.approx(100 * (1 / tau_70 - 1), rel=1e-9)


def test_ftau_is_interpolated_quadratically_through_its_three_points():
    def law(celsius):
        return 1 + 2e-5 * (celsius - 27) - 3e-7 * (celsius - 27) ** 2

    zero = Coefficients(0.0, 0.0, 27.0)
    _, ftau_drift = records.raw_drift([law(0), law(27), law(70)], zero.factor, zero.factor)
    np.testing.assert_allclose(ftau_drift, 100 * (law(records.CELSIUS) - 1), rtol=0, atol=1e-10)


def test_ftau_at_other_than_three_temperatures_fails():
    with pytest.raises(RecordError):
        records.raw_drift([1.0, 1.0], flat, flat)


@pytest.mark.parametrize("drift, expected", [([-3.0, 1.0, 2.5], (-3.0, 0.0)), ([2.0, -1.0, -4.0], (-4.0, 70.0))])
def test_largest_drift_is_found_at_either_end(drift, expected):
    assert records.largest_drift([0, 27, 70], drift) == expected


def test_temperature_deviation_that_does_not_follow_fails():
    figures = {"ftau_0c": 1.01, "ftau_27c": 1.0, "ftau_70c": 0.995, "ftau_deviation_pct": 0.5}
    zero = Coefficients(0.0, 0.0, 27.0)
    with pytest.raises(RecordError, match="ftau_deviation_pct"):
        records.temperature_record(figures, zero, zero)
    figures["ftau_deviation_pct"] = 1.0
    assert records.temperature_record(figures, zero, zero)["ftau_drift_pct"][0] == pytest.approx(1.0, rel=1e-9)


# the bank's weights

BANK = """\
.subckt rc_bank vc vss t0 t1 t2 t3 t4 t5
xa vc mid vss sky130_fd_pr__res_xhigh_po_0p35 l={a}
xb mid vss vss sky130_fd_pr__res_xhigh_po_1p41 l={b}
xswitch mid t0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends rc_bank
"""


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_shares_follow_the_resistances_and_the_switches(tmp_path, first, second):
    path = tmp_path / "bank.spice"
    path.write_text(BANK.format(a=first, b=second))
    resistors, switches = records.read_bank(path)
    shares = records.conduction_shares([first, second], resistors, switches, code=0)
    np.testing.assert_allclose(shares, [first / 4, second / 4], rtol=1e-12)
    bypassed = records.conduction_shares([first, second], resistors, switches, code=1)
    np.testing.assert_allclose(bypassed, [1.0, 0.0], rtol=0, atol=1e-12)


@pytest.mark.parametrize("shares", [(0.25, 0.75), (0.75, 0.25)])
def test_bank_factor_is_the_share_weighted_mean(shares):
    low, high = Coefficients(-1e-3, 0.0, 25.0), Coefficients(-3e-3, 1e-6, 25.0)
    bank = records.BankCoefficients([(shares[0], "resbody", low), (shares[1], "reshead", high)], {})
    expected = shares[0] * low.factor(70) + shares[1] * high.factor(70)
    assert bank.factor(70) == pytest.approx(expected, rel=1e-12)
    assert bank.share("reshead") == shares[1]


def test_project_bank_conducts_only_its_base_at_the_top_code():
    resistors, switches = records.read_bank()
    top = records.conduction_shares([1.0] * len(resistors), resistors, switches, code=63)
    bottom = records.conduction_shares([1.0] * len(resistors), resistors, switches, code=0)
    assert {r.name for r, share in zip(resistors, top) if share > 1e-9} == {"xbase1", "xbase2"}
    assert all(share > 1e-9 for share in bottom)
    assert sum(top) == pytest.approx(1.0) and sum(bottom) == pytest.approx(1.0)


# kit files

RESISTOR = """\
.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param leff = {l-0.0592} weff = {w-0.056}
+ rhead = {100/weff}
+ rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/weff}
rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1+0*v(t1,t2))}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""

WIDTHS = "".join(f"""\
.subckt sky130_fd_pr__res_xhigh_po_{name} r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w={width} mult=mult
.ends sky130_fd_pr__res_xhigh_po_{name}
""" for name, width in (("0p35", 0.35), ("0p69", 0.69), ("1p41", 1.41)))

CAPACITOR = """\
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
c1 c0 c1 'w*l*2e-15' tc1 = 1e-5 tc2 = 0.0
.ends sky130_fd_pr__cap_mim_m3_1
"""


def write_kit(folder, resistor=RESISTOR, capacitor=CAPACITOR, switch=0):
    tech = folder / "sky130A" / "libs.tech"
    (tech / "combined").mkdir(parents=True)
    (tech / "combined" / "parameters.spice").write_text(".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0}"
                                                        " + MC_PR_SWITCH*GAUSS(0,0.04,1)\n")
    (tech / "combined" / "resistors.spice").write_text(resistor)
    (tech / "combined" / "widths.spice").write_text(WIDTHS)
    capacitor_file = tech.parent / records.CAPACITOR_FILE
    capacitor_file.parent.mkdir(parents=True)
    capacitor_file.write_text(capacitor)
    header = folder / "header.spice"
    header.write_text(f".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH={switch}\n.param corner_factor=1\n"
                      + "".join(f".include {tech / 'combined' / name}\n"
                                for name in ("parameters.spice", "resistors.spice", "widths.spice")))
    return header


def test_kit_coefficients_are_read_at_the_corner(tmp_path):
    kit = records.read_kit(write_kit(tmp_path), ["sky130_fd_pr__res_xhigh_po_0p35"])
    assert kit.widths == {"sky130_fd_pr__res_xhigh_po_0p35": 0.35}
    parts = {name: (resistance, tcs) for name, resistance, tcs in records.resistor_parts(kit, 0.35, 100.0)}
    body_resistance, body = parts["resbody"]
    assert body == Coefficients(-1.47e-3 - 5e-7 * 2300, 2.7e-6, 25.0)
    assert body_resistance == pytest.approx(2300 * (100 - 0.0592) / (0.35 - 0.056), rel=1e-12)
    assert parts["reshead"][1].tc1 == -4.3e-4
    assert records.capacitor_coefficients(kit)[1] == Coefficients(1e-5, 0.0, records.DEFAULT_TNOM)
    assert kit.cite(kit.resistor_file) == "$PDK_ROOT/sky130A/libs.tech/combined/resistors.spice"


def test_kit_file_without_the_coefficient_fails(tmp_path):
    header = write_kit(tmp_path, resistor=RESISTOR.replace(" tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", ""))
    kit = records.read_kit(header, ["sky130_fd_pr__res_xhigh_po_0p35"])
    with pytest.raises(RecordError, match="resbody.*gives no tc1"):
        records.resistor_parts(kit, 0.35, 100.0)


def test_capacitor_without_the_coefficient_fails(tmp_path):
    kit = records.read_kit(write_kit(tmp_path, capacitor=CAPACITOR.replace(" tc2 = 0.0", "")),
                           ["sky130_fd_pr__res_xhigh_po_0p35"])
    with pytest.raises(RecordError, match="gives no tc2"):
        records.capacitor_coefficients(kit)


def test_kit_with_statistics_switched_on_fails(tmp_path):
    with pytest.raises(RecordError, match="mc_pr_switch"):
        records.read_kit(write_kit(tmp_path, switch=1), ["sky130_fd_pr__res_xhigh_po_0p35"])


def test_installed_kit_gives_the_xhigh_po_body_coefficients(tmp_path):
    tech = PDK / "sky130A" / "libs.tech" / "combined"
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
                      ".param process_mc_factor=1\n.param mismatch_factor=1\n"
                      + "".join(f".include {tech / name}\n" for name in (
                          "continuous/parameters_fet_tt.spice", "continuous/parameters_res_high.spice",
                          "continuous/models_global.spice", "continuous/models_resistors.spice",
                          "rescap/res_typical__cap_typical.spice")))
    kit = records.read_kit(header, ["sky130_fd_pr__res_xhigh_po_1p41"])
    parts = {name: tcs for name, _, tcs in records.resistor_parts(kit, 1.41, 100.0)}
    assert parts["resbody"] == Coefficients(-1.47e-3 - 5e-7 * 2300, 2.7e-6, 25.0)
    assert records.capacitor_coefficients(kit)[1] == Coefficients(0.0, 0.0, records.DEFAULT_TNOM)


# trim coverage

def test_trim_coverage_of_a_geometric_law():
    frequencies = 26000 * 1.0075 ** np.arange(64)
    coverage = records.trim_coverage(frequencies)
    nearest = round(math.log(32768 / 26000) / math.log(1.0075))
    assert coverage["nearest_code"] == nearest
    assert coverage["nearest_error_pct"] == pytest.approx(100 * (frequencies[nearest] / 32768 - 1), rel=1e-12)
    assert coverage["covered"]
    assert coverage["step_pct"] == pytest.approx(0.75, rel=1e-9)
    assert coverage["f0_khz"] == pytest.approx(26.0) and coverage["f63_khz"] == pytest.approx(frequencies[-1] / 1e3)


@pytest.mark.parametrize("below, above, nearest", [(0.001, 0.002, 20), (0.002, 0.001, 21)])
def test_nearest_code_on_either_side(below, above, nearest):
    frequencies = 32768 * 1.007 ** (np.arange(64) - 20.5)
    frequencies[20] = 32768 * (1 - below)
    frequencies[21] = 32768 * (1 + above)
    coverage = records.trim_coverage(frequencies)
    assert coverage["nearest_code"] == nearest
    assert np.sign(coverage["nearest_error_pct"]) == (-1 if nearest == 20 else 1)


@pytest.mark.parametrize("code", [5, 50])
def test_largest_step_is_found_wherever_it_lies(code):
    frequencies = 30000 * 1.003 ** np.arange(64)
    frequencies[code + 1:] *= 1.006
    coverage = records.trim_coverage(frequencies)
    assert coverage["step_code"] == code
    assert coverage["step_pct"] == pytest.approx(100 * (1.003 * 1.006 - 1), rel=1e-9)


@pytest.mark.parametrize("start, covered, nearest", [(33000, False, 0), (20000, False, 63)])
def test_range_that_misses_the_target(start, covered, nearest):
    coverage = records.trim_coverage(start * 1.001 ** np.arange(64))
    assert coverage["covered"] is covered
    assert coverage["nearest_code"] == nearest


# run folders

def test_model_record_without_trim_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"corner_supply": 1.8, "nominal_code": 34, "supplies": []}))
    with pytest.raises(RecordError, match="trim_hz"):
        records.read_model(path)
    path.write_text(json.dumps({"corner_supply": 1.8, "nominal_code": 34, "supplies": [], "trim_hz": [1.0] * 10}))
    with pytest.raises(RecordError, match="trim_hz"):
        records.read_model(path)


def test_log_without_a_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("const.comparator_uv = 1.0e+02\nnoise14.slope_mv_us = 2.4e+01\n")
    assert records.read_figures(log, ["comparator_uv", "slope_mv_us"]) == {"comparator_uv": 100.0, "slope_mv_us": 24.0}
    with pytest.raises(RecordError, match="estimate_ns"):
        records.read_figures(log, ["comparator_uv", "estimate_ns"])
    log.write_text("estimate_ns = nan\n")
    with pytest.raises(RecordError, match="estimate_ns"):
        records.read_figures(log, ["estimate_ns"])
    log.write_text("estimate_ns = 6.3x\n")
    with pytest.raises(RecordError, match="no number"):
        records.read_figures(log, ["estimate_ns"])


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(RecordError, match="no jitter run at tt"):
        records.run_folder(tmp_path, "jitter", "tt")


def write_runs(folder, header):
    tau = 26e-6
    core = model.CoreRun(code=34, tau=tau, v_top=1.801, v_ref=0.58, discharge=tau * math.log(1.801 / 0.58) + 0.1e-6,
                         delay=700e-9, pulse=290e-9, v_trigger=0.78)
    bank = {code: 24e-6 * (1 - 0.006 * (code - 34)) for code in range(64)}
    parameters = model.Parameters(1.8, bank, core, 0.58, 2e-3, 600e-9)
    trim = [parameters.frequency(code) for code in range(64)]
    entry = {"supply": 1.8, "bank": {str(code): time for code, time in bank.items()}, "core": vars(core),
             "v_ref": 0.58, "v_offset": 2e-3, "t_fixed": 600e-9, "model_hz": trim[34], "transistor_hz": trim[34]}
    spec = folder / "spec"
    for bench in ("model", "jitter", "temperature"):
        (spec / bench / "tt").mkdir(parents=True)
    (spec / "model" / "tt" / "model.json").write_text(json.dumps(
        {"corner_supply": 1.8, "nominal_code": 34, "trim_hz": trim, "supplies": [entry]}))
    (spec / "model" / "tt" / "header.spice").write_text(header.read_text())
    slope = parameters.slope(34) * 1e-3
    figures = jitter_figures(comparator=100.0, s2=4.0, rc_node=32.0, slope=slope)
    (spec / "jitter" / "tt" / "run.log").write_text("".join(f"const.{name} = {value!r}\n" for name, value in figures.items()))
    (spec / "temperature" / "tt" / "run.log").write_text(
        "ftau_0c = 1.001\nftau_27c = 1.0\nftau_70c = 0.998\nftau_deviation_pct = 0.2\n")
    return parameters


def test_records_of_a_corner_keep_the_datasheet_keys(tmp_path):
    header = write_kit(tmp_path / "kit")
    parameters = write_runs(tmp_path / "runs", header)
    result = records.corner_records(tmp_path / "runs", "tt", seed=1)
    output = records.records_json({"tt": result})
    assert set(output) >= {"temperature", "jitter", "trim", "runs"}
    assert set(output["temperature"]["tt"]) >= {"celsius", "raw_drift_pct", "ftau_drift_pct"}
    assert set(output["jitter"]["tt"]) >= {"sigma_ns", "cycle_to_cycle_ns", "accumulated_ns"}
    assert list(output["jitter"]["tt"]["accumulated_ns"]) == ["1", "10", "100", "1000", "10000"]
    assert output["trim"]["tt"]["codes"] == list(range(64))
    assert output["trim"]["tt"]["khz"][34] == pytest.approx(parameters.frequency(34) / 1e3, rel=1e-12)
    noise = math.sqrt(100.0 ** 2 + 4.0 ** 2 + 32.0 ** 2) * 1e-6
    assert output["jitter"]["tt"]["sigma_ns"] == pytest.approx(noise / parameters.slope(34) * 1e9, rel=1e-9)
    assert output["runs"]["tt"].endswith("spec/model/tt")
    json.dumps(output)
    assert "Records made on the period model" in records.document({"tt": result}, tmp_path / "runs")
