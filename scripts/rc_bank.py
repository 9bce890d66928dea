"""Types out spice/rc_bank.spice from the trim law, the kit's sheet formulas and the fitted scale factors."""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# law, in units of the string at code 63
STRING_OHM = 4.926e6
FINE_STEP = 0.00745
BOUNDARY_STEP = 0.006
TC_LSB_SHARE = 0.018
BASE_XHIGH_SHARE = 0.09
HIGH_PER_XHIGH = 3.83
BASE_HIGH_PIECES = 8
# each half of the base pair, nine tc lsb pairs; the variant keeps one half and straps the other
BASE_PAIR_SHARE = 0.162

# scale factors, which scripts/fit_rc_bank.py (make rc-bank-fit) types out from the run log of the
# bank_fit bench, the 64 discharge times of the bank alone at tt. they take in the switches and the
# string's own capacitance and must be refitted after any change of size
FIT = {
    "base": 0.979370805837523, "range": 1.0212064734147503,
    "bit4": 1.0111850694224525, "bit3": 1.0062259075507198, "bit2": 1.0042562505307584,
    "bit1": 1.0147454103771607, "bit0": 1.0656648037549699,
    "step4": 0.9879499128324927, "step3": 0.9878147514214908, "step2": 0.9880196461062603,
    "step1": 0.9776347130128045, "step0": 0.9343785901414463,
}

# the fast string, in units of its own string at code 63; its law counts 100 ns of core delay and charge
# pulse against the slow string's 0.7 us, so its resistors make a smaller share of the period. Its scale
# is set on the joined oscillator, whose core and wiring add about a fifth to the bank's own capacitance
FAST_STRING_OHM = 0.988e6
# the period model of the joined oscillator steps about 9 % above this law near code 63 at tt, because
# little of the core's delay stays fixed there, so 0.67 % is kept for a largest step near 0.73 %. It
# spans under 1 % more than the 20.3 % each way needs, so the string must be centred within a code
FAST_FINE_STEP = 0.0067
FAST_ALLOWANCE = 100e-9
FAST_PERIOD_63 = 804e-9
SLOW_ALLOWANCE = 0.7e-6
SLOW_PERIOD_63 = 25.13e-6

# scale factors of the fast string, typed out like FIT from the bank_fast_fit bench
FAST_FIT = {
    "base": 1.0225, "range": 1.1697117411958187,
    "bit4": 1.1026987051798454, "bit3": 1.0950823110490595, "bit2": 1.090498734806773,
    "bit1": 1.0867456182234239, "bit0": 1.0845511625924755,
    "step4": 1.1088181043157288, "step3": 1.1071536195481035, "step2": 1.1065031095666547,
    "step1": 1.1062348786397194, "step0": 1.1032851423535865,
}

BIT_SWITCH_W = {4: 1, 3: 1, 2: 2, 1: 4, 0: 7}
STEP_SWITCH_W = {4: 2, 3: 4, 2: 7, 1: 14, 0: 28}
PAIR_SWITCH_W = {3: 1, 2: 1, 1: 1, 0: 2}
PAIR_NAMES = {3: "msb", 2: "third", 1: "second", 0: "lsb"}
WIDTH_NAMES = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41"}

# each range's string, joined to vc by a transmission gate at its own vc end. The fast string puts its
# tc pairs above the fine bits and step0 at vss. Its widest switches carry a gate capacitance near a
# fifth of C_f, and above the 290 kohm of the pairs that capacitance hid the lower segments from the
# discharge; at vss it sees only the few kohm below it. Its switches are sized at their own nodes
RANGES = {
    "slow": {"prefix": "", "string_ohm": STRING_OHM, "fine_step": FINE_STEP, "fit": FIT, "switch_scale": 1,
             "composition": 1.0, "pairs_at_vss": True},
    "fast": {"prefix": "fast_", "string_ohm": FAST_STRING_OHM, "fine_step": FAST_FINE_STEP, "fit": FAST_FIT,
             "switch_scale": None,
             "composition": (1 - FAST_ALLOWANCE / FAST_PERIOD_63) / (1 - SLOW_ALLOWANCE / SLOW_PERIOD_63),
             "pairs_at_vss": False},
}

