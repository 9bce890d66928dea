"""Trim coverage, temperature drift and long jitter records, made on the period model.

The model and jitter benches are run by signoff at each corner, and this script reads their run
folders (SPEC/BENCH/CORNER).

    period_k = T + e_k,  e_k ~ N(0, sigma),  sigma = v_noise / slope
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

from rcosc import kit, logs, model

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "model_records.rst"
CORNERS = ("tt", "ss_cold", "ff_hot")
SEED = 32768
CYCLES = 1_000_000
ACCUMULATED = (1, 10, 100, 1000, 10000)
CELSIUS = np.arange(0, 71, 5)
REFERENCE_CELSIUS = 27.0
BENCH_CELSIUS = (0.0, 27.0, 70.0)
TC_CODES = 16
# the jitter bench takes its slope from the bank alone at vdd/3, the model from vc with the core at vref
SLOPE_TOLERANCE = 0.2
JITTER_FIGURES = ("comparator_uv", "s2_uv", "rc_node_uv", "slope_mv_us", "estimate_ns")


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


# temperature

def integer(value, source, limit=None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise RecordError(f"{source}: {value!r} is not an integer")
    if limit is not None and not 0 <= value < limit:
        raise RecordError(f"{source}: {value} is not a code from 0 to {limit - 1}")
    return value


def numbers(values, shape, source, positive=True):
    """A nested list of finite numbers of one shape, as an array."""
    array = np.asarray(values, dtype=object) if isinstance(values, list) else np.empty(0, dtype=object)
    if array.shape != shape or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                       for value in array.flat):
        raise RecordError(f"{source} is not {' by '.join(map(str, shape))} numbers")
    array = array.astype(float)
    if not np.all(np.isfinite(array)) or (positive and np.any(array <= 0)):
        raise RecordError(f"{source} holds a value that is not a finite{' positive' if positive else ''} number")
    return array


def by_set(value, source):
    if not isinstance(value, dict) or set(value) != set(kit.SETS):
        raise RecordError(f"{source} does not give exactly the sets {' and '.join(kit.SETS)}")
    return value


def temperature_block(record, source):
    """The model bench's frequencies over temperature, checked."""
    block = record.get("temperature")
    if not isinstance(block, dict):
        raise RecordError(f"{source} holds no temperature block")
    try:
        celsius = numbers(block["celsius"], (len(BENCH_CELSIUS),), f"{source} temperature celsius", positive=False)
        if tuple(celsius) != BENCH_CELSIUS:
            raise RecordError(f"{source}: the temperatures are {celsius.tolist()}, not {list(BENCH_CELSIUS)}")
        if block["sets"] != list(kit.SETS):
            raise RecordError(f"{source}: the model sets are {block['sets']!r}, not {list(kit.SETS)}")
        codes = integer(block["tc_codes"], f"{source} tc_codes")
        if codes != TC_CODES:
            raise RecordError(f"{source}: {codes} TC codes, {TC_CODES} are expected")
        best = by_set(block["best_tc"], f"{source} best_tc")
        frequencies = by_set(block["frequency_hz"], f"{source} frequency_hz")
        return {
            "nominal_tc": integer(block["nominal_tc"], f"{source} nominal_tc", TC_CODES),
            "best_tc": {name: integer(best[name], f"{source} best_tc {name}", TC_CODES) for name in kit.SETS},
            "frequency_hz": {name: numbers(frequencies[name], (TC_CODES, len(BENCH_CELSIUS)),
                                           f"{source} frequency_hz {name}") for name in kit.SETS},
            "ftau_hz_s": numbers(block["ftau_hz_s"], (len(BENCH_CELSIUS),), f"{source} ftau_hz_s"),
        }
    except KeyError as error:
        raise RecordError(f"{source}: the temperature block lacks {error}") from None


def quadratic_through(points, values, at):
    """The parabola through three points, evaluated at other points."""
    if len(points) != 3 or len(set(points)) != 3:
        raise RecordError("a quadratic needs three distinct points")
    return np.polyval(np.polyfit(points, values, 2), at)


def drift_curve(values, celsius=CELSIUS, reference=REFERENCE_CELSIUS):
    """x(T)/x(ref) - 1 in %, from x at the bench's three temperatures."""
    return 100 * (quadratic_through(BENCH_CELSIUS, values, celsius) / quadratic_through(BENCH_CELSIUS, values, reference)
                  - 1)


def largest_drift(celsius, drift):
    """The drift of largest magnitude, with its sign, and where it lies."""
    drift = np.asarray(drift, dtype=float)
    worst = int(np.argmax(np.abs(drift)))
    return float(drift[worst]), float(np.asarray(celsius)[worst])


def drift_record(frequencies, code):
    curve = drift_curve(frequencies[code])
    worst, where = largest_drift(CELSIUS, curve)
    return {"tc_code": code, "drift_pct": curve.tolist(), "largest_pct": worst, "largest_celsius": where}


