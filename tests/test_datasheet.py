import json

import numpy as np
import pytest

from rcosc import datasheet, periods
from rcosc.datasheet import DatasheetError

CORNERS = ("tt", "ss_cold", "ff_hot")

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def bench(root, name, corner, log, cells="* core, extracted by Magic\n", log_name="run.log"):
    folder = root / "spec" / name / corner
    write(folder / log_name, log)
    write(folder / "cells.spice", f"* The cells of bench {name}\n{cells}")
    return folder


def model_record(corner_supply=1.8, trim=None):
    return {"corner_supply": corner_supply, "nominal_code": 34,
            "trim_hz": trim or [26000.0 + 220 * code for code in range(64)],
            "supplies": [{"supply": supply, "model_hz": 32700.0 + supply, "transistor_hz": 32650.0 + supply}
                         for supply in (1.6, 1.8, 2.0)]}


def drift_sets():
    return {"combined": {"nominal": {"drift_pct": [0.1, -0.1]}, "best": {"drift_pct": [0.2, -0.2]}},
            "other": {"nominal": {"drift_pct": [0.3, -0.3]}, "best": {"drift_pct": [0.4, -0.4]}}}


def records():
    return {"temperature": {corner: {"celsius": [0, 70], "ftau_drift_pct": [0, 0], "sets": drift_sets()}
                            for corner in CORNERS},
            "jitter": {corner: {"sigma_ns": 1.0, "cycle_to_cycle_ns": 1.5, "accumulated_ns": {"1": 1.0}}
                       for corner in CORNERS},
            "trim": {corner: {"codes": [0, 63], "khz": [26.0, 39.0]} for corner in CORNERS},
            "runs": {corner: f"model/{corner}" for corner in CORNERS}}


@pytest.fixture
def inputs(tmp_path):
    main = tmp_path / "rcosc"
    write(main / "spec" / "values.csv", "row,where,value,unit,netlist\n"
          "mismatch,\"tt, sigma/mean of 30 samples\",0.004,,schematic\n"
          "bank_step_mismatch,tt sample 1,0.74,%,schematic\n"
          "bank_step_mismatch,tt sample 2,0.76,%,schematic\n"
          "bank_step_mismatch,tt sample 3,0.75,%,schematic\n")
    for corner in CORNERS:
        write(main / "spec" / "model" / corner / "model.json", json.dumps(model_record()))
    write(tmp_path / "records.json", json.dumps(records()))
    return datasheet.Inputs(main, tmp_path / "core", tmp_path / "currents", tmp_path / "records.json")


# printed figures

def test_run_reads_every_log(tmp_path):
    folder = bench(tmp_path, "top", "tt", "rise_a = 1e-6\n")
    write(folder / "post.log", "idd_ua = 0.52\nready_edges = 8\nready_edges = 7\n")
    run = datasheet.read_run(folder)
    assert run.value("idd_ua") == 0.52
    assert run.values("ready_edges") == [8, 7]
    with pytest.raises(DatasheetError, match="2 times"):
        run.value("ready_edges")


def test_missing_figure_fails(tmp_path):
    run = datasheet.read_run(bench(tmp_path, "top", "tt", "idd_ua = 0.52\n"))
    with pytest.raises(DatasheetError, match="printed no settle_us"):
        run.value("settle_us")


@pytest.mark.parametrize("text", ["failed", "nan", "0.5.2"])
def test_garbled_figure_fails(tmp_path, text):
    # a value that is no number stops the log's reading, nan only the figure
    with pytest.raises(DatasheetError, match="idd_ua"):
        datasheet.read_run(bench(tmp_path, "top", "tt", f"idd_ua = {text}\n")).value("idd_ua")


def test_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing run folder"):
        datasheet.read_run(tmp_path / "spec" / "top" / "tt")
    (tmp_path / "empty").mkdir()
    with pytest.raises(DatasheetError, match="holds none"):
        datasheet.read_run(tmp_path / "empty")


def test_netlist_source(tmp_path):
    assert datasheet.netlist_source(bench(tmp_path, "top", "tt", "")) == "extracted core"
    assert datasheet.netlist_source(bench(tmp_path, "bank_codes", "tt", "", cells="* rc_bank\n")) == "schematic"
    assert datasheet.netlist_source(bench(tmp_path, "old", "tt", "", cells="* core\n")) == "schematic"
    with pytest.raises(DatasheetError, match="cells.spice"):
        datasheet.netlist_source(tmp_path)


# values.csv