# on-resistance times width of the lvt switch (l=0.15, gate at 1.6 v, ss, 0 c) against its source
# voltage, from operating points at 10 mv across it; the fast switches are sized from it to a share
# of their segment below the 1 % rule, at the highest source voltage that each sees while closed
SWITCH_OHM_UM = ((0.0, 795), (0.1, 862), (0.2, 952), (0.3, 1080), (0.4, 1270), (0.5, 1582), (0.6, 2189),
                 (0.7, 3857))
SIZING_SUPPLY = 1.6
SIZING_SHARE = 0.006

# transmission gates at the vc ends: svt nfet, because an lvt one leaks nanoamperes from vc at ff and
# 70 c, and hvt pfet, which pulls the capacitor the last stretch to vdd
GATE_N = "w=2 l=0.15"
GATE_P = "w=8 l=0.5"

# the half of the base pair that each variant keeps, and its file and subcircuit
VARIANTS = {
    "combined": {"kept": "h", "subckt": "rc_bank", "file": "rc_bank.spice"},
    "other": {"kept": "x", "subckt": "rc_bank_other", "file": "rc_bank_other.spice"},
}

# SkyWater SKY130 PDK, combined ngspice models, models_resistors: 2K Ohm/sq and 300 Ohm/sq poly
# resistors at tt
XHIGH_SHEET = 2000.0
XHIGH_HEAD = 188.2
HIGH_SHEET = 325.0
HIGH_HEAD = 345.8312


def xhigh_length(ohm, width):
    narrow = width - 0.056 - 0.0672 * max(0.69 - width, 0)
    return (ohm - 2 * XHIGH_HEAD / (narrow + 1.41)) * narrow / XHIGH_SHEET + 0.0592


def high_length(ohm, width):
    narrow = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return (ohm - HIGH_HEAD / (narrow + 0.1558)) * narrow / HIGH_SHEET - 0.247


class Netlist:
    def __init__(self, notes, prefix="", switch_scale=1):
        self.lines = []
        self.nodes = []
        self.notes = notes
        self.prefix = prefix
        self.switch_scale = switch_scale

    def node(self, name):
        return name if name in PINS or name.startswith("vc_") else self.prefix + name

    def add(self, line, name, nodes):
        note = self.notes.get(name) if not self.prefix else None
        self.lines.append(f"{line} $ {note}" if note else line)
        self.nodes += [node for node in nodes if node not in self.nodes]

    def resistor(self, name, top, bottom, material, width, ohm):
        if material == "x":
            device, length = "xhigh_po", xhigh_length(ohm, width)
        else:
            device, length = "high_po", high_length(ohm, width)
        top, bottom = self.node(top), self.node(bottom)
        self.add(f"x{self.prefix}{name} {top} {bottom} vss sky130_fd_pr__res_{device}_{WIDTH_NAMES[width]} l={length:.3f}",
                 name, (top, bottom))

    def switch(self, name, drain, gate, source, width):
        width = max(1, round(width * self.switch_scale)) if self.switch_scale else width
        area, perimeter = width * 0.29, 2 * width + 0.58
        drain, source = self.node(drain), self.node(source)
        self.add(f"x{self.prefix}{name} {drain} {gate} {source} vss sky130_fd_pr__nfet_01v8_lvt w={width:g} l=0.15 "
                 f"ad={area:.3g} as={area:.3g} pd={perimeter:.3g} ps={perimeter:.3g}", name, (drain, source))

    def composed(self, name, top, bottom, ohm, xhigh_width, pieces=1):
        """A segment of both materials in the frequency segments' ratio, xhigh_po first."""
        xhigh = ohm / (1 + HIGH_PER_XHIGH)
        self.resistor(f"{name}_x", top, f"{name}_x", "x", xhigh_width, xhigh)
        above = f"{name}_x"
        for piece in range(pieces):
            below = bottom if piece == pieces - 1 else f"{name}_h{piece + 1}"
            self.resistor(f"{name}_h{piece + 1}" if pieces > 1 else f"{name}_h", above, below, "h", 0.35,
                          (ohm - xhigh) / pieces)
            above = below


