"""Block runs for the period model in either range, the model, and the oscillator on transistors at several supplies."""

import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rcosc import bank as bank_netlist
from rcosc import kit, logs, model
from rcosc.periods import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
TOP = ROOT / "spice" / "rcosc.spice"
HARNESS = ROOT / "benches" / "harness.spice"
SUPPLIES = (1.6, 1.7, 1.8, 1.9, 2.0)
LOADED_CODES = (0, 63)
TC_CODES = 16
CELSIUS = (0.0, 27.0, 70.0)
# a net of the bank beyond the rails by more than this has found a false solution
RAIL_MARGIN = 0.01
SHEET = re.compile(r"parameters_res_(nom|high|low)\.spice")
RUN_MINUTES = 20
# ngspice runs at once for one corner; signoff runs the three corners and other benches beside it, and
# more runs than cores make each take more CPU time. RCOSC_MODEL_WORKERS sets fewer for runs by hand
WORKERS = 4
# a third of the supply, less the divider's parasitics; only the divider run's timing rests on it
REFERENCE_RATIO = 0.32


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Range:
    """Timing of the model's block runs in one range; times in s unless said."""

    name: str
    fast: int
    nominal: str          # parameter of the top level that holds the nominal code
    supplies: tuple       # where the oscillator on transistors is compared with the model
    release: tuple        # end of the bank's precharge and its release, as the deck takes them
    core_stop: tuple      # lead, periods and extra: lead + periods * (discharge estimate + extra)
    first_rise: int       # rise of ck, from 0, that opens the measured period of a core run
    fit: tuple            # window of the tau fit after that rise, in discharge estimates where fit_scaled
    fit_scaled: bool
    drive: tuple          # hold at the supply, from the crossing to the charge, the charge's edge, and the
                          # wait before the next discharge
    near_lead: float      # near must rise this long before the crossing in the divider run
    oscillator_stop: tuple  # lead and periods
    steps: dict = dataclasses.field(default_factory=dict)  # print step of the fast decks' tran, by deck

    def step(self, deck):
        return {"time_step": self.steps[deck]} if deck in self.steps else {}

    def fit_window(self, estimate):
        if self.fit_scaled:
            return tuple(share * estimate for share in self.fit)
        return self.fit


SLOW = Range("slow", 0, "nominal_code", SUPPLIES, ("5u", "5.01u"), (2e-6, 2.4, 1.2e-6), 1, (1e-6, 6e-6), False,
             (3e-6, 1.0e-6, 50e-9, 0.5e-6), 1e-6, (3e-6, 2.3))
# the fast range measures its third period, which lay within 0.07 % of the settled one at tt after the
# core's start-up boost. Its oscillator runs at both ends of the supply range only, to keep the CPU time
# down; at tt the error at 1.8 V lay between those at the ends. At 2.0 V near rose only 48 ns before
# the crossing in the divider run, so its lead is 20 ns
FAST = Range("fast", 1, "nominal_fast_code", (1.6, 2.0), ("2u", "2.00005u"), (1e-6, 3.4, 0.15e-6), 2,
             (0.05, 0.35), True, (1.5e-6, 0.3e-6, 10e-9, 0.2e-6), 20e-9, (1e-6, 3.6),
             {"core": "5n", "divider": "10n", "oscillator": "10n"})
RANGES = {mode.name: mode for mode in (SLOW, FAST)}


def workers():
    text = os.environ.get("RCOSC_MODEL_WORKERS", str(WORKERS))
    if not text.isdigit() or not 1 <= int(text) <= WORKERS:
        raise BenchError(f"RCOSC_MODEL_WORKERS={text!r} is not a count from 1 to {WORKERS}")
    return int(text)


def top_level(cells, mode=SLOW):
    """Nominal codes and wire estimates of the top level, and its netlist without the files of the given cells."""
    text = TOP.read_text()
    nominal = re.search(rf"^\.param {mode.nominal} = (\d+)$", text, re.M)
    nominal_tc = re.search(r"^\.param nominal_tc_code = (\d+)$", text, re.M)
    wires = dict(re.findall(r"^cw_(\w+) \w+ vss (\S+)$", text, re.M))
    if not nominal or not nominal_tc or set(wires) != {"vc", "vref", "ck"}:
        raise BenchError(f"{TOP} lacks a nominal code or the wire estimates of vc, vref and ck")
    lines = []
    for line in text.splitlines():
        if line.startswith(".include"):
            path = (TOP.parent / line.split()[1]).resolve()
            # signoff supplies these cells, the core as its extraction
            if set(subckts(path.read_text())) & cells:
                continue
            line = f".include {path}"
        lines.append(line)
    wire_params = {f"wire_{net}": value for net, value in wires.items()}
    return int(nominal.group(1)), int(nominal_tc.group(1)), wire_params, "\n".join(lines) + "\n"


