"""Types out benches/bank_switches.sp from the switches of both variants of the rc bank.

Each switch's segment is the resistance between its drain and source, measured in the first run
that holds the switch open, where its drain current is also its leakage. The later runs close the
switches of one gate at a time and take the closed switch as a share of that segment.
"""

import argparse
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEVICE = "msky130_fd_pr__nfet_01v8_lvt"
FREQUENCY_BITS = 6
TC_BITS = 4

HEADER = """closed share and open leakage of every switch of both variants of the rc bank, with vc at the supply
* typed out by scripts/bank_switches.py (make bank-switches); change the script, not this file
.include ../spice/rcosc.spice

.param supply = {vdd}
.csparam supply = {vdd}

"""

# each variant of the bank on a vc of its own, so that each string current is its own
VARIANTS = (("combined", "xbank", "vc", "rc_bank.spice"), ("other", "xbank_other", "vc_other", "rc_bank_other.spice"))

# each range's runs hold fast at its level, so that only that range's string carries current; the
# fast string's switches are named with its prefix
RANGES = (("slow", "", False), ("fast", "fast_", True))


def in_range(name, prefix):
    return name.startswith(prefix) if prefix else not any(name.startswith(other) for _, other, _ in RANGES if other)


def switches(bank_text):
    """(name, drain, gate, source) of every switch of the bank, in netlist order."""
    found = []
    for line in bank_text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] == "sky130_fd_pr__nfet_01v8_lvt":
            found.append((fields[0][1:], fields[1], fields[2], fields[3]))
    if not found:
        raise ValueError("no switch found in the rc bank's netlist")
    return found


def nominal_tc_code(top_text):
    match = re.search(r"^\.param nominal_tc_code = (\d+)$", top_text, re.M)
    if not match:
        raise ValueError("no nominal_tc_code in the top level")
    return int(match.group(1))


def gate_levels(code, tc_code):
    """Pin name to high (True) or low for a frequency code and a tc code, complements included."""
    levels = {f"t{bit}": bool(code >> bit & 1) for bit in range(FREQUENCY_BITS)}
    for bit in range(TC_BITS):
        levels[f"tc{bit}"] = bool(tc_code >> bit & 1)
        levels[f"tcb{bit}"] = not levels[f"tc{bit}"]
    return levels


def passes(nominal_tc):
    """(label, comment, frequency code, tc code, gates closed for the closed share or None for open)."""
    runs = [("open_low", "frequency code 0, tc code 0", 0, 0, None),
            ("open_high", "frequency code 0, tc code 15", 0, 15, None)]
    for bit in range(FREQUENCY_BITS - 1):
        runs.append((f"bit{bit}", f"frequency code {2 ** bit}", 2 ** bit, nominal_tc, {f"t{bit}"}))
    top = FREQUENCY_BITS - 1
    runs.append(("range", f"frequency code {2 ** top}", 2 ** top, nominal_tc, {f"t{top}"}))
    runs.append(("tc_low", "frequency code 63, tc code 0", 63, 0, {f"tcb{bit}" for bit in range(TC_BITS)}))
    runs.append(("tc_high", "frequency code 63, tc code 15", 63, 15, {f"tc{bit}" for bit in range(TC_BITS)}))
    return runs


def subckt(bank_text):
    match = re.search(r"^\.subckt (\S+) ", bank_text, re.M)
    if not match:
        raise ValueError("no subcircuit in the rc bank's netlist")
    return match.group(1)


