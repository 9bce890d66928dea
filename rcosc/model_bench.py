"""Block runs for the period model, the model, and the oscillator on transistors at five supplies."""

import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rcosc import logs, model
from rcosc.periods import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
TOP = ROOT / "spice" / "rcosc.spice"
HARNESS = ROOT / "benches" / "harness.spice"
SUPPLIES = (1.6, 1.7, 1.8, 1.9, 2.0)
LOADED_CODES = (0, 63)
RUN_MINUTES = 20
# a third of the supply, less the divider's parasitics; only the divider run's timing rests on it
REFERENCE_RATIO = 0.32


class BenchError(RuntimeError):
    pass


def top_level(cells):
    """Nominal code and wire estimates of the top level, and its netlist without the files of the given cells."""
    text = TOP.read_text()
    nominal = re.search(r"^\.param nominal_code = (\d+)$", text, re.M)
    wires = dict(re.findall(r"^cw_(\w+) \w+ vss (\S+)$", text, re.M))
    if not nominal or set(wires) != {"vc", "vref", "ck"}:
        raise BenchError(f"{TOP} lacks the nominal code or the wire estimates of vc, vref and ck")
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
    return int(nominal.group(1)), wire_params, "\n".join(lines) + "\n"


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

    def run(self, deck, name, params, includes=(), extra_files=None):
        """Run one deck of benches/model in a folder of its own and return what it printed."""
        folder = self.folder / name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        setup = [f".param {key} = {value if isinstance(value, str) else format(value, '.10g')}"
                 for key, value in params.items()]
        setup += [f".csparam {key} = {{{key}}}" for key in params]
        setup += [f".include {path}" for path in (self.header, self.netlist, *includes)]
        (folder / "setup.spice").write_text("\n".join(setup) + "\n")
        for file_name, text in (extra_files or {}).items():
            (folder / file_name).write_text(text)
        shutil.copy(DECKS / f"{deck}.sp", folder / f"{deck}.sp")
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


def trim_bits(code):
    return {f"trim_t{bit}": (code >> bit) & 1 for bit in range(6)}


def bank_runs(runner, supply, codes):
    folder, figures = runner.run("bank", f"bank_{supply:.1f}v_{codes[0]}_{codes[-1]}",
                                 {"supply": supply, "code_first": codes[0], "code_last": codes[-1]})
    times = {}
    for code in codes:
        settled, discharge = require(figures, [f"bank_settled_{code}", f"bank_discharge_ns_{code}"], folder)
        if settled != 1:
            raise BenchError(f"{folder}: the bank's operating point at code {code} did not settle")
        times[code] = discharge * 1e-9
    return times


def discharge_drive(supply, tau, ratio=REFERENCE_RATIO):
    """PWL points of vc: held at the supply, then two discharges to below the reference, each ended by a fast charge."""
    low = 0.9 * ratio * supply
    fall = tau * math.log(supply / low)
    cross = tau * math.log(1 / ratio)
    points = [(0.0, supply), (3e-6, supply)]
    start = 3e-6
    for _ in range(2):
        points += [(start + step, supply * math.exp(-step / tau)) for step in np.linspace(0, fall, 200)[1:]]
        # the charge follows the core's delay, and the next discharge starts after its pulse
        rise = start + cross + 1.0e-6
        points += [(rise, low), (rise + 50e-9, supply)]
        start = rise + 0.5e-6
        points.append((start, supply))
    return points


def divider_run(runner, supply, discharge_estimate, wires):
    """vref at the crossing of the second discharge, after a refresh that the core's own ck makes."""
    tau = discharge_estimate / math.log(1 / REFERENCE_RATIO)
    points = discharge_drive(supply, tau)
    params = {"supply": supply, "stop_time": points[-1][0] + 0.2e-6, **wires}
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
    if not len(cross) or not np.any((near > rises[1]) & (near < cross[0] - 1e-6)):
        raise BenchError(f"{folder}: the second discharge never crossed vref, or the OTA was not on a microsecond before")
    return float(np.interp(cross[0], waves.time, waves["vref"]))


def core_run(runner, supply, code, v_ref, discharge_estimate, wires):
    params = {"supply": supply, "reference": v_ref, "stop_time": 2e-6 + 2.4 * (discharge_estimate + 1.2e-6),
              **wires, **trim_bits(code)}
    folder, _ = runner.run("core", f"core_{supply:.1f}v_code{code}", params)
    return core_figures(read_wrdata(folder / "core.dat", ["vc", "vref", "ck", "near"]), supply, code, folder)


def core_figures(waves, supply, code, source="core run"):
    """The second whole discharge of a core run: from the rise of ck to the next one."""
    time, vc = waves.time, waves["vc"]
    rises = crossings(time, waves["ck"], supply / 2, True)
    falls = crossings(time, waves["ck"], supply / 2, False)
    if len(rises) < 3:
        raise BenchError(f"{source}: {len(rises)} rises of ck, three are needed")
    start, stop = rises[1], rises[2]
    fall = falls[(falls > start) & (falls < stop)]
    cross = crossings(time, vc - waves["vref"], 0.0, False)
    cross = cross[(cross > start) & (cross < stop)]
    near = crossings(time, waves["near"], supply / 2, True)
    near = near[(near > start) & (near < stop)]
    if len(fall) != 1 or len(cross) < 1 or len(near) != 1:
        raise BenchError(f"{source}: the second period holds {len(fall)} falls of ck, "
                         f"{len(cross)} crossings and {len(near)} rises of near")
    fit = (time > start + 1e-6) & (time < start + 6e-6)
    slope, intercept = np.polyfit(time[fit] - start, np.log(vc[fit]), 1)
    return model.CoreRun(code=code, tau=-1 / slope, v_top=math.exp(intercept),
                         v_ref=float(np.interp(cross[0], time, waves["vref"])),
                         discharge=cross[0] - start, delay=fall[0] - cross[0], pulse=stop - fall[0],
                         v_trigger=float(np.interp(near[0], time, vc)))


