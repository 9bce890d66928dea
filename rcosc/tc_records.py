"""Records of the RC bank's TC trim on both model sets, and of the oscillator on the other set, made outside CI."""

import argparse
import datetime
import functools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rcosc import bank, kit, logs, records
from rcosc.periods import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "model" / "bank_tc.sp"
OSCILLATOR_DECK = ROOT / "benches" / "records" / "oscillator.sp"
HARNESS = ROOT / "benches" / "harness.spice"
TOP = ROOT / "spice" / "rcosc.spice"
CORE = ROOT / "spice" / "core.spice"
DIVIDER = ROOT / "spice" / "ref_divider.spice"
EXTRACTED = ROOT / "build" / "extracted" / "core.spice"
CONFIG = ROOT / "signoff" / "rcosc.toml"
LIMITS = ROOT / "signoff" / "rcosc.limits.toml"
BENCH_LIST = ROOT / "benches" / "rcosc_benches.toml"
DOCUMENT = ROOT / "doc" / "tc_records.rst"
MODEL_RUNS = ROOT / "build" / "records" / "runs"
KIT = kit.OTHER_LIBRARY.parents[1]
KIT_CELLS = kit.OTHER_LIBRARY.parents[2] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

CELSIUS = records.BENCH_CELSIUS
REFERENCE = CELSIUS.index(records.REFERENCE_CELSIUS)
TC_CODES = 16
# the two codes that each insertion measures, twelve apart and about the middle of the range
MEASURED_CODES = (2, 14)
SEEDS = tuple(range(1, 31))
STEP_SAMPLES = 200
STEP_ROW = "bank_step_mismatch"
WORKERS = 3
RUN_MINUTES = 10
# about 6 Mohm at the nominal code; a run beyond a factor of two of it has found a false solution
NOMINAL_OHM = 6e6
OHM_FACTOR = 2.0
RAIL_MARGIN = 0.01
# taken, not simulated: the frequency code barely moves the coefficient
FREQUENCY_STEP = 0.0075
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# the oscillator runs: periods left for start-up, periods counted, and how far the counted halves may part
SETTLE_PERIODS = 3
COUNTED_PERIODS = 4
SETTLED_PCT = 0.01
OSCILLATOR_MINUTES = 60


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    supply: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def sheet(self):
        return kit.XHIGH_SHEET[self.res]


@dataclass(frozen=True)
class BankRun:
    ohm: np.ndarray         # by tc code and temperature
    xhigh_ohm: np.ndarray   # by tc code, at 27 C
    seconds: float


@dataclass(frozen=True)
class OscillatorRun:
    frequency_hz: float
    periods: int
    halves_pct: float       # mean period of the second half of the counted periods against the first
    spread_pct: float       # longest counted period against the shortest
    seconds: float


# project settings

def corners(path=LIMITS):
    entries = tomllib.loads(path.read_text())["corner"]
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), entry.get("res", "nom"),
                                  entry.get("cap", "nom")) for entry in entries}


def spice_options(path=BENCH_LIST):
    return tomllib.loads(path.read_text())["spice"]["options"]


def top_parameter(name, path=TOP):
    found = re.search(rf"^\.param {name} = (\d+)$", path.read_text(), re.M)
    if not found:
        raise RunError(f"{path} sets no {name}")
    return int(found.group(1))


def step_limit(path=CONFIG):
    for row in tomllib.loads(path.read_text()).get("spec", []):
        if row["name"] == STEP_ROW:
            return float(row["max"])
    raise RunError(f"{path} has no row {STEP_ROW}")


def variant(model_set):
    """The bank's netlist centred on a model set, read for the deck of the bank alone."""
    try:
        return bank.read(bank.VARIANTS[model_set])
    except KeyError:
        raise RunError(f"no bank variant for the model set {model_set!r}") from None
    except (bank.BankError, OSError) as error:
        raise RunError(str(error)) from None


# decks

def combined_header(corner, options, seed=None):
    """The combined models as signoff loads them, with mismatch when a seed is given."""
    models = KIT / "combined"
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    passives = f"res_{rescap[corner.res]}__cap_{rescap[corner.cap]}"
    files += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/{passives}.spice", f"rescap/{passives}__lin.spice"]
    lines += [f".include {models / name}" for name in files]
    lines.append(f".option seed={1 if seed is None else seed} {options}")
    return lines


def other_header(process, options, seed=None):
    """The other set at a process corner, its _mm section when a seed is given."""
    try:
        library = kit.other_library(process, mismatch=seed is not None)
    except kit.KitError as error:
        raise RunError(str(error)) from None
    return [library, f".option seed={1 if seed is None else seed} {options}"]


def setup_text(header, supply, code, netlist):
    lines = [*header, f".param supply = {supply:g}", ".csparam supply = {supply}"]
    lines += [f".param trim_t{bit} = {(code >> bit) & 1}" for bit in range(6)]
    lines += [f".include {netlist.path}", *netlist.setup_lines()]
    return "\n".join(lines) + "\n"


