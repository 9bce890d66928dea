"""Plots and the electrical table of the datasheet, from the runs that signoff leaves in build/."""

import argparse
import csv
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from rcosc import fast_figures, logs, periods, top_figures

CORNERS = ("tt", "ss_cold", "ff_hot")
TARGET_HZ = 32768.0
FAST_TARGET_HZ = 1.024e6
FAST_SUPPLIES = (1.6, 1.8, 2.0)
CODES = 64
LOGS = ("run.log", "post.log", "command.log")
EXTRACTED = "* core, extracted by Magic"
PNG_LIMIT = 100_000


class DatasheetError(RuntimeError):
    pass


def number(text, source):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{source}: {text!r} is not a finite number")
    return value


# logs of one run

@dataclass
class Run:
    """The printed figures of one bench at one corner, in the order printed, and where they come from."""

    folder: Path
    figures: dict = field(default_factory=dict)

    def values(self, name):
        if name not in self.figures:
            raise DatasheetError(f"{self.folder} printed no {name}")
        return [number(text, f"{self.folder} {name}") for text in self.figures[name]]

    def value(self, name):
        values = self.values(name)
        if len(values) != 1:
            raise DatasheetError(f"{self.folder} printed {name} {len(values)} times, expected once")
        return values[0]


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"missing run folder {folder}")
    paths = [folder / name for name in LOGS if (folder / name).is_file()]
    if not paths:
        raise DatasheetError(f"{folder} holds none of {', '.join(LOGS)}")
    figures = {}
    for path in paths:
        try:
            printed = logs.figures(path.read_text(errors="replace"))
        except logs.LogError as error:
            raise DatasheetError(f"{path} {error.name}: {error.text!r} is not a number") from None
        for name, values in printed.items():
            figures.setdefault(name, []).extend(values)
    return Run(folder, figures)


def netlist_source(folder):
    """Whether a run simulated the drawn core's extraction or schematics only, from the cells it was given."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"missing {path}, so the run's netlist cannot be named")
    lines = path.read_text(errors="replace").splitlines()
    return "extracted core" if EXTRACTED in lines else "schematic"


# signoff's table of judged figures

def read_values(path):
    """values.csv as {(row, where): (value, unit)}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or len(header) < 4 or header[0] != "row" or header[2:4] != ["value", "unit"] \
                or header[1] not in ("where", "corner"):
            raise DatasheetError(f"{path}: header {header} is not row, where, value, unit")
        table = {}
        for line, entry in enumerate(reader, start=2):
            if len(entry) != len(header):
                raise DatasheetError(f"{path}:{line}: {len(entry)} fields, expected {len(header)}")
            table[entry[0], entry[1]] = (number(entry[2], f"{path}:{line}"), entry[3])
    if not table:
        raise DatasheetError(f"{path} holds no rows")
    return table


def value_of(table, row, where, source="values.csv"):
    if (row, where) not in table:
        raise DatasheetError(f"{source} has no row {row} at {where!r}")
    return table[row, where][0]


# model bench and model records

def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None


def finite_list(values, length, source):
    if not isinstance(values, list) or (length is not None and len(values) != length) or not values:
        raise DatasheetError(f"{source} is not a list of {length or 'some'} numbers")
    return [number(value, source) for value in values]


@dataclass
class Model:
    corner_supply: float
    nominal_code: int
    trim_hz: list
    supplies: list
    model_hz: list
    transistor_hz: list

    def transistor_at_corner(self):
        for supply, hertz in zip(self.supplies, self.transistor_hz):
            if abs(supply - self.corner_supply) < 1e-6:
                return hertz
        raise DatasheetError(f"the model bench ran no transistor run at its corner's {self.corner_supply} V")