def deck(bank_texts, top_text):
    """The deck for the banks' netlists, given in the order of VARIANTS."""
    if len(bank_texts) != len(VARIANTS):
        raise ValueError(f"{len(VARIANTS)} bank netlists are needed, one for each variant")
    banks = [(variant, instance, vc, switches(text), subckt(text))
             for (variant, instance, vc, _), text in zip(VARIANTS, bank_texts)]

    def node(instance, vc, name):
        return {"vss": "0", "vc": f"v({vc})[last]"}.get(name, f"v({instance}.{name})[last]")

    def tag(variant, name):
        return name if variant == "combined" else f"{variant}_{name}"

    lines = ["* a 1 us ramp on vc settles each string from zero, because an operating point with vc at the supply",
             "* can land on a false solution of the xhigh_po bodies"]
    lines += [f"v{vc} {vc} 0 pwl(0 0 1u {{vdd}})" for _, _, vc, _ in VARIANTS]
    lines.append("")
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(FREQUENCY_BITS)]
    lines += [f"vtc{bit} tc{bit} 0 0" for bit in range(TC_BITS)]
    lines += [f"vtcb{bit} tcb{bit} 0 0" for bit in range(TC_BITS)]
    lines += ["vfast fast 0 0", "vfastb fastb 0 {vdd}", "vdd vdd 0 {vdd}"]
    pins = " ".join([f"t{bit}" for bit in range(FREQUENCY_BITS)] + [f"tc{bit}" for bit in range(TC_BITS)]
                    + [f"tcb{bit}" for bit in range(TC_BITS)] + ["fast", "fastb", "vdd"])
    lines.append("")
    lines += [f"{instance} {vc} 0 {pins} {name}" for _, instance, vc, _, name in banks]
    lines += ["", "* segment ends and switch currents"]
    saves = []
    for _, instance, vc, bank, _ in banks:
        probed = sorted({end for _, drain, _, source in bank for end in (drain, source)} - {"vss", "vc"})
        saves += [f"i(v{vc})", f"v({vc})"] + [f"v({instance}.{end})" for end in probed]
    lines += textwrap.wrap(" ".join(saves), width=85, initial_indent=".save ", subsequent_indent=".save ",
                           break_on_hyphens=False)
    for _, instance, _, bank, _ in banks:
        lines += [f".save @m.{instance}.x{name}.{DEVICE}[id]" for name, *_ in bank]

    lines += ["", ".control", "* results live in the constant plot, so that they outlast each run"]
    results = []
    for variant, _, _, bank, _ in banks:
        results += [f"{kind}_{tag(variant, name)}" for kind in ("leak", "on", "segment") for name, *_ in bank]
        results += [f"{kind}_{range_name}_{variant}_pct" for kind in ("leak", "on") for range_name, *_ in RANGES]
    lines += [f"let {result} = 0" for result in sorted(results)]

    measured = {variant: set() for variant, *_ in banks}
    runs = [(range_name, prefix, fast, *run) for range_name, prefix, fast in RANGES
            for run in passes(nominal_tc_code(top_text))]
    for range_name, prefix, fast, label, comment, code, tc_code, closed_gates in runs:
        levels = gate_levels(code, tc_code)
        lines += ["", f"* {prefix}{label}: {comment}, {range_name} range"]
        lines += [f"alter vfast dc = {'$&supply' if fast else 0}", f"alter vfastb dc = {0 if fast else '$&supply'}"]
        for pin in [f"t{bit}" for bit in range(FREQUENCY_BITS)]:
            lines.append(f"alter v{pin} dc = {'$&supply' if levels[pin] else 0}")
        for bit in range(TC_BITS):
            for pin in (f"tc{bit}", f"tcb{bit}"):
                lines.append(f"alter v{pin} dc = {'$&supply' if levels[pin] else 0}")
        lines += ["tran 20n 8u uic", "let last = length(time) - 1"]
        for variant, instance, vc, bank, _ in banks:
            lines.append(f"let string_current = abs(i(v{vc})[last])")
            for name, drain, gate, source in bank:
                if not in_range(name, prefix):
                    continue
                drop = f"({node(instance, vc, drain)} - {node(instance, vc, source)})"
                current = f"@m.{instance}.x{name}.{DEVICE}[id]"
                if closed_gates is None and not levels[gate] and name not in measured[variant]:
                    measured[variant].add(name)
                    lines += [f"let const.segment_{tag(variant, name)} = {drop}/string_current",
                              f"let drain = {current}",
                              "let leak = 100*abs(drain[last])/string_current",
                              f"let const.leak_{tag(variant, name)} = leak",
                              f"if leak gt const.leak_{range_name}_{variant}_pct",
                              f"  let const.leak_{range_name}_{variant}_pct = leak", "end"]
                elif closed_gates is not None and gate in closed_gates:
                    lines += [f"let drain = {current}",
                              f"let share = 100*({drop}/abs(drain[last]))/const.segment_{tag(variant, name)}",
                              f"let const.on_{tag(variant, name)} = share",
                              f"if share gt const.on_{range_name}_{variant}_pct",
                              f"  let const.on_{range_name}_{variant}_pct = share", "end"]
        lines.append("destroy")
    for variant, _, _, bank, _ in banks:
        unmeasured = {name for name, *_ in bank} - measured[variant]
        if unmeasured:
            raise ValueError(f"no run holds these switches of the {variant} variant open: {sorted(unmeasured)}")

    lines += ["", "setplot const"]
    for variant, _, _, bank, _ in banks:
        for kind in ("on", "leak"):
            slow, fast = (f"{kind}_{range_name}_{variant}_pct" for range_name, *_ in RANGES)
            lines += [f"let switch_{kind}_{variant}_pct = max({slow}, {fast})",
                      f"let switch_{kind}_fast_{variant}_pct = {fast}"]
        for _, prefix, _ in RANGES:
            names = [name for name, *_ in bank if in_range(name, prefix)]
            lines += ["print " + " ".join(f"on_{tag(variant, name)}" for name in names),
                      "print " + " ".join(f"leak_{tag(variant, name)}" for name in names)]
    # the rows hold the worst of both variants and both ranges; the fast figures stand beside them
    lines += ["let switch_on_pct = max(switch_on_combined_pct, switch_on_other_pct)",
              "let switch_leak_pct = max(switch_leak_combined_pct, switch_leak_other_pct)",
              "let switch_on_fast_pct = max(switch_on_fast_combined_pct, switch_on_fast_other_pct)",
              "let switch_leak_fast_pct = max(switch_leak_fast_combined_pct, switch_leak_fast_other_pct)",
              "print " + " ".join(f"switch_{kind}_{variant}_pct" for kind in ("on", "leak") for variant, *_ in banks),
              "print switch_on_pct switch_leak_pct switch_on_fast_pct switch_leak_fast_pct", ".endc", ".end"]
    return HEADER + "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", type=Path, help="file to write; standard output without it")
    args = parser.parse_args(argv)
    text = deck([(ROOT / "spice" / file_name).read_text() for *_, file_name in VARIANTS],
                (ROOT / "spice" / "rcosc.spice").read_text())
    if args.output:
        args.output.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
