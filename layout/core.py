import fnmatch
import math
import re
from collections import namedtuple
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "polyres": (66, 13), "urpm": (79, 20), "capm": (89, 44),
    "met2.label": (69, 5), "met3.label": (70, 5),
}

# cut size, then enclosure (side, end) by the layer below and the layer above
VIAS = {
    "mcon": (0.17, "li", (0.0, 0.0), "met1", (0.03, 0.06)),
    "via1": (0.15, "met1", (0.055, 0.085), "met2", (0.055, 0.085)),
    "via2": (0.20, "met2", (0.04, 0.085), "met3", (0.065, 0.065)),
    "via3": (0.20, "met3", (0.06, 0.09), "met4", (0.065, 0.065)),
}

MODELS = {
    "sky130_fd_pr__nfet_01v8": ("n", None),
    "sky130_fd_pr__pfet_01v8": ("p", None),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", "lvtn"),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", "lvtn"),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", "hvtp"),
    "sky130_fd_pr__res_xhigh_po_0p35": ("res", None),
    "sky130_fd_pr__cap_mim_m3_1": ("mim", None),
}

# the output of the OTA and its inputs keep their tracks and trunks apart from the fast nodes
QUIET = ["vc", "vc_slow", "vref", "ota_out"]
NOISY = ["ck", "xctrl.charge", "xctrl.charge_b", "xctrl.set_b", "xctrl.reset_b",
         "xctrl.delay", "xctrl.rdel"]

PITCH = 0.45      # least distance between two terminals of one device
RAIL = 0.8        # supply rail over its tap
ROW_GAP = 0.45    # rail to diffusion
GAP = 0.6         # between devices of one kind
SEGMENT_GAP = 3.0  # between blocks that share a band
TRACK = 0.8       # channel and spine pitch
MIM_CLEAR = 1.34  # capm to unrelated metal3
FOLD = 40.0       # longest row of a folded resistor
FOLD_PITCH = 1.0  # row pitch of a folded resistor
# Magic extracts each turn of a folded resistor as this much shorter than its gap, measured on
# five rows at this pitch, so the rows are drawn longer to keep the schematic's length
FOLD_SHORT = 0.1875

Device = namedtuple("Device", "name model nets w l")
Terminal = namedtuple("Terminal", "net x y layer")


def snap(value):
    return round(value / 0.005) * 0.005


# netlist

def read_spice(path, subckts):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_spice(path.parent / words[1].strip("\"'"), subckts)
        elif key == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "parts": []}
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current["parts"].append((words[0], nets[-1], nets[:-1], params))
    return subckts


def flatten(path, top):
    subckts = read_spice(path, {})
    devices = {}

    def walk(cell, prefix, netmap):
        for name, model, nets, params in subckts[cell]["parts"]:
            local = [netmap.get(net, prefix + net) for net in nets]
            sibling = path.parent / f"{model}.spice"
            if model not in subckts and model not in MODELS and sibling.exists():
                read_spice(sibling, subckts)
            if model in subckts:
                walk(model, prefix + name + ".", dict(zip(subckts[model]["ports"], local)))
            elif model in MODELS:
                devices[prefix + name] = Device(prefix + name, model, local,
                                                float(params.get("w", 0)), float(params.get("l", 0)))
            else:
                raise SystemExit(f"{prefix + name}: no drawing for {model}")

    walk(top, "", {port: port for port in subckts[top]["ports"]})
    for device in devices.values():
        kind = MODELS[device.model][0]
        if kind in "np" and device.nets[3] != {"n": "vss", "p": "vdd"}[kind]:
            raise SystemExit(f"{device.name}: body on {device.nets[3]}")
    return subckts[top]["ports"], devices


# drawing