def run_deck(folder, setup, deck=DECK, minutes=RUN_MINUTES, files=None):
    """One ngspice run of a deck in a folder of its own, on one thread; what it printed."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "setup.spice").write_text(setup)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    shutil.copy(deck, folder / deck.name)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran past {minutes} minutes") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line.strip() for line in output.splitlines()
              if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode or errors:
        raise RunError(f"ngspice failed ({result.returncode}): {'; '.join(errors[:2])}")
    return output


def single(printed, name):
    values = printed.get(name, [])
    if len(values) != 1 or not math.isfinite(values[0]):
        raise RunError(f"printed {name} {len(values)} times or not as a finite number")
    return values[0]


def bank_figures(text, supply):
    """Resistance by tc code and temperature, and the xhigh_po share at 27 C, of a sane run."""
    try:
        printed = logs.figures(text)
    except logs.LogError as error:
        raise RunError(f"{error.line!r} holds no number") from None
    ohm = np.array([[single(printed, f"bank_ohm_{celsius:g}c_tc{code}") for celsius in CELSIUS]
                    for code in range(TC_CODES)])
    xhigh = np.array([single(printed, f"bank_xhigh_ohm_tc{code}") for code in range(TC_CODES)])
    if np.any(ohm < NOMINAL_OHM / OHM_FACTOR) or np.any(ohm > NOMINAL_OHM * OHM_FACTOR):
        raise RunError(f"a resistance of {ohm.min():.4g} to {ohm.max():.4g} ohm is beyond a factor of "
                       f"{OHM_FACTOR:g} of {NOMINAL_OHM:.3g} ohm")
    if np.any(xhigh <= 0) or np.any(xhigh >= ohm[:, REFERENCE]):
        raise RunError("the xhigh_po share is not a part of the bank's resistance")
    lowest, highest = single(printed, "bank_node_lowest"), single(printed, "bank_node_highest")
    if lowest < -RAIL_MARGIN or highest > supply + RAIL_MARGIN:
        raise RunError(f"a node of the bank sat at {lowest:.4g} to {highest:.4g} V, outside the rails")
    return ohm, xhigh


def run_bank(folder, header, supply, code, model_set):
    start = time.monotonic()
    setup = setup_text(header, supply, code, variant(model_set))
    ohm, xhigh = bank_figures(run_deck(folder, setup), supply)
    return BankRun(ohm, xhigh, time.monotonic() - start)


def run_all(jobs, workers=WORKERS):
    """Runs by key, each its result or the reason it failed; a job is a call without arguments."""

    def attempt(job):
        try:
            return job()
        except (RunError, WaveformError, OSError) as error:
            return f"{error}"

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(jobs, pool.map(attempt, jobs.values())))


# the oscillator on the other set

def other_top(extracted=EXTRACTED, top=TOP):
    """The top level on the other set's bank variant and the extracted core, every include made absolute."""
    if not Path(extracted).is_file():
        raise RunError(f"{records.relative(extracted)} is missing; signoff extract signoff/rcosc.toml core writes it")
    netlist = variant("other")
    lines, banks = [f".include {netlist.path}", f".include {DIVIDER}"], 0
    for line in Path(top).read_text().splitlines():
        words = line.split()
        if line.startswith(".include"):
            path = (Path(top).parent / words[1]).resolve()
            line = f".include {Path(extracted).resolve() if path == CORE else path}"
        elif words[:1] == ["xbank"]:
            if words[-1] != "rc_bank":
                raise RunError(f"{records.relative(top)}: the bank's instance is of {words[-1]}, not rc_bank")
            line = " ".join([*words[:-1], netlist.subckt])
            banks += 1
        lines.append(line)
    if banks != 1:
        raise RunError(f"{records.relative(top)} holds {banks} instances of the bank, one is expected")
    return "\n".join(lines) + "\n"


def kit_cells(texts, library=KIT_CELLS):
    """The kit's transistor netlists of every standard cell that an instance line of the texts names."""
    names = sorted({name for netlist in texts for name in re.findall(r"^x.*?\b(sky130_fd_sc_hd__\w+)", netlist, re.M | re.I)})
    text = Path(library).read_text()
    found = {match.group(1): match.group(0) for match in re.finditer(r"^\.subckt (\S+) .*?^\.ends\b", text, re.M | re.S)}
    missing = [name for name in names if name not in found]
    if not names or missing:
        raise RunError(f"{library} holds no netlist of {', '.join(missing) or 'any standard cell'}")
    return "\n\n".join(found[name] for name in names) + "\n"


def oscillator_setup(supply, code, tc_code, celsius, stop_time, options):
    lines = [kit.other_library("tt"), f".option {options}", f".temp {celsius:g}",
             f".param supply = {supply:g}", f".param trim_code = {code}", f".param stop_time = {stop_time:.6g}",
             ".csparam stop_time = {stop_time}", ".include rcosc_top.spice", ".include kit_cells.spice",
             f".include {HARNESS}",
             # the last .param of a name wins, so this one follows the harness's nominal tc code
             f".param tc_code = {tc_code}"]
    return "\n".join(lines) + "\n"


def oscillator_frequency(time_s, ck, supply, settle=SETTLE_PERIODS, counted=COUNTED_PERIODS):
    """Frequency over the counted whole periods of ck after start-up, their count, and how far they part in %.

    The parting is given twice: the mean period of the later half against the earlier, and the longest
    period against the shortest.
    """
    rises = crossings(np.asarray(time_s, dtype=float), np.asarray(ck, dtype=float), supply / 2, True)
    if len(rises) < settle + counted + 1:
        raise RunError(f"ck rose {len(rises)} times, {settle + counted + 1} are needed")
    rises = rises[settle:settle + counted + 1]
    spans = np.diff(rises)
    half = counted // 2
    halves = 100 * (spans[-half:].mean() / spans[:half].mean() - 1) if half else 0.0
    spread = 100 * (spans.max() / spans.min() - 1)
    return counted / (rises[-1] - rises[0]), float(halves), float(spread)


def run_oscillator(folder, top, cells, supply, code, tc_code, celsius, period, options):
    start = time.monotonic()
    stop = 1e-6 + (SETTLE_PERIODS + COUNTED_PERIODS + 1.5) * period
    setup = oscillator_setup(supply, code, tc_code, celsius, stop, options)
    run_deck(folder, setup, OSCILLATOR_DECK, OSCILLATOR_MINUTES, {"rcosc_top.spice": top, "kit_cells.spice": cells})
    waves = read_wrdata(Path(folder) / "oscillator.dat", ["ck"])
    frequency, halves, spread = oscillator_frequency(waves.time, waves["ck"], supply)
    if abs(halves) > SETTLED_PCT:
        raise RunError(f"the period moved by {halves:+.4f} % between the halves of the counted periods, "
                       f"more than {SETTLED_PCT:g} %")
    return OscillatorRun(frequency, COUNTED_PERIODS, halves, spread, time.monotonic() - start)


def model_rebuild(runs, corner_names):
    """The temperature block of the model bench's model.json at each corner."""
    blocks = {}
    for name in corner_names:
        path = Path(runs) / "spec" / "model" / name / "model.json"
        if not path.is_file():
            raise RunError(f"{records.relative(path)} is missing; signoff sim signoff/rcosc.toml model --corner "
                           f"{','.join(corner_names)} --out {records.relative(runs)} writes it")
        try:
            blocks[name] = records.temperature_block(records.read_model(path), records.relative(path))
        except records.RecordError as error:
            raise RunError(str(error)) from None
    return blocks


# arithmetic

def rebuild(ohm, xhigh, coefficients):
    """The bank's resistance with the dropped body coefficient added back to its xhigh_po share."""
    return np.asarray(ohm) + np.asarray(xhigh)[:, None] * (coefficients.factor(CELSIUS) - 1)