def read_model(path):
    data = read_json(path)
    try:
        supplies = data["supplies"]
        if not isinstance(supplies, list) or not supplies:
            raise DatasheetError(f"{path}: supplies is not a list")
        code = data["nominal_code"]
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise DatasheetError(f"{path}: nominal_code {code!r} is not a code")
        return Model(
            corner_supply=number(data["corner_supply"], f"{path} corner_supply"),
            nominal_code=code,
            trim_hz=finite_list(data["trim_hz"], CODES, f"{path} trim_hz"),
            supplies=[number(entry["supply"], f"{path} supply") for entry in supplies],
            model_hz=[number(entry["model_hz"], f"{path} model_hz") for entry in supplies],
            transistor_hz=[number(entry["transistor_hz"], f"{path} transistor_hz") for entry in supplies],
        )
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} lacks {error}") from None


def read_records(path, corners=CORNERS):
    data = read_json(path)
    records = {"temperature": {}, "jitter": {}, "trim": {}, "runs": {}}
    try:
        for corner in corners:
            source = f"{path} temperature {corner}"
            entry = data["temperature"][corner]
            celsius = finite_list(entry["celsius"], None, source)
            # the plot's frequency drift is the combined models', which signoff loads, at the nominal TC code
            records["temperature"][corner] = {
                "celsius": celsius,
                "raw_drift_pct": finite_list(entry["sets"]["combined"]["nominal"]["drift_pct"], len(celsius), source),
                "ftau_drift_pct": finite_list(entry["ftau_drift_pct"], len(celsius), source),
            }
            entry = data["jitter"][corner]
            records["jitter"][corner] = {
                "sigma_ns": number(entry["sigma_ns"], f"{path} jitter {corner}"),
                "cycle_to_cycle_ns": number(entry["cycle_to_cycle_ns"], f"{path} jitter {corner}"),
            }
            entry = data["trim"][corner]
            codes = finite_list(entry["codes"], None, f"{path} trim {corner}")
            records["trim"][corner] = {"codes": codes,
                                       "khz": finite_list(entry["khz"], len(codes), f"{path} trim {corner}")}
            run = data["runs"][corner]
            if not isinstance(run, str) or not run:
                raise DatasheetError(f"{path}: the run of {corner} is not named")
            records["runs"][corner] = run
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} lacks {error}") from None
    return records


# trim search

def trim_codes(frequencies, best_code, target=TARGET_HZ):
    """Replay the trim bench's successive approximation on its printed frequencies, in the order run.

    Returns {code: frequency}. The bench prints no code, so the codes follow from its rule: a bit is
    kept when the frequency is at or below the target, then the result and the code above it are run
    unless they were tried already. The printed best code must come out again.
    """
    runs = iter(frequencies)
    tried = {}

    def run(code):
        try:
            tried[code] = next(runs)
        except StopIteration:
            raise DatasheetError(f"the trim log holds {len(frequencies)} runs, too few for the search") from None

    code, bit = 0, CODES // 2
    while bit >= 1:
        run(code + bit)
        if tried[code + bit] <= target:
            code += bit
        bit //= 2
    for candidate in (code, code + 1):
        if candidate < CODES and candidate not in tried:
            run(candidate)
    if next(runs, None) is not None:
        raise DatasheetError(f"the trim log holds {len(frequencies)} runs, more than the search makes")

    best = code
    if code + 1 < CODES and abs(tried[code + 1] / target - 1) < abs(tried[code] / target - 1):
        best = code + 1
    if best != best_code:
        raise DatasheetError(f"the replayed search ends at code {best}, the trim bench printed {best_code}")
    return tried


def trim_points(run, target=TARGET_HZ, best_name="best_code"):
    starts, stops = run.values("edge_a"), run.values("edge_b")
    if len(starts) != len(stops):
        raise DatasheetError(f"{run.folder}: {len(starts)} edge_a against {len(stops)} edge_b")
    frequencies = []
    for start, stop in zip(starts, stops):
        if stop <= start:
            raise DatasheetError(f"{run.folder}: edge_b {stop:g} s is not after edge_a {start:g} s")
        # the trim bench's two edges span one period
        frequencies.append(1 / (stop - start))
    best = run.value(best_name)
    if best != int(best):
        raise DatasheetError(f"{run.folder}: {best_name} {best} is not a whole code")
    return trim_codes(frequencies, int(best), target)


