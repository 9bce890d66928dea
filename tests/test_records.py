import json
import math

import numpy as np
import pytest

from rcosc import datasheet, model, records
from rcosc.records import RecordError

PERIOD = 30.5e-6
SIGMA = 10e-9
CYCLES = 1_000_000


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

def law(celsius, first=-2.4e-3, second=3e-6, at_27=32768.0):
    delta = np.asarray(celsius, dtype=float) - 27
    return at_27 * (1 + first * delta + second * delta ** 2)


def block(best=(3, 11), nominal=8, slopes=None, second=3e-6):
    """A temperature block whose codes follow known quadratics, the first-order term rising with the code."""
    slopes = slopes or {name: [-2.4e-3 + 3e-4 * code for code in range(16)] for name in ("combined", "other")}
    return {
        "celsius": [0.0, 27.0, 70.0],
        "sets": ["combined", "other"],
        "tc_codes": 16,
        "nominal_tc": nominal,
        "best_tc": dict(zip(("combined", "other"), best)),
        "frequency_hz": {name: [law([0, 27, 70], first, second).tolist() for first in values]
                         for name, values in slopes.items()},
        "ftau_hz_s": [1.001, 1.0, 0.998],
    }


def test_drift_of_a_quadratic_is_known():
    curve = records.drift_curve(law([0, 27, 70]))
    delta = records.CELSIUS - 27
    np.testing.assert_allclose(curve, 100 * (-2.4e-3 * delta + 3e-6 * delta ** 2), rtol=0, atol=1e-10)


def test_ftau_is_interpolated_quadratically_through_its_three_points():
    def ftau(celsius):
        return 1 + 2e-5 * (celsius - 27) - 3e-7 * (celsius - 27) ** 2

    record = records.temperature_record(records.temperature_block(
        {"temperature": {**block(), "ftau_hz_s": [ftau(0), ftau(27), ftau(70)]}}, "model.json"))
    np.testing.assert_allclose(record["ftau_drift_pct"], 100 * (ftau(records.CELSIUS) - 1), rtol=0, atol=1e-10)


def test_record_gives_the_drift_at_the_best_and_the_nominal_code():
    record = records.temperature_record(records.temperature_block({"temperature": block()}, "model.json"))
    assert record["celsius"] == list(range(0, 71, 5))
    for name, best in (("combined", 3), ("other", 11)):
        entry = record["sets"][name]
        for which, code in (("best", best), ("nominal", 8)):
            first = -2.4e-3 + 3e-4 * code
            assert entry[which]["tc_code"] == code
            assert entry[which]["drift_pct"][0] == pytest.approx(100 * (-27 * first + 3e-6 * 27 ** 2), rel=1e-9)
            assert entry[which]["drift_pct"][-1] == pytest.approx(100 * (43 * first + 3e-6 * 43 ** 2), rel=1e-9)
        assert entry["drift_0c_pct"][5] == pytest.approx(100 * (law(0, -2.4e-3 + 1.5e-3) / 32768 - 1), rel=1e-12)
        assert entry["drift_70c_pct"][12] == pytest.approx(100 * (law(70, -2.4e-3 + 3.6e-3) / 32768 - 1), rel=1e-12)
        assert len(entry["drift_0c_pct"]) == len(entry["drift_70c_pct"]) == 16


@pytest.mark.parametrize("first, second, largest, where", [
    (-2e-3, 0.0, -8.6, 70.0), (2e-3, 0.0, 8.6, 70.0), (1e-3, -4e-5, -5.616, 0.0), (-1e-3, 4e-5, 5.616, 0.0)])
def test_largest_drift_keeps_its_sign_and_place(first, second, largest, where):
    slopes = {name: [first] * 16 for name in ("combined", "other")}
    record = records.temperature_record(records.temperature_block(
        {"temperature": block(slopes=slopes, second=second)}, "model.json"))
    for name in ("combined", "other"):
        for which in ("best", "nominal"):
            entry = record["sets"][name][which]
            assert entry["largest_pct"] == pytest.approx(largest, rel=1e-9)
            assert entry["largest_celsius"] == where


@pytest.mark.parametrize("drift, expected", [([-3.0, 1.0, 2.5], (-3.0, 0.0)), ([2.0, -1.0, -4.0], (-4.0, 70.0))])
def test_largest_drift_is_found_at_either_end(drift, expected):
    assert records.largest_drift([0, 27, 70], drift) == expected


def test_ftau_at_other_than_three_temperatures_fails():
    with pytest.raises(RecordError):
        records.quadratic_through((0.0, 27.0), [1.0, 1.0], records.CELSIUS)


def garble(change):
    data = block()
    change(data)
    return data