def share_rebuild_pct(ohm, xhigh, share, coefficients):
    """ratio_pct of the rebuild with another xhigh_po share, the rest of the bank drifting as simulated."""
    ohm = np.asarray(ohm, dtype=float)
    reference = ohm[:, [REFERENCE]]
    rest = (ohm - reference) / (reference - np.asarray(xhigh)[:, None])
    share = np.asarray(share)[:, None]
    rebuilt = (1 - share) * rest + share * (coefficients.factor(CELSIUS) - 1)
    return 100 * rebuilt[:, [0, -1]]


def ratio_pct(values):
    """x(0 C) / x(27 C) - 1 and x(70 C) / x(27 C) - 1 in %, by tc code."""
    values = np.asarray(values, dtype=float)
    return 100 * (values[:, [0, -1]] / values[:, [REFERENCE]] - 1)


def slope_pct(frequency):
    return 100 * (frequency[..., -1] / frequency[..., REFERENCE] - 1)


def residual(frequency):
    """Largest f(T) / f(27 C) - 1 in %, with its sign, over 0 to 70 C, and where it lies."""
    return records.largest_drift(records.CELSIUS, records.drift_curve(frequency))


def balanced_slope(curvature, offsets):
    """The linear term a that makes the largest |a x + curvature x^2| over the offsets x least, and that largest."""
    offsets = np.asarray(offsets, dtype=float)
    bends = curvature * offsets ** 2
    candidates = [0.0]
    for first in range(len(offsets)):
        for second in range(len(offsets)):
            for sign in (1, -1):
                span = offsets[first] + sign * offsets[second]
                if span != 0:
                    candidates.append(-(bends[first] + sign * bends[second]) / span)
    worst = [np.max(np.abs(candidate * offsets + bends)) for candidate in candidates]
    best = int(np.argmin(worst))
    return candidates[best], worst[best]


@dataclass(frozen=True)
class Design:
    code: int           # tc code of least drift
    lsb_pct: float      # change of the 27 to 70 C slope for one tc code, from a line over the codes
    target_pct: float   # slope at which the drift over 0 to 70 C is least
    floor_pct: float    # that least drift, which no tc code goes below


def design_values(frequency):
    """The target slope, and the LSB for comparison, from a part without mismatch at tt."""
    frequency = np.asarray(frequency, dtype=float)
    slopes = slope_pct(frequency)
    lsb = np.polyfit(np.arange(TC_CODES), slopes, 1)[0]
    code = int(np.argmin([abs(residual(row)[0]) for row in frequency]))
    offsets = np.asarray(CELSIUS) - records.REFERENCE_CELSIUS
    curvature = np.polyfit(offsets, frequency[code] / frequency[code, REFERENCE] - 1, 2)[0]
    grid = records.CELSIUS - records.REFERENCE_CELSIUS
    hot = CELSIUS[-1] - records.REFERENCE_CELSIUS
    balanced, floor = balanced_slope(curvature, grid)
    return Design(code, float(lsb), float(100 * (balanced * hot + curvature * hot ** 2)), float(100 * floor))


def chosen_code(slopes, target_pct, codes=MEASURED_CODES):
    """The tc code whose slope, interpolated from the slopes measured at the two codes, lies nearest the target."""
    (low, high), (first, second) = codes, slopes
    per_code = (second - first) / (high - low)
    if not math.isfinite(per_code) or per_code == 0:
        raise RunError(f"the slopes at TC codes {low} and {high} give no slope per code")
    return low + math.floor((target_pct - first) / per_code + 0.5), per_code


def trim_part(frequency, design, nominal_tc, codes=MEASURED_CODES):
    """The test floor's procedure on one part, from its frequency by tc code at 0, 27 and 70 C."""
    frequency = np.asarray(frequency, dtype=float)
    slopes = [float(slope_pct(frequency[code])) for code in codes]
    residuals = [residual(row) for row in frequency]
    best = int(np.argmin([abs(drift) for drift, _ in residuals]))
    part = {"slopes_pct": slopes, "best_code": best, "best_residual_pct": residuals[best][0],
            "best_residual_celsius": residuals[best][1]}
    try:
        code, per_code = chosen_code(slopes, design.target_pct, codes)
    except RunError as error:
        return {**part, "failure": str(error)}
    part.update(code=code, per_code_pct=per_code)
    if not 0 <= code < TC_CODES:
        return {**part, "failure": f"TC code {code} is outside 0 to {TC_CODES - 1}"}
    shift = float(frequency[code, REFERENCE] / frequency[nominal_tc, REFERENCE])
    steps = -math.floor(math.log(shift) / math.log1p(FREQUENCY_STEP) + 0.5)
    return {**part, "residual_pct": residuals[code][0], "residual_celsius": residuals[code][1],
            "f27_shift_pct": 100 * (shift - 1), "frequency_steps": steps}


def worst(values):
    """The value of largest magnitude, with its sign, and its place."""
    values = list(values)
    if not values:
        raise RunError("no value to take the worst of")
    place = max(range(len(values)), key=lambda index: (abs(values[index]), -index))
    return values[place], place


def sample_sigma(values):
    return float(np.std(values, ddof=1)) if len(values) > 1 else 0.0


def corner_summary(parts):
    trimmed = [part for part in parts if "residual_pct" in part]
    summary = {"parts": len(parts), "failures": len(parts) - len(trimmed)}
    if trimmed:
        drifts = [part["residual_pct"] for part in trimmed]
        value, place = worst(drifts)
        magnitudes = np.abs(drifts)
        codes = [part["code"] for part in trimmed]
        best = [part["best_code"] for part in trimmed]
        per_code = [part["per_code_pct"] for part in trimmed]
        summary.update(worst_pct=value, worst_sample=trimmed[place]["sample"], mean_abs_pct=float(magnitudes.mean()),
                       sigma_abs_pct=sample_sigma(magnitudes), code_low=min(codes), code_high=max(codes),
                       best_low=min(best), best_high=max(best), per_code_mean_pct=float(np.mean(per_code)),
                       per_code_sigma_pct=sample_sigma(per_code),
                       missed=sum(part["code"] != part["best_code"] for part in trimmed),
                       best_worst_pct=worst([part["best_residual_pct"] for part in trimmed])[0])
    return summary


def distinct_draws(draws):
    """Samples by the figures that their runs printed, the first being the resistance whose spread is given.

    Every pair of samples whose runs printed exactly the same figures is listed, as one part drawn twice.
    """
    same = [[first, second] for index, (first, figures) in enumerate(draws)
            for second, others in draws[index + 1:] if np.array_equal(figures, others)]
    resistances = [float(np.asarray(figures).flat[0]) for _, figures in draws]
    distinct = len({tuple(np.asarray(figures).ravel()) for _, figures in draws})
    return {"samples": len(draws), "distinct": distinct, "same": same,
            "sigma_pct": 100 * sample_sigma(resistances) / float(np.mean(resistances)) if resistances else math.nan}