NOTES = {
    "base_x1": "xhigh_po share of the fixed string, at vc where the nodes swing most",
    "base_pair_x": "xhigh_po half of the base pair",
    "base_pair_h": "high_po half of the base pair, equal to the other half at tt",
    "base_h1": "eighth of the rest of the base high_po, narrow poly keeps its substrate capacitance low",
    "range_x": "range segment, xhigh_po and high_po in the frequency segments' ratio",
    "range_h1": "half of the range segment's high_po",
    "range_switch": "under 3 kohm at ss with 0.7 v on its source, 1 % of the segment is 12 kohm",
    "bit4_1_x": "4 d1 unit, a fifth xhigh_po in wide poly for matching",
    "bit4_1_h": "4 d1 unit, four fifths high_po",
    "bit4_switch": "1 % of its 600 kohm needs under 6 kohm",
    "step4_x": "16 (d2 - d1), composed like the units",
    "step4_switch": "1 % of its 150 kohm needs under 1.5 kohm",
    "step4_range": "same as the bit switch",
    "bit3_switch": "1 % of its 300 kohm",
    "step3_x": "8 (d2 - d1)",
    "step3_switch": "1 % of its 75 kohm",
    "step3_range": "same as the bit switch",
    "bit2_x": "one 4 d1 unit",
    "bit2_switch": "1 % of its 150 kohm",
    "step2": "4 (d2 - d1), high_po alone, too short to compose",
    "step2_switch": "1 % of its 37 kohm",
    "step2_range": "same as the bit switch",
    "bit1": "2 d1, high_po alone",
    "bit1_switch": "1 % of its 75 kohm",
    "step1": "2 (d2 - d1)",
    "step1_switch": "1 % of its 18 kohm, about 125 ohm at ss with 0.45 v on its source",
    "step1_range": "same as the bit switch",
    "bit0": "d1",
    "bit0_switch": "1 % of its 38 kohm",
    "step0": "d2 - d1",
    "step0_switch": "1 % of its 9 kohm needs under 90 ohm",
    "step0_range": "same as the bit switch",
    "pair_msb_x": "8 p0 of xhigh_po",
    "pair_msb_x_switch": "shorts the xhigh_po half when tc3 is high",
    "pair_msb_h": "8 p0 of high_po, equal to its pair at tt",
    "pair_msb_h_switch": "shorts the high_po half when tc3 is low",
    "pair_third_x": "4 p0", "pair_third_h": "4 p0",
    "pair_second_x": "2 p0", "pair_second_h": "2 p0",
    "pair_lsb_x": "p0 of xhigh_po, 1.8 % of the string at code 63",
    "pair_lsb_x_switch": "1 % of its 91 kohm at the grounded end",
    "pair_lsb_h": "p0 of high_po",
    "pair_lsb_h_switch": "same as its pair",
}

HEADER = """* typed out by scripts/rc_bank.py (make rc-bank); change the script, not this file
.subckt {subckt} vc vss t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 fast fastb vdd

* range gates; vdd only biases the pfet wells. Each capacitor sits with its string behind its gate, so
* the discharge current never crosses a gate and only vc's own load sees the gate's resistance
{gates}

* timing capacitors
xcap1 vc_slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf unit, four give 3.93 pf in 1936 um2
xcap2 vc_slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf unit
xcap3 vc_slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf unit
xcap4 vc_slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pf unit
xcap_fast vc_fast vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.50 pf, bottom plate on vss

* tcb3 .. tcb0 are the complements of the tc pins, and fastb that of fast, made in the top level

* switch sizes hold each closed switch under 1 % of its segment at ss, 1.6 v, 0 c with vc at vdd;
* lvt devices because the upper switches see up to 0.7 v on their sources
"""

PINS = ("vc", "vss", *(f"t{bit}" for bit in range(6)), *(f"tc{bit}" for bit in range(4)),
        *(f"tcb{bit}" for bit in range(4)), "fast", "fastb", "vdd")

# (range, device, gate pin, well) of each transmission gate
GATES = (("slow", "n", "fastb", "vss"), ("slow", "p", "fast", "vdd"),
         ("fast", "n", "fast", "vss"), ("fast", "p", "fastb", "vdd"))

