"""The RC bank's netlist as the decks of the bank alone need it: its instance, xhigh_po spans and nets."""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PINS = ("vc", "vss", *(f"t{bit}" for bit in range(6)), *(f"tc{bit}" for bit in range(4)),
        *(f"tcb{bit}" for bit in range(4)), "fast", "fastb", "vdd")
SUBCKT = re.compile(r"^\.subckt (\S+) (.*)$", re.M)
DEVICE = re.compile(r"^x(\w+) (\w+) (\w+) vss (sky130_fd_pr__\w+) ", re.M)

# the netlist of each variant, by the model set on which its tc range is centred
VARIANTS = {"combined": ROOT / "spice" / "rc_bank.spice", "other": ROOT / "spice" / "rc_bank_other.spice"}


class BankError(ValueError):
    pass


@dataclass(frozen=True)
class Bank:
    path: Path
    subckt: str
    xhigh_spans: tuple   # (upper, lower) net of every xhigh_po instance that carries current
    nets: tuple          # inner nets, in the order of the netlist

    def instance(self):
        return f"xbank vc 0 {' '.join(PINS[2:-3])} 0 bank_supply bank_supply {self.subckt}"

    def setup_lines(self):
        """The bank's instance, and the lists that the deck walks in its control block."""
        def probe(net):
            return "vc" if net == "vc" else f"xbank.{net}"

        upper = " ".join(probe(top) for top, _ in self.xhigh_spans)
        lower = " ".join(probe(bottom) for _, bottom in self.xhigh_spans)
        return ["vbank_supply bank_supply 0 {supply}", self.instance(), ".control",
                f"set xhigh_upper = ( {upper} )", f"set xhigh_lower = ( {lower} )",
                f"set bank_nets = ( {' '.join(self.nets)} )", ".endc"]


def read(path):
    path = Path(path)
    text = path.read_text()
    found = SUBCKT.findall(text)
    if len(found) != 1 or tuple(found[0][1].split()) != PINS:
        raise BankError(f"{path} does not hold one subcircuit with the bank's pins")
    spans, nets = [], []
    for name, top, bottom, device in DEVICE.findall(text):
        # the decks of the bank alone run the slow range, which leaves the fast string without current,
        # but its nets are still checked for false solutions
        carrying = not name.startswith("fast_")
        if device.startswith("sky130_fd_pr__res_xhigh_po") and top != bottom and carrying:
            spans.append((top, bottom))
        for net in (top, bottom):
            if net not in PINS and net not in nets:
                nets.append(net)
    if not spans:
        raise BankError(f"{path} holds no res_xhigh_po instance")
    return Bank(path, found[0][0], tuple(spans), tuple(nets))