def temperature_record(block):
    record = {"celsius": CELSIUS.tolist(), "ftau_drift_pct": drift_curve(block["ftau_hz_s"]).tolist(), "sets": {}}
    reference = BENCH_CELSIUS.index(REFERENCE_CELSIUS)
    for name in kit.SETS:
        frequencies = block["frequency_hz"][name]
        record["sets"][name] = {
            "best": drift_record(frequencies, block["best_tc"][name]),
            "nominal": drift_record(frequencies, block["nominal_tc"]),
            "drift_0c_pct": (100 * (frequencies[:, 0] / frequencies[:, reference] - 1)).tolist(),
            "drift_70c_pct": (100 * (frequencies[:, -1] / frequencies[:, reference] - 1)).tolist(),
        }
    return record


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
    record = read_model(model_folder / "model.json")
    nominal = int(record["nominal_code"])
    parameters = corner_parameters(record, model_folder / "model.json")
    trim_hz = np.asarray(record["trim_hz"], dtype=float)
    temperature = temperature_record(temperature_block(record, model_folder / "model.json"))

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
        "folders": {"model": model_folder, "jitter": jitter_folder},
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
    lines = [
        "Temperature drift",
        "-----------------",
        "",
        "Under the combined models ngspice drops the temperature coefficient of the body of res_xhigh_po, "
        "which the kit gives as a resistor with a voltage-dependent expression, so a simulation holds only the "
        "drift of the rest of the oscillator. The drift below comes from the model, which the model bench "
        "builds from block runs under the combined models at 0, 27 and 70 C. For the combined set the dropped "
        "coefficient is added to the xhigh_po share of the bank's resistance. For the kit's other ngspice "
        "model set the bench runs that set's own variant of the bank on that set's own netlist, whose bodies "
        "keep their coefficient, at the corner's process and supply, and its resistance over temperature "
        "takes the place of the combined bank's in the model. The two sets give the body these coefficients:",
        "",
    ]
    lines += table(["set", "kit model", "tc1 (1/K)", "tc2 (1/K2)", "tnom (C)"], [
        ["combined", "SkyWater SKY130 PDK, combined ngspice models, models_resistors: 2K Ohm/sq Poly Resistors, "
         "model resbody", f"{kit.XHIGH_BODY_TC1:g} - {-kit.XHIGH_BODY_TC1_PER_SHEET:g} rs",
         f"{kit.XHIGH_BODY_TC2:g}", f"{kit.XHIGH_BODY_TNOM:g}"],
        ["other", "SkyWater SKY130 PDK, sky130_fd_pr ngspice models, res_xhigh_po base model: element rbody",
         f"{kit.OTHER_XHIGH_BODY.tc1:g}", f"{kit.OTHER_XHIGH_BODY.tc2:g}", f"{kit.OTHER_XHIGH_BODY.tnom:g}"],
    ])
    sheets = kit.XHIGH_SHEET
    lines += [
        f"rs is the corner's sheet resistance of res_xhigh_po, {sheets['nom']:g} ohm/sq nominal, "
        f"{sheets['high']:g} at res high and {sheets['low']:g} at res low. The other set names no tnom "
        f"for the body, so ngspice takes {kit.DEFAULT_TNOM:g} C. The combined models give the MIM capacitor no "
        f"coefficient, and the other set gives it tc1 = {kit.MIM.tc1:g} and tc2 = {kit.MIM.tc2:g} (SkyWater "
        f"SKY130 PDK, sky130_fd_pr ngspice models, cap_mim_m3_1).",
        "",
        "The other set's ss and ff sections move only the MOS models, so its bank keeps typical passives at "
        "ss_cold and ff_hot. The drift is f(T) / f(27 C) - 1 at the nominal frequency code, interpolated "
        "quadratically through the three temperatures on a grid of 5 C. The table gives it at 0 and 70 C for "
        "each set, at the TC code that the model bench finds best for that set and at the nominal TC code "
        "that the top level fixes for the combined set's variant. records.json holds the curves with their largest drift, the drift of every TC code at 0 and "
        "70 C, and the model's f times tau over the same grid.",
        "",
    ]
    rows = []
    for corner, result in results.items():
        for name, entry in result["temperature"]["sets"].items():
            best, nominal = entry["best"], entry["nominal"]
            rows.append([corner, name, str(best["tc_code"]), f"{best['drift_pct'][index_at(0)]:+.3f}",
                         f"{best['drift_pct'][index_at(70)]:+.3f}", str(nominal["tc_code"]),
                         f"{nominal['drift_pct'][index_at(0)]:+.3f}", f"{nominal['drift_pct'][index_at(70)]:+.3f}",
                         source(result)])
    return lines + table(["corner", "set", "best TC code", "best, 0 C (%)", "best, 70 C (%)", "nominal TC code",
                          "nominal, 0 C (%)", "nominal, 70 C (%)", "source"], rows)


def jitter_section(results):
    cycles = next(iter(results.values()))["jitter"]["cycles"]
    lines = [
        "Jitter",
        "------",
        "",
        "The noise comes from .noise estimates at an operating point at the crossing, because ngspice has no "
        "periodic noise analysis and its devices are silent in a transient. The jitter bench gives the noise "
        "of the comparator OTA, of S2 (less the OTA noise it carries) and of the RC node (its simulated noise, "
        "brought up to kT/C by a stand-in for the silent res_xhigh_po bodies), each referred "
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
        f"model bench fitted in the run folder named in each row. The noise comes from the jitter bench in "
        f"the folders named beside it. Both benches simulate the extracted comparator core with the other "
        f"blocks' schematics.",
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