# minimum, typical and maximum over the corners

@dataclass
class Summary:
    low: float
    low_corner: str
    typical: list
    high: float
    high_corner: str


def summarize(per_corner):
    """Lowest and highest value with their corners, and the tt values (none without tt).

    A corner may hold several values, one for each enable of a run; each counts.
    """
    points = [(corner, float(value)) for corner in CORNERS + tuple(sorted(set(per_corner) - set(CORNERS)))
              if corner in per_corner for value in as_list(per_corner[corner])]
    if not points:
        raise DatasheetError("no corner holds a value")
    low = min(points, key=lambda point: point[1])
    high = max(points, key=lambda point: point[1])
    typical = [float(value) for value in as_list(per_corner.get("tt", []))]
    return Summary(low[1], low[0], typical, high[1], high[0])


def as_list(value):
    return list(value) if isinstance(value, (list, tuple)) else [value]


# the table

@dataclass
class Row:
    label: str
    limit: str
    unit: str
    run: str
    bench: str
    source: str
    values: dict
    where: str = ""


def fmt(value):
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def cells(row):
    """Minimum, typical and maximum entries; a row of one corner fills only the typical entry."""
    summary = summarize(row.values)
    typical = ", ".join(dict.fromkeys(fmt(value) for value in summary.typical))
    if len(row.values) == 1:
        (corner,) = row.values
        entry = ", ".join(dict.fromkeys(fmt(value) for value in as_list(row.values[corner])))
        return "", f"{entry} ({row.where or corner})", ""
    return f"{fmt(summary.low)} ({summary.low_corner})", typical, f"{fmt(summary.high)} ({summary.high_corner})"


def table_rst(title, rows):
    lines = [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1",
             "   :widths: 30 16 14 10 14 6 12 14", ""]
    header = ["parameter", "limit", "minimum", "typical", "maximum", "unit", "run, bench", "source"]
    lines += [f"   {'*' if index == 0 else ' '} - {text}" for index, text in enumerate(header)]
    for row in rows:
        low, typical, high = cells(row)
        entries = [row.label, row.limit, low, typical, high, row.unit, f"{row.run}, {row.bench}", row.source]
        lines += [f"   {'*' if index == 0 else ' '} - {text}".rstrip() for index, text in enumerate(entries)]
    return "\n".join(lines) + "\n"


class Inputs:
    """The runs that the datasheet reads: the main sign-off run, the core's, the currents bench, the records."""

    def __init__(self, main, core, currents, records):
        self.main = Path(main)
        self.core = Path(core)
        self.currents = Path(currents)
        self.records_path = Path(records)
        self.values = read_values(self.main / "spec" / "values.csv")
        self.records = read_records(self.records_path)
        self.models = {corner: read_model(self.main / "spec" / "model" / corner / "model.json")
                       for corner in CORNERS}

    def folder(self, run, bench, corner):
        base = {"main": self.main, "core": self.core, "currents": self.currents}[run]
        return base / "spec" / bench / corner

    def run(self, run, bench, corner):
        return read_run(self.folder(run, bench, corner))

    def row(self, label, limit, unit, bench, name, run="main", corners=CORNERS, scale=1.0, source=None, where=""):
        values = {}
        sources = set()
        for corner in corners:
            figures = self.run(run, bench, corner)
            values[corner] = [value * scale for value in figures.values(name)]
            sources.add(source or netlist_source(figures.folder))
        if len(sources) != 1:
            raise DatasheetError(f"the runs of {bench} differ in their netlists: {sorted(sources)}")
        return Row(label, limit, unit, run, bench, sources.pop(), values, where)

    def statistic(self, label, limit, unit, row, where, bench, scale=1.0):
        value = value_of(self.values, row, where, str(self.main / "spec" / "values.csv")) * scale
        source = netlist_source(self.folder("main", bench, "tt_sample_1"))
        corner, _, statistic = where.partition(", ")
        return Row(label, limit, unit, "main", f"{bench}, {statistic}", source, {corner: value})

    def largest_sample(self, label, limit, unit, row, bench):
        samples = {where: value for (name, where), (value, _) in self.values.items() if name == row}
        if len(samples) < 2:
            raise DatasheetError(f"values.csv holds {len(samples)} samples of {row}")
        source = netlist_source(self.folder("main", bench, "tt_sample_1"))
        return Row(label, limit, unit, "main", f"{bench}, {len(samples)} samples", source,
                   {"tt": max(samples.values())})


