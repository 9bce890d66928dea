"""Records of the RC bank's TC trim, made on the bank alone and outside CI."""

import datetime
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

from rcosc import kit, logs, records

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "records" / "bank_drift.sp"
BANK = ROOT / "spice" / "rc_bank.spice"
TOP = ROOT / "spice" / "rcosc.spice"
CONFIG = ROOT / "signoff" / "rcosc.toml"
LIMITS = ROOT / "signoff" / "rcosc.limits.toml"
BENCH_LIST = ROOT / "benches" / "rcosc_benches.toml"
DOCUMENT = ROOT / "doc" / "tc_records.rst"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
OTHER_LIBRARY = KIT / "ngspice" / "sky130.lib.spice"

CELSIUS = records.BENCH_CELSIUS
REFERENCE = CELSIUS.index(records.REFERENCE_CELSIUS)
TC_CODES = 16
# sections of the other set, each run at the process and supply of the sign-off corner beside it
OTHER_SECTIONS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
SEEDS = tuple(range(1, 31))
STEP_SAMPLES = 200
STEP_ROW = "bank_step_mismatch"
WORKERS = 2
RUN_MINUTES = 10
# about 6 Mohm at the nominal code; a run beyond a factor of two of it has found a false solution
NOMINAL_OHM = 6e6
OHM_FACTOR = 2.0
RAIL_MARGIN = 0.01
# taken, not simulated: the frequency code barely moves the coefficient
FREQUENCY_STEP = 0.0075
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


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


def other_header(section, options):
    return [f".lib {OTHER_LIBRARY} {section}", f".option {options}"]


def setup_text(header, supply, code):
    lines = [*header, f".param supply = {supply:g}", ".csparam supply = {supply}"]
    lines += [f".param trim_t{bit} = {(code >> bit) & 1}" for bit in range(6)]
    lines.append(f".include {BANK}")
    return "\n".join(lines) + "\n"


def run_deck(folder, setup):
    """One ngspice run of the deck in a folder of its own, on one thread; what it printed."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "setup.spice").write_text(setup)
    shutil.copy(DECK, folder / DECK.name)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    try:
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran past {RUN_MINUTES} minutes") from None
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


def run_bank(folder, header, supply, code):
    start = time.monotonic()
    ohm, xhigh = bank_figures(run_deck(folder, setup_text(header, supply, code)), supply)
    return BankRun(ohm, xhigh, time.monotonic() - start)


def run_all(jobs, workers=WORKERS):
    """Runs by key, each a BankRun or the reason it failed."""

    def attempt(job):
        try:
            return run_bank(*job)
        except (RunError, OSError) as error:
            return f"{error}"

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(jobs, pool.map(attempt, jobs.values())))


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
    nominal_tc: int
    lsb_pct: float      # change of the 27 to 70 C slope for one tc code
    target_pct: float   # slope at which the drift over 0 to 70 C is least
    floor_pct: float    # that least drift, which no tc code goes below


def design_values(frequency, nominal_tc):
    """The design's LSB and target slope, from a part without mismatch at tt."""
    slopes = slope_pct(frequency)
    lsb = np.polyfit(np.arange(TC_CODES), slopes, 1)[0]
    offsets = np.asarray(CELSIUS) - records.REFERENCE_CELSIUS
    curvature = np.polyfit(offsets, frequency[nominal_tc] / frequency[nominal_tc, REFERENCE] - 1, 2)[0]
    grid = records.CELSIUS - records.REFERENCE_CELSIUS
    hot = CELSIUS[-1] - records.REFERENCE_CELSIUS
    balanced, floor = balanced_slope(curvature, grid)
    return Design(nominal_tc, float(lsb), float(100 * (balanced * hot + curvature * hot ** 2)), float(100 * floor))


def trim_part(frequency, design):
    """The test floor's procedure on one part, from its frequency by tc code at 0, 27 and 70 C."""
    frequency = np.asarray(frequency, dtype=float)
    nominal = design.nominal_tc
    slope = float(slope_pct(frequency[nominal]))
    code = nominal + math.floor((design.target_pct - slope) / design.lsb_pct + 0.5)
    residuals = [residual(row) for row in frequency]
    best = int(np.argmin([abs(drift) for drift, _ in residuals]))
    part = {"slope_pct": slope, "code": code, "best_code": best, "best_residual_pct": residuals[best][0],
            "best_residual_celsius": residuals[best][1]}
    if not 0 <= code < TC_CODES:
        return {**part, "failure": f"TC code {code} is outside 0 to {TC_CODES - 1}"}
    shift = float(frequency[code, REFERENCE] / frequency[nominal, REFERENCE])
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