def step_statistics(values, limit):
    """Worst, mean, sigma and the count above the limit of the largest trim step, by sample in order."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RunError("the step statistics need two or more positive steps")
    place = int(np.argmax(values))
    return {"worst_pct": float(values[place]), "worst_index": place, "mean_pct": float(values.mean()),
            "sigma_pct": float(values.std(ddof=1)), "above": int(np.sum(values > limit)), "limit_pct": limit}


# the records

def other_set_record(runs, corner_list):
    """The other variant on the other set beside the rebuild of the same variant under the combined set, by section."""
    record = {}
    for name, corner in corner_list.items():
        section = corner.process
        own, combined = runs[("other", section)], runs[("rebuild", section)]
        failures = [f"{label}: {run}" for label, run in (("other set", own), ("combined set", combined))
                    if isinstance(run, str)]
        if failures:
            record[section] = {"corner": name, "supply": corner.supply, "failure": "; ".join(failures)}
            continue
        coefficients = kit.xhigh_body("other", math.nan)
        own_share = own.xhigh_ohm / own.ohm[:, REFERENCE]
        own_pct = ratio_pct(own.ohm)
        rebuilt_pct = ratio_pct(rebuild(combined.ohm, combined.xhigh_ohm, coefficients))
        shared_pct = share_rebuild_pct(combined.ohm, combined.xhigh_ohm, own_share, coefficients)
        record[section] = {
            "corner": name, "supply": corner.supply, "own_pct": own_pct.tolist(), "rebuilt_pct": rebuilt_pct.tolist(),
            "difference_pct": (own_pct - rebuilt_pct).tolist(), "shared_difference_pct": (own_pct - shared_pct).tolist(),
            "own_share": own_share.tolist(),
            "combined_share": (combined.xhigh_ohm / combined.ohm[:, REFERENCE]).tolist(),
            "own_ohm_27c": own.ohm[:, REFERENCE].tolist(), "combined_ohm_27c": combined.ohm[:, REFERENCE].tolist(),
        }
    return record


def frequency_of(run, corner, model_set):
    """1 / R by tc code and temperature; under the combined set with its coefficient put back at the corner's sheet."""
    if model_set == "other":
        return 1 / np.asarray(run.ohm, dtype=float)
    return 1 / rebuild(run.ohm, run.xhigh_ohm, kit.xhigh_body("combined", corner.sheet))


def trim_record(runs, corner_list, nominal_tc, model_set):
    design_run = runs[("trim", model_set, "tt", None)]
    if isinstance(design_run, str):
        raise RunError(f"the {model_set} set's part without mismatch at tt, which gives its design values, failed: "
                       f"{design_run}")
    design = design_values(frequency_of(design_run, corner_list["tt"], model_set))
    record = {"design": design.__dict__, "corners": {}}
    for name, corner in corner_list.items():
        parts, draws = [], []
        for seed in (None, *SEEDS):
            run = runs[("trim", model_set, name, seed)]
            sample = "nominal" if seed is None else seed
            if isinstance(run, str):
                parts.append({"sample": sample, "failure": f"run failed: {run}"})
                continue
            parts.append({"sample": sample, **trim_part(frequency_of(run, corner, model_set), design, nominal_tc)})
            draws.append((sample, np.concatenate([[run.ohm[MEASURED_CODES[0], REFERENCE]], run.ohm.ravel(),
                                                  run.xhigh_ohm])))
        record["corners"][name] = {"sheet": corner.sheet, "supply": corner.supply, "process": corner.process,
                                   "parts": parts, "summary": corner_summary(parts[1:]), "draws": distinct_draws(draws)}
    return record


def oscillator_record(runs, block, codes):
    """The oscillator's drift at 0 and 70 C on the other set, beside the model's frequency for that set."""
    record = {}
    for code in codes:
        found = [runs[("oscillator", code, celsius)] for celsius in CELSIUS]
        failures = [f"{celsius:g} C: {run}" for celsius, run in zip(CELSIUS, found) if isinstance(run, str)]
        rebuilt = block["frequency_hz"]["other"][code]
        entry = {"model_hz": rebuilt.tolist(), "model_pct": ratio_pct([rebuilt])[0].tolist()}
        if failures:
            record[code] = {**entry, "failure": "; ".join(failures)}
            continue
        hertz = np.array([run.frequency_hz for run in found])
        drift = ratio_pct([hertz])[0]
        record[code] = {**entry, "hz": hertz.tolist(), "drift_pct": drift.tolist(),
                        "difference_pct": (drift - np.asarray(entry["model_pct"])).tolist(),
                        "periods": [run.periods for run in found], "halves_pct": [run.halves_pct for run in found],
                        "spread_pct": [run.spread_pct for run in found],
                        "seconds": [run.seconds for run in found]}
    return record


def run_step_samples(folder, log, workers=WORKERS):
    """The bank_codes bench at tt on the step samples; its status is not taken, the logs are read."""
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", str(CONFIG.relative_to(ROOT)), "bank_codes",
               "--corner", "tt", "--samples", str(STEP_SAMPLES), "-j", str(workers), "--out", str(folder)]
    with open(log, "w") as output:
        subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    return " ".join(command)


def read_step_sample(folder):
    """Seed and largest step of one sample's run folder."""
    try:
        deck = (folder / "run.sp").read_text()
        printed = logs.figures((folder / "run.log").read_text(errors="replace"))
    except OSError as error:
        raise RunError(f"cannot read the run in {records.relative(folder)}: {error.strerror}") from None
    except logs.LogError as error:
        raise RunError(f"{records.relative(folder)}: {error.line!r} holds no number") from None
    seed = re.search(r"^\.option seed=(\d+)", deck, re.M)
    if not seed or not re.search(r"^\.param MC_MM_SWITCH=1$", deck, re.M):
        raise RunError(f"{records.relative(folder / 'run.sp')} draws no mismatch from a fixed seed")
    step = single(printed, "bank_max_step_pct")
    if step <= 0:
        raise RunError(f"{records.relative(folder)}: a largest step of {step:g} % is no step")
    return int(seed.group(1)), step, (folder / "run.log").stat().st_mtime - (folder / "run.sp").stat().st_mtime