def test_values_of_a_table(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                 "current,tt,0.524,uA,schematic\nmismatch,\"tt, sigma/mean of 30 samples\",0.0038,,schematic\n")
    table = datasheet.read_values(path)
    assert table["current", "tt"] == (0.524, "uA")
    assert datasheet.value_of(table, "mismatch", "tt, sigma/mean of 30 samples") == 0.0038
    with pytest.raises(DatasheetError, match="no row current at 'ff_hot'"):
        datasheet.value_of(table, "current", "ff_hot")


@pytest.mark.parametrize("text", ["", "name,value\ncurrent,0.5\n", "row,where,value,unit,netlist\ncurrent,tt,x,uA,schematic\n",
                                  "row,where,value,unit,netlist\ncurrent,tt,0.5\n", "row,where,value,unit,netlist\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(DatasheetError):
        datasheet.read_values(write(tmp_path / "values.csv", text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


# model bench and records

def test_model_of_a_record(tmp_path):
    model = datasheet.read_model(write(tmp_path / "model.json", json.dumps(model_record())))
    assert model.trim_hz[63] == 26000 + 220 * 63
    assert model.transistor_at_corner() == pytest.approx(32651.8)
    other = datasheet.read_model(write(tmp_path / "other.json", json.dumps(model_record(corner_supply=1.7))))
    with pytest.raises(DatasheetError, match="no transistor run"):
        other.transistor_at_corner()


def test_model_that_is_no_json_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.read_model(write(tmp_path / "model.json", "{\"trim_hz\": ["))
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_model(tmp_path / "none.json")


def test_records_of_a_file(tmp_path):
    found = datasheet.read_records(write(tmp_path / "records.json", json.dumps(records())))
    assert found["jitter"]["ss_cold"]["cycle_to_cycle_ns"] == 1.5
    assert found["temperature"]["ff_hot"]["raw_drift_pct"] == [0.1, -0.1]


@pytest.mark.parametrize("reader, build, change", [
    (datasheet.read_model, model_record, lambda record: record.pop("trim_hz")),
    (datasheet.read_model, model_record, lambda record: record.update(trim_hz=[1.0] * 63)),
    (datasheet.read_model, model_record, lambda record: record.update(nominal_code=64)),
    (datasheet.read_model, model_record, lambda record: record["supplies"][1].pop("model_hz")),
    (datasheet.read_model, model_record, lambda record: record["supplies"][0].update(transistor_hz="fast")),
    (datasheet.read_records, records, lambda data: data["jitter"].pop("ff_hot")),
    (datasheet.read_records, records, lambda data: data["temperature"]["tt"]["sets"]["combined"]["nominal"].update(
        drift_pct=[0.1])),
    (datasheet.read_records, records, lambda data: data["temperature"]["ss_cold"].pop("sets")),
    (datasheet.read_records, records, lambda data: data["trim"]["ss_cold"].update(khz=[26.0, None])),
    (datasheet.read_records, records, lambda data: data["runs"].update(tt="")),
])
def test_garbled_json_fails(tmp_path, reader, build, change):
    data = build()
    change(data)
    with pytest.raises(DatasheetError):
        reader(write(tmp_path / "input.json", json.dumps(data)))


# trim search

def linear(code):
    return 26000.0 + 220 * code


def search_order():
    # 32768 Hz lies between codes 30 (32600) and 31 (32820)
    return [32, 16, 24, 28, 30, 31]


def test_trim_codes_of_a_search():
    frequencies = [linear(code) for code in search_order()]
    tried = datasheet.trim_codes(frequencies, 31)
    assert sorted(tried) == [16, 24, 28, 30, 31, 32]
    assert tried[30] == linear(30)


def test_trim_search_adds_the_code_above():
    # a search that keeps every bit ends at 63 and runs nothing more; one that keeps none runs code 0 last
    high = [linear(code) - 20000 for code in (32, 48, 56, 60, 62, 63)]
    assert sorted(datasheet.trim_codes(high, 63)) == [32, 48, 56, 60, 62, 63]
    low = [40000.0] * 6 + [39000.0]
    assert sorted(datasheet.trim_codes(low, 0)) == [0, 1, 2, 4, 8, 16, 32]


def test_trim_search_that_does_not_replay_fails():
    frequencies = [linear(code) for code in search_order()]
    with pytest.raises(DatasheetError, match="printed 30"):
        datasheet.trim_codes(frequencies, 30)
    with pytest.raises(DatasheetError, match="too few"):
        datasheet.trim_codes(frequencies[:-1], 31)
    with pytest.raises(DatasheetError, match="more than"):
        datasheet.trim_codes(frequencies + [33000.0], 31)


def test_trim_points_of_a_log(tmp_path):
    log = "".join(f"edge_a = 1e-05\nedge_b = {1e-5 + 1 / linear(code):.12e}\n" for code in search_order())
    run = datasheet.read_run(bench(tmp_path, "trim", "tt", log + "best_code = 3.1e+01\n"))
    points = datasheet.trim_points(run)
    assert points[31] == pytest.approx(linear(31))


# minimum, typical and maximum

def test_summary_picks_each_end():
    first = datasheet.summarize({"tt": 2.0, "ss_cold": 1.0, "ff_hot": 3.0})
    assert (first.low, first.low_corner, first.typical, first.high, first.high_corner) == \
        (1.0, "ss_cold", [2.0], 3.0, "ff_hot")
    second = datasheet.summarize({"tt": 2.0, "ss_cold": 3.0, "ff_hot": 1.0})
    assert (second.low, second.low_corner, second.high, second.high_corner) == (1.0, "ff_hot", 3.0, "ss_cold")


def test_summary_counts_every_value_of_a_corner():
    summary = datasheet.summarize({"tt": [8.0, 7.0], "ss_cold": [8.0, 8.0], "ff_hot": [9.0, 8.0]})
    assert (summary.low, summary.low_corner, summary.high, summary.high_corner) == (7.0, "tt", 9.0, "ff_hot")
    with pytest.raises(DatasheetError):
        datasheet.summarize({})


def test_table_entries_of_a_row():
    row = datasheet.Row("current", "at most 0.8", "uA", "main", "top", "extracted core",
                        {"tt": [0.5243], "ss_cold": [0.36552], "ff_hot": [0.84871]})
    assert datasheet.cells(row) == ("0.3655 (ss_cold)", "0.5243", "0.8487 (ff_hot)")
    once = datasheet.Row("error", "", "%", "main", "trim", "extracted core", {"tt": [-0.10536]})
    assert datasheet.cells(once) == ("", "-0.1054 (tt)", "")
    edges = datasheet.Row("edges", "8", "", "main", "top", "extracted core", {"tt": [8.0, 8.0], "ss_cold": [8.0, 7.0],
                                                                             "ff_hot": [8.0, 8.0]})
    assert datasheet.cells(edges) == ("7 (ss_cold)", "8", "8 (tt)")


def test_row_of_runs_at_each_corner(inputs, tmp_path):
    for corner, value in zip(CORNERS, ("0.52", "0.85", "0.37")):
        write(bench(tmp_path / "rcosc", "top", corner, "") / "post.log", f"idd_ua = {value}\n")
    row = inputs.row("VDD current", "at most 0.8 at tt", "uA", "top", "idd_ua", scale=1000)
    assert row.source == "extracted core"
    assert datasheet.cells(row) == ("370 (ff_hot)", "520", "850 (ss_cold)")


def test_row_with_a_missing_corner_fails(inputs, tmp_path):
    for corner in CORNERS[:2]:
        bench(tmp_path / "rcosc", "window", corner, "freq_khz = 39.7\n")
    with pytest.raises(DatasheetError, match="missing run folder .*ff_hot"):
        inputs.row("code 63", "", "kHz", "window", "freq_khz")


def test_row_of_mixed_netlists_fails(inputs, tmp_path):
    for corner in CORNERS:
        bench(tmp_path / "rcosc", "supply", corner, "deviation_pct = 0.2\n",
              cells="* core\n" if corner == "tt" else "* core, extracted by Magic\n")
    with pytest.raises(DatasheetError, match="differ in their netlists"):
        inputs.row("supply", "", "%", "supply", "deviation_pct")


def test_statistics_of_the_samples(inputs, tmp_path):
    bench(tmp_path / "rcosc", "mismatch", "tt_sample_1", "freq_khz = 32.7\n")
    bench(tmp_path / "rcosc", "bank_codes", "tt_sample_1", "", cells="* rc_bank\n")
    spread = inputs.statistic("spread", "", "%", "mismatch", "tt, sigma/mean of 30 samples", "mismatch", scale=100)
    assert (datasheet.cells(spread), spread.bench) == (("", "0.4 (tt)", ""), "mismatch, sigma/mean of 30 samples")
    step = inputs.largest_sample("step", "", "%", "bank_step_mismatch", "bank_codes")
    assert (datasheet.cells(step), step.source, step.bench) == (("", "0.76 (tt)", ""), "schematic", "bank_codes, 3 samples")


def test_missing_records_fail(tmp_path):
    main = tmp_path / "rcosc"
    write(main / "spec" / "values.csv", "row,where,value,unit,netlist\ncurrent,tt,0.5,uA,schematic\n")
    with pytest.raises(DatasheetError, match="records.json"):
        datasheet.Inputs(main, tmp_path, tmp_path, tmp_path / "records.json")


# start-up waveform

def test_startup_window(tmp_path):
    time = np.arange(0, 200e-6, 50e-9)
    en = np.where(time > 10e-6, 1.8, 0.0)
    ck = np.where((time > 11e-6) & (np.mod(time - 11e-6, 30e-6) > 0.3e-6), 1.8, 0.0)
    ready = np.where(time > 11e-6 + 4 * 30e-6, 1.8, 0.0)
    columns = []
    for signal in (en, ck, ready, ck, ck, ck):
        columns += [time, signal]
    np.savetxt(tmp_path / "top.dat", np.column_stack(columns))
    waves = datasheet.startup_waves(tmp_path)
    assert waves["time"][0] == pytest.approx(5e-6, abs=60e-9)
    assert waves["time"][-1] == pytest.approx(131e-6 + 30e-6, abs=0.2e-6)


def test_startup_without_ready_fails(tmp_path):
    time = np.arange(0, 100e-6, 50e-9)
    en = np.where(time > 10e-6, 1.8, 0.0)
    columns = []
    for signal in (en, en, np.zeros_like(time), en, en, en):
        columns += [time, signal]
    np.savetxt(tmp_path / "top.dat", np.column_stack(columns))
    with pytest.raises(DatasheetError, match="ready never rises"):
        datasheet.startup_waves(tmp_path)
    (tmp_path / "top.dat").write_text("0 1 2\n")
    with pytest.raises(periods.WaveformError):
        datasheet.startup_waves(tmp_path)


def fast_linear(code):
    return 0.82e6 + 6500.0 * code


def test_fast_trim_points_take_their_own_target_and_name(tmp_path):
    # 1.024 MHz lies between codes 31 (1.0215 MHz) and 32 (1.028 MHz); the search runs as the slow one
    order = [32, 16, 24, 28, 30, 31]
    log = "".join(f"edge_a = 1e-06\nedge_b = {1e-6 + 1 / fast_linear(code):.12e}\n" for code in order)
    run = datasheet.read_run(bench(tmp_path, "fast_trim", "tt", log + "fast_best_code = 3.1e+01\n"))
    points = datasheet.trim_points(run, datasheet.FAST_TARGET_HZ, "fast_best_code")
    assert sorted(points) == sorted(order)
    assert points[32] == pytest.approx(fast_linear(32))
    with pytest.raises(DatasheetError, match="printed no best_code"):
        datasheet.trim_points(run)
    # against the slow target every bit is dropped, which asks for runs that the log does not hold
    with pytest.raises(DatasheetError, match="too few"):
        datasheet.trim_points(run, datasheet.TARGET_HZ, "fast_best_code")


def fast_top_file(path, ready_at=None):
    time = np.arange(0, 40e-6, 5e-9)
    en = np.where(time > 2e-6, 1.8, 0.0)
    ck = np.where((time > 2.2e-6) & (np.mod(time - 2.2e-6, 1e-6) < 0.96e-6), 1.8, 0.0)
    ready = np.where(time > ready_at, 1.8, 0.0) if ready_at else np.zeros_like(time)
    columns = []
    for signal in (en, ck, ready, np.full_like(time, 0.6), np.full_like(time, -2e-6)):
        columns += [time, signal]
    np.savetxt(path / "fast_top.dat", np.column_stack(columns))


def test_fast_startup_window(tmp_path):
    fast_top_file(tmp_path, ready_at=10.2e-6)
    waves = datasheet.fast_startup_waves(tmp_path)
    assert waves["time"][0] == pytest.approx(1e-6, abs=10e-9)
    assert waves["time"][-1] == pytest.approx(12.2e-6, abs=20e-9)
    assert set(waves) == {"time", "vdd", "en", "ck", "ready"}


def test_fast_startup_without_ready_fails(tmp_path):
    fast_top_file(tmp_path)
    with pytest.raises(DatasheetError, match="ready never rises"):
        datasheet.fast_startup_waves(tmp_path)