def select_range(text, fast):
    """The deck with only the lines of its .if (fast_range == 1) blocks that belong to the given range.

    ngspice's own .if drops the parameters of the kit's model files, so the branch is taken here.
    """
    lines, branch = [], None
    for number, line in enumerate(text.splitlines(), 1):
        word = line.strip().lower()
        if word.startswith(".if"):
            if branch is not None or word.replace(" ", "") != ".if(fast_range==1)":
                raise BenchError(f"line {number}: only an unnested .if (fast_range == 1) is taken, not {line!r}")
            branch = True
        elif word == ".else" and branch is True:
            branch = False
        elif word == ".endif" and branch is not None:
            branch = None
        elif word in (".else", ".endif"):
            raise BenchError(f"line {number}: {line!r} outside an .if block")
        elif branch is None or branch == bool(fast):
            lines.append(line)
    if branch is not None:
        raise BenchError("an .if block is not closed")
    return "\n".join(lines) + "\n"


def subckts(text):
    return re.findall(r"^\.subckt (\S+)", text, re.M | re.I)


def parse_figures(text, source):
    try:
        return {name: values[-1] for name, values in logs.figures(text).items()}
    except logs.LogError as error:
        raise BenchError(f"{source}: {error.line!r} holds no number") from None


def require(figures, names, source):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{source} printed no valid {', '.join(missing)}")
    return [figures[name] for name in names]


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")

    def options(self):
        """The .option line of the corner's header, with its seed and the configuration's options."""
        lines = [line for line in self.header.read_text().splitlines() if line.startswith(".option")]
        if len(lines) != 1:
            raise BenchError(f"{self.header} holds {len(lines)} .option lines, one is expected")
        return lines[0]

    def run(self, deck, name, params, includes=(), extra_files=None, models=None, extra_lines=()):
        """Run one deck of benches/model in a folder of its own and return what it printed.

        models replaces the header and netlist of the corner, for a run on the kit's other model set.
        """
        folder = self.folder / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        setup = [f".param {key} = {value if isinstance(value, str) else format(value, '.10g')}"
                 for key, value in params.items()]
        setup += [f".csparam {key} = {{{key}}}" for key in params]
        if models is None:
            models = [f".include {path}" for path in (self.header, self.netlist)]
        setup += [*models, *(f".include {path}" for path in includes), *extra_lines]
        (folder / "setup.spice").write_text("\n".join(setup) + "\n")
        for file_name, text in (extra_files or {}).items():
            (folder / file_name).write_text(text)
        text = select_range((DECKS / f"{deck}.sp").read_text(), params.get("fast_range", 0))
        (folder / f"{deck}.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {RUN_MINUTES} minutes") from None
        (folder / f"{deck}.log").write_text(result.stdout + result.stderr)
        errors = [line for line in (result.stdout + result.stderr).splitlines()
                  if line.lower().startswith("error") or "fatal" in line.lower()]
        if result.returncode or errors:
            raise BenchError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
        return folder, parse_figures(result.stdout, name)


def tc_bits(tc_code):
    return {f"trim_tc{bit}": (tc_code >> bit) & 1 for bit in range(4)}


def trim_bits(code, tc_code):
    return {**{f"trim_t{bit}": (code >> bit) & 1 for bit in range(6)}, **tc_bits(tc_code)}


def bank_runs(runner, supply, codes, tc_code, mode=SLOW):
    charged, release = mode.release
    folder, figures = runner.run("bank", f"bank_{supply:.1f}v_{codes[0]}_{codes[-1]}",
                                 {"supply": supply, "code_first": codes[0], "code_last": codes[-1],
                                  "fast_range": mode.fast, "charged": charged, "release": release,
                                  **tc_bits(tc_code)})
    times = {}
    for code in codes:
        settled, discharge = require(figures, [f"bank_settled_{code}", f"bank_discharge_ns_{code}"], folder)
        if settled != 1:
            raise BenchError(f"{folder}: the bank's operating point at code {code} did not settle")
        times[code] = discharge * 1e-9
    return times