class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, kind, x, y, vertical=True):
        size, below, (side, end), above, (side_up, end_up) = VIAS[kind]
        self.rect(kind, x, y, size, size)
        for layer, (across, along) in ((below, (side, end)), (above, (side_up, end_up))):
            if vertical:
                self.rect(layer, x, y, size + 2 * across, size + 2 * along)
            else:
                self.rect(layer, x, y, size + 2 * along, size + 2 * across)

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        columns = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
        rows = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        left = snap(x0 + (x1 - x0 - columns * (size + space) + space) / 2)
        bottom = snap(y0 + (y1 - y0 - rows * (size + space) + space) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def mos(canvas, device, x, y, rail, rail_top):
    w, l = device.w, device.l
    sd = max(0.29, math.ceil((PITCH + 0.15 - l / 2) / 0.005) * 0.005)
    length = 2 * sd + l
    top = y + w
    gate = x + sd + l / 2
    canvas.box("diff", x, y, x + length, top)

    # gate and its contact above the diffusion
    canvas.box("poly", x + sd, y - 0.13, x + sd + l, top + 0.17)
    canvas.box("poly", gate - 0.135, top + 0.17, gate + 0.135, top + 0.5)
    canvas.rect("licon", gate, top + 0.335, 0.17, 0.17)
    canvas.rect("npc", gate, top + 0.335, 0.37, 0.37)
    canvas.rect("li", gate, top + 0.335, 0.17, 0.33)
    canvas.via("mcon", gate, top + 0.335)
    canvas.rect("met1", gate, top + 0.335, 0.26, 0.34)
    terminals = []
    if device.nets[1] == rail == device.nets[0]:
        # a gate on the rail, as in a dummy, is strapped to its source column in met1
        canvas.box("met1", x + 0.02, top + 0.165, gate + 0.13, top + 0.505)
        canvas.box("met1", x + 0.02, rail_top - 0.1, x + 0.28, top + 0.505)
    else:
        canvas.via("via1", gate, top + 0.335)
        terminals.append(Terminal(device.nets[1], gate, top + 0.335, "met2"))

    # source and drain columns
    count = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-6))
    span = count * 0.34 - 0.17
    first = snap(y + (w - span) / 2)
    mcons = max(1, int((span + 0.19) / 0.36 + 1e-6))
    mspan = mcons * 0.36 - 0.19
    mfirst = snap(first + (span - mspan) / 2)
    for column, net in ((x + 0.15, device.nets[0]), (x + length - 0.15, device.nets[2])):
        canvas.cuts("licon", 0.17, 0.17, column - 0.085, first, column + 0.085, first + span)
        canvas.box("li", column - 0.085, first - 0.08, column + 0.085, first + span + 0.08)
        upper = max(mfirst + mspan + 0.06, mfirst + 0.28)
        if net == rail:
            canvas.cuts("mcon", 0.17, 0.19, column - 0.085, mfirst, column + 0.085, mfirst + mspan)
            canvas.box("met1", column - 0.13, rail_top - 0.1, column + 0.13, upper)
        else:
            # signal terminals leave from one contact at the top, to keep their metal short
            canvas.box("mcon", column - 0.085, mfirst + mspan - 0.17, column + 0.085, mfirst + mspan)
            canvas.box("met1", column - 0.13, upper - 0.34, column + 0.13, upper)
            canvas.via("via1", column, upper - 0.16)
            terminals.append(Terminal(net, column, upper - 0.16, "met2"))
    return length, top + 0.505, terminals


def resistor(canvas, device, x, y, rail, rail_top):
    # drawn length counts the 0.08 um of marker that reaches each contact
    y += 0.5
    # an odd count of rows
    rows = math.ceil(device.l / FOLD) | 1
    turn = FOLD_PITCH - 0.35 - FOLD_SHORT
    run = snap((device.l - 0.16 - (rows - 1) * turn) / rows)
    length = run + 4.32
    top = y + (rows - 1) * FOLD_PITCH + 0.35

    # body folded into rows joined at alternate ends
    for row in range(rows):
        low = y + row * FOLD_PITCH
        canvas.box("poly", x + 2.08, low, x + length - 2.08, low + 0.35)
        canvas.box("polyres", x + 2.08, low, x + length - 2.08, low + 0.35)
        if row + 1 < rows:
            edge = x + length - 2.43 if row % 2 == 0 else x + 2.08
            canvas.box("poly", edge, low + 0.35, edge + 0.35, low + FOLD_PITCH)
            canvas.box("polyres", edge, low + 0.35, edge + 0.35, low + FOLD_PITCH)
    canvas.box("urpm", x - 0.2, y - 0.46, x + length + 0.2, top + 0.46)
    canvas.box("npc", x - 0.095, y - 0.095, x + length + 0.095, top + 0.095)
    canvas.box("psdm", x - 0.11, y - 0.11, x + length + 0.11, top + 0.11)

    terminals = []
    last = top - 0.35
    far = x + length - 2.16 if rows % 2 else x
    for head, low, net in ((x, y, device.nets[0]), (far, last, device.nets[1])):
        canvas.box("poly", head, low, head + 2.16, low + 0.35)
        canvas.box("licon", head + 0.08, low + 0.08, head + 2.08, low + 0.27)
        canvas.box("li", head, low, head + 2.16, low + 0.35)
        canvas.cuts("mcon", 0.17, 0.19, head + 0.1, low + 0.09, head + 2.06, low + 0.26)
        canvas.box("met1", head + 0.02, low + 0.045, head + 2.14, low + 0.305)
        canvas.via("via1", head + 1.08, low + 0.175, vertical=False)
        terminals.append(Terminal(net, head + 1.08, low + 0.175, "met2"))
    return length, top + 0.65, terminals