def oscillator_run(runner, supply, code, period_estimate, top):
    """Frequency of the whole oscillator over its second and third periods."""
    params = {"supply": supply, "trim_code": code, "stop_time": 3e-6 + 3.3 * period_estimate}
    folder, figures = runner.run("oscillator", f"oscillator_{supply:.1f}v", params, [top, HARNESS])
    (freq,) = require(figures, ["freq_hz"], folder)
    return freq


def supply_runs(runner, supply, nominal, wires, top, trim):
    """Block runs at one supply, at every code where the trim is fitted, and the oscillator at the nominal code."""
    bank = bank_runs(runner, supply, list(range(model.CODES)) if trim else [nominal])
    v_ref = divider_run(runner, supply, 1.1 * bank[nominal], wires)
    codes = (*LOADED_CODES, nominal) if trim else (nominal,)
    cores = {code: core_run(runner, supply, code, v_ref, 1.1 * bank[code], wires) for code in codes}
    core = cores[nominal]
    measured = None
    if supply in SUPPLIES:
        measured = oscillator_run(runner, supply, nominal, core.discharge + core.delay + core.pulse, top)
    return bank, v_ref, cores, measured


def main():
    try:
        env = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("dir", "header", "netlist", "vdd")}
        if not os.environ.get("SPICE_USERINIT_DIR"):
            raise BenchError("SPICE_USERINIT_DIR is unset, so ngspice would not run on one thread")
        runner = Runner(env["dir"], env["header"], env["netlist"])
        nominal, wires, netlist = top_level(set(subckts(runner.netlist.read_text())))
        top = Path(env["dir"]) / "rcosc_top.spice"
        top.write_text(netlist)
        corner_supply = round(float(env["vdd"]), 3)

        # each supply's runs in a worker of its own, one ngspice thread and one folder each
        supplies = sorted(set(SUPPLIES) | {corner_supply})
        with ThreadPoolExecutor(max_workers=len(supplies)) as pool:
            jobs = {supply: pool.submit(supply_runs, runner, supply, nominal, wires, top, supply == corner_supply)
                    for supply in supplies}
            runs = {supply: job.result() for supply, job in jobs.items()}

        # comparator offset from two slopes at the corner's own supply
        bank, v_ref, cores, _ = runs[corner_supply]
        v_offset, _ = model.fit_comparator([(cores[code].tau, cores[code].delay) for code in LOADED_CODES], v_ref)
        ratio = math.log(v_ref / (v_ref - v_offset))

        def parameters(supply):
            bank, v_ref, cores, _ = runs[supply]
            core = cores[nominal]
            return model.Parameters(supply, bank, core, v_ref, v_ref * -math.expm1(-ratio), core.delay - ratio * core.tau)

        # trim at the corner's supply
        trim = parameters(corner_supply)
        frequencies = [trim.frequency(code) for code in range(model.CODES)]
        figures = model.trim_figures(frequencies)
        figures.update(f0_khz=frequencies[0] / 1e3, f63_khz=frequencies[-1] / 1e3,
                       v_offset_mv=v_offset * 1e3, window_us=trim.window(model.CODES - 1) * 1e6)

        # model and transistors at each supply, nominal code
        predicted, measured, record = {}, {}, {"corner_supply": corner_supply, "nominal_code": nominal,
                                               "trim_hz": frequencies, "supplies": []}
        for supply in SUPPLIES:
            here = parameters(supply)
            predicted[supply] = here.frequency(nominal)
            measured[supply] = runs[supply][3]
            record["supplies"].append({**dataclasses.asdict(here), "core": dataclasses.asdict(here.core),
                                       "model_hz": predicted[supply], "transistor_hz": measured[supply]})
            tag = f"{supply * 10:.0f}"
            figures[f"model_khz_{tag}"] = predicted[supply] / 1e3
            figures[f"transistor_khz_{tag}"] = measured[supply] / 1e3
            figures[f"v_ref_ratio_{tag}"] = here.v_ref / supply
            figures[f"delay_ns_{tag}"] = here.core.delay * 1e9
            figures[f"pulse_ns_{tag}"] = here.core.pulse * 1e9
            figures[f"v_top_ratio_{tag}"] = here.core.v_top / supply
            figures[f"tau_us_{tag}"] = here.core.tau * 1e6
            figures[f"trigger_ratio_{tag}"] = here.core.v_trigger / supply
        figures["supply_error_pct"] = model.supply_error(predicted, measured)
        # parameters for the records made on the model
        (Path(env["dir"]) / "model.json").write_text(json.dumps(record, indent=1))
    except (BenchError, WaveformError, model.ModelError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