def discharge_drive(supply, tau, ratio=REFERENCE_RATIO, mode=SLOW):
    """PWL points of vc: held at the supply, then two discharges to below the reference, each ended by a fast charge."""
    hold, after, edge, pause = mode.drive
    low = 0.9 * ratio * supply
    fall = tau * math.log(supply / low)
    cross = tau * math.log(1 / ratio)
    points = [(0.0, supply), (hold, supply)]
    start = hold
    for _ in range(2):
        points += [(start + step, supply * math.exp(-step / tau)) for step in np.linspace(0, fall, 200)[1:]]
        # the charge follows the core's delay, and the next discharge starts after its pulse
        rise = start + cross + after
        points += [(rise, low), (rise + edge, supply)]
        start = rise + pause
        points.append((start, supply))
    return points


def divider_run(runner, supply, discharge_estimate, wires, mode=SLOW):
    """vref at the crossing of the second discharge, after a refresh that the core's own ck makes."""
    tau = discharge_estimate / math.log(1 / REFERENCE_RATIO)
    points = discharge_drive(supply, tau, mode=mode)
    params = {"supply": supply, "stop_time": points[-1][0] + 0.2e-6, "fast_range": mode.fast, **wires,
              **mode.step("divider")}
    pwl = " ".join(f"{time:.6e} {value:.6f}" for time, value in points)
    folder, _ = runner.run("divider", f"divider_{supply:.1f}v", params,
                           extra_files={"vc_drive.spice": f"vvc vc_source 0 pwl({pwl})\n"})
    waves = read_wrdata(folder / "divider.dat", ["vc", "vref", "ck", "near"])
    rises = crossings(waves.time, waves["ck"], supply / 2, True)
    cross = crossings(waves.time, waves["vc"] - waves["vref"], 0.0, False)
    if len(rises) < 2 or len(cross) < 2:
        raise BenchError(f"{folder}: {len(rises)} rises of ck and {len(cross)} crossings, two of each are needed")
    cross = cross[cross > rises[1]]
    near = crossings(waves.time, waves["near"], supply / 2, True)
    if not len(cross) or not np.any((near > rises[1]) & (near < cross[0] - mode.near_lead)):
        raise BenchError(f"{folder}: the second discharge never crossed vref, or near rose less than "
                         f"{mode.near_lead * 1e9:.0f} ns before")
    return float(np.interp(cross[0], waves.time, waves["vref"]))


def core_run(runner, supply, code, tc_code, celsius, v_ref, discharge_estimate, wires, mode=SLOW):
    lead, periods, extra = mode.core_stop
    params = {"supply": supply, "reference": v_ref, "stop_time": lead + periods * (discharge_estimate + extra),
              "celsius": celsius, "fast_range": mode.fast, **wires, **trim_bits(code, tc_code), **mode.step("core")}
    folder, _ = runner.run("core", f"core_{supply:.1f}v_code{code}_{celsius:.0f}c", params)
    return core_figures(read_wrdata(folder / "core.dat", ["vc", "vref", "ck", "near"]), supply, code, folder,
                        mode.first_rise, mode.fit_window(discharge_estimate))


def core_figures(waves, supply, code, source="core run", first=1, fit_window=(1e-6, 6e-6)):
    """One whole discharge of a core run, from the rise of ck numbered first (from 0) to the next one."""
    time, vc = waves.time, waves["vc"]
    rises = crossings(time, waves["ck"], supply / 2, True)
    falls = crossings(time, waves["ck"], supply / 2, False)
    if len(rises) < first + 2:
        raise BenchError(f"{source}: {len(rises)} rises of ck, {first + 2} are needed")
    start, stop = rises[first], rises[first + 1]
    fall = falls[(falls > start) & (falls < stop)]
    cross = crossings(time, vc - waves["vref"], 0.0, False)
    cross = cross[(cross > start) & (cross < stop)]
    near = crossings(time, waves["near"], supply / 2, True)
    near = near[(near > start) & (near < stop)]
    if len(fall) != 1 or len(cross) < 1 or len(near) != 1:
        raise BenchError(f"{source}: the measured period holds {len(fall)} falls of ck, "
                         f"{len(cross)} crossings and {len(near)} rises of near")
    if near[0] < start + fit_window[1]:
        raise BenchError(f"{source}: near rose {(near[0] - start) * 1e9:.0f} ns after ck, inside the tau fit")
    fit = (time > start + fit_window[0]) & (time < start + fit_window[1])
    slope, intercept = np.polyfit(time[fit] - start, np.log(vc[fit]), 1)
    return model.CoreRun(code=code, tau=-1 / slope, v_top=math.exp(intercept),
                         v_ref=float(np.interp(cross[0], time, waves["vref"])),
                         discharge=cross[0] - start, delay=fall[0] - cross[0], pulse=stop - fall[0],
                         v_trigger=float(np.interp(near[0], time, vc)))


