"""Trim coverage, raw temperature drift and long jitter records, made on the period model.

The model, jitter and temperature benches are run by signoff at each corner, and this script reads
their run folders (SPEC/BENCH/CORNER) and the kit's model files.

    f(T) / f(27 C) = [f tau](T) / [f tau](27 C) * tau(27 C) / tau(T)
    tau(T) / tau(T0) = r(T) * c(T) / (r(T0) * c(T0)),  r(T) = sum_i s_i (1 + tc1_i dT + tc2_i dT^2)
    period_k = T + e_k,  e_k ~ N(0, sigma),  sigma = v_noise / slope
"""

import ast
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rcosc import logs, model
from rcosc.kit import DEFAULT_TNOM, Coefficients

ROOT = Path(__file__).resolve().parents[1]
BANK = ROOT / "spice" / "rc_bank.spice"
DOCUMENT = ROOT / "doc" / "model_records.rst"
CORNERS = ("tt", "ss_cold", "ff_hot")
SEED = 32768
CYCLES = 1_000_000
ACCUMULATED = (1, 10, 100, 1000, 10000)
CELSIUS = np.arange(0, 71, 5)
REFERENCE_CELSIUS = 27.0
BENCH_CELSIUS = (0.0, 27.0, 70.0)
# the kit's combined model gives the mim capacitor no coefficient; its ngspice model of the same device states them
CAPACITOR_FILE = "libs.tech/ngspice/capacitors/sky130_fd_pr__model__cap_mim.model.spice"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
BODY = "resbody"
HEAD = "reshead"
# the jitter bench takes its slope from the bank alone at vdd/3, the model from vc with the core at vref
SLOPE_TOLERANCE = 0.2
JITTER_FIGURES = ("comparator_uv", "s2_uv", "rc_node_uv", "slope_mv_us", "estimate_ns")
TEMPERATURE_FIGURES = ("ftau_0c", "ftau_27c", "ftau_70c", "ftau_deviation_pct")


class RecordError(ValueError):
    pass


# run folders

def run_folder(runs, bench, corner):
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise RecordError(f"no {bench} run at {corner}: {folder} is missing")
    return folder


def read_figures(log, names):
    """The last value of each name that an ngspice log printed."""
    try:
        printed = logs.figures(Path(log).read_text(errors="replace"))
    except OSError as error:
        raise RecordError(f"cannot read {log}: {error}") from None
    except logs.LogError as error:
        raise RecordError(f"{log}: {error.line!r} holds no number") from None
    figures = {name: printed[name][-1] for name in names if name in printed}
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise RecordError(f"{log} printed no valid {', '.join(missing)}")
    return figures


