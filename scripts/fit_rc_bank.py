"""Fits the scale factors of one range of scripts/rc_bank.py to the discharge times of the bank alone at tt."""

import argparse
import math
import re
from pathlib import Path

import numpy as np

import rc_bank

GENERATOR = Path(rc_bank.__file__).resolve()
CODES = 64
BITS = (4, 3, 2, 1, 0)
GROUPS = ("base", "range", *(f"bit{bit}" for bit in BITS), *(f"step{bit}" for bit in BITS))

# core delay and charge pulse, as the code benches add them to each discharge for their frequency
# estimates. the law sets the steps of that frequency, so the fit works on these periods
ALLOWANCE = 0.7e-6

# per range: allowance, law string, name of the factor block, prefix of the string's instances, and
# whether the fit carries the term of the string's own capacitance
RANGES = {
    "slow": (ALLOWANCE, rc_bank.STRING_OHM, "FIT", "", False),
    "fast": (rc_bank.FAST_ALLOWANCE, rc_bank.FAST_STRING_OHM, "FAST_FIT", "fast_", True),
}
FINE_GROUPS = GROUPS[2:]

FIGURE = re.compile(r"(bank_settled|bank_discharge_ns)_(\d+) = (\S+)")
RESISTOR = re.compile(r"^x(\w+) \S+ \S+ \S+ sky130_fd_pr__res_(xhigh|high)_po_(\w+) l=(\S+)", re.M)


def block_pattern(name):
    return re.compile(rf"^{name} = \{{\n.*?^\}}\n", re.M | re.S)


class FitError(ValueError):
    pass


def read_times(text):
    """Discharge time in seconds at every code, from the run log of the bank_fit bench."""
    found = {"bank_settled": {}, "bank_discharge_ns": {}}
    for line in text.splitlines():
        if "bank_settled" not in line and "bank_discharge" not in line:
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise FitError(f"unparsed line {line!r}")
        kind, code, value = match.group(1), int(match.group(2)), match.group(3)
        try:
            number = float(value)
        except ValueError:
            raise FitError(f"{line!r} holds no number") from None
        if code >= CODES or not math.isfinite(number):
            raise FitError(f"{line!r} is outside the bank's codes or not finite")
        if code in found[kind]:
            raise FitError(f"{kind} of code {code} printed twice")
        found[kind][code] = number

    missing = [code for code in range(CODES) if any(code not in values for values in found.values())]
    if missing:
        raise FitError(f"the log lacks codes {missing}")
    unsettled = [code for code in range(CODES) if found["bank_settled"][code] != 1]
    if unsettled:
        raise FitError(f"the string was not settled at the release at codes {unsettled}")
    return [found["bank_discharge_ns"][code] * 1e-9 for code in range(CODES)]


def conducting(code):
    """Groups in the string at a code: a clear bit leaves its units open, and its step segment too while t5 is low."""
    fast = code >> 5 & 1
    row = {"base": 1, "range": 1 - fast}
    for bit in BITS:
        clear = 1 - (code >> bit & 1)
        row[f"bit{bit}"] = clear
        row[f"step{bit}"] = clear * (1 - fast)
    return [row[group] for group in GROUPS]


def string_term(targets):
    """F^2/S at every code, F being the law's fine resistance in the string and S the whole string.

    Capacitance on the nodes above the fine bits discharges through F alone, so it adds about
    c ln(3) F^2/S to the discharge. Against 0.5 pF that bows the fast string's times by over a
    nanosecond, while it vanishes at code 63, where F is zero.
    """
    values = np.array([targets[group] for group in GROUPS])
    fine = np.array([group in FINE_GROUPS for group in GROUPS])
    matrix = np.array([conducting(code) for code in range(CODES)], dtype=float)
    return (matrix[:, fine] @ values[fine]) ** 2 / (matrix @ values)


def effective_values(times, string_ohm, allowance=ALLOWANCE, term=None):
    """Least-squares value of each group in ohms, the largest residual in seconds and the coefficient
    of the extra term in seconds per ohm (zero without it).

    The periods are taken in units of the fitted period at code 63, which stands for the law's
    string at code 63, so the base comes back as string_ohm whatever the capacitance.
    """
    matrix = np.array([conducting(code) for code in range(CODES)], dtype=float)
    if term is not None:
        matrix = np.column_stack([matrix, term])
    periods = np.asarray(times, dtype=float) + allowance
    coefficients = np.linalg.lstsq(matrix, periods, rcond=None)[0]
    residual = float(np.max(np.abs(matrix @ coefficients - periods)))
    values = coefficients[:len(GROUPS)] * string_ohm / coefficients[0]
    extra = float(coefficients[len(GROUPS)]) if term is not None else 0.0
    return dict(zip(GROUPS, values.tolist())), residual, extra


