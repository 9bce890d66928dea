"""Types out benches/bank_switches.sp from the switches of spice/rc_bank.spice.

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

HEADER = """closed share and open leakage of every switch of the rc bank, with vc at the supply
* typed out by scripts/bank_switches.py (make bank-switches); change the script, not this file
.include ../spice/rcosc.spice

.param supply = {vdd}
.csparam supply = {vdd}

* a 1 us ramp on vc settles the string from zero, because an operating point with vc at the supply can
* land on a false solution of the xhigh_po bodies
vvc vc 0 pwl(0 0 1u {vdd})

"""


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


def node(name):
    return "0" if name == "vss" else f"v(xbank.{name})[last]"


def deck(bank_text, top_text):
    bank = switches(bank_text)
    names = [name for name, *_ in bank]
    lines = [f"vt{bit} t{bit} 0 0" for bit in range(FREQUENCY_BITS)]
    lines += [f"vtc{bit} tc{bit} 0 0" for bit in range(TC_BITS)]
    lines += [f"vtcb{bit} tcb{bit} 0 0" for bit in range(TC_BITS)]
    pins = " ".join([f"t{bit}" for bit in range(FREQUENCY_BITS)] + [f"tc{bit}" for bit in range(TC_BITS)]
                    + [f"tcb{bit}" for bit in range(TC_BITS)])
    lines += ["", f"xbank vc 0 {pins} rc_bank", "", "* segment ends and switch currents"]
    probed = sorted({end for _, drain, _, source in bank for end in (drain, source)} - {"vss"})
    saves = " ".join(["i(vvc)", "v(vc)"] + [f"v(xbank.{end})" for end in probed])
    lines += textwrap.wrap(saves, width=85, initial_indent=".save ", subsequent_indent=".save ",
                           break_on_hyphens=False)
    lines += [f".save @m.xbank.x{name}.{DEVICE}[id]" for name in names]

    lines += ["", ".control", "* results live in the constant plot, so that they outlast each run"]
    results = sorted([f"{kind}_{name}" for kind in ("leak", "on", "segment") for name in names]
                     + ["leak_pct", "on_pct"])
    lines += [f"let {result} = 0" for result in results]

    measured = set()
    for label, comment, code, tc_code, closed_gates in passes(nominal_tc_code(top_text)):
        levels = gate_levels(code, tc_code)
        lines += ["", f"* {label}: {comment}"]
        for pin in [f"t{bit}" for bit in range(FREQUENCY_BITS)]:
            lines.append(f"alter v{pin} dc = {'$&supply' if levels[pin] else 0}")
        for bit in range(TC_BITS):
            for pin in (f"tc{bit}", f"tcb{bit}"):
                lines.append(f"alter v{pin} dc = {'$&supply' if levels[pin] else 0}")
        lines += ["tran 20n 8u uic", "let last = length(time) - 1", "let string_current = abs(i(vvc)[last])"]
        for name, drain, gate, source in bank:
            drop = f"({node(drain)} - {node(source)})"
            if closed_gates is None and not levels[gate] and name not in measured:
                measured.add(name)
                lines += [f"let const.segment_{name} = {drop}/string_current",
                          f"let drain = @m.xbank.x{name}.{DEVICE}[id]",
                          "let leak = 100*abs(drain[last])/string_current",
                          f"let const.leak_{name} = leak",
                          "if leak gt const.leak_pct", "  let const.leak_pct = leak", "end"]
            elif closed_gates is not None and gate in closed_gates:
                lines += [f"let drain = @m.xbank.x{name}.{DEVICE}[id]",
                          f"let share = 100*({drop}/abs(drain[last]))/const.segment_{name}",
                          f"let const.on_{name} = share",
                          "if share gt const.on_pct", "  let const.on_pct = share", "end"]
        lines.append("destroy")
    unmeasured = set(names) - measured
    if unmeasured:
        raise ValueError(f"no run holds these switches open: {sorted(unmeasured)}")

    lines += ["", "setplot const", "let switch_on_pct = on_pct", "let switch_leak_pct = leak_pct",
              "print " + " ".join(f"on_{name}" for name in names),
              "print " + " ".join(f"leak_{name}" for name in names),
              "print switch_on_pct switch_leak_pct", ".endc", ".end"]
    return HEADER + "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", type=Path, help="file to write; standard output without it")
    args = parser.parse_args(argv)
    text = deck((ROOT / "spice" / "rc_bank.spice").read_text(), (ROOT / "spice" / "rcosc.spice").read_text())
    if args.output:
        args.output.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