def oscillator_run(runner, supply, code, period_estimate, top, mode=SLOW):
    """Frequency of the whole oscillator over one settled period; the first is shortened by the start-up."""
    lead, periods = mode.oscillator_stop
    params = {"supply": supply, "trim_code": code, "stop_time": lead + periods * period_estimate,
              "fast_range": mode.fast, **mode.step("oscillator")}
    # the harness sets the slow range after the setup's parameters, and ngspice keeps the last one
    folder, figures = runner.run("oscillator", f"oscillator_{supply:.1f}v", params, [top, HARNESS],
                                 extra_lines=[f".param fast_range = {mode.fast}"])
    (freq,) = require(figures, ["freq_hz"], folder)
    return freq


def bank_tc_run(runner, supply, code):
    """Resistance of the bank alone at every tc code and temperature, and its conducting xhigh_po at 27 C."""
    bank = bank_netlist.read(bank_netlist.VARIANTS["combined"])
    folder, _ = runner.run("bank_tc", f"bank_tc_{supply:.1f}v_code{code}", {"supply": supply, **trim_bits(code, 0)},
                           extra_lines=bank.setup_lines())
    return read_bank_tc((folder / "bank_tc.log").read_text(), supply, f"{folder} at code {code}")


def other_bank_run(runner, process, supply, code):
    """The other set's variant on that set's own netlist, whose xhigh_po bodies keep their coefficient."""
    bank = bank_netlist.read(bank_netlist.VARIANTS["other"])
    models = [kit.other_library(process), runner.options(), f".include {bank.path}"]
    folder, _ = runner.run("bank_tc", f"bank_other_{process}_{supply:.1f}v_code{code}",
                           {"supply": supply, **trim_bits(code, 0)}, models=models, extra_lines=bank.setup_lines())
    return read_bank_tc((folder / "bank_tc.log").read_text(), supply, f"{folder} at code {code}")


def read_bank_tc(text, supply, source):
    printed = parse_figures(text, source)
    resistance = np.array([[printed.get(f"bank_ohm_{celsius:.0f}c_tc{tc}", math.nan) for celsius in CELSIUS]
                           for tc in range(TC_CODES)])
    body = np.array([printed.get(f"bank_xhigh_ohm_tc{tc}", math.nan) for tc in range(TC_CODES)])
    lowest, highest = require(printed, ["bank_node_lowest", "bank_node_highest"], source)
    # a false operating point of the xhigh_po bodies shows as a resistance far from the rest, or a net
    # beyond the rails
    median = np.median(resistance) if np.all(np.isfinite(resistance)) else math.nan
    if not (np.all(np.isfinite(resistance)) and np.all(np.isfinite(body)) and np.all(body > 0)
            and np.all(np.abs(resistance / median - 1) < 0.2) and np.all(body < resistance[:, 1])):
        raise BenchError(f"{source}: the bank's resistances are missing or off their solution")
    if lowest < -RAIL_MARGIN or highest > supply + RAIL_MARGIN:
        raise BenchError(f"{source}: a net of the bank sat at {lowest:.4g} to {highest:.4g} V, beyond the rails")
    return resistance, body