def electrical_tables(inputs):
    row = inputs.row
    tt = ("tt",)
    # the switch rows are judged at the corner where each rule bites, so only those two are run
    extremes = ("ss_cold", "ff_hot")
    frequency = [
        row("Frequency at the nominal code", "", "kHz", "top", "freq_khz"),
        row("Error from 32.768 kHz at the best code", "-0.5 to 0.5 at tt", "%", "trim", "error_pct", corners=tt),
        row("Best code", "", "", "trim", "best_code", corners=tt),
        row("Frequency at code 63", "39.3 to 39.9 at tt", "kHz", "window", "freq_khz"),
        row("Frequency at code 0, model", "", "kHz", "model", "f0_khz", source="model"),
        row("Frequency at code 63, model", "", "kHz", "model", "f63_khz", source="model"),
        row("Trim reach above 32.768 kHz", "at least 20 at tt", "%", "model", "trim_up_pct", source="model"),
        row("Trim reach below 32.768 kHz", "at least 20 at tt", "%", "model", "trim_down_pct", source="model"),
        row("Largest trim step", "at most 0.8", "%", "model", "trim_step_pct", source="model"),
        row("Largest trim step of the RC bank", "at most 0.8", "%", "bank_codes", "bank_max_step_pct"),
        inputs.largest_sample("Largest trim step of the RC bank, worst mismatch sample", "at most 0.8", "%",
                              "bank_step_mismatch", "bank_codes"),
        row("Frequency change over 1.6 to 2.0 V", "at most 2", "%", "supply", "deviation_pct"),
        row("Model against transistors over 1.6 to 2.0 V", "at most 0.3", "%", "model", "supply_error_pct",
            source="model and extracted core"),
        row("Change of f times tau over 0 to 70 C", "at most 1", "%", "temperature", "ftau_deviation_pct"),
        inputs.statistic("Untrimmed spread, sigma over mean (stretch)", "at most 0.667", "%",
                         "mismatch", "tt, sigma/mean of 30 samples", "mismatch", scale=100),
    ]
    tc_trim = [
        row("Drift over 0 to 70 C at the best tc code, combined models", "at most 0.5", "%", "model",
            "raw_drift_combined_pct", source="model"),
        row("Best tc code, combined models", "", "", "model", "best_tc_combined", source="model"),
        row("Codes between the best tc code and the nearer end, combined models", "at least 2", "", "model",
            "tc_margin_combined", source="model"),
        row("Drift over 0 to 70 C at the best tc code, other model set", "at most 0.5", "%", "model",
            "raw_drift_other_pct", source="model on bank runs of the other set"),
        row("Best tc code, other model set", "", "", "model", "best_tc_other",
            source="model on bank runs of the other set"),
        row("Codes between the best tc code and the nearer end, other model set", "at least 2", "", "model",
            "tc_margin_other", source="model on bank runs of the other set"),
        row("tc step, largest, combined models", "at most 60", "ppm/K", "model", "tc_lsb_ppm", source="model"),
        row("tc step, largest, other model set", "", "ppm/K", "model", "tc_lsb_other_ppm",
            source="schematic of the bank, other set"),
        row("Bank coefficient change over codes 0, 34 and 63", "at most 100", "ppm/K", "model", "tc1_code_spread_ppm",
            source="model"),
        row("Bank resistance change over the 16 tc codes", "at most 0.3 at tt", "%", "model",
            "tc_resistance_change_pct", source="schematic of the bank"),
        row("Sag term change over 1.6 to 2.0 V", "at most 0.2", "%", "model", "sag_supply_pct", source="model"),
        row("Sag term change over 0 to 70 C", "at most 0.2", "%", "model", "sag_temperature_pct", source="model"),
        row("Closed bank switch, share of its segment", "at most 1 at ss_cold", "%", "bank_switches",
            "switch_on_pct", corners=extremes),
        row("Open bank switch leakage, share of its segment's current", "at most 0.1 at ff_hot", "%",
            "bank_switches", "switch_leak_pct", corners=extremes),
    ]
    timing = [
        row("Start-up to within 1 % of the final period, worst of two enables", "at most 300", "us",
            "top", "settle_us"),
        row("ck low pulse", "200 to 500", "ns", "top", "ck_low_ns"),
        row("OTA on, share of the period", "", "%", "top", "ota_share_pct"),
        row("Comparator window at code 63", "at least 2.3", "us", "window", "window_us"),
        row("OTA settling after ota_en", "at most 1.2", "us", "ota_settle", "ota_settle_us"),
        row("Core delay, vc through vref to ck falling", "at most 800", "ns", "core", "delay_ns", run="core"),
        row("Cycle-to-cycle jitter, estimate from .noise (stretch)", "below 25", "ns", "jitter", "estimate_ns"),
        Row("Cycle-to-cycle jitter, long record", "", "ns", "records", "jitter", "model",
            {corner: inputs.records["jitter"][corner]["cycle_to_cycle_ns"] for corner in CORNERS}),
    ]
    current = [
        row("VDD current, bias input excluded", "at most 0.8 at tt", "uA", "top", "idd_ua"),
        row("Core current", "", "nA", "currents", "core_na", run="currents"),
        row("Divider current", "", "nA", "currents", "divider_na", run="currents"),
        row("Counter current", "", "nA", "currents", "counter_na", run="currents"),
        row("tc inverter current", "", "nA", "currents", "bank_na", run="currents"),
        row("Core current, OTA gated", "at most 150", "nA", "ota_gated", "core_gated_na"),
        row("Power-down current", "at most 50", "nA", "powerdown", "idd_na"),
        row("Core current with en low", "at most 20", "nA", "ota_gated", "core_en_low_na"),
        row("vc leakage, charge switch off", "at most 0.3", "nA", "vc_leak", "vc_leak_na"),
        inputs.statistic("OTA offset, sigma", "at most 3.4", "mV", "ota_offset_sigma", "tt, sigma of 30 samples",
                         "ota_offset"),
    ]
    function = [
        row("Bad ck edges, two enables", "0", "", "top", "bad_edges"),
        row("Bad ck edges, 50 ns disable", "0", "", "top", "restart_bad_edges"),
        row("Rising ck edges to ready, each enable", "8", "", "top", "ready_edges"),
        row("Rising ck edges to ready after a 50 ns disable", "8", "", "top", "restart_ready_edges"),
        row("Samples with ready high while disabled", "0", "", "top", "ready_while_disabled"),
        row("Highest ck or vc while disabled", "at most 10", "mV", "powerdown", "held_mv"),
    ]
    logic = {"corners": tt, "where": "no corner", "source": "RTL and gate netlist"}
    flow = {"corners": tt, "where": "slow and fast Liberty", "source": "routed counter"}
    counter = [
        row("Mismatches of the counter bench", "0", "", "logic", "failures", **logic),
        row("Unknown outputs after reset", "0", "", "logic", "unknowns", **logic),
        row("Routing DRC violations", "0", "", "flow", "drc_violations", **flow),
        row("Antenna violations", "0", "", "flow", "antenna_violations", **flow),
        row("Worst setup slack", "at least 0", "ns", "flow", "worst_setup_ns", **flow),
        row("Worst hold slack", "at least 0", "ns", "flow", "worst_hold_ns", **flow),
    ]
    fast = [
        row("Frequency at the nominal fast code", "", "kHz", "fast_top", "fast_freq_khz"),
        row("Error from 1.024 MHz at the best code", "-0.5 to 0.5 at tt", "%", "fast_trim", "fast_error_pct",
            corners=tt),
        row("Best code", "", "", "fast_trim", "fast_best_code", corners=tt),
        row("Frequency change over 1.6 to 2.0 V", "at most 2", "%", "fast_supply", "fast_deviation_pct"),
        row("Change of f times tau over 0 to 70 C", "at most 1", "%", "fast_temperature",
            "fast_ftau_deviation_pct"),
        row("VDD current, bias input excluded", "at most 3 at tt", "uA", "fast_top", "fast_idd_ua"),
        row("Start-up to within 1 % of the final period", "at most 10", "us", "fast_top", "fast_settle_us"),
        row("ck low pulse, shortest and longest", "20 to 100", "ns", "fast_top", "fast_ck_low_ns"),
        row("vref at the crossings over 64 periods, largest change from the mean", "at most 0.1", "%",
            "fast_top", "fast_vref_spread_pct"),
        row("Cycle-to-cycle jitter, estimate from .noise, share of the period", "below 1", "%", "fast_jitter",
            "jitter_pct"),
        row("Power-down current after the fast range", "at most 50", "nA", "fast_powerdown", "idd_na"),
        row("Bad ck edges", "0", "", "fast_top", "fast_bad_edges"),
        row("Rising ck edges to ready", "8", "", "fast_top", "fast_ready_edges"),
        row("Bad ck edges, enables alternating the range", "0", "", "ranges", "range_bad_edges"),
        row("Rising ck edges to ready, each enable of the alternating run", "8", "", "ranges",
            "range_ready_edges"),
    ]
    return [("Frequency and trim", frequency), ("Temperature-coefficient trim", tc_trim), ("Timing and jitter", timing),
            ("Current", current), ("Function", function), ("Counter", counter), ("Fast range (1.024 MHz)", fast)]