def step_record(folder, limit, count=STEP_SAMPLES):
    samples, failures, spans = [], [], []
    for sample in range(1, count + 1):
        try:
            seed, step, span = read_step_sample(Path(folder) / "spec" / "bank_codes" / f"tt_sample_{sample}")
            samples.append({"sample": sample, "seed": seed, "step_pct": step})
            spans.append(span)
        except RunError as error:
            failures.append({"sample": sample, "failure": str(error)})
    record = {"samples": samples, "failures": failures, "spans_s": [min(spans), max(spans)] if spans else []}
    if len(samples) > 1:
        statistics = step_statistics([sample["step_pct"] for sample in samples], limit)
        statistics["worst_sample"] = samples[statistics.pop("worst_index")]["sample"]
        first = [sample["step_pct"] for sample in samples if sample["seed"] in SEEDS]
        record.update(statistics, first_worst_pct=max(first) if first else math.nan)
    return record


# document

SET_NAMES = {"combined": "combined set", "other": "other set"}


def percent(value, digits=3):
    return f"{value:+.{digits}f}"


def run_line(context):
    state = "" if context["clean"] else " with uncommitted changes"
    return (f"This file is generated by rcosc/tc_records.py with ``make tc-records``, which was run on this machine "
            f"on {context['date']} at commit {context['commit']}{state}, with {context['ngspice']} and at most "
            f"{context['workers']} runs at once, and left its runs in ``{context['out']}``.")


def other_section(record, context):
    tt = record["tt"]
    folders = context["folders"]
    lines = [
        "Bank on the other model set",
        "---------------------------",
        "",
        "The kit's other ngspice model set puts the body coefficient of res_xhigh_po on its instance line, "
        "where ngspice honours it, so the bank's drift can be simulated directly. The variant centred on that set "
        f"(rc_bank_other) is run under its tt section at {tt['supply']:.1f} V and compared with the rebuild that "
        "the model once made for it: the same variant under the combined set, whose resistance R_sim(T) lacks "
        "the body coefficient, plus the xhigh_po share R_x at 27 C times tc1 (T - tnom) + tc2 (T - tnom)^2 with "
        f"the other set's tc1 = {kit.OTHER_XHIGH_BODY.tc1:g}, tc2 = {kit.OTHER_XHIGH_BODY.tc2:g} and tnom = "
        f"{kit.OTHER_XHIGH_BODY.tnom:g} C. R_x is the drop across every xhigh_po instance that carries current "
        "over the bank's current, so it also holds the instances' heads, which make about 0.1 % of it by the "
        "kit's formulas. The two sets give the bank different resistances, so only the ratios are compared. The "
        "model bench now takes the other set's drift from the run on its own netlist, and this section records "
        "how far the rebuild was off.",
        "",
    ]
    if "failure" in tt:
        return lines + [f"The tt runs failed: {tt['failure']}.", ""]
    lines += [
        f"At tt the other set gives the bank {min(tt['own_ohm_27c']) / 1e6:.3f} to "
        f"{max(tt['own_ohm_27c']) / 1e6:.3f} MOhm at 27 C over the TC codes, against "
        f"{min(tt['combined_ohm_27c']) / 1e6:.3f} to {max(tt['combined_ohm_27c']) / 1e6:.3f} MOhm under the "
        f"combined set, whose pairs are equal. Its xhigh_po share at TC code 0 is {100 * tt['own_share'][0]:.1f} % "
        f"against {100 * tt['combined_share'][0]:.1f} %.",
        "",
    ]
    rows = []
    for code in range(TC_CODES):
        own, rebuilt, difference = tt["own_pct"][code], tt["rebuilt_pct"][code], tt["difference_pct"][code]
        rows.append([str(code), percent(own[0]), percent(rebuilt[0]), percent(difference[0]), percent(own[1]),
                     percent(rebuilt[1]), percent(difference[1]), f"{100 * tt['own_share'][code]:.1f}",
                     f"{100 * tt['combined_share'][code]:.1f}"])
    lines += records.table(["TC code", "0 C, run (%)", "0 C, rebuild (%)", "difference", "70 C, run (%)",
                            "70 C, rebuild (%)", "difference", "share, other (%)", "share, combined (%)"], rows)
    lines += [
        f"The figures above are R(T) / R(27 C) - 1 from the schematic of the bank alone, in the runs "
        f"``{folders['other']}/tt`` and ``{folders['rebuild']}/tt``, and each share comes from the run under its "
        "own set. The other set's ss and ff sections load the typical resistors and capacitor and move only the "
        f"MOS models, so they change the switches alone. They are run at {record['ss']['supply']:.1f} and "
        f"{record['ff']['supply']:.1f} V, beside combined runs at the same process with nominal passives.",
        "",
        "The table below gives the largest difference over the TC codes for each section. The last two columns "
        "repeat the rebuild with the other set's own xhigh_po share at each code in place of the combined "
        "set's, the rest of the bank drifting as in the combined run, and show how much of the difference the "
        "two shares account for.",
        "",
    ]
    rows = []
    for section, entry in record.items():
        if "failure" in entry:
            rows.append([section, "failed", "", "", "", entry["failure"]])
            continue
        row = [section]
        for key in ("difference_pct", "shared_difference_pct"):
            difference = np.asarray(entry[key])
            for column in (0, 1):
                value, code = worst(difference[:, column])
                row.append(f"{percent(value)} (TC code {code})")
        rows.append(row + [f"``{folders['other']}/{section}``, ``{folders['rebuild']}/{section}``"])
    return lines + records.table(["section", "0 C (%)", "70 C (%)", "0 C, other share (%)", "70 C, other share (%)",
                                  "runs"], rows)


def chosen_inside(trims):
    """Whether every chosen code lies between the two measured codes."""
    low, high = MEASURED_CODES
    return all(low <= part["code"] <= high for record in trims.values() for entry in record["corners"].values()
               for part in entry["parts"] if "code" in part)