def supply_runs(runner, supply, nominal, nominal_tc, celsius, wires, top, trim, mode=SLOW):
    """Block runs at one supply, at every code where the trim is fitted, and the oscillator at the nominal code."""
    bank = bank_runs(runner, supply, list(range(model.CODES)) if trim else [nominal], nominal_tc, mode)
    v_ref = divider_run(runner, supply, 1.1 * bank[nominal], wires, mode)
    codes = (*LOADED_CODES, nominal) if trim else (nominal,)
    cores = {code: core_run(runner, supply, code, nominal_tc, celsius, v_ref, 1.1 * bank[code], wires, mode)
             for code in codes}
    core = cores[nominal]
    measured = None
    if supply in mode.supplies:
        measured = oscillator_run(runner, supply, nominal, core.discharge + core.delay + core.pulse, top, mode)
    return bank, v_ref, cores, measured


def fitted_model(runs, corner_supply, nominal):
    """Comparator offset from two slopes at the corner's own supply, and the model at each supply with it."""
    _, v_ref, cores, _ = runs[corner_supply]
    v_offset, _ = model.fit_comparator([(cores[code].tau, cores[code].delay) for code in LOADED_CODES], v_ref)
    ratio = math.log(v_ref / (v_ref - v_offset))

    def parameters(supply, core=None):
        bank, v_ref, cores, _ = runs[supply]
        core = core or cores[nominal]
        return model.Parameters(supply, bank, core, v_ref, v_ref * -math.expm1(-ratio), core.delay - ratio * core.tau)

    return v_offset, parameters


def supply_figures(runs, parameters, nominal, prefix="", unit=("khz", 1e3), supplies=SUPPLIES):
    """Model and transistors at each supply and the nominal code, with the parameters behind them."""
    unit_name, scale = unit
    predicted, measured, figures, records = {}, {}, {}, []
    for supply in supplies:
        here = parameters(supply)
        predicted[supply] = here.frequency(nominal)
        measured[supply] = runs[supply][3]
        records.append({**dataclasses.asdict(here), "core": dataclasses.asdict(here.core),
                        "model_hz": predicted[supply], "transistor_hz": measured[supply]})
        tag = f"{supply * 10:.0f}"
        figures[f"{prefix}model_{unit_name}_{tag}"] = predicted[supply] / scale
        figures[f"{prefix}transistor_{unit_name}_{tag}"] = measured[supply] / scale
        figures[f"{prefix}v_ref_ratio_{tag}"] = here.v_ref / supply
        figures[f"{prefix}delay_ns_{tag}"] = here.core.delay * 1e9
        figures[f"{prefix}pulse_ns_{tag}"] = here.core.pulse * 1e9
        figures[f"{prefix}v_top_ratio_{tag}"] = here.core.v_top / supply
        figures[f"{prefix}tau_us_{tag}"] = here.core.tau * 1e6
        figures[f"{prefix}trigger_ratio_{tag}"] = here.core.v_trigger / supply
    figures[f"{prefix}supply_error_pct"] = model.supply_error(predicted, measured)
    return figures, records


def sheet_corner(header):
    """Sheet resistance corner of xhigh_po that the run's header loads."""
    found = set(SHEET.findall(Path(header).read_text()))
    if len(found) != 1:
        raise BenchError(f"{header} loads {len(found)} resistor corners, one is expected")
    return found.pop()


def drift_figures(hertz, model_set, nominal_tc):
    """Best tc code, its drift over 0 to 70 C and its margin to the ends, from frequency by tc code and temperature."""
    drift = 100 * (hertz / hertz[:, [1]] - 1)
    best, worst = model.best_code(drift[:, [0, 2]])
    return best, {f"raw_drift_{model_set}_pct": abs(worst), f"raw_drift_{model_set}_signed_pct": worst,
                  f"best_tc_{model_set}": best, f"tc_margin_{model_set}": min(best, TC_CODES - 1 - best),
                  f"nominal_tc_drift_0c_{model_set}_pct": drift[nominal_tc, 0],
                  f"nominal_tc_drift_70c_{model_set}_pct": drift[nominal_tc, 2]}