def read_model(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    for key in ("corner_supply", "nominal_code", "trim_hz", "supplies"):
        if key not in record:
            raise RecordError(f"{path} holds no {key}")
    trim = np.asarray(record["trim_hz"], dtype=float)
    if trim.shape != (model.CODES,) or not np.all(np.isfinite(trim)) or np.any(trim <= 0):
        raise RecordError(f"{path}: trim_hz must hold {model.CODES} positive frequencies")
    return record


def corner_parameters(record, source):
    """The model's parameters at the corner's own supply."""
    for entry in record["supplies"]:
        if abs(entry["supply"] - record["corner_supply"]) < 1e-9:
            try:
                return model.Parameters(
                    supply=entry["supply"], bank={int(code): time for code, time in entry["bank"].items()},
                    core=model.CoreRun(**entry["core"]), v_ref=entry["v_ref"],
                    v_offset=entry["v_offset"], t_fixed=entry["t_fixed"])
            except (KeyError, TypeError) as error:
                raise RecordError(f"{source}: the parameters at {entry['supply']} V are incomplete ({error})") from None
    raise RecordError(f"{source} holds no parameters at the corner's supply of {record['corner_supply']} V")


# trim coverage

def trim_coverage(frequencies, target=model.NOMINAL_HZ):
    frequencies = np.asarray(frequencies, dtype=float)
    figures = model.trim_figures(frequencies)
    nearest = int(np.argmin(np.abs(frequencies - target)))
    return {
        "f0_khz": frequencies[0] / 1e3,
        "f63_khz": frequencies[-1] / 1e3,
        "nearest_code": nearest,
        "nearest_error_pct": 100 * (frequencies[nearest] / target - 1),
        "covered": bool(frequencies.min() <= target <= frequencies.max()),
        "step_pct": figures["trim_step_pct"],
        "step_code": figures["trim_step_code"],
    }


# kit model files

def spice_statements(path):
    """Statements of a SPICE file, with continuation lines joined and comments dropped."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    statements = []
    for line in text.splitlines():
        line = re.split(r";|\s\$\s|\s\$$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if statements:
                statements[-1] += " " + line[1:].strip()
            continue
        statements.append(line)
    return statements


def included(path, statement):
    return (Path(path).parent / statement.split(None, 1)[1].strip().strip("\"'")).resolve()


def assignments(text):
    """name = value pairs of a .param or .model statement; a value may hold spaces."""
    pairs = {}
    for part in re.split(r"\s+(?=[A-Za-z_]\w*\s*=(?!=))", text.strip()):
        name, equals, value = part.partition("=")
        if equals and name.strip():
            pairs[name.strip().lower()] = value.strip()
    return pairs


def kit_parameters(path, found=None, seen=None):
    """Top-level .param definitions of a file and of every file it includes."""
    found = {} if found is None else found
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return found
    seen.add(path)
    depth = 0
    for statement in spice_statements(path):
        keyword = statement.split(None, 1)[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".include":
            kit_parameters(included(path, statement), found, seen)
        elif keyword == ".param" and depth == 0:
            found.update(assignments(statement[len(".param"):]))
    return found


def find_subckt(path, name, seen=None):
    """The file that defines a subcircuit, found from path through its includes, and its statements."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return None
    seen.add(path)
    statements = spice_statements(path)
    body = None
    for statement in statements:
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = [statement]
        elif body is not None:
            body.append(statement)
            if words[0].lower() == ".ends":
                return path, body
    for statement in statements:
        if statement.split(None, 1)[0].lower() == ".include":
            result = find_subckt(included(path, statement), name, seen)
            if result:
                return result
    return None


def subckt(path, name):
    result = find_subckt(path, name)
    if result is None:
        raise RecordError(f"{name} is not defined in {path} or the files it includes")
    return result


FUNCTIONS = {"max": max, "min": min, "sqrt": math.sqrt, "log": math.log, "exp": math.exp, "abs": abs,
             # draws of the kit's statistics are zero at a corner, whose switches are checked to be off
             "gauss": lambda *_: 0.0, "agauss": lambda *_: 0.0}
NODES = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Name, ast.Load, ast.Constant,
         ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)


class Names(dict):
    """Kit parameters, each evaluated when first needed."""

    def __init__(self, definitions, values=None):
        super().__init__(values or {})
        self.definitions = definitions

    def __missing__(self, name):
        if name not in self.definitions:
            raise KeyError(name)
        value = evaluate(self.definitions[name], self)
        self[name] = value
        return value


def evaluate(expression, names):
    text = expression.replace("{", "(").replace("}", ")").replace("'", "").replace('"', "").lower()
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise RecordError(f"cannot read the expression {expression!r}") from None
    for node in ast.walk(tree):
        if not isinstance(node, NODES):
            raise RecordError(f"the expression {expression!r} holds {type(node).__name__}")
    try:
        return float(eval(compile(tree, "kit", "eval"), {"__builtins__": {}, **FUNCTIONS}, names))
    except NameError as error:
        raise RecordError(f"{expression!r}: {error}") from None


def coefficients(values, names, source):
    """tc1, tc2 and tnom of an element line or a .model, evaluated with the kit's parameters."""
    missing = [key for key in ("tc1", "tc2") if key not in values]
    if missing:
        raise RecordError(f"{source} gives no {' or '.join(missing)}")
    tnom = values.get("tnom", values.get("tref"))
    return Coefficients(evaluate(values["tc1"], names), evaluate(values["tc2"], names),
                        DEFAULT_TNOM if tnom is None else evaluate(tnom, names))


@dataclass(frozen=True)
class Kit:
    root: Path                 # the folder that holds the kit's variants, PDK_ROOT
    resistor_file: Path
    capacitor_file: Path
    names: Names               # the corner's kit parameters
    widths: dict               # subckt of each width to its w

    def cite(self, path):
        return f"$PDK_ROOT/{Path(path).relative_to(self.root)}"


def read_header(path):
    """Corner parameters and included files of the header that signoff wrote for a run."""
    parameters, files = {}, []
    for statement in spice_statements(path):
        keyword = statement.split(None, 1)[0].lower()
        if keyword == ".param":
            parameters.update(assignments(statement[len(".param"):]))
        elif keyword == ".include":
            files.append(included(path, statement))
    if not files:
        raise RecordError(f"{path} includes no model files")
    return parameters, files