def trim_section(trims, blocks, context):
    low, high = MEASURED_CODES
    inside = ("Every code chosen in this record lies between them." if chosen_inside(trims) else
              "Some codes chosen in this record lie outside them, where the line is extrapolated.")
    lines = [
        "Trim procedure over corners and mismatch",
        "----------------------------------------",
        "",
        f"A part is trimmed at two insertions. The hot insertion at 70 C measures the frequency at TC codes {low} "
        f"and {high} at the nominal frequency code, and the room insertion at 27 C measures both codes again. The "
        "27 to 70 C slope at each code gives the part's own slope per code over the twelve codes between them, "
        "and the TC code is the one whose slope, interpolated on that line, lies nearest the design target. The "
        f"frequency code is then trimmed at 27 C. A code outside 0 to {TC_CODES - 1} is a failed part. The codes "
        f"are twelve apart so that an error in either slope is divided by twelve codes, and {low} and {high} lie "
        "about the middle of the range, so that no code is more than two codes beyond a measured one. "
        f"{inside} The part's own slope per code matters because one code moves the slope by about half as much "
        "on the other set as on the combined set.",
        "",
        "Each part is the bank alone at the corner's process and supply, at 0, 27 and 70 C and every TC code, at "
        "the nominal frequency code, on the variant centred on its set: rc_bank under the combined set and "
        "rc_bank_other under the other set. Under the combined set the part has the corner's passives, and the "
        "combined set's body coefficient at the corner's sheet resistance rs is added back to the xhigh_po share "
        f"(tc1 = {kit.XHIGH_BODY_TC1:g} - {-kit.XHIGH_BODY_TC1_PER_SHEET:g} rs, tc2 = {kit.XHIGH_BODY_TC2:g}, "
        f"tnom = {kit.XHIGH_BODY_TNOM:g} C). Under the other set the part is run in the section of the corner's "
        "process, whose passives are typical, and its drift is simulated as it is. The frequency is taken as "
        "1 / R. This record leaves out the drift of the rest of the oscillator, which the temperature bench "
        "holds within about 0.2 % on the combined set (0.156 % at ff_hot in the extracted-core CI run of commit "
        "48b58f3 given in the README, Results).",
        "",
        "The design values come from the part without mismatch at tt of each set. Its code of least drift gives "
        "the curvature, and the target is the 27 to 70 C slope at which a parabola of that curvature drifts "
        "least over 0 to 70 C. Both materials have a positive second-order coefficient, so no TC code cancels "
        "the curvature, and that parabola at its best slope still drifts by the least drift in the table. The "
        "design LSB, the slope of a line fitted to the 27 to 70 C slope over the 16 TC codes, is given for "
        "comparison with the parts' own slope per code and is not used by the procedure.",
        "",
    ]
    rows = [[SET_NAMES[name], str(record["design"]["code"]), f"{record['design']['lsb_pct']:+.4f}",
             f"{record['design']['target_pct']:+.4f}", f"{record['design']['floor_pct']:.3f}",
             f"``{context['folders']['trim']}/{name}/tt/nominal``"] for name, record in trims.items()]
    lines += records.table(["set", "code of least drift", "design LSB (% a code)", "target slope (%)",
                            "least drift (%)", "run"], rows)
    lines += [
        "Mismatch is drawn with MC_MM_SWITCH = 1 and ``.option seed`` = 1 to "
        f"{SEEDS[-1]} under the combined set, and by the other set's tt_mm, ss_mm and ff_mm sections, which set "
        "mc_mm_switch = 1 themselves, with the same seeds. That the seeds draw different parts is checked on "
        "the runs themselves: the 48 resistances and 16 xhigh_po shares that a run prints are compared between "
        "every two samples of a corner and with the part without mismatch, and two runs that print exactly the "
        "same figures fail the record. The table gives the count of distinct runs among the parts and the "
        f"spread of the samples' resistance at TC code {low} and 27 C.",
        "",
    ]
    rows = []
    for name, record in trims.items():
        for corner, entry in record["corners"].items():
            draws = entry["draws"]
            same = ", ".join(f"{first} and {second}" for first, second in draws["same"]) or "none"
            rows.append([SET_NAMES[name], corner, str(draws["samples"]), str(draws["distinct"]),
                         f"{draws['sigma_pct']:.3f}", same])
    lines += records.table(["set", "corner", "parts run", "distinct runs", "sigma of R (%)",
                            "samples that drew the same"], rows)
    lines += [
        "The summary gives the worst residual drift over the samples of each set and corner, the TC codes "
        "chosen and the best ones, and the best code that the model bench found for the oscillator at that "
        f"corner (``{context['model_runs']}/spec/model/CORNER``). The residual drift is the largest "
        "|f(T) / f(27 C) - 1| of a parabola through the three temperatures on a 5 C grid from 0 to 70 C, "
        "given with its sign. The best code is the one that a measurement of every code at all three "
        "temperatures would choose. Sigma is the sample standard deviation.",
        "",
    ]
    rows = []
    for name, record in trims.items():
        for corner, entry in record["corners"].items():
            summary = entry["summary"]
            row = [SET_NAMES[name], corner, str(summary["parts"]), str(summary["failures"])]
            model_code = str(blocks[corner]["best_tc"][name])
            if "worst_pct" not in summary:
                rows.append(row + ["", "", "", "", "", "", "", model_code])
                continue
            rows.append(row + [f"{summary['per_code_mean_pct']:+.4f} ({summary['per_code_sigma_pct']:.4f})",
                               f"{summary['code_low']} to {summary['code_high']}",
                               f"{summary['best_low']} to {summary['best_high']}", str(summary["missed"]),
                               f"{percent(summary['worst_pct'])} (seed {summary['worst_sample']})",
                               f"{summary['mean_abs_pct']:.3f} ({summary['sigma_abs_pct']:.3f})",
                               percent(summary["best_worst_pct"]), model_code])
    lines += records.table(["set", "corner", "samples", "failed", "slope per code, mean (sigma) (%)",
                            "TC codes chosen", "best codes", "not the best code", "worst residual (%)",
                            "residual, mean (sigma) of |.| (%)", "worst at best codes (%)", "model bench best code"],
                           rows)
    lines += [
        "The frequency code is not simulated. Its step is taken as "
        f"{100 * FREQUENCY_STEP:g} %, because the frequency code barely moves the coefficient, and the drift is "
        "given at the nominal frequency code. The table below gives how far the chosen TC code moves the "
        f"frequency at 27 C from the nominal TC code ({context['nominal_tc']}) and the frequency code steps that "
        "take it back. The figures come from the schematic of the bank alone, in "
        f"``{context['folders']['trim']}/SET/CORNER/SAMPLE``. Each sample's result is below, the part without "
        "mismatch first.",
        "",
    ]
    rows = []
    for name, record in trims.items():
        for corner, entry in record["corners"].items():
            for part in entry["parts"]:
                row = [SET_NAMES[name], corner, str(part["sample"])]
                if "slopes_pct" not in part:
                    rows.append(row + ["", "", "", "", "", "", part["failure"]])
                    continue
                row.append(" and ".join(percent(slope) for slope in part["slopes_pct"]))
                row.append(f"{part['per_code_pct']:+.4f}" if "per_code_pct" in part else "")
                row.append(str(part.get("code", "")))
                best = f"{part['best_code']} ({percent(part['best_residual_pct'])})"
                if "failure" in part:
                    rows.append(row + ["", "", best, part["failure"]])
                    continue
                rows.append(row + [f"{part['f27_shift_pct']:+.3f} ({part['frequency_steps']:+d})",
                                   f"{percent(part['residual_pct'])} at {part['residual_celsius']:g} C", best,
                                   "trimmed"])
    return lines + records.table(["set", "corner", "sample", f"slopes at {low} and {high} (%)", "per code (%)",
                                  "TC code", "f at 27 C moved, % (steps)", "residual drift (%)",
                                  "best code (its drift, %)", "result"], rows)