def temperature_figures(parameters, nominal, nominal_tc, banks, sheet, other):
    """Frequency drift at each tc code for each model set on its own netlist, and the tc trim's own figures.

    parameters holds the model at each temperature on the core runs there; banks holds, for each
    frequency code, the bank's simulated resistance at each tc code and temperature and its xhigh_po body.
    The combined models drop the coefficient of the xhigh_po bodies, so it is put back on their share.
    other holds the resistance of the other set's variant on that set's own netlist, which keeps it, at
    the nominal code; its drift takes the place of the combined bank's simulated drift in the model.
    """
    figures, frequency, best = {}, {}, {}
    resistance, body = banks[nominal]
    coefficients = kit.xhigh_body("combined", kit.XHIGH_SHEET[sheet])
    scales = {"combined": model.true_resistance(resistance, body[:, None], CELSIUS, coefficients)
              / resistance[nominal_tc],
              # each code at the 27 C resistance of the combined variant there, because the frequency code
              # is trimmed after the tc code
              "other": other / other[:, [1]] * resistance[:, [1]] / resistance[nominal_tc]}
    for model_set in kit.SETS:
        hertz = np.array([[parameters[celsius].frequency(nominal, scales[model_set][tc, index])
                           for index, celsius in enumerate(CELSIUS)] for tc in range(TC_CODES)])
        best[model_set], found = drift_figures(hertz, model_set, nominal_tc)
        frequency[model_set] = hertz.tolist()
        figures.update(found)

    # the lsb with the larger combined coefficient, at the nominal code and both ends of the trim
    steps, spread = [], []
    for code, (resistance_here, body_here) in banks.items():
        chords = [model.chord_coefficient(model.true_resistance(resistance_here[tc], body_here[tc], CELSIUS,
                                                                coefficients), CELSIUS) for tc in range(TC_CODES)]
        steps.append(np.max(np.abs(np.diff(chords))))
        spread.append(chords[nominal_tc])
        figures[f"tc1_code{code}_ppm"] = chords[nominal_tc] * 1e6
    figures["tc_lsb_ppm"] = max(steps) * 1e6
    figures["tc1_code_spread_ppm"] = (max(spread) - min(spread)) * 1e6
    other_chords = [model.chord_coefficient(other[tc], CELSIUS) for tc in range(TC_CODES)]
    figures["tc_lsb_other_ppm"] = np.max(np.abs(np.diff(other_chords))) * 1e6
    at_27 = resistance[:, 1]
    figures["tc_resistance_change_pct"] = 100 * (at_27.max() / at_27.min() - 1)

    ftau = [parameters[celsius].frequency(nominal) * parameters[celsius].tau(nominal) for celsius in CELSIUS]
    block = {"celsius": list(CELSIUS), "sets": list(kit.SETS), "tc_codes": TC_CODES, "nominal_tc": nominal_tc,
             "best_tc": best, "frequency_hz": frequency, "ftau_hz_s": ftau,
             "other_ohm": other.tolist()}
    return figures, block