def corner_summary(parts):
    trimmed = [part for part in parts if "residual_pct" in part]
    summary = {"parts": len(parts), "failures": len(parts) - len(trimmed)}
    if trimmed:
        drifts = [part["residual_pct"] for part in trimmed]
        value, place = worst(drifts)
        magnitudes = np.abs(drifts)
        codes = [part["code"] for part in trimmed]
        slopes = [part["slope_pct"] for part in trimmed]
        summary.update(worst_pct=value, worst_sample=trimmed[place]["sample"], mean_abs_pct=float(magnitudes.mean()),
                       sigma_abs_pct=float(magnitudes.std(ddof=1)) if len(trimmed) > 1 else 0.0,
                       code_low=min(codes), code_high=max(codes), slope_mean_pct=float(np.mean(slopes)),
                       missed=sum(part["code"] != part["best_code"] for part in trimmed),
                       slope_sigma_pct=float(np.std(slopes, ddof=1)) if len(slopes) > 1 else 0.0,
                       best_worst_pct=worst([part["best_residual_pct"] for part in trimmed])[0])
    return summary


def step_statistics(values, limit):
    """Worst, mean, sigma and the count above the limit of the largest trim step, by sample in order."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RunError("the step statistics need two or more positive steps")
    place = int(np.argmax(values))
    return {"worst_pct": float(values[place]), "worst_index": place, "mean_pct": float(values.mean()),
            "sigma_pct": float(values.std(ddof=1)), "above": int(np.sum(values > limit)), "limit_pct": limit}


# the three records

def other_set_record(runs, corner_list):
    record = {}
    for section, name in OTHER_SECTIONS.items():
        own, combined = runs[("other", section)], runs[("combined", section)]
        failures = [f"{label}: {run}" for label, run in (("other set", own), ("combined set", combined))
                    if isinstance(run, str)]
        if failures:
            record[section] = {"supply": corner_list[name].supply, "failure": "; ".join(failures)}
            continue
        coefficients = kit.xhigh_body("other", math.nan)
        own_share = own.xhigh_ohm / own.ohm[:, REFERENCE]
        own_pct = ratio_pct(own.ohm)
        rebuilt_pct = ratio_pct(rebuild(combined.ohm, combined.xhigh_ohm, coefficients))
        shared_pct = share_rebuild_pct(combined.ohm, combined.xhigh_ohm, own_share, coefficients)
        record[section] = {
            "supply": corner_list[name].supply, "own_pct": own_pct.tolist(), "rebuilt_pct": rebuilt_pct.tolist(),
            "difference_pct": (own_pct - rebuilt_pct).tolist(), "shared_difference_pct": (own_pct - shared_pct).tolist(),
            "own_share": own_share.tolist(),
            "combined_share": (combined.xhigh_ohm / combined.ohm[:, REFERENCE]).tolist(),
            "own_ohm_27c": own.ohm[:, REFERENCE].tolist(), "combined_ohm_27c": combined.ohm[:, REFERENCE].tolist(),
        }
    return record


def frequency_of(run, corner):
    """1 / R_true by tc code and temperature, with the combined set's coefficient at the corner's sheet resistance."""
    return 1 / rebuild(run.ohm, run.xhigh_ohm, kit.xhigh_body("combined", corner.sheet))


def trim_record(runs, corner_list, nominal_tc):
    design_run = runs[("trim", "tt", None)]
    if isinstance(design_run, str):
        raise RunError(f"the part without mismatch at tt, which gives the design values, failed: {design_run}")
    design = design_values(frequency_of(design_run, corner_list["tt"]), nominal_tc)
    record = {"design": design.__dict__, "corners": {}}
    for name, corner in corner_list.items():
        parts = []
        for seed in (None, *SEEDS):
            run = runs[("trim", name, seed)]
            sample = "nominal" if seed is None else seed
            if isinstance(run, str):
                parts.append({"sample": sample, "failure": f"run failed: {run}"})
            else:
                parts.append({"sample": sample, **trim_part(frequency_of(run, corner), design)})
        record["corners"][name] = {"sheet": corner.sheet, "supply": corner.supply, "parts": parts,
                                   "summary": corner_summary(parts[1:])}
    return record


def run_step_samples(folder, log):
    """The bank_codes bench at tt on the step samples; its status is not taken, the logs are read."""
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", str(CONFIG.relative_to(ROOT)), "bank_codes",
               "--corner", "tt", "--samples", str(STEP_SAMPLES), "-j", str(WORKERS), "--out", str(folder)]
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

def percent(value, digits=3):
    return f"{value:+.{digits}f}"


def run_line(context):
    state = "" if context["clean"] else " with uncommitted changes"
    return (f"This file is generated by rcosc/tc_records.py with ``make tc-records``, which was run on this machine "
            f"on {context['date']} at commit {context['commit']}{state}, with {context['ngspice']} and at most two "
            f"runs at once, and left its runs in ``{context['out']}``.")


def other_section(record, context):
    tt = record["tt"]
    lines = [
        "Bank on the other model set",
        "---------------------------",
        "",
        "The kit's other ngspice model set puts the body coefficient of res_xhigh_po on its instance line, "
        "where ngspice honours it, so the bank's drift can be simulated directly. The bank is run under that "
        f"set's tt section at {tt['supply']:.1f} V and compared with the rebuild that the model makes for it: the same deck "
        f"under the combined set, whose resistance R_sim(T) lacks the body coefficient, plus the xhigh_po share "
        f"R_x at 27 C times tc1 (T - tnom) + tc2 (T - tnom)^2 with the other set's tc1 = "
        f"{kit.OTHER_XHIGH_BODY.tc1:g}, tc2 = {kit.OTHER_XHIGH_BODY.tc2:g} and tnom = "
        f"{kit.OTHER_XHIGH_BODY.tnom:g} C. R_x is the drop across every xhigh_po instance over the bank's "
        "current, so it also holds the instances' heads, which make about 0.1 % of it by the kit's formulas. "
        "The two sets give the bank different resistances, so only the ratios are compared.",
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
        f"``{context['folders']['other']}/tt`` and ``{context['folders']['combined']}/tt``. The other set's ss and "
        "ff sections load the typical resistors and capacitor and move only the MOS models, so they change "
        f"the switches alone. They are run at {record['ss']['supply']:.1f} and {record['ff']['supply']:.1f} V, beside "
        "combined runs at the same process with nominal passives.",
        "",
        "The table below gives the largest difference over the TC codes for each section. The last two columns "
        "repeat the rebuild with the other set's own xhigh_po share at each code in place of the combined "
        "set's, the rest of the bank drifting as in the combined run, and show how much of the difference the "
        "two shares account for.",
        "",
    ]
    rows = []
    for section in OTHER_SECTIONS:
        entry = record[section]
        if "failure" in entry:
            rows.append([section, "failed", "", "", "", entry["failure"]])
            continue
        row = [section]
        for key in ("difference_pct", "shared_difference_pct"):
            difference = np.asarray(entry[key])
            for column in (0, 1):
                value, code = worst(difference[:, column])
                row.append(f"{percent(value)} (TC code {code})")
        rows.append(row + [f"``{context['folders']['other']}/{section}``, "
                           f"``{context['folders']['combined']}/{section}``"])
    return lines + records.table(["section", "0 C (%)", "70 C (%)", "0 C, other share (%)", "70 C, other share (%)",
                                  "runs"], rows)


def trim_section(record, context):
    design = record["design"]
    lines = [
        "Trim procedure over corners and mismatch",
        "----------------------------------------",
        "",
        "A part is trimmed at two insertions. The hot insertion at 70 C measures the frequency at the nominal "
        f"TC code ({design['nominal_tc']}) and the nominal frequency code. The room insertion at 27 C measures it "
        "again, computes the TC code from the slope between the two and the design LSB, writes it, and then "
        "trims the frequency code at 27 C. Each insertion measures one frequency for the TC code, and the "
        "chosen code is not measured again.",
        "",
        "Each part is the bank alone at the corner's process, supply and passives, at 0, 27 and 70 C and every "
        f"TC code, at the nominal frequency code. The combined set's body coefficient at the corner's sheet "
        f"resistance rs is added back to the xhigh_po share (tc1 = {kit.XHIGH_BODY_TC1:g} - "
        f"{-kit.XHIGH_BODY_TC1_PER_SHEET:g} rs, tc2 = {kit.XHIGH_BODY_TC2:g}, tnom = {kit.XHIGH_BODY_TNOM:g} C), "
        "and the frequency is taken as 1 / R_true. This record leaves out the drift of the rest of the "
        "oscillator, which the temperature bench holds within about 0.2 % (0.156 % at ff_hot in the "
        "extracted-core CI run of commit 48b58f3 given in the README, Results). Mismatch is drawn with "
        f"MC_MM_SWITCH = 1 and ``.option seed`` = 1 to {SEEDS[-1]}, at each corner.",
        "",
        f"The design values come from the part without mismatch at tt: the LSB is the slope of a line fitted to "
        f"the 27 to 70 C slope over the 16 TC codes, {design['lsb_pct']:+.4f} % a code, and the target is the "
        f"27 to 70 C slope at which a parabola with that part's curvature drifts least over 0 to 70 C, "
        f"{design['target_pct']:+.4f} %. The TC code is the nominal one plus the measured slope's distance from "
        f"the target in LSBs, rounded. A code outside 0 to {TC_CODES - 1} is a failed part. Both materials have a "
        "positive second-order coefficient, so no TC code cancels the curvature, and that parabola at its best "
        f"slope still drifts by {design['floor_pct']:.3f} %.",
        "",
        f"The frequency code is not simulated. Its step is taken as {100 * FREQUENCY_STEP:g} %, because the "
        "frequency code barely moves the coefficient, and the drift is given at the nominal frequency code. "
        "The table gives how far the chosen TC code moves the frequency at 27 C and the frequency code steps "
        "that take it back. The residual drift is the largest |f(T) / f(27 C) - 1| of a parabola through the "
        "three temperatures on a 5 C grid from 0 to 70 C, given with its sign. The best code is the one a "
        "measurement of every code at all three temperatures would choose, for comparison.",
        "",
    ]
    rows = []
    for name, entry in record["corners"].items():
        summary = entry["summary"]
        if "worst_pct" not in summary:
            rows.append([name, f"{entry['sheet']:g}", str(summary["parts"]), str(summary["failures"]), "", "", "", "",
                         "", ""])
            continue
        rows.append([name, f"{entry['sheet']:g}", str(summary["parts"]), str(summary["failures"]),
                     f"{summary['slope_mean_pct']:+.3f} ({summary['slope_sigma_pct']:.3f})",
                     f"{summary['code_low']} to {summary['code_high']}", str(summary["missed"]),
                     f"{percent(summary['worst_pct'])} (seed {summary['worst_sample']})",
                     f"{summary['mean_abs_pct']:.3f} ({summary['sigma_abs_pct']:.3f})",
                     percent(summary["best_worst_pct"])])
    lines += records.table(["corner", "rs (ohm/sq)", "samples", "failed", "slope at nominal TC, mean (sigma) (%)",
                            "TC codes chosen", "not the best code", "worst residual (%)", "residual, mean (sigma) of |.| (%)",
                            "worst at best codes (%)"], rows)
    lines += [
        f"The figures come from the schematic of the bank alone, in ``{context['folders']['trim']}/CORNER/SAMPLE``. "
        "Each sample's result is below, the part without mismatch first.",
        "",
    ]
    rows = []
    for name, entry in record["corners"].items():
        for part in entry["parts"]:
            row = [name, str(part["sample"])]
            if "slope_pct" not in part:
                rows.append(row + ["", "", "", "", "", part["failure"]])
                continue
            row += [f"{part['slope_pct']:+.3f}", str(part["code"])]
            best = f"{part['best_code']} ({percent(part['best_residual_pct'])})"
            if "failure" in part:
                rows.append(row + ["", "", best, part["failure"]])
                continue
            rows.append(row + [f"{part['f27_shift_pct']:+.3f} ({part['frequency_steps']:+d})",
                               f"{percent(part['residual_pct'])} at {part['residual_celsius']:g} C", best, "trimmed"])
    return lines + records.table(["corner", "sample", "slope (%)", "TC code", "f at 27 C moved, % (steps)",
                                  "residual drift (%)", "best code (its drift, %)", "result"], rows)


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
            "Wall times of each record on this machine, with the span of one run.", ""] + records.table(
        ["record", "wall time (s)", "runs"], rows)


def document(results, context):
    lines = [
        "Records of the TC trim on the bank alone",
        "========================================",
        "",
        run_line(context),
        "",
        "The RC bank is simulated alone, at the nominal frequency code and each of the 16 TC codes, at 0, 27 "
        "and 70 C. Its resistance is the supply over the current into vc at the end of an 8 us transient with "
        "uic, in which vc follows a 1 us ramp to the supply, because an operating point can settle on a false "
        f"solution at kilovolts. A run counts only if every resistance lies within a factor of {OHM_FACTOR:g} of "
        f"{NOMINAL_OHM / 1e6:g} MOhm and every named net of the bank stays within {RAIL_MARGIN * 1e3:g} mV of the "
        "rails. A run that fails is written into the record.",
        "",
    ]
    lines += other_section(results["other"], context)
    lines += trim_section(results["trim"], context)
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m rcosc.tc_records OUT_DIR", file=sys.stderr)
        return 2
    out = Path(argv[0]).resolve()
    try:
        corner_list = corners()
        options = spice_options()
        code, nominal_tc = top_parameter("nominal_code"), top_parameter("nominal_tc_code")
        limit = step_limit()
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"tc-records: {error}", file=sys.stderr)
        return 1
    folders = {name: out / name for name in ("other", "combined", "trim", "steps")}
    context = {"out": records.relative(out), "folders": {name: records.relative(path) for name, path in folders.items()},
               "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
               "commit": git("rev-parse", "--short", "HEAD") or "unknown", "clean": not git("status", "--porcelain"),
               "ngspice": ngspice_version(), "times": {}}

    # other model set and its rebuild
    start = time.monotonic()
    jobs = {}
    for section, name in OTHER_SECTIONS.items():
        corner = corner_list[name]
        jobs[("other", section)] = (folders["other"] / section, other_header(section, options), corner.supply, code)
        rebuilt = Corner(section, corner.process, corner.supply)
        jobs[("combined", section)] = (folders["combined"] / section, combined_header(rebuilt, options),
                                       corner.supply, code)
    runs = run_all(jobs)
    context["times"]["bank on the other model set"] = {"wall_s": time.monotonic() - start,
                                                       "runs": span_text(runs.values())}

    # trim procedure
    start = time.monotonic()
    jobs = {("trim", name, seed): (folders["trim"] / name / ("nominal" if seed is None else f"seed_{seed}"),
                                   combined_header(corner, options, seed), corner.supply, code)
            for name, corner in corner_list.items() for seed in (None, *SEEDS)}
    runs.update(run_all(jobs))
    context["times"]["trim procedure"] = {"wall_s": time.monotonic() - start,
                                          "runs": span_text([runs[key] for key in jobs])}

    # largest step
    start = time.monotonic()
    folders["steps"].parent.mkdir(parents=True, exist_ok=True)
    context["step_command"] = run_step_samples(records.relative(folders["steps"]), out / "steps.log")
    steps = step_record(folders["steps"], limit)
    span = f"{len(steps['samples'])} runs of {steps['spans_s'][0]:.0f} to {steps['spans_s'][1]:.0f} s" \
        if steps["spans_s"] else "none ran"
    context["times"]["largest step"] = {"wall_s": time.monotonic() - start, "runs": span}

    failures = [key for key, run in runs.items() if isinstance(run, str)] + steps["failures"]
    try:
        results = {"other": other_set_record(runs, corner_list), "trim": trim_record(runs, corner_list, nominal_tc),
                   "steps": steps}
    except RunError as error:
        print(f"tc-records: {error}", file=sys.stderr)
        return 1
    (out / "tc_records.json").write_text(json.dumps({**results, "context": context}, indent=1) + "\n")
    DOCUMENT.write_text(document(results, context))
    print(f"wrote {records.relative(DOCUMENT)} and {records.relative(out / 'tc_records.json')}")
    if failures:
        print(f"tc-records: {len(failures)} runs failed, see the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