def electrical_rst(inputs, tables):
    runs = ", ".join(str(path) for path in (inputs.main, inputs.core, inputs.currents, inputs.records_path))
    lines = [f".. generated by rcosc/datasheet.py from {runs}; edit the generator, not this file", ""]
    for title, rows in tables:
        lines.append(table_rst(title, rows))
    return "\n".join(lines)


# plot data

def plot_data(inputs):
    trim, supply, temperature, currents, jitter = {}, {}, {}, {}, {}
    for corner in CORNERS:
        model = inputs.models[corner]
        window = inputs.run("main", "window", corner)
        trim[corner] = {"model_hz": model.trim_hz,
                        "points": {model.nominal_code: model.transistor_at_corner(),
                                   CODES - 1: window.value("freq_khz") * 1e3}}
        swept = inputs.run("main", "supply", corner)
        levels = [1.6, 1.7, 1.8, 1.9, 2.0]
        supply[corner] = {"supplies": model.supplies, "model_hz": model.model_hz,
                          "transistor_hz": model.transistor_hz, "bench_supplies": levels,
                          "bench_hz": [swept.value(f"freq_{round(level * 10)}") * 1e3 for level in levels]}
        drift = inputs.run("main", "temperature", corner)
        reference = drift.value("ftau_27c")
        temperature[corner] = {"celsius": [0, 27, 70],
                               "ftau_pct": [100 * (drift.value(f"ftau_{degrees}c") / reference - 1)
                                            for degrees in (0, 27, 70)],
                               **inputs.records["temperature"][corner]}
        blocks = inputs.run("currents", "currents", corner)
        currents[corner] = {name: blocks.value(f"{name}_na") for name in ("core", "divider", "counter", "loads")}
        currents[corner]["top_na"] = inputs.run("main", "top", corner).value("idd_ua") * 1e3
        noise = inputs.run("main", "jitter", corner)
        jitter[corner] = {name: noise.value(f"{name}_ns") for name in ("comparator", "s2", "rc_node", "estimate")}
    trim["tt"]["points"].update(trim_points(inputs.run("main", "trim", "tt")))
    fast = {"trim": trim_points(inputs.run("main", "fast_trim", "tt"), FAST_TARGET_HZ, "fast_best_code"),
            "supply": {}}
    for corner in CORNERS:
        swept = inputs.run("main", "fast_supply", corner)
        fast["supply"][corner] = {"supplies": list(FAST_SUPPLIES),
                                  "hz": [swept.value(f"fast_freq_{round(level * 10)}") * 1e3 for level in FAST_SUPPLIES]}
    return {"trim": trim, "supply": supply, "temperature": temperature, "currents": currents, "jitter": jitter,
            "startup": startup_waves(inputs.folder("main", "top", "tt")), "fast": fast,
            "fast_startup": fast_startup_waves(inputs.folder("main", "fast_top", "tt"))}