def mim(canvas, device, x, y, rail, rail_top):
    w, l = device.w, device.l
    y += 0.5
    canvas.box("capm", x, y, x + w, y + l)
    canvas.box("met3", x - 0.2, rail_top - RAIL + 0.1, x + w + 0.2, y + l + 0.2)
    canvas.box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    canvas.cuts("via3", 0.2, 0.4, x + 0.4, y + 0.4, x + w - 0.4, y + l - 0.4)

    # bottom plate down to the rail
    canvas.box("met2", x - 0.2, rail_top - RAIL + 0.1, x + w + 0.2, rail_top - 0.1)
    canvas.cuts("via2", 0.2, 0.2, x, rail_top - RAIL + 0.2, x + w, rail_top - 0.2)
    canvas.cuts("via1", 0.15, 0.17, x, rail_top - RAIL + 0.2, x + w, rail_top - 0.2)
    assert device.nets[1] == rail
    terminals = [Terminal(device.nets[0], x + w / 2, y + l - 0.2, "met4")]
    return w, y + l + MIM_CLEAR - 0.4, terminals


DRAW = {"n": mos, "p": mos, "res": resistor, "mim": mim}


# rows

def match(pattern, devices):
    found = sorted(fnmatch.filter(devices, pattern), key=natural)
    if not found:
        raise SystemExit(f"placement: nothing matches {pattern}")
    return found


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def around(units, middle):
    def pick(devices):
        found = match(units, devices)
        half = len(found) // 2
        return found[:half] + match(middle, devices) + found[half:]
    return pick