SECTIONS = {
    "base": "* base, a fixed share of xhigh_po above high_po",
    "pair": "* base pair of equal halves; the variant centred on the kit's other model set keeps the xhigh_po\n"
            "* half, because that set's xhigh_po coefficient is 1e-3 smaller and its width rule makes the half\n"
            "* 29 % smaller, and the variant centred on the combined models keeps the high_po half. The other\n"
            "* half is strapped by metal and stays on the net as a shorted device",
    "range": "* range segment",
    4: "* segment lengths are fitted to simulated discharge times and absorb the switches and the string\n"
       "* capacitance, so they are not plain multiples of d1 and must not be rounded to them\n\n* bit 4",
    3: "* bit 3",
    2: "* bit 2",
    1: "* bit 1, high_po alone, because its share moves the composite coefficient by under 0.02e-3",
    0: "* bit 0",
    "pairs": "* tc pairs below the frequency segments: each bit of the tc code swaps equal resistances of the two\n"
             "* materials, so the string keeps its length while its coefficient moves by the pair's share\n\n* tc bit 3",
}

FAST_SECTIONS = {
    "base": "* fast string, the slow string's law and composition on its own scale; its tc pairs take the same\n"
            "* tc pins, so one tc code serves both ranges\n\n* fast base",
    "pair": "* fast base pair, strapped like the slow one",
    "range": "* fast range segment",
    **{bit: f"* fast bit {bit}" for bit in range(5)},
    "pairs": "* fast tc bit 3",
}


def gate_lines():
    lines = []
    for range_name, kind, gate, well in GATES:
        device, size = ("nfet_01v8", GATE_N) if kind == "n" else ("pfet_01v8_hvt", GATE_P)
        width = float(size.split()[0][2:])
        area, perimeter = width * 0.29, 2 * width + 0.58
        lines.append(f"x{range_name}_gate_{kind} vc {gate} vc_{range_name} {well} sky130_fd_pr__{device} {size} "
                     f"ad={area:.3g} as={area:.3g} pd={perimeter:.3g} ps={perimeter:.3g}")
    return "\n".join(lines)


def switch_ohm_um(source):
    if not 0 <= source <= SWITCH_OHM_UM[-1][0]:
        raise ValueError(f"no switch sized with {source:.3f} v on its source")
    for (low, low_ohm), (high, high_ohm) in zip(SWITCH_OHM_UM, SWITCH_OHM_UM[1:]):
        if source <= high:
            return low_ohm + (high_ohm - low_ohm) * (source - low) / (high - low)


def pin_levels(code, tc_code):
    levels = {f"t{bit}": code >> bit & 1 for bit in range(6)}
    for bit in range(4):
        levels[f"tc{bit}"] = tc_code >> bit & 1
        levels[f"tcb{bit}"] = 1 - levels[f"tc{bit}"]
    return levels


def sized_widths(groups, switches):
    """Width of each switch from the highest voltage on its source while it is closed, vc at the sizing supply.

    groups are (name, ohm, gates that short it) from vc to vss, switches (name, group, gate).
    """
    states = [pin_levels(code, tc_code) for code in range(64) for tc_code in range(16)]
    order = [name for name, _, _ in groups]
    widths = {}
    for name, group, gate in switches:
        below = order.index(group) + 1
        worst = 0.0
        for levels in states:
            if not levels[gate]:
                continue
            ohms = [0.0 if any(levels[short] for short in shorts) else ohm for _, ohm, shorts in groups]
            worst = max(worst, SIZING_SUPPLY * sum(ohms[below:]) / sum(ohms))
        segment = dict((group_name, ohm) for group_name, ohm, _ in groups)[group]
        widths[name] = math.ceil(switch_ohm_um(worst) / (SIZING_SHARE * segment))
    return widths