def first_enable_waves(path, names, signals, before, periods_after):
    """The given signals from before ahead of the first rise of en to periods_after final periods after ready rises."""
    waves = periods.read_wrdata(path, names)
    vdd = float(waves["en"].max())
    windows = periods.enable_windows(waves.time, waves["en"], vdd)
    if not windows:
        raise DatasheetError(f"{path}: en never rises")
    start = windows[0].start
    ready = periods.crossings(waves.time, waves["ready"], vdd / 2, True)
    rises = periods.crossings(waves.time, waves["ck"], vdd / 2, True)
    ready = ready[ready > start]
    if not len(ready) or len(rises) < 2:
        raise DatasheetError(f"{path}: ready never rises after the first enable")
    stop = ready[0] + periods_after * float(periods.periods(rises)[-1])
    inside = (waves.time >= start - before) & (waves.time <= stop)
    return {"time": waves.time[inside], "vdd": vdd, **{name: waves[name][inside] for name in signals}}


def startup_waves(folder):
    """en, ck, vc and ready of the top bench from 5 us before the first enable to a period after ready rises."""
    return first_enable_waves(folder / "top.dat", top_figures.NAMES, ("en", "ck", "vc", "ready"), 5e-6, 1)


def fast_startup_waves(folder):
    """en, ck and ready of the fast range's long bench from 1 us before en rises to two periods after ready."""
    return first_enable_waves(folder / "fast_top.dat", fast_figures.NAMES, ("en", "ck", "ready"), 1e-6, 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots and electrical table.")
    parser.add_argument("--main", default="build/signoff/rcosc", help="folder of signoff run signoff/rcosc.toml")
    parser.add_argument("--core", default="build/signoff/core", help="folder of signoff run signoff/core.toml")
    parser.add_argument("--currents", default="build/datasheet/currents", help="folder of the currents runs")
    parser.add_argument("--records", default="build/records/records.json", help="the model's records")
    parser.add_argument("--out", default="doc/datasheet", help="folder for the plots and the table")
    args = parser.parse_args(argv)
    try:
        from rcosc import datasheet_plots
    except ImportError as error:
        print(f"datasheet: the plots need matplotlib in this python ({error})", file=sys.stderr)
        return 1
    try:
        inputs = Inputs(args.main, args.core, args.currents, args.records)
        tables = electrical_tables(inputs)
        data = plot_data(inputs)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        written = datasheet_plots.draw_all(data, out)
        for path in written:
            if path.stat().st_size > PNG_LIMIT:
                raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over {PNG_LIMIT}")
        (out / "electrical.rst").write_text(electrical_rst(inputs, tables))
    except (DatasheetError, periods.WaveformError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in [*written, out / "electrical.rst"]:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