def part(pattern, index, parts):
    def pick(devices):
        found = match(pattern, devices)
        size = -(-len(found) // parts)
        return found[index * size:(index + 1) * size]
    return pick


def band_devices(segments, devices, count):
    names = []
    for entries in segments:
        names.append([])
        for entry in entries:
            names[-1] += [entry] if entry == "dummy" else entry(devices) if callable(entry) else match(entry, devices)
    kinds = {MODELS[devices[name].model][0] for segment in names for name in segment if name != "dummy"}
    if {"n", "p"} <= kinds:
        raise SystemExit(f"band {names}: nfet and pfet in one band")
    rail = "vdd" if "p" in kinds else "vss"
    band = []
    for segment in names:
        band.append([])
        for index, name in enumerate(segment):
            if name == "dummy":
                unit = devices[segment[index + 1] if index == 0 else segment[index - 1]]
                count[0] += 1
                band[-1].append(Device(f"dummy{count[0]}", unit.model, [rail] * 4, unit.w, unit.l))
            else:
                band[-1].append(devices[name])
    return rail, band


class Dry:
    def box(self, *args, **keywords):
        pass

    rect = via = cuts = label = box


def place_band(canvas, band, rail, y0, starts=()):
    rail_top = y0 + RAIL
    base = rail_top + ROW_GAP
    top = base
    terminals = []
    extents = []
    x = 0.0
    for number, row in enumerate(band):
        x = max([x + SEGMENT_GAP if number else 0.0] + list(starts[number:number + 1]))
        start = x
        x += 0.4
        for index, device in enumerate(row):
            kind, marker = MODELS[device.model]
            if index:
                x += GAP if device.model == row[index - 1].model else 2 * GAP
            length, upper, found = DRAW[kind](canvas, device, x, base, rail, rail_top)
            terminals += found
            top = max(top, upper)

            # implant and threshold marker, run into same-model neighbours
            if kind in "np":
                canvas.box("nsdm" if kind == "n" else "psdm", x - GAP / 2, base - 0.125,
                           x + length + GAP / 2, base + device.w + 0.125)
            if marker:
                left = GAP / 2 if index and row[index - 1].model == device.model else 0.18
                right = GAP / 2 if index + 1 < len(row) and row[index + 1].model == device.model else 0.18
                canvas.box(marker, x - left, base - 0.18, x + length + right, base + device.w + 0.18)
            x += length
        x += 0.4
        extents.append((start, x))

        # tap under the rail
        canvas.box("tap", start, y0 + 0.15, x, y0 + 0.65)
        canvas.box("psdm" if rail == "vss" else "nsdm", start - 0.125, y0 + 0.025, x + 0.125, y0 + 0.775)
        canvas.cuts("licon", 0.17, 0.17, start + 0.1, y0 + 0.315, x - 0.1, y0 + 0.485)
        canvas.box("li", start, y0 + 0.15, x, y0 + 0.65)
        canvas.cuts("mcon", 0.17, 0.19, start + 0.1, y0 + 0.315, x - 0.1, y0 + 0.485)
    return terminals, top, extents


def spans(terminals):
    found = {}
    for terminal in terminals:
        low, high = found.get(terminal.net, (terminal.x, terminal.x))
        found[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    return found


def pack(intervals, spacing, apart=()):
    # nets in apart come first and keep the slot above them empty over their length
    ends, slots = [], {}
    for name, low, high in intervals:
        if name in apart:
            slot = len(ends)
            ends += [high, high]
        else:
            slot = next((i for i, end in enumerate(ends) if low - end >= spacing), len(ends))
            if slot == len(ends):
                ends.append(high)
            ends[slot] = high
        slots[name] = slot
    return slots, len(ends)


def place_verticals(rows, supplies):
    """one met4 vertical for each net on more than one row, at the x that adds least track"""
    rows_of = {}
    for index, (terminals, _, _) in enumerate(rows):
        for net, span in spans(terminals).items():
            rows_of.setdefault(net, {})[index] = span
    placed = [(terminal.x, index, index, None) for index, (terminals, _, _) in enumerate(rows)
              for terminal in terminals if terminal.layer == "met4"]
    nets = [net for net in rows_of if len(rows_of[net]) > 1 and net not in supplies]
    nets.sort(key=lambda net: (net not in QUIET, -(max(rows_of[net]) - min(rows_of[net])), net))
    columns = {}
    for net in nets:
        first, last = min(rows_of[net]), max(rows_of[net])
        low = min(span[0] for span in rows_of[net].values())
        high = max(span[1] for span in rows_of[net].values())

        def cost(x):
            return sum(max(0, span[0] - x, x - span[1]) for span in rows_of[net].values())

        def free(x):
            for other, bottom, top, name in placed:
                if bottom <= last and first <= top:
                    apart = 6.0 if (net in QUIET) != (name in QUIET) else 3.0 if net in QUIET else TRACK
                    if abs(x - other) < apart:
                        return False
            return True

        candidates = sorted({snap(low + 0.4 * step) for step in range(-50, int((high - low) / 0.4) + 51)},
                            key=lambda x: (cost(x), abs(x - (low + high) / 2)))
        x = next(x for x in candidates if free(x))
        columns[net] = x
        placed.append((x, first, last, net))
    return columns


def ring(canvas, left, bottom, right, top, rails):
    # p+ guard ring, tied to vss where it crosses a vss rail
    sides = ((left, bottom, right, bottom + 0.5), (left, top - 0.5, right, top),
             (left, bottom + 0.5, left + 0.5, top - 0.5), (right - 0.5, bottom + 0.5, right, top - 0.5))
    for x0, y0, x1, y1 in sides:
        canvas.box("tap", x0, y0, x1, y1)
        canvas.box("li", x0, y0, x1, y1)
        canvas.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for index, (x0, y0, x1, y1) in enumerate(sides):
        inset = 0.165 if index < 2 else 0.5
        canvas.cuts("licon", 0.17, 0.83, x0 + 0.165, y0 + inset, x1 - 0.165, y1 - inset)
    for y0 in rails:
        canvas.cuts("mcon", 0.17, 0.19, left + 0.165, y0 + 0.1, left + 0.335, y0 + RAIL - 0.1)


def build(path, placement, out):
    ports, devices = flatten(path, out.stem)
    count = [0]
    groups = [(inside, [band_devices(segments, devices, count) for segments in bands])
              for inside, bands in placement]
    placed = [device.name for _, bands in groups for _, band in bands for row in band for device in row
              if not device.name.startswith("dummy")]
    missing = sorted(set(devices) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if missing or twice:
        raise SystemExit(f"placement: missing {missing}, placed twice {twice}")

    # a ring wraps the first segments of each of its bands, so the next segments start beyond it
    starts = []
    for inside, bands in groups:
        widths = [place_band(Dry(), band, rail, 0.0)[2][:inside][-1][1] for rail, band in bands if inside]
        starts += [(0.0,) * inside + (max(widths) + SEGMENT_GAP,) if inside else ()] * len(bands)

    # terminals first, then the verticals, then every band at its height
    supplies = ["vdd", "vss"]
    bands = [(rail, band) for _, group in groups for rail, band in group]
    dry = [place_band(Dry(), band, rail, 0.0, start) for (rail, band), start in zip(bands, starts)]
    columns = place_verticals(dry, supplies)
    canvas = Canvas(out.stem)
    tracks = []
    rails = []
    y = 0.0
    index = 0
    labelled = set()
    for inside, group in groups:
        if inside:
            y += 1.5
        first = len(rails)
        for rail, band in group:
            terminals, top, extents = place_band(canvas, band, rail, y, starts[index])
            found = spans(terminals)
            quiet = [net for net in found if net in QUIET]
            if quiet and any(net in NOISY for net in found):
                raise SystemExit(f"band {index}: {quiet} share a channel with fast nodes")

            # channel, met3 tracks packed from the left
            intervals = []
            for net, (low, high) in found.items():
                if net in columns:
                    low, high = min(low, columns[net]), max(high, columns[net])
                if net in supplies or (net in ports and net not in labelled):
                    low = -math.inf
                    labelled.add(net)
                intervals.append((net, low, high))
            intervals.sort(key=lambda item: (item[0] not in QUIET, item[1] > -math.inf, item[1], item[0]))
            slots, used = pack(intervals, 1.0, ["ota_out"])
            channel = top + 0.4
            ys_of = {net: channel + 0.2 + slot * TRACK for net, slot in slots.items()}
            tracks += [(net, ys_of[net], low, high) for net, low, high in intervals]
            for terminal in terminals:
                ys = ys_of[terminal.net]
                if terminal.layer == "met2":
                    canvas.box("met2", terminal.x - 0.14, terminal.y - 0.16, terminal.x + 0.14, ys + 0.185)
                    canvas.via("via2", terminal.x, ys)
                else:
                    canvas.box("met4", terminal.x - 0.2, terminal.y, terminal.x + 0.2, ys + 0.2)
                    canvas.via("via3", terminal.x, ys, vertical=False)
            end = channel + used * TRACK + 0.2
            if rail == "vdd":
                for well in ([extents[:inside], extents[inside:]] if inside else [extents]):
                    if well:
                        canvas.box("nwell", well[0][0] - 0.25, y - 0.2, well[-1][1] + 0.25, end)
            rails.append((rail, y, extents[-1][1], extents[:inside or 1][-1][1]))
            y = end + 0.2
            index += 1
        if inside:
            inner = rails[first:]
            ring(canvas, -1.3, inner[0][1] - 1.0, max(row[3] for row in inner) + 1.3, y + 0.5,
                 [y0 for rail, y0, _, _ in inner if rail == "vss"])
            y += 1.5

    # tracks, verticals, straps
    strap_x = {"vss": -3.5, "vdd": -6.0}
    heights = {}
    for net, ys, low, high in tracks:
        if net in supplies:
            low = strap_x[net]
            canvas.via("via2", low, ys)
        elif low == -math.inf:
            low = -2.0
            canvas.label("met3.label", net, low + 0.2, ys)
        canvas.box("met3", low - 0.3, ys - 0.2, high + 0.3, ys + 0.2)
        if net in columns:
            canvas.via("via3", columns[net], ys, vertical=False)
            heights.setdefault(net, []).append(ys)
    for net, x in columns.items():
        canvas.box("met4", x - 0.2, min(heights[net]) - 0.2, x + 0.2, max(heights[net]) + 0.2)
    for net in supplies:
        ys = [row[1] for row in rails] + [ys for name, ys, _, _ in tracks if name == net]
        canvas.box("met2", strap_x[net] - 1.0, min(ys) - 0.2, strap_x[net] + 1.0, max(ys) + RAIL)
        canvas.label("met2.label", net, strap_x[net], min(ys))
    for rail, y0, right, _ in rails:
        canvas.box("met1", strap_x[rail] - 1.0, y0, right, y0 + RAIL)
        canvas.cuts("via1", 0.15, 0.17, strap_x[rail] - 0.9, y0 + 0.1, strap_x[rail] + 0.9, y0 + RAIL - 0.1)
    canvas.write(out)
    return canvas


LOGIC_N = ["xctrl.xein", "xctrl.xsn3", "xctrl.xsn1", "xctrl.xsn2", "xctrl.xdin", "xctrl.xddn",
           "xctrl.xdbn", "xctrl.xrn1", "xctrl.xrn2", "xctrl.xl1n1", "xctrl.xl1n2", "xctrl.xl2n1",
           "xctrl.xl2n2", "xctrl.xgn1", "xctrl.xgn2", "xctrl.xkn1", "xctrl.xkn2", "xctrl.xkon",
           "xctrl.xdfn1", "xctrl.xdfn2"]
LOGIC_P = ["xctrl.xeip", "xctrl.xsp1", "xctrl.xsp2", "xctrl.xsp3", "xctrl.xdip", "xctrl.xdupf", "xctrl.xdup",
           "xctrl.xdbp", "xctrl.xrp1", "xctrl.xrp2", "xctrl.xl1p1", "xctrl.xl1p2", "xctrl.xl2p1",
           "xctrl.xl2p2", "xctrl.xgp1", "xctrl.xgp2", "xctrl.xkp1", "xctrl.xkp2", "xctrl.xkop"]
S1_N = ["xs1.xn1", "xs1.xn2", "xs1.xhnw", "xs1.xb1n", "xs1.xnan", "xs1.xnbn",
        "xbias.xswitch_ota", "xbias.xswitch_s1"]
S1_P = ["xs1.xp1", "xs1.xp2", "xs1.xhpw", "xs1.xpe", "xs1.xb1p", "xs1.xnap", "xs1.xnbp",
        "xbias.xpullup_ota", "xbias.xpullup_s1", "xbias.xcap_ota"]

SELECT_N = ["xselect.xfin", "xselect.xsn1", "xselect.xsn2", "xselect.xsin", "xselect.xfn1", "xselect.xfn2",
            "xselect.xfin2", "xselect.xnn1", "xselect.xnn2", "xselect.xnin", "xselect.xcn1", "xselect.xcn2",
            "xselect.xcin"]
SELECT_P = ["xselect.xfip", "xselect.xsp1", "xselect.xsp2", "xselect.xsip", "xselect.xfp1", "xselect.xfp2",
            "xselect.xfip2", "xselect.xnp1", "xselect.xnp2", "xselect.xnip", "xselect.xcp1", "xselect.xcp2",
            "xselect.xcip"]
FAST_BIAS_N = ["xbias.xmirror_fast", "xbias.xswitch_fast", "xbias.xtimer_switch", "xbias.xtimer_mirror",
               "xbias.xtimer_cap", "xbias.xbn1", "xbias.xbn2", "xbias.xbin", "xbias.xboost_ota",
               "xbias.xboost_ota_mirror", "xbias.xboost_s1", "xbias.xboost_s1_mirror", "xbias.xboost_fast",
               "xbias.xboost_fast_mirror"]
FAST_BIAS_P = ["xbias.xdiode_fast", "xbias.xpullup_fast", "xbias.xtimer_pullup", "xbias.xbp1", "xbias.xbp2",
               "xbias.xbip"]
S1_FAST_N = ["xs1_fast.xboost[0-9]", "xs1_fast.xboost_switch",
             "xs1_fast.xns", "xs1_fast.xnen", "xs1_fast.xn1", "xs1_fast.xn2", "xs1_fast.xhns", "xs1_fast.xhnw", "xs1_fast.xnd", "xs1_fast.xnb",
             "xs1_fast.xb1n", "xs1_fast.xnan", "xs1_fast.xnbn"]
S1_FAST_P = ["xs1_fast.xps0", "xs1_fast.xps1", "xs1_fast.xhps", "xs1_fast.xp1", "xs1_fast.xp2", "xs1_fast.xhpw",
             "xs1_fast.xpe", "xs1_fast.xb1p", "xs1_fast.xnap", "xs1_fast.xnbp"]
COMPARATOR_N = ["xcomparator_fast.xload_diode", "xcomparator_fast.xload_out", "xcomparator_fast.xclamp",
                "xcomparator_fast.xgain", "xcomparator_fast.xinv_n", "xcomparator_fast.xout_n"]
COMPARATOR_P = ["xcomparator_fast.xsource", "xcomparator_fast.xswitch", "xcomparator_fast.xref",
                "xcomparator_fast.xvc", "xcomparator_fast.xgain_load*", "xcomparator_fast.xgain_hold",
                "xcomparator_fast.xinv_p", "xcomparator_fast.xout_p"]

# bands from the bottom, one segment a block; a ring wraps the given number of first segments
PLACEMENT = [
    (0, [
        [["xctrl.xcdel", "xctrl.xrdel"]],
        [LOGIC_N, ["xgate.xn1", "xgate.xn2", "xgate.xon"]],
        [LOGIC_P, ["xgate.xp1", "xgate.xp2", "xgate.xop"]],
    ]),
    (1, [
        [["dummy", around("xota.xsource*", "xbias.xdiode_ota"), "dummy", "xota.xswitch", "xota.xinv_p"]],
        [["dummy", "xota.xvc1", "xota.xref1", "dummy"]],
        [["dummy", "xota.xref0", "xota.xvc0", "dummy"]],
        [["dummy", "xota.xload_diode", "xota.xload_out", "dummy", "xota.xinv_n"]],
        [["xota.xclamp", "xs2.xn_high", "xs2.xn_low", "xs2.xn_feedback", "xs2.xout_n"]],
        [["xs2.xp_low", "xs2.xp_high", "xs2.xp_feedback", "xs2.xout_p"]],
    ]),
    (0, [
        [["xctrl.xhold", "xselect.xvcn", "xselect.xvcg"], S1_N],
        [["xctrl.xcs1", "xctrl.xcs2", "xselect.xvcp"], S1_P],
        [["dummy", "xs1.xps*", "xs1.xhps", "xbias.xdiode_s1", "dummy"]],
        [["dummy", part("xs1.xns*", 0, 6), "dummy"]],
        [["dummy", part("xs1.xns*", 1, 6), "dummy"]],
        [["dummy", part("xs1.xns*", 2, 6), "dummy"]],
        [["dummy", part("xs1.xns*", 3, 6), "dummy"]],
        [["dummy", part("xs1.xns*", 4, 6), "dummy"]],
        [["dummy", part("xs1.xns*", 5, 6), "dummy"]],
        [["dummy", part("xbias.xdiode[0-9]*", 0, 2), "dummy"]],
        [["dummy", part("xbias.xdiode[0-9]*", 1, 2), "dummy"]],
        [["dummy", "xbias.xmirror_ota", "xbias.xmirror_s1", "xs1.xhns", "dummy"]],
    ]),
    (0, [
        [SELECT_N, ["xgate_fast.xn1", "xgate_fast.xn2", "xgate_fast.xon"]],
        [SELECT_P, ["xgate_fast.xp1", "xgate_fast.xp2", "xgate_fast.xop"]],
        [S1_FAST_N, COMPARATOR_N],
        [S1_FAST_P, COMPARATOR_P],
        [FAST_BIAS_N],
        [FAST_BIAS_P],
    ]),
]


if __name__ == "__main__":
    build(ROOT / "spice" / "core.spice", PLACEMENT, GDS)