def resistor_ohm(device, width, length):
    """Resistance that the generator's sheet formula gives a drawn length, from the formula's two ends."""
    formula = rc_bank.xhigh_length if device == "xhigh" else rc_bank.high_length
    zero = formula(0.0, width)
    return (length - zero) / (formula(1.0, width) - zero)


def group_ohms(netlist, prefix=""):
    widths = {name: width for width, name in rc_bank.WIDTH_NAMES.items()}
    totals = dict.fromkeys(GROUPS[1:], 0.0)
    others = [other for _, _, _, other, _ in RANGES.values() if other and other != prefix]
    for name, device, width, length in RESISTOR.findall(netlist):
        if not name.startswith(prefix) or any(name.startswith(other) for other in others):
            continue
        group = name[len(prefix):].split("_")[0]
        if group in totals:
            totals[group] += resistor_ohm(device, widths[width], float(length))
    empty = [group for group, total in totals.items() if total <= 0]
    if empty:
        raise FitError(f"the netlist holds no resistor of {', '.join(empty)}")
    return totals


def law_targets(range_name="slow"):
    """Law value of each group: the base stands for the whole string at code 63, the others are read
    from the generator's netlist with their factors taken out."""
    _, string_ohm, block, prefix, _ = RANGES[range_name]
    factors = getattr(rc_bank, block)
    nominal = group_ohms(rc_bank.netlist(), prefix)
    return {"base": string_ohm, **{group: nominal[group] / factors[group] for group in nominal}}


def new_factors(factors, targets, effective):
    return {group: factors[group] * targets[group] / effective[group] for group in GROUPS}


def fit_block(factors, name="FIT"):
    rows = [GROUPS[:2], GROUPS[2:5], GROUPS[5:7], GROUPS[7:10], GROUPS[10:]]
    lines = [", ".join(f'"{group}": {factors[group]!r}' for group in row) for row in rows]
    return f"{name} = {{\n" + "".join(f"    {line},\n" for line in lines) + "}\n"


def replace_fit(text, factors, name="FIT"):
    pattern = block_pattern(name)
    if len(pattern.findall(text)) != 1:
        raise FitError(f"the generator holds no single {name} block")
    return pattern.sub(lambda _: fit_block(factors, name), text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="run log of the range's fit bench at tt")
    parser.add_argument("--range", choices=sorted(RANGES), default="slow", dest="range_name",
                        help="the string to fit, slow (bank_fit) or fast (bank_fast_fit)")
    parser.add_argument("-n", "--dry-run", action="store_true", help="print the fit and leave the generator as it is")
    args = parser.parse_args(argv)
    allowance, string_ohm, block, _, with_term = RANGES[args.range_name]
    old = getattr(rc_bank, block)
    if set(GROUPS) != set(old):
        raise FitError(f"the generator's factors are {sorted(old)}, the fit's groups {sorted(GROUPS)}")

    times = read_times(args.log.read_text())
    targets = law_targets(args.range_name)
    term = string_term(targets) if with_term else None
    effective, residual, extra = effective_values(times, string_ohm, allowance, term)
    if with_term:
        # the term is zero at code 31 and largest at code 32, so the range segment takes it on to
        # keep the boundary step of the law
        targets["range"] += float(extra * term[32]) * string_ohm / (times[-1] + allowance)
    factors = new_factors(old, targets, effective)

    print(f"fit of {args.log}, largest residual {residual * 1e9:.2f} ns")
    if with_term:
        print(f"capacitance above the fine bits {extra / math.log(3) * 1e15:.1f} fF, "
              f"{extra * term[32] * 1e9:.2f} ns at code 32")
    print(f"{'group':6}  {'effective ohm':>13}  {'target ohm':>13}  {'factor':>9}  {'new':>9}  {'change %':>8}")
    for group in GROUPS:
        change = (factors[group] / old[group] - 1) * 100
        print(f"{group:6}  {effective[group]:13.1f}  {targets[group]:13.1f}  {old[group]:9.6f}  "
              f"{factors[group]:9.6f}  {change:+8.3f}")
    # the smallest group adds about 0.15 % of the period at code 63 (40 ns in the slow range), so a
    # larger misfit than 0.04 % means the string is not the one modelled
    if residual > 4e-4 * (times[-1] + allowance):
        raise FitError(f"a discharge time lies {residual * 1e9:.1f} ns off the fit of the bank's groups")
    if not args.dry_run:
        GENERATOR.write_text(replace_fit(GENERATOR.read_text(), factors, block))


if __name__ == "__main__":
    main()