def oscillator_section(record, context):
    lines = [
        "Whole oscillator on the other model set",
        "---------------------------------------",
        "",
        "The top level is run under the other set's tt section at "
        f"{context['oscillator']['supply']:.1f} V, at 0, 27 and 70 C and the nominal frequency code "
        f"({context['nominal_code']}). Its bank instance is rc_bank_other, the comparator core is the drawn "
        "layout extracted with capacitance only, and the counter and the TC inverters are the kit's transistor "
        "netlists of their standard cells. The harness and the wire estimates are those of the top-level "
        "benches. The TC code is the other set's best code in the model bench's run at tt "
        f"(``{context['model_runs']}/spec/model/tt``), {context['oscillator']['best_tc']}, and the nominal TC code "
        f"{context['nominal_tc']} is run beside it. The model's drift for the other set comes from the same run, "
        "where the period model's block runs under the combined set take the bank's drift from rc_bank_other on "
        "the other set's own netlist.",
        "",
        f"The frequency is the count of whole periods of ck over the time between their first and last rising "
        f"edges. The first {SETTLE_PERIODS} periods after en rises are left for start-up and the next "
        f"{COUNTED_PERIODS} are counted, so a run lasts {SETTLE_PERIODS + COUNTED_PERIODS + 1.5:g} periods of the "
        "model's frequency after a microsecond of reset. A drift to 0.01 % needs each frequency to a few parts "
        "per million, and the edges are interpolated between time points a few picoseconds apart, so the "
        "count is set by start-up alone. A run counts only if the mean period of the later half of the counted "
        f"periods lies within {SETTLED_PCT:g} % of the earlier half's. The table gives the larger of the two "
        "partings over the three temperatures of each code: the halves and the longest against the shortest "
        "counted period.",
        "",
    ]
    rows = []
    for code, entry in record.items():
        model_pct = entry["model_pct"]
        if "failure" in entry:
            rows.append([str(code), "", "", "", percent(model_pct[0]), percent(model_pct[1]), "", "", "", "",
                         entry["failure"]])
            continue
        drift, difference = entry["drift_pct"], entry["difference_pct"]
        rows.append([str(code), f"{entry['hz'][REFERENCE] / 1e3:.3f}", percent(drift[0]), percent(drift[1]),
                     percent(model_pct[0]), percent(model_pct[1]), percent(difference[0]), percent(difference[1]),
                     f"{max(abs(value) for value in entry['halves_pct']):.4f}", f"{max(entry['spread_pct']):.4f}",
                     f"``{context['folders']['oscillator']}/tc{code}_CELSIUSc``"])
    lines += records.table(["TC code", "f at 27 C (kHz)", "0 C (%)", "70 C (%)", "0 C, model (%)", "70 C, model (%)",
                            "difference, 0 C", "difference, 70 C", "halves (%)", "spread (%)", "runs"], rows)
    return lines + [
        "The drift is f(T) / f(27 C) - 1 of the oscillator with the extracted core and the schematic of the "
        "rest, beside the model's for the other set. The model's 27 C frequency is that of the combined set's "
        "blocks, so only the drifts are compared.",
        "",
    ]


def step_section(record, context):
    lines = [
        "Largest trim step over 200 mismatch samples",
        "-------------------------------------------",
        "",
        f"The bank_codes bench was run by ``{context['step_command']}``, which draws mismatch at tt with "
        f"``.option seed`` = 1 to {STEP_SAMPLES}. The sign-off row holds the first {len(SEEDS)} of these "
        "samples, so this record gives its tail. The figure is bank_max_step_pct, the largest step between "
        "neighbouring frequency codes of the bank's estimate of the frequency, from the schematic of the bank "
        f"alone, in ``{context['folders']['steps']}/spec/bank_codes/tt_sample_N``. Sigma is the sample "
        "standard deviation.",
        "",
    ]
    if "worst_pct" not in record:
        lines += [f"Too few samples could be read to give the distribution ({len(record['samples'])})."]
    else:
        lines += records.table(["samples read", "failed", "worst (%)", "mean (%)", "sigma (%)",
                                f"above {record['limit_pct']:g} %", f"worst of seeds 1 to {len(SEEDS)} (%)"], [[
            str(len(record["samples"])), str(len(record["failures"])),
            f"{record['worst_pct']:.4f} (seed {record['worst_sample']})", f"{record['mean_pct']:.4f}",
            f"{record['sigma_pct']:.4f}", str(record["above"]), f"{record['first_worst_pct']:.4f}"]])
    for failure in record["failures"]:
        lines.append(f"Sample {failure['sample']} failed: {failure['failure']}.")
    return lines + ([""] if record["failures"] else [])


def times_section(context):
    rows = [[name, f"{entry['wall_s']:.0f}", entry["runs"]] for name, entry in context["times"].items()]
    return ["Run times", "---------", "",
            "Wall times of each record on this machine, with the span of one run, and of the whole target.",
            ""] + records.table(["record", "wall time (s)", "runs"], rows)


def document(results, context):
    lines = [
        "Records of the TC trim on both model sets",
        "=========================================",
        "",
        run_line(context),
        "",
        "The RC bank is simulated alone, at the nominal frequency code and each of the 16 TC codes, at 0, 27 "
        "and 70 C. Its resistance is the supply over the current into vc at the end of an 8 us transient with "
        "uic, in which vc follows a 1 us ramp to the supply, because an operating point can settle on a false "
        f"solution at kilovolts. A run counts only if every resistance lies within a factor of {OHM_FACTOR:g} of "
        f"{NOMINAL_OHM / 1e6:g} MOhm and every named net of the bank stays within {RAIL_MARGIN * 1e3:g} mV of the "
        "rails. Each model set is judged on the bank variant centred on it. The two variants differ only in "
        "which half of a base pair of equal resistance is strapped. The whole oscillator is run once more on "
        "the other set with the extracted core. A run that fails is written into the record.",
        "",
    ]
    lines += other_section(results["other"], context)
    lines += trim_section(results["trim"], results["model"], context)
    lines += oscillator_section(results["oscillator"], context)
    lines += step_section(results["steps"], context)
    lines += times_section(context)
    return "\n".join(lines).rstrip() + "\n"


