#!/usr/bin/env python3
"""Turn a flat gate-level Verilog netlist of sky130_fd_sc_hd cells into a SPICE subcircuit.

An assign between nets merges them into one SPICE node. No buffer is added.
"""

import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("vdd", "vss")
# ngspice takes both as ground
RESERVED = {"0", "gnd"}

DECLARATIONS = {"input", "output", "inout", "wire", "reg", "logic", "tri"}
REJECTED = {
    "always", "always_ff", "always_comb", "always_latch", "initial", "generate",
    "genvar", "function", "task", "defparam", "parameter", "localparam",
    "specify", "supply0", "supply1", "tri0", "tri1", "wand", "wor", "trireg",
    "primitive", "interface", "package", "class", "for", "if", "case",
    "and", "nand", "or", "nor", "xor", "xnor", "not", "buf", "bufif0",
    "bufif1", "notif0", "notif1", "pullup", "pulldown", "assert", "property",
}

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{},;.:=\#])
    | (?P<other>\S)
    """,
    re.VERBOSE,
)


class ConversionError(Exception):
    pass


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def __repr__(self):
        return f"{self.text!r} (line {self.line})"


def strip_comments(text):
    # keep newlines so that messages can give line numbers
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.S)
    text = re.sub(r"//[^\n]*", blank, text)
    text = re.sub(r"\(\*.*?\*\)", blank, text, flags=re.S)
    return text


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            tokens.append(Token("name", value[1:], line))
        elif kind != "space":
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        position = self.index + offset
        if position < len(self.tokens):
            return self.tokens[position]
        return Token("end", "", self.tokens[-1].line if self.tokens else 1)

    def take(self):
        token = self.peek()
        if token.kind == "end":
            raise ConversionError(f"line {token.line}: netlist ends early")
        self.index += 1
        return token

    def expect(self, text):
        token = self.take()
        if token.text != text:
            raise ConversionError(f"line {token.line}: expected {text!r}, found {token.text!r}")
        return token

    def name(self):
        token = self.take()
        if token.kind != "name":
            raise ConversionError(f"line {token.line}: expected a name, found {token.text!r}")
        return token

    def at(self, text):
        token = self.peek()
        return token.kind != "end" and token.text == text


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.widths = {}
        self.instances = []
        self.assigns = []


def parse_range(parser):
    parser.expect("[")
    high = parser.take()
    parser.expect(":")
    low = parser.take()
    parser.expect("]")
    if high.kind != "number" or low.kind != "number":
        raise ConversionError(f"line {high.line}: range bounds must be plain numbers")
    return int(high.text), int(low.text)


def declare(module, name_token, bounds):
    name = name_token.text
    if name in module.widths and module.widths[name] != bounds:
        raise ConversionError(f"line {name_token.line}: {name} declared twice with different widths")
    module.widths[name] = bounds


def parse_declaration(parser, module, keyword, ansi=False):
    direction = keyword.text if keyword.text in ("input", "output", "inout") else None
    if direction and parser.peek().text in ("wire", "reg", "logic"):
        parser.take()
    if parser.at("signed"):
        parser.take()
    bounds = parse_range(parser) if parser.at("[") else None
    while True:
        name_token = parser.name()
        declare(module, name_token, bounds)
        if direction:
            module.directions[name_token.text] = direction
            if ansi:
                module.ports.append(name_token.text)
        if parser.at("[") or parser.at("="):
            raise ConversionError(f"line {name_token.line}: arrays and initial values are not understood")
        if ansi:
            # an ANSI port list goes on with either another name or the next declaration
            if parser.at(",") and parser.peek(1).kind == "name" and parser.peek(1).text not in DECLARATIONS:
                parser.take()
                continue
            return
        if parser.at(","):
            parser.take()
            continue
        parser.expect(";")
        return


def parse_reference(parser):
    """A net expression as (kind, name, index, line) bits, most significant first."""
    token = parser.peek()
    if token.text == "{":
        parser.take()
        bits = []
        while True:
            bits.extend(parse_reference(parser))
            if parser.at(","):
                parser.take()
                continue
            parser.expect("}")
            return bits
    if token.kind in ("constant", "number"):
        raise ConversionError(
            f"line {token.line}: constant {token.text} in the netlist needs a tie cell; "
            "map it with hilomap before conversion"
        )
    name_token = parser.name()
    if not parser.at("["):
        return [("whole", name_token.text, None, name_token.line)]
    parser.take()
    high = parser.take()
    if high.kind != "number":
        raise ConversionError(f"line {high.line}: bit select {high.text!r} is not understood")
    if parser.at(":"):
        parser.take()
        low = parser.take()
        if low.kind != "number":
            raise ConversionError(f"line {low.line}: part select {low.text!r} is not understood")
        parser.expect("]")
        step = -1 if int(high.text) >= int(low.text) else 1
        return [
            ("bit", name_token.text, index, name_token.line)
            for index in range(int(high.text), int(low.text) + step, step)
        ]
    parser.expect("]")
    return [("bit", name_token.text, int(high.text), name_token.line)]


def parse_instance(parser, module, cell_token):
    if parser.at("#"):
        raise ConversionError(f"line {cell_token.line}: parameters on instance of {cell_token.text} are not understood")
    instance_token = parser.name()
    parser.expect("(")
    pins = {}
    if not parser.at(")"):
        while True:
            if not parser.at("."):
                token = parser.peek()
                raise ConversionError(
                    f"line {token.line}: instance {instance_token.text} connects by position; "
                    "only named connections (.PIN(net)) are understood"
                )
            parser.take()
            pin_token = parser.name()
            parser.expect("(")
            if parser.at(")"):
                raise ConversionError(
                    f"line {pin_token.line}: port {pin_token.text} of {instance_token.text} "
                    f"({cell_token.text}) is unconnected"
                )
            bits = parse_reference(parser)
            parser.expect(")")
            if pin_token.text in pins:
                raise ConversionError(f"line {pin_token.line}: port {pin_token.text} of {instance_token.text} connected twice")
            pins[pin_token.text] = (bits, pin_token.line)
            if parser.at(","):
                parser.take()
                continue
            break
    parser.expect(")")
    parser.expect(";")
    module.instances.append((cell_token.text, instance_token.text, pins, cell_token.line))


def parse_assign(parser, module, keyword):
    while True:
        left = parse_reference(parser)
        parser.expect("=")
        token = parser.peek()
        right = parse_reference(parser)
        if not parser.at(",") and not parser.at(";"):
            raise ConversionError(f"line {token.line}: only assigns between nets are understood, not expressions")
        module.assigns.append((left, right, keyword.line))
        if parser.at(","):
            parser.take()
            continue
        parser.expect(";")
        return


def parse_module(parser):
    module = Module(parser.name().text)
    if parser.at("#"):
        raise ConversionError(f"module {module.name}: parameters are not understood")
    if parser.at("("):
        parser.take()
        if not parser.at(")"):
            while True:
                token = parser.peek()
                if token.text in ("input", "output", "inout"):
                    parse_declaration(parser, module, parser.take(), ansi=True)
                else:
                    module.ports.append(parser.name().text)
                if parser.at(","):
                    parser.take()
                    continue
                break
        parser.expect(")")
    parser.expect(";")

    while True:
        token = parser.take()
        if token.text == "endmodule":
            return module
        if token.text in DECLARATIONS:
            parse_declaration(parser, module, token)
        elif token.text == "assign":
            parse_assign(parser, module, token)
        elif token.text == "module":
            raise ConversionError(f"line {token.line}: module {module.name} has no endmodule")
        elif token.kind == "name" and token.text not in REJECTED:
            parse_instance(parser, module, token)
        else:
            raise ConversionError(f"line {token.line}: {token.text!r} is not understood in a gate-level netlist")


def parse_verilog(text):
    parser = Parser(tokenize(strip_comments(text)))
    modules = {}
    while parser.peek().kind != "end":
        token = parser.take()
        if token.text != "module":
            raise ConversionError(f"line {token.line}: expected module, found {token.text!r}")
        module = parse_module(parser)
        if module.name in modules:
            raise ConversionError(f"module {module.name} is defined twice")
        modules[module.name] = module
    if not modules:
        raise ConversionError("no module in the netlist")
    return modules


def read_cell_pins(path):
    """Pin order of every .subckt in the kit's SPICE library."""
    cells = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        logical = []
        for raw in handle:
            if raw.startswith("+") and logical:
                logical[-1] += " " + raw[1:].strip()
            else:
                logical.append(raw.strip())
    for line in logical:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field and field.lower() != "params:"]
            cells[fields[1]] = pins
    if not cells:
        raise ConversionError(f"{path}: no .subckt found")
    return cells