def read_kit(header, widths):
    """The kit as the header of a run includes it: its parameters and the files that define the devices."""
    parameters, files = read_header(header)
    for switch in ("mc_pr_switch", "mc_mm_switch"):
        if switch not in parameters or float(parameters[switch]) != 0:
            raise RecordError(f"{header}: the records need a corner without process or mismatch draws ({switch})")
    definitions = {}
    for path in files:
        definitions.update(kit_parameters(path))
    definitions.update(parameters)
    resistor_file = next((path for path in files if find_subckt(path, RESISTOR)), None)
    if resistor_file is None:
        raise RecordError(f"no file that {header} includes defines {RESISTOR}")
    resistor_file = find_subckt(resistor_file, RESISTOR)[0]
    variant = next((Path(*path.parts[:path.parts.index("libs.tech")]) for path in files if "libs.tech" in path.parts),
                   None)
    if variant is None:
        raise RecordError(f"{header} includes no file of a kit's libs.tech")
    width_of = {}
    for name in widths:
        found = next((result for result in (find_subckt(path, name) for path in files) if result), None)
        if found is None:
            raise RecordError(f"no file that {header} includes defines {name}")
        instance = next((statement for statement in found[1][1:] if statement.split()[0].lower().startswith("x")), "")
        values = assignments(" ".join(word for word in instance.split() if "=" in word))
        if RESISTOR.lower() not in instance.lower() or "w" not in values:
            raise RecordError(f"{found[0]}: {name} is not a {RESISTOR} of a given width")
        width_of[name] = float(values["w"])
    return Kit(variant.parent, resistor_file, variant / CAPACITOR_FILE, Names(definitions), width_of)


def resistor_parts(kit, width, length):
    """Body and head resistances of one kit resistor at zero bias, and the coefficients of their models."""
    path, body = subckt(kit.resistor_file, RESISTOR)
    names = Names({**kit.names.definitions, **assignments(" ".join(body[0].split()[4:]))},
                  {"w": width, "l": length, "mult": 1.0})
    models, elements = {}, []
    for statement in body[1:]:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".param":
            names.definitions.update(assignments(statement[len(".param"):]))
        elif keyword == ".model":
            models[words[1].lower()] = assignments(" ".join(words[3:]))
        elif keyword.startswith("r") and len(words) > 3:
            elements.append((words[0], words[3].lower(), assignments(" ".join(words[4:]))))
    parts = []
    for element, model_name, values in elements:
        if model_name not in models:
            raise RecordError(f"{path}: {element} of {RESISTOR} names the model {model_name}, which it lacks")
        tcs = coefficients(models[model_name], names, f"{kit.cite(path)}, model {model_name} of {RESISTOR}")
        # the body's resistance carries its voltage coefficients, which are one at zero bias
        resistance = names["rbody"] if model_name == BODY else evaluate(values["r"], names)
        parts.append((model_name, resistance, tcs))
    if not any(model_name == BODY for model_name, _, _ in parts):
        raise RecordError(f"{path}: {RESISTOR} has no body of model {BODY}")
    return parts


def capacitor_coefficients(kit):
    path, body = subckt(kit.capacitor_file, CAPACITOR)
    capacitors = [statement for statement in body[1:] if statement.split()[0].lower().startswith("c")]
    if len(capacitors) != 1:
        raise RecordError(f"{path}: {CAPACITOR} holds {len(capacitors)} capacitors, one is expected")
    values = assignments(" ".join(capacitors[0].split()[3:]))
    return path, coefficients(values, Names({}), f"{kit.cite(path)}, {CAPACITOR}")


# the rc bank

@dataclass(frozen=True)
class Resistor:
    name: str
    ends: tuple
    model: str
    length: float


@dataclass(frozen=True)
class Switch:
    name: str
    ends: tuple
    gate: str