# runs

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else ""


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", result.stdout)
    return found.group(0) if found else "ngspice"


def span_text(runs):
    seconds = [run.seconds for run in runs if not isinstance(run, str)]
    if not seconds:
        return "none ran"
    return f"{len(seconds)} runs of {min(seconds):.0f} to {max(seconds):.0f} s"


def timed(context, name, work):
    start = time.monotonic()
    runs = work()
    context["times"][name] = {"wall_s": time.monotonic() - start, "runs": span_text(runs.values())}
    return runs


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rcosc.tc_records")
    parser.add_argument("out", type=Path, help="folder for the runs and tc_records.json")
    parser.add_argument("--model-runs", type=Path, default=MODEL_RUNS, help="the model bench's runs at three corners")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    found = parser.parse_args(argv)
    if not 1 <= found.workers <= WORKERS:
        parser.error(f"--workers must be 1 to {WORKERS}")
    return found


def main(argv=None):
    options_given = arguments(sys.argv[1:] if argv is None else argv)
    out, workers = options_given.out.resolve(), options_given.workers
    begun = time.monotonic()
    try:
        corner_list = corners()
        options = spice_options()
        code, nominal_tc = top_parameter("nominal_code"), top_parameter("nominal_tc_code")
        limit = step_limit()
        blocks = model_rebuild(options_given.model_runs, list(corner_list))
        top = other_top()
        cells = kit_cells([TOP.read_text(), HARNESS.read_text(),
                           *(Path(line.split()[1]).read_text() for line in top.splitlines()
                             if line.startswith(".include"))])
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"tc-records: {error}", file=sys.stderr)
        return 1
    folders = {name: out / name for name in ("other", "rebuild", "trim", "oscillator", "steps")}
    tt = corner_list["tt"]
    best_tc = blocks["tt"]["best_tc"]["other"]
    oscillator_codes = tuple(dict.fromkeys((best_tc, nominal_tc)))
    context = {"out": records.relative(out), "folders": {name: records.relative(path) for name, path in folders.items()},
               "model_runs": records.relative(options_given.model_runs),
               "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
               "commit": git("rev-parse", "--short", "HEAD") or "unknown", "clean": not git("status", "--porcelain"),
               "ngspice": ngspice_version(), "workers": workers, "nominal_code": code, "nominal_tc": nominal_tc,
               "oscillator": {"supply": tt.supply, "best_tc": best_tc, "codes": list(oscillator_codes)}, "times": {}}
    run = functools.partial(run_all, workers=workers)

    # the other set beside its rebuild, each section on the other variant
    jobs = {}
    for corner in corner_list.values():
        section = corner.process
        jobs[("other", section)] = functools.partial(run_bank, folders["other"] / section,
                                                     other_header(section, options), corner.supply, code, "other")
        jobs[("rebuild", section)] = functools.partial(
            run_bank, folders["rebuild"] / section, combined_header(Corner(section, section, corner.supply), options),
            corner.supply, code, "other")
    runs = timed(context, "bank on the other model set", lambda: run(jobs))

    # trim procedure on both sets, each on its own variant
    for model_set in kit.SETS:
        jobs = {}
        for name, corner in corner_list.items():
            for seed in (None, *SEEDS):
                header = (combined_header(corner, options, seed) if model_set == "combined"
                          else other_header(corner.process, options, seed))
                folder = folders["trim"] / model_set / name / ("nominal" if seed is None else f"seed_{seed}")
                jobs[("trim", model_set, name, seed)] = functools.partial(run_bank, folder, header, corner.supply,
                                                                          code, model_set)
        runs.update(timed(context, f"trim procedure, {SET_NAMES[model_set]}", lambda: run(jobs)))

    # whole oscillator on the other set
    jobs = {}
    for tc_code in oscillator_codes:
        period = 1 / blocks["tt"]["frequency_hz"]["other"][tc_code, REFERENCE]
        for celsius in CELSIUS:
            jobs[("oscillator", tc_code, celsius)] = functools.partial(
                run_oscillator, folders["oscillator"] / f"tc{tc_code}_{celsius:.0f}c", top, cells, tt.supply, code,
                tc_code, celsius, period, options)
    runs.update(timed(context, "oscillator on the other model set", lambda: run(jobs)))

    # largest step
    start = time.monotonic()
    folders["steps"].parent.mkdir(parents=True, exist_ok=True)
    context["step_command"] = run_step_samples(records.relative(folders["steps"]), out / "steps.log", workers)
    steps = step_record(folders["steps"], limit, STEP_SAMPLES)
    span = f"{len(steps['samples'])} runs of {steps['spans_s'][0]:.0f} to {steps['spans_s'][1]:.0f} s" \
        if steps["spans_s"] else "none ran"
    context["times"]["largest step"] = {"wall_s": time.monotonic() - start, "runs": span}
    context["times"]["whole target"] = {"wall_s": time.monotonic() - begun, "runs": ""}

    try:
        trims = {model_set: trim_record(runs, corner_list, nominal_tc, model_set) for model_set in kit.SETS}
        results = {"other": other_set_record(runs, corner_list), "trim": trims, "steps": steps,
                   "oscillator": oscillator_record(runs, blocks["tt"], oscillator_codes),
                   "model": {name: {"best_tc": block["best_tc"]} for name, block in blocks.items()}}
    except RunError as error:
        print(f"tc-records: {error}", file=sys.stderr)
        return 1
    failures = [key for key, found in runs.items() if isinstance(found, str)] + steps["failures"]
    failures += [(name, corner) for name, record in trims.items() for corner, entry in record["corners"].items()
                 if entry["draws"]["same"]]
    out.mkdir(parents=True, exist_ok=True)
    (out / "tc_records.json").write_text(json.dumps({**results, "context": context}, indent=1, default=str) + "\n")
    DOCUMENT.write_text(document(results, context))
    print(f"wrote {records.relative(DOCUMENT)} and {records.relative(out / 'tc_records.json')}")
    if failures:
        print(f"tc-records: {len(failures)} runs or checks failed, see the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