class Nets:
    """Union of net bits joined by assigns."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        root_first, root_second = self.find(first), self.find(second)
        if root_first != root_second:
            self.parent[root_second] = root_first


def expand(module, bits):
    result = []
    for kind, name, index, line in bits:
        if name not in module.widths:
            raise ConversionError(f"line {line}: net {name} is not declared")
        bounds = module.widths[name]
        if kind == "whole":
            if bounds is None:
                result.append((name, None))
            else:
                high, low = bounds
                step = -1 if high >= low else 1
                result.extend((name, position) for position in range(high, low + step, step))
            continue
        if bounds is None:
            raise ConversionError(f"line {line}: {name} is a scalar and has no bit {index}")
        high, low = bounds
        if not min(high, low) <= index <= max(high, low):
            raise ConversionError(f"line {line}: bit {index} is outside {name}[{high}:{low}]")
        result.append((name, index))
    return result


def bit_label(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def spice_name(bit):
    name, index = bit
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return cleaned if index is None else f"{cleaned}_{index}"


def convert(verilog_text, cells, top=None, wire_cap="2f", source="netlist"):
    modules = parse_verilog(verilog_text)
    if top is None:
        if len(modules) > 1:
            raise ConversionError(f"several modules ({', '.join(modules)}); name the top with --top")
        top = next(iter(modules))
    if top not in modules:
        raise ConversionError(f"module {top} is not in the netlist")
    module = modules[top]

    # ports
    for port in module.ports:
        if port not in module.directions:
            raise ConversionError(f"port {port} of {top} has no direction")
        if port not in module.widths:
            module.widths[port] = None
        if port.lower() in SUPPLIES or port.lower() in RESERVED:
            raise ConversionError(f"port {port} clashes with the supply or ground node of the same name")
    port_bits = []
    for port in module.ports:
        port_bits.extend(expand(module, [("whole", port, None, 0)]))

    # assigns become shared nets
    nets = Nets()
    for left, right, line in module.assigns:
        left_bits, right_bits = expand(module, left), expand(module, right)
        if len(left_bits) != len(right_bits):
            raise ConversionError(f"line {line}: assign joins {len(left_bits)} bits to {len(right_bits)}")
        for first, second in zip(left_bits, right_bits):
            nets.join(first, second)

    # one node per group, named after a port where there is one
    groups = {}
    for bit in port_bits:
        root = nets.find(bit)
        if root in groups:
            raise ConversionError(
                f"ports {groups[root][1]} and {bit_label(bit)} are joined by an assign; "
                "a buffer is needed between them"
            )
        groups[root] = (spice_name(bit), bit_label(bit))
    taken = {name.lower() for name, _ in groups.values()} | set(SUPPLIES) | RESERVED

    def node(bit):
        root = nets.find(bit)
        if root not in groups:
            base = spice_name(root)
            candidate, suffix = base, 1
            while candidate.lower() in taken:
                candidate, suffix = f"{base}_{suffix}", suffix + 1
            taken.add(candidate.lower())
            groups[root] = (candidate, bit_label(root))
        return groups[root][0]

    # instances
    lines = []
    used_nodes = set()
    instance_names = set()
    for cell, instance, pins, line in module.instances:
        if cell in modules:
            raise ConversionError(f"line {line}: {instance} instantiates module {cell}; flatten the netlist first")
        if cell not in cells:
            raise ConversionError(f"line {line}: cell {cell} of {instance} is not in the kit's SPICE library")
        order = cells[cell]
        lookup = {pin.upper(): pin for pin in order}
        connected = {}
        for pin, (bits, pin_line) in pins.items():
            key = lookup.get(pin.upper())
            if key is None:
                raise ConversionError(f"line {pin_line}: cell {cell} has no port {pin} ({instance})")
            if key.upper() in POWER_PINS:
                raise ConversionError(
                    f"line {pin_line}: power port {pin} of {instance} is connected in the netlist; "
                    "the converter ties power ports itself"
                )
            expanded = expand(module, bits)
            if len(expanded) != 1:
                raise ConversionError(f"line {pin_line}: port {pin} of {instance} gets {len(expanded)} bits, not 1")
            connected[key.upper()] = node(expanded[0])
        terminals = []
        for pin in order:
            if pin.upper() in POWER_PINS:
                terminals.append(POWER_PINS[pin.upper()])
            elif pin.upper() in connected:
                terminals.append(connected[pin.upper()])
                used_nodes.add(connected[pin.upper()])
            else:
                raise ConversionError(f"line {line}: port {pin} of {instance} ({cell}) is unconnected")
        base = "x" + spice_name((instance, None))
        name, suffix = base, 1
        while name.lower() in instance_names:
            name, suffix = f"{base}_{suffix}", suffix + 1
        instance_names.add(name.lower())
        size = cell.rsplit("_", 1)[-1]
        lines.append(f"{name} {' '.join(terminals)} {cell} $ drive {size} as mapped from the liberty")

    if not lines:
        raise ConversionError(f"module {top} has no cell instance")

    port_nodes = []
    for bit in port_bits:
        port_node = node(bit)
        if port_node not in used_nodes:
            raise ConversionError(f"port {bit_label(bit)} of {top} is unconnected")
        port_nodes.append(port_node)

    internal = sorted(used_nodes - set(port_nodes) - set(SUPPLIES))
    output = [
        f"* generated by scripts/verilog_to_spice.py from {source}, do not edit",
        f".subckt {top} {' '.join(SUPPLIES + tuple(port_nodes))}",
    ]
    output.extend(lines)
    if internal and wire_cap not in ("0", "none"):
        output.append("* wire estimate")
        output.extend(f"cw_{net} {net} vss {wire_cap}" for net in internal)
    output.append(f".ends {top}")
    return "\n".join(output) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="gate-level Verilog from synthesis")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument(
        "--cells",
        help="kit cell SPICE (default: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice)",
    )
    parser.add_argument("--wire-cap", default="2f", help="capacitance from each internal net to vss, 0 for none")
    arguments = parser.parse_args(argv)

    cells_path = arguments.cells
    if cells_path is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("error: PDK_ROOT is not set and --cells is not given", file=sys.stderr)
            return 1
        cells_path = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")

    try:
        for path in (arguments.netlist, cells_path):
            if not os.path.isfile(path):
                raise ConversionError(f"{path}: no such file")
        with open(arguments.netlist, encoding="utf-8") as handle:
            text = handle.read()
        spice = convert(text, read_cell_pins(cells_path), arguments.top, arguments.wire_cap, arguments.netlist)
    except (ConversionError, UnicodeDecodeError) as error:
        print(f"error: {arguments.netlist}: {error}", file=sys.stderr)
        return 1

    # write beside the target first, so a failed run leaves no partial file
    directory = os.path.dirname(arguments.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    temporary = arguments.output + ".part"
    with open(temporary, "w", encoding="utf-8") as handle:
        handle.write(spice)
    os.replace(temporary, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