def read_bank(path=BANK):
    resistors, switches, inside = [], [], False
    for statement in spice_statements(path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == "rc_bank":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and "res_xhigh_po" in statement:
            values = assignments(" ".join(word for word in words if "=" in word))
            resistors.append(Resistor(words[0], (words[1], words[2]), words[4], float(values["l"])))
        elif inside and keyword.startswith("x") and "nfet" in statement:
            switches.append(Switch(words[0], (words[1], words[3]), words[2]))
    if not resistors:
        raise RecordError(f"{path} holds no res_xhigh_po in rc_bank")
    return resistors, switches


def conduction_shares(resistances, resistors, switches, code, top="vc", bottom="vss"):
    """Each resistor's share of the power in the bank with a voltage across it, at one trim code.

    Closed switches are shorts. For a series string the share is the resistor's part of the total
    resistance, and a resistor that a switch bypasses carries nothing.
    """
    merged = {}

    def root(node):
        while merged.get(node, node) != node:
            node = merged[node]
        return node

    for switch in switches:
        bit = re.fullmatch(r"t(\d)", switch.gate)
        if bit is None:
            raise RecordError(f"{switch.name} has the gate {switch.gate}, not a trim pin")
        if (code >> int(bit.group(1))) & 1:
            merged[root(switch.ends[0])] = root(switch.ends[1])
    nodes = sorted({root(node) for resistor in resistors for node in resistor.ends} | {root(top), root(bottom)})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for resistor, resistance in zip(resistors, resistances):
        a, b = index[root(resistor.ends[0])], index[root(resistor.ends[1])]
        if a != b:
            conductance[a, a] += 1 / resistance
            conductance[b, b] += 1 / resistance
            conductance[a, b] -= 1 / resistance
            conductance[b, a] -= 1 / resistance
    # a node that only bypassed resistors touch has an empty row, which lstsq leaves at zero
    fixed = [index[root(top)], index[root(bottom)]]
    free = [number for number in range(len(nodes)) if number not in fixed]
    voltage = np.zeros(len(nodes))
    voltage[fixed[0]] = 1.0
    if free:
        right = -conductance[np.ix_(free, fixed)] @ voltage[fixed]
        voltage[free] = np.linalg.lstsq(conductance[np.ix_(free, free)], right, rcond=None)[0]
    power = np.array([(voltage[index[root(r.ends[0])]] - voltage[index[root(r.ends[1])]]) ** 2 / resistance
                      for r, resistance in zip(resistors, resistances)])
    if power.sum() <= 0:
        raise RecordError(f"the bank conducts nothing from {top} to {bottom} at code {code}")
    return power / power.sum()


@dataclass(frozen=True)
class BankCoefficients:
    parts: list            # (share, model name, Coefficients) of every body and head
    width_shares: dict     # width in um to its share of the resistance

    def factor(self, celsius):
        return sum(share * tcs.factor(celsius) for share, _, tcs in self.parts)

    def share(self, model_name):
        return sum(share for share, name, _ in self.parts if name == model_name)

    def coefficients(self, model_name):
        """Coefficients of one model, which must be the same in every resistor that conducts."""
        found = {tcs for share, name, tcs in self.parts if name == model_name and share > 0}
        if len(found) != 1:
            raise RecordError(f"the bank's resistors give {len(found)} sets of coefficients for {model_name}")
        return found.pop()


def bank_coefficients(kit, code, bank=BANK):
    """Resistance of the bank over temperature, as a sum of its parts weighted by their share at code."""
    resistors, switches = read_bank(bank)
    pieces = []
    for resistor in resistors:
        if resistor.model not in kit.widths:
            raise RecordError(f"{resistor.name} is a {resistor.model}, whose width was not read from the kit")
        pieces.append(resistor_parts(kit, kit.widths[resistor.model], resistor.length))
    totals = [sum(resistance for _, resistance, _ in parts) for parts in pieces]
    shares = conduction_shares(totals, resistors, switches, code)
    weighted, widths = [], {}
    for resistor, parts, total, share in zip(resistors, pieces, totals, shares):
        weighted += [(share * resistance / total, name, tcs) for name, resistance, tcs in parts]
        width = kit.widths[resistor.model]
        widths[width] = widths.get(width, 0.0) + share
    return BankCoefficients(weighted, widths)


# temperature

def quadratic_through(points, values, at):
    """The parabola through three points, evaluated at other points."""
    if len(points) != 3 or len(set(points)) != 3:
        raise RecordError("a quadratic needs three distinct points")
    return np.polyval(np.polyfit(points, values, 2), at)


def raw_drift(ftau, resistance, capacitance, celsius=CELSIUS, reference=REFERENCE_CELSIUS):
    """f(T)/f(ref) - 1 in %, from f*tau at the bench's temperatures and the kit's factors of R and C.

    resistance and capacitance are callables of temperature in C.
    """
    ftau = np.asarray(ftau, dtype=float)
    if ftau.shape != (3,) or np.any(ftau <= 0) or not np.all(np.isfinite(ftau)):
        raise RecordError("f times tau is needed at 0, 27 and 70 C")
    celsius = np.asarray(celsius, dtype=float)
    ftau_ratio = quadratic_through(BENCH_CELSIUS, ftau, celsius) / quadratic_through(BENCH_CELSIUS, ftau, reference)
    tau_ratio = resistance(celsius) * capacitance(celsius) / (resistance(reference) * capacitance(reference))
    return 100 * (ftau_ratio / tau_ratio - 1), 100 * (ftau_ratio - 1)


def largest_drift(celsius, drift):
    """The drift of largest magnitude, with its sign, and where it lies."""
    drift = np.asarray(drift, dtype=float)
    worst = int(np.argmax(np.abs(drift)))
    return float(drift[worst]), float(np.asarray(celsius)[worst])


def temperature_record(figures, bank, capacitor):
    ftau = [figures["ftau_0c"], figures["ftau_27c"], figures["ftau_70c"]]
    # the bench's own deviation shows that the three figures are read from one run
    deviation = 100 * max(abs(ftau[0] / ftau[1] - 1), abs(ftau[2] / ftau[1] - 1))
    if not math.isclose(deviation, figures["ftau_deviation_pct"], rel_tol=1e-4, abs_tol=1e-6):
        raise RecordError(f"ftau_deviation_pct {figures['ftau_deviation_pct']:g} does not follow from "
                          f"the three f*tau figures ({deviation:g})")
    raw, ftau_drift = raw_drift(ftau, bank.factor, capacitor.factor)
    return {"celsius": CELSIUS.tolist(), "raw_drift_pct": raw.tolist(), "ftau_drift_pct": ftau_drift.tolist()}


# jitter

def period_jitter(figures, slope):
    """rms period jitter in s from the jitter bench's contributors at a ramp slope in V/s.

    The bench's estimate is rebuilt from its own slope first, which checks the contributors and
    their sum of squares.
    """
    noise = math.sqrt(figures["comparator_uv"] ** 2 + figures["s2_uv"] ** 2 + figures["rc_node_uv"] ** 2) * 1e-6
    bench_slope = figures["slope_mv_us"] * 1e3
    rebuilt = math.sqrt(2) * model.trip_jitter(noise, bench_slope) * 1e9
    if not math.isclose(rebuilt, figures["estimate_ns"], rel_tol=1e-4):
        raise RecordError(f"the jitter bench's contributors give {rebuilt:.5g} ns cycle to cycle, "
                          f"not its estimate_ns of {figures['estimate_ns']:.5g}")
    if abs(slope / bench_slope - 1) > SLOPE_TOLERANCE:
        raise RecordError(f"the model's slope of {slope * 1e-3:.4g} mV/us and the jitter bench's "
                          f"{bench_slope * 1e-3:.4g} mV/us differ by more than {100 * SLOPE_TOLERANCE:g} %")
    return model.trip_jitter(noise, slope), noise


def white_periods(period, sigma, cycles, seed):
    rng = np.random.default_rng(seed)
    return period + sigma * rng.standard_normal(cycles)


def cycle_to_cycle(periods):
    return float(np.sqrt(np.mean(np.diff(periods) ** 2)))


def accumulated(periods, period, count):
    """rms of the sum of count successive periods less count * period, over every start."""
    if count >= len(periods):
        raise RecordError(f"a record of {len(periods)} periods is too short for sums of {count}")
    edges = np.concatenate(([0.0], np.cumsum(periods - period)))
    return float(np.sqrt(np.mean((edges[count:] - edges[:-count]) ** 2)))


def jitter_record(sigma, period, seed, cycles=CYCLES, counts=ACCUMULATED):
    periods = white_periods(period, sigma, cycles, seed)
    return {
        "seed": seed,
        "cycles": cycles,
        "period_us": period * 1e6,
        "sigma_ns": sigma * 1e9,
        "cycle_to_cycle_ns": cycle_to_cycle(periods) * 1e9,
        "cycle_to_cycle_expected_ns": math.sqrt(2) * sigma * 1e9,
        "accumulated_ns": {str(count): accumulated(periods, period, count) * 1e9 for count in counts},
        "accumulated_expected_ns": {str(count): math.sqrt(count) * sigma * 1e9 for count in counts},
    }


# one corner

def corner_records(runs, corner, seed):
    model_folder = run_folder(runs, "model", corner)
    jitter_folder = run_folder(runs, "jitter", corner)
    temperature_folder = run_folder(runs, "temperature", corner)
    record = read_model(model_folder / "model.json")
    nominal = int(record["nominal_code"])
    parameters = corner_parameters(record, model_folder / "model.json")
    trim_hz = np.asarray(record["trim_hz"], dtype=float)

    resistors, _ = read_bank()
    kit = read_kit(model_folder / "header.spice", sorted({resistor.model for resistor in resistors}))
    bank = bank_coefficients(kit, nominal)
    capacitor_path, capacitor = capacitor_coefficients(kit)
    temperature = temperature_record(read_figures(temperature_folder / "run.log", TEMPERATURE_FIGURES),
                                     bank, capacitor)

    jitter_figures = read_figures(jitter_folder / "run.log", JITTER_FIGURES)
    slope = parameters.slope(nominal)
    sigma, noise = period_jitter(jitter_figures, slope)
    jitter = jitter_record(sigma, 1 / trim_hz[nominal], seed)
    jitter.update(noise_uv=noise * 1e6, slope_mv_us=slope * 1e-3, bench_slope_mv_us=jitter_figures["slope_mv_us"],
                  bench_estimate_ns=jitter_figures["estimate_ns"])

    return {
        "nominal_code": nominal,
        "supply": record["corner_supply"],
        "trim": trim_coverage(trim_hz),
        "trim_khz": (trim_hz / 1e3).tolist(),
        "temperature": temperature,
        "jitter": jitter,
        "kit": {"resistor_file": kit.cite(kit.resistor_file), "capacitor_file": kit.cite(capacitor_path),
                "body": bank.coefficients(BODY), "head": bank.coefficients(HEAD), "head_share": 1 - bank.share(BODY),
                "width_shares": bank.width_shares, "capacitor": capacitor,
                "rs": kit.names["sw_sky130_fd_pr__res_xhigh_po_rs"]},
        "folders": {"model": model_folder, "jitter": jitter_folder, "temperature": temperature_folder},
    }


# outputs

def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def records_json(results):
    return {
        "temperature": {corner: result["temperature"] for corner, result in results.items()},
        "jitter": {corner: result["jitter"] for corner, result in results.items()},
        "trim": {corner: {"codes": list(range(model.CODES)), "khz": result["trim_khz"], **result["trim"]}
                 for corner, result in results.items()},
        "runs": {corner: relative(result["folders"]["model"]) for corner, result in results.items()},
        "temperature_runs": {corner: relative(result["folders"]["temperature"]) for corner, result in results.items()},
        "jitter_runs": {corner: relative(result["folders"]["jitter"]) for corner, result in results.items()},
    }


def table(header, rows):
    """An rst simple table."""
    cells = [header, *rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule, ""]


def index_at(celsius):
    return int(np.flatnonzero(CELSIUS == celsius)[0])


def source(result, bench=None, what=""):
    text = f"model, ``{relative(result['folders']['model'])}``"
    if bench:
        text += f"; {what} from ``{relative(result['folders'][bench])}``"
    return text


def trim_section(results):
    lines = [
        "Trim coverage",
        "-------------",
        "",
        "The model's frequency at every code of the 6-bit trim, at the corner's own supply, gives the reach "
        "of the trim and the code nearest 32.768 kHz. The step is the largest |f(code + 1) / f(code) - 1|, "
        "named by its lower code.",
        "",
    ]
    rows = []
    for corner, result in results.items():
        trim = result["trim"]
        rows.append([corner, f"{trim['f0_khz']:.3f}", f"{trim['f63_khz']:.3f}", str(trim["nearest_code"]),
                     f"{trim['nearest_error_pct']:+.3f}", "yes" if trim["covered"] else "no",
                     f"{trim['step_pct']:.3f} (code {trim['step_code']})", source(result)])
    return lines + table(["corner", "code 0 (kHz)", "code 63 (kHz)", "nearest code", "its error (%)",
                          "32.768 kHz inside", "largest step (%)", "source"], rows)


def temperature_section(results):
    kit = next(iter(results.values()))["kit"]
    lines = [
        "Temperature drift",
        "-----------------",
        "",
        "ngspice drops the temperature coefficient of the body of res_xhigh_po, which the kit gives as a "
        "resistor with a voltage-dependent expression, so the temperature bench holds f times the bank's "
        "simulated tau rather than the frequency. The raw drift of the frequency is rebuilt from the kit's "
        "coefficients as",
        "",
        ".. math::",
        "",
        "   \\frac{f(T)}{f(27\\,C)} = \\frac{[f\\tau](T)}{[f\\tau](27\\,C)} \\cdot \\frac{\\tau(27\\,C)}{\\tau(T)}, "
        "\\qquad \\tau(T) \\propto \\sum_i s_i (1 + tc_{1i} \\Delta T + tc_{2i} \\Delta T^2) "
        "\\cdot (1 + tc_{1C} \\Delta T + tc_{2C} \\Delta T^2)",
        "",
        "where f times tau comes from the temperature bench on transistors at 0, 27 and 70 C and is "
        "interpolated quadratically through those three points, and the sum runs over the bodies and heads "
        f"of the bank's resistors. The kit gives each model's coefficients about its own tnom ({kit['body'].tnom:g} C "
        f"for the body and {kit['head'].tnom:g} C for the heads), so each dT is taken from that tnom and the ratio "
        f"is formed to 27 C.",
        "",
        f"Every width of the bank (0p35, 0p69 and 1p41) is the kit's {RESISTOR} with another w, as "
        f"``$PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice`` defines them. "
        f"Its body model resbody in ``{kit['resistor_file']}`` has a tc1 that follows the corner's sheet "
        f"resistance and the same tc2, at every width, and its two heads (model reshead) have their own "
        f"coefficients. Each body and head is weighted by its share of the power in the bank with a voltage "
        f"across it at the nominal code, which for the series string is its share of the resistance, so a "
        f"segment that a closed switch bypasses carries no weight. The switches' own resistance is left out. "
        f"The combined model that the benches simulate gives the MIM capacitor no coefficient. "
        f"``{kit['capacitor_file']}``, which the kit's ngspice model of the device "
        f"(``$PDK_ROOT/sky130A/{CAPACITOR_FILE}``) includes, states tc1 = {kit['capacitor'].tc1:g} and "
        f"tc2 = {kit['capacitor'].tc2:g} for {CAPACITOR}.",
        "",
    ]
    rows = []
    for corner, result in results.items():
        kit = result["kit"]
        shares = ", ".join(f"{width:g} um {100 * share:.1f} %" for width, share in sorted(kit["width_shares"].items()))
        rows.append([corner, f"{kit['rs']:g}", f"{kit['body'].tc1:.4g}", f"{kit['body'].tc2:.3g}",
                     f"{100 * kit['head_share']:.4f}", shares])
    lines += table(["corner", "sheet resistance (ohm/sq)", "body tc1 (1/K)", "body tc2 (1/K2)",
                    "heads' share (%)", "widths' shares"], rows)

    lines += ["The raw drift is the model's frequency at 0 and 70 C against 27 C at the nominal code. The f times "
              "tau columns are the temperature bench's own figures, simulated on transistors. The largest drift "
              "is taken over the curve in steps of 5 C, and records.json holds the curves.", ""]
    rows = []
    for corner, result in results.items():
        temperature = result["temperature"]
        raw, ftau = temperature["raw_drift_pct"], temperature["ftau_drift_pct"]
        worst, where = largest_drift(temperature["celsius"], raw)
        rows.append([corner, f"{ftau[index_at(0)]:+.3f}", f"{ftau[index_at(70)]:+.3f}",
                     f"{raw[index_at(0)]:+.3f}", f"{raw[index_at(70)]:+.3f}", f"{worst:+.3f} at {where:g} C",
                     source(result, "temperature", "f tau")])
    return lines + table(["corner", "f tau, 0 C (%)", "f tau, 70 C (%)", "raw drift, 0 C (%)",
                          "raw drift, 70 C (%)", "largest raw drift (%)", "source"], rows)


def jitter_section(results):
    cycles = next(iter(results.values()))["jitter"]["cycles"]
    lines = [
        "Jitter",
        "------",
        "",
        "The noise comes from .noise estimates at an operating point at the crossing, because ngspice has no "
        "periodic noise analysis and its devices are silent in a transient. The jitter bench gives the noise "
        "of the comparator OTA, of S2 (less the OTA noise it carries) and of the RC node (kT/C), each referred "
        "to vc over 1 kHz to 100 MHz. They are summed in power as the bench does, and divided by the model's "
        "slope of vc at vref at the nominal code (model.trip_jitter) to give the rms period jitter sigma.",
        "",
        "Each period starts from the previous trip, because the charge pulse resets vc to VDD, so the periods "
        f"are independent: period_k = T + e_k, with e_k Gaussian of rms sigma and T the model's period at the "
        f"nominal code. The record holds {cycles:,} periods from numpy's default_rng, seeded with {SEED} plus "
        f"the corner's place in the list (tt, ss_cold, ff_hot). The cycle-to-cycle jitter is the rms of the "
        f"difference of successive periods (expected sqrt(2) sigma), and the accumulated jitter over N periods "
        f"is the rms, over every start, of their sum less N T (expected sqrt(N) sigma). Noise below 1 kHz, "
        f"which the bench leaves out, would add to the accumulated jitter at large N, and is not in these "
        f"records.",
        "",
        "Before each record the bench's own estimate_ns is rebuilt from its contributors and its own slope, "
        "which it takes from the bank alone at VDD/3, and must agree within 0.01 %. The model's slope, the "
        "slope of vc with the core attached where it crosses vref, differs from the bench's, so sigma differs "
        "from the bench's estimate over sqrt(2) by the ratio of the two slopes. A ratio beyond "
        f"{100 * SLOPE_TOLERANCE:g} % stops the records.",
        "",
    ]
    rows = []
    for corner, result in results.items():
        jitter = result["jitter"]
        rows.append([corner, str(jitter["seed"]), f"{jitter['noise_uv']:.1f}",
                     f"{jitter['slope_mv_us']:.2f} ({jitter['bench_slope_mv_us']:.2f})",
                     f"{jitter['sigma_ns']:.3f} ({jitter['bench_estimate_ns'] / math.sqrt(2):.3f})",
                     f"{jitter['cycle_to_cycle_ns']:.3f} ({jitter['cycle_to_cycle_expected_ns']:.3f})",
                     source(result, "jitter", "noise")])
    lines += table(["corner", "seed", "noise at vc (uV rms)", "slope, mV/us (bench)",
                    "sigma, ns (bench estimate over sqrt 2)", "cycle to cycle, ns (expected)", "source"], rows)

    lines += [f"The accumulated jitter below is measured on the seeded record, with sqrt(N) sigma in parentheses. "
              f"Over N = {ACCUMULATED[-1]} the record holds {cycles // ACCUMULATED[-1]} independent sums, so that "
              f"figure has a standard error of about {100 / math.sqrt(2 * cycles / ACCUMULATED[-1]):.0f} %, against "
              f"{100 / math.sqrt(2 * cycles / ACCUMULATED[1]):.1f} % at N = {ACCUMULATED[1]}.", ""]
    rows = []
    for corner, result in results.items():
        measured, expected = result["jitter"]["accumulated_ns"], result["jitter"]["accumulated_expected_ns"]
        rows.append([corner, *(f"{measured[str(count)]:.2f} ({expected[str(count)]:.2f})" for count in ACCUMULATED),
                     source(result)])
    return lines + table(["corner", *(f"N = {count} (ns)" for count in ACCUMULATED), "source"], rows)


def document(results, runs):
    lines = [
        "Records made on the period model",
        "================================",
        "",
        f"This file is generated by rcosc/records.py with ``make model-records``, from the runs in "
        f"``{relative(runs)}`` that ``signoff sim signoff/rcosc.toml model jitter temperature --corner "
        f"{','.join(results)} -j 3`` made. Every record comes from the period model, whose parameters the "
        f"model bench fitted in the run folder named in each row. The f times tau figures and the noise come "
        f"from the temperature and jitter benches in the folders named beside them. All three benches "
        f"simulate the extracted comparator core with the other blocks' schematics.",
        "",
    ]
    lines += trim_section(results) + temperature_section(results) + jitter_section(results)
    return "\n".join(lines).rstrip() + "\n"


def make_records(runs, corners=CORNERS):
    return {corner: corner_records(runs, corner, SEED + number) for number, corner in enumerate(corners)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m rcosc.records RUNS", file=sys.stderr)
        return 2
    runs = Path(argv[0])
    try:
        results = make_records(runs)
        output = ROOT / "build" / "records" / "records.json"
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(json.dumps(records_json(results), indent=1) + "\n")
        DOCUMENT.write_text(document(results, runs))
    except (RecordError, model.ModelError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"wrote {relative(DOCUMENT)} and {relative(output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