@pytest.mark.parametrize("data, message", [
    (None, "no temperature block"),
    ([], "no temperature block"),
    (garble(lambda data: data.pop("ftau_hz_s")), "lacks 'ftau_hz_s'"),
    (garble(lambda data: data.pop("best_tc")), "lacks 'best_tc'"),
    (garble(lambda data: data.update(celsius=[0.0, 25.0, 70.0])), "temperatures"),
    (garble(lambda data: data.update(celsius=[0.0, 27.0])), "celsius"),
    (garble(lambda data: data.update(sets=["combined"])), "model sets"),
    (garble(lambda data: data.update(tc_codes=8)), "TC codes"),
    (garble(lambda data: data.update(tc_codes=16.0)), "tc_codes"),
    (garble(lambda data: data.update(nominal_tc=16)), "nominal_tc"),
    (garble(lambda data: data.update(nominal_tc=True)), "nominal_tc"),
    (garble(lambda data: data["best_tc"].update(other=-1)), "best_tc other"),
    (garble(lambda data: data["best_tc"].pop("other")), "best_tc"),
    (garble(lambda data: data["frequency_hz"].update(extra=[])), "frequency_hz"),
    (garble(lambda data: data["frequency_hz"]["combined"].pop()), "frequency_hz combined"),
    (garble(lambda data: data["frequency_hz"]["other"][4].pop()), "frequency_hz other"),
    (garble(lambda data: data["frequency_hz"]["other"][4].__setitem__(1, "32768")), "frequency_hz other"),
    (garble(lambda data: data["frequency_hz"]["other"][4].__setitem__(1, -32768.0)), "frequency_hz other"),
    (garble(lambda data: data["frequency_hz"]["combined"][0].__setitem__(2, float("nan"))), "frequency_hz combined"),
    (garble(lambda data: data.update(ftau_hz_s=[1.0, 0.0, 1.0])), "ftau_hz_s"),
    (garble(lambda data: data.update(ftau_hz_s={"0": 1.0})), "ftau_hz_s"),
])
def test_missing_or_garbled_block_fails(tmp_path, data, message):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"temperature": data} if data is not None else {}))
    with pytest.raises(RecordError, match=message):
        records.temperature_block(json.loads(path.read_text()), path)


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


def write_runs(folder, temperature=None):
    tau = 26e-6
    core = model.CoreRun(code=34, tau=tau, v_top=1.801, v_ref=0.58, discharge=tau * math.log(1.801 / 0.58) + 0.1e-6,
                         delay=700e-9, pulse=290e-9, v_trigger=0.78)
    bank = {code: 24e-6 * (1 - 0.006 * (code - 34)) for code in range(64)}
    parameters = model.Parameters(1.8, bank, core, 0.58, 2e-3, 600e-9)
    trim = [parameters.frequency(code) for code in range(64)]
    entry = {"supply": 1.8, "bank": {str(code): time for code, time in bank.items()}, "core": vars(core),
             "v_ref": 0.58, "v_offset": 2e-3, "t_fixed": 600e-9, "model_hz": trim[34], "transistor_hz": trim[34]}
    spec = folder / "spec"
    for bench in ("model", "jitter"):
        (spec / bench / "tt").mkdir(parents=True)
    (spec / "model" / "tt" / "model.json").write_text(json.dumps(
        {"corner_supply": 1.8, "nominal_code": 34, "trim_hz": trim, "supplies": [entry],
         "temperature": block() if temperature is None else temperature}))
    slope = parameters.slope(34) * 1e-3
    figures = jitter_figures(comparator=100.0, s2=4.0, rc_node=32.0, slope=slope)
    (spec / "jitter" / "tt" / "run.log").write_text("".join(f"const.{name} = {value!r}\n" for name, value in figures.items()))
    return parameters


def test_records_of_a_corner_keep_the_datasheet_keys(tmp_path):
    parameters = write_runs(tmp_path / "runs")
    result = records.corner_records(tmp_path / "runs", "tt", seed=1)
    output = records.records_json({"tt": result})
    assert set(output) >= {"temperature", "jitter", "trim", "runs"}
    assert set(output["temperature"]["tt"]) >= {"celsius", "ftau_drift_pct", "sets"}
    assert set(output["temperature"]["tt"]["sets"]) == {"combined", "other"}
    assert set(output["temperature"]["tt"]["sets"]["other"]["nominal"]) >= {"tc_code", "drift_pct", "largest_pct"}
    assert set(output["jitter"]["tt"]) >= {"sigma_ns", "cycle_to_cycle_ns", "accumulated_ns"}
    assert list(output["jitter"]["tt"]["accumulated_ns"]) == ["1", "10", "100", "1000", "10000"]
    assert output["trim"]["tt"]["codes"] == list(range(64))
    assert output["trim"]["tt"]["khz"][34] == pytest.approx(parameters.frequency(34) / 1e3, rel=1e-12)
    noise = math.sqrt(100.0 ** 2 + 4.0 ** 2 + 32.0 ** 2) * 1e-6
    assert output["jitter"]["tt"]["sigma_ns"] == pytest.approx(noise / parameters.slope(34) * 1e9, rel=1e-9)
    assert output["runs"]["tt"].endswith("spec/model/tt")
    path = tmp_path / "records.json"
    path.write_text(json.dumps(output))
    read = datasheet.read_records(path, corners=("tt",))
    assert read["temperature"]["tt"]["raw_drift_pct"] == output["temperature"]["tt"]["sets"]["combined"]["nominal"][
        "drift_pct"]
    assert "Records made on the period model" in records.document({"tt": result}, tmp_path / "runs")


def test_document_tables_each_set_at_its_best_and_the_nominal_code(tmp_path):
    write_runs(tmp_path / "runs")
    result = records.corner_records(tmp_path / "runs", "tt", seed=1)
    rows = {line.split()[1]: line.split() for line in records.document({"tt": result}, tmp_path / "runs").splitlines()
            if line.split()[:2] in (["tt", "combined"], ["tt", "other"])}
    assert set(rows) == {"combined", "other"}
    for name, best in (("combined", 3), ("other", 11)):
        first = -2.4e-3 + 3e-4 * best
        assert rows[name][2:4] == [str(best), f"{100 * (-27 * first + 3e-6 * 27 ** 2):+.3f}"]
        assert rows[name][5] == "8"
    assert set(records.records_json({"tt": result})["runs"]) == {"tt"}


def test_corner_without_a_temperature_block_fails(tmp_path):
    write_runs(tmp_path / "runs", temperature={})
    with pytest.raises(RecordError, match="lacks"):
        records.corner_records(tmp_path / "runs", "tt", seed=1)