def string(range_name, kept, notes):
    """Lines of one range's string from its vc end to vss, with its section labels."""
    law = RANGES[range_name]
    fit, string_ohm = law["fit"], law["string_ohm"]
    fine_step = law["fine_step"]
    fine = fine_step * string_ohm
    range_ohm = (string_ohm + 31 * fine) * (1 + BOUNDARY_STEP) - string_ohm
    coarse = fine_step * (string_ohm + range_ohm)
    pair_ohm = TC_LSB_SHARE * string_ohm * law["composition"]
    base_ohm = (string_ohm - 15 * pair_ohm) * fit["base"]
    base_xhigh = BASE_XHIGH_SHARE * string_ohm * law["composition"] * fit["base"]
    base_pair = BASE_PAIR_SHARE * string_ohm * law["composition"] * fit["base"]
    labels = SECTIONS if range_name == "slow" else FAST_SECTIONS
    units = {4: (4, 4), 3: (2, 4), 2: (1, 4), 1: (1, 2), 0: (1, 1)}
    bit_ohm = {bit: size * fine * fit[f"bit{bit}"] for bit, (_, size) in units.items()}
    step_ohm = {bit: 2 ** bit * (coarse - fine) * fit[f"step{bit}"] for bit in units}

    # groups and switches from vc to vss
    pairs = []
    for bit in (3, 2, 1, 0):
        pairs += [(f"pair_{PAIR_NAMES[bit]}_x", 2 ** bit * pair_ohm, (f"tc{bit}",)),
                  (f"pair_{PAIR_NAMES[bit]}_h", 2 ** bit * pair_ohm, (f"tcb{bit}",))]
    fine_bits = []
    for bit in (4, 3, 2, 1, 0):
        fine_bits += [(f"bit{bit}", units[bit][0] * bit_ohm[bit], (f"t{bit}",)),
                      (f"step{bit}", step_ohm[bit], (f"t{bit}", "t5"))]
    groups = [("base", base_ohm, ()), ("range", range_ohm * fit["range"], ("t5",))]
    groups += fine_bits + pairs if law["pairs_at_vss"] else pairs + fine_bits
    if law["switch_scale"]:
        widths = {"range_switch": 1,
                  **{f"bit{bit}_switch": width for bit, width in BIT_SWITCH_W.items()},
                  **{f"step{bit}_switch": width for bit, width in STEP_SWITCH_W.items()},
                  **{f"step{bit}_range": width for bit, width in STEP_SWITCH_W.items()},
                  **{f"pair_{PAIR_NAMES[bit]}_{half}_switch": width for bit, width in PAIR_SWITCH_W.items()
                     for half in "xh"}}
    else:
        switches = [("range_switch", "range", "t5")]
        for bit in (4, 3, 2, 1, 0):
            switches += [(f"bit{bit}_switch", f"bit{bit}", f"t{bit}"), (f"step{bit}_switch", f"step{bit}", f"t{bit}"),
                         (f"step{bit}_range", f"step{bit}", "t5")]
        for bit in (3, 2, 1, 0):
            name = f"pair_{PAIR_NAMES[bit]}"
            switches += [(f"{name}_x_switch", f"{name}_x", f"tc{bit}"), (f"{name}_h_switch", f"{name}_h", f"tcb{bit}")]
        widths = sized_widths(groups, switches)

    body = Netlist(notes, law["prefix"], law["switch_scale"])
    vc_end = f"vc_{range_name}"
    fine_top, pairs_top = ("bit4_top", "tc3_top") if law["pairs_at_vss"] else ("tc3_top", "bit4_top")
    fine_bottom, pairs_bottom = ("tc3_top", "vss") if law["pairs_at_vss"] else ("vss", "bit4_top")
    sections = []

    def section(key):
        sections.append((len(body.lines), labels[key]))

    section("base")
    body.resistor("base_x1", vc_end, "base_x1", "x", 0.35, base_xhigh)

    section("pair")
    for half in ("x", "h"):
        if half == kept:
            top, bottom = "base_x1", "base_pair"
        else:
            top = bottom = "base_x1" if half == "x" else "base_pair"
        body.resistor(f"base_pair_{half}", top, bottom, half, 0.35, base_pair)
    above = "base_pair"
    for piece in range(BASE_HIGH_PIECES):
        below = "range_top" if piece == BASE_HIGH_PIECES - 1 else f"base_h{piece + 1}"
        body.resistor(f"base_h{piece + 1}", above, below, "h", 0.35,
                      (base_ohm - base_xhigh - base_pair) / BASE_HIGH_PIECES)
        above = below

    section("range")
    body.composed("range", "range_top", fine_top, range_ohm * fit["range"], 0.69, pieces=2)
    body.switch("range_switch", "range_top", "t5", fine_top, widths["range_switch"])

    def fine_section():
        for bit in (4, 3, 2, 1, 0):
            section(bit)
            top = f"bit{bit}_top"
            count, _ = units[bit]
            above = top
            for unit in range(count):
                below = f"step{bit}_top" if unit == count - 1 else f"bit{bit}_{unit + 1}"
                name = f"bit{bit}_{unit + 1}" if count > 1 else f"bit{bit}"
                if bit >= 2:
                    body.composed(name, above, below, bit_ohm[bit], 1.41)
                else:
                    body.resistor(name, above, below, "h", 0.35, bit_ohm[bit])
                above = below
            body.switch(f"bit{bit}_switch", top, f"t{bit}", f"step{bit}_top", widths[f"bit{bit}_switch"])
            bottom = f"bit{bit - 1}_top" if bit else fine_bottom
            if bit >= 3:
                body.composed(f"step{bit}", f"step{bit}_top", bottom, step_ohm[bit], 1.41)
            else:
                body.resistor(f"step{bit}", f"step{bit}_top", bottom, "h", 0.35, step_ohm[bit])
            body.switch(f"step{bit}_switch", f"step{bit}_top", f"t{bit}", bottom, widths[f"step{bit}_switch"])
            body.switch(f"step{bit}_range", f"step{bit}_top", "t5", bottom, widths[f"step{bit}_range"])

    def pair_section():
        for bit in (3, 2, 1, 0):
            label = labels["pairs"] if bit == 3 else f"* {law['prefix'].replace('_', ' ')}tc bit {bit}"
            sections.append((len(body.lines), label))
            name = f"pair_{PAIR_NAMES[bit]}"
            top, middle = f"tc{bit}_top", f"tc{bit}_mid"
            bottom = f"tc{bit - 1}_top" if bit else pairs_bottom
            body.resistor(f"{name}_x", top, middle, "x", 0.35, 2 ** bit * pair_ohm)
            body.switch(f"{name}_x_switch", top, f"tc{bit}", middle, widths[f"{name}_x_switch"])
            body.resistor(f"{name}_h", middle, bottom, "h", 0.35, 2 ** bit * pair_ohm)
            body.switch(f"{name}_h_switch", middle, f"tcb{bit}", bottom, widths[f"{name}_h_switch"])

    if law["pairs_at_vss"]:
        fine_section()
        pair_section()
    else:
        pair_section()
        fine_section()

    lines = []
    marks = dict(sections)
    for index, line in enumerate(body.lines):
        if index in marks:
            lines += ["", marks[index]]
        lines.append(line)
    return lines, body.nodes


def netlist(variant="combined"):
    if variant not in VARIANTS:
        raise ValueError(f"no variant {variant!r}, only {' and '.join(VARIANTS)}")
    kept = VARIANTS[variant]["kept"]
    strapped = "x" if kept == "h" else "h"
    notes = {**NOTES, f"base_pair_{strapped}": NOTES[f"base_pair_{strapped}"] + ", strapped in this variant"}

    lines, nodes = [], []
    for range_name in RANGES:
        range_lines, range_nodes = string(range_name, kept, notes)
        lines += range_lines
        nodes += [node for node in range_nodes if node not in nodes]
    lines += ["", "* wire estimate"]
    for node in nodes:
        if node == "vss":
            continue
        lines.append(f"cw_{node} {node} vss {'2f' if node.endswith('_top') else '1f'}")
    subckt = VARIANTS[variant]["subckt"]
    return HEADER.format(subckt=subckt, gates=gate_lines()) + "\n".join(lines) + f"\n\n.ends {subckt}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", type=Path, help="file to write; standard output without it")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="combined",
                        help="the model set on which the tc range is centred")
    args = parser.parse_args(argv)
    text = netlist(args.variant)
    if args.output:
        args.output.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