def fast_figures(runner, nominal, nominal_tc, wires, top, corner_supply, corner_celsius):
    """Trim and supply figures of the fast range, and the record of its parameters."""
    supplies = sorted(set(FAST.supplies) | {corner_supply}, key=lambda supply: (supply != corner_supply, supply))
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        jobs = {supply: pool.submit(supply_runs, runner, supply, nominal, nominal_tc, corner_celsius, wires, top,
                                    supply == corner_supply, FAST)
                for supply in supplies}
        runs = {supply: job.result() for supply, job in jobs.items()}
    v_offset, parameters = fitted_model(runs, corner_supply, nominal)

    # trim at the corner's supply
    trim = parameters(corner_supply)
    frequencies = [trim.frequency(code) for code in range(model.CODES)]
    figures = model.trim_figures(frequencies, "fast")
    figures.update(fast_f0_mhz=frequencies[0] / 1e6, fast_f63_mhz=frequencies[-1] / 1e6,
                   fast_v_offset_mv=v_offset * 1e3, fast_window_ns=trim.window(model.CODES - 1) * 1e9)

    found, records = supply_figures(runs, parameters, nominal, "fast_", ("mhz", 1e6), FAST.supplies)
    figures.update(found)
    record = {"corner_supply": corner_supply, "nominal_code": nominal, "trim_hz": frequencies, "supplies": records}
    return figures, record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", choices=sorted(RANGES), default="slow", dest="mode")
    mode = RANGES[parser.parse_args().mode]
    try:
        env = {key: os.environ[f"SIGNOFF_{key.upper()}"]
               for key in ("dir", "header", "netlist", "vdd", "temp", "process")}
        if not os.environ.get("SPICE_USERINIT_DIR"):
            raise BenchError("SPICE_USERINIT_DIR is unset, so ngspice would not run on one thread")
        runner = Runner(env["dir"], env["header"], env["netlist"])
        nominal, nominal_tc, wires, netlist = top_level(set(subckts(runner.netlist.read_text())), mode)
        top = Path(env["dir"]) / "rcosc_top.spice"
        top.write_text(netlist)
        corner_supply = round(float(env["vdd"]), 3)
        corner_celsius = float(env["temp"])

        if mode is FAST:
            figures, record = fast_figures(runner, nominal, nominal_tc, wires, top, corner_supply, corner_celsius)
            (Path(env["dir"]) / "fast_model.json").write_text(json.dumps(record, indent=1))
            print_figures(figures)
            return
        sheet = sheet_corner(env["header"])

        # each supply's runs in a job of its own beside the bank's tc runs, one ngspice thread and one
        # folder a run, WORKERS at once; the longest jobs, the other set's bank and the corner's supply,
        # are started first
        supplies = sorted(set(SUPPLIES) | {corner_supply}, key=lambda supply: (supply != corner_supply, supply))
        with ThreadPoolExecutor(max_workers=workers()) as pool:
            other_job = pool.submit(other_bank_run, runner, env["process"], corner_supply, nominal)
            jobs = {supply: pool.submit(supply_runs, runner, supply, nominal, nominal_tc, corner_celsius, wires, top,
                                        supply == corner_supply)
                    for supply in supplies}
            bank_jobs = {code: pool.submit(bank_tc_run, runner, corner_supply, code)
                         for code in (nominal, *LOADED_CODES)}
            runs = {supply: job.result() for supply, job in jobs.items()}

            # the core at both ends of the temperature range, on the reference of the corner's supply
            bank, v_ref, cores, _ = runs[corner_supply]
            hot_cold = {celsius: pool.submit(core_run, runner, corner_supply, nominal, nominal_tc, celsius, v_ref,
                                             1.1 * bank[nominal], wires)
                        for celsius in CELSIUS if celsius != corner_celsius}
            banks = {code: job.result() for code, job in bank_jobs.items()}
            other, _ = other_job.result()
            cores_at = {celsius: job.result() for celsius, job in hot_cold.items()}

        v_offset, parameters = fitted_model(runs, corner_supply, nominal)

        # trim at the corner's supply
        trim = parameters(corner_supply)
        frequencies = [trim.frequency(code) for code in range(model.CODES)]
        figures = model.trim_figures(frequencies)
        figures.update(f0_khz=frequencies[0] / 1e3, f63_khz=frequencies[-1] / 1e3,
                       v_offset_mv=v_offset * 1e3, window_us=trim.window(model.CODES - 1) * 1e6)

        # model and transistors at each supply, nominal code
        found, supplies = supply_figures(runs, parameters, nominal)
        figures.update(found)
        record = {"corner_supply": corner_supply, "nominal_code": nominal, "trim_hz": frequencies,
                  "supplies": supplies}

        # sag of vc after the charge pulse, over supply and temperature
        at_celsius = {corner_celsius: trim, **{celsius: parameters(corner_supply, core) for celsius, core in cores_at.items()}}
        if set(at_celsius) != set(CELSIUS):
            raise BenchError(f"the corner's {corner_celsius:g} C is not one of the model's temperatures")
        sag = {f"{supply * 10:.0f}": parameters(supply).sag_pct(nominal) for supply in (1.6, 2.0)}
        figures.update({f"sag_pct_{tag}": value for tag, value in sag.items()})
        figures["sag_supply_pct"] = abs(sag["20"] - sag["16"])
        for celsius in (0.0, 70.0):
            figures[f"sag_pct_{celsius:.0f}c"] = at_celsius[celsius].sag_pct(nominal)
        for celsius, here in sorted(at_celsius.items()):
            figures[f"delay_pulse_ns_{celsius:.0f}c"] = (here.core.delay + here.core.pulse) * 1e9
        figures["sag_temperature_pct"] = abs(figures["sag_pct_70c"] - figures["sag_pct_0c"])

        # drift with the xhigh_po coefficient put back, and the tc trim
        tc_figures, record["temperature"] = temperature_figures(at_celsius, nominal, nominal_tc, banks, sheet, other)
        figures.update(tc_figures)
        # parameters for the records made on the model
        (Path(env["dir"]) / "model.json").write_text(json.dumps(record, indent=1))
    except (BenchError, WaveformError, model.ModelError, kit.KitError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(figures)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
