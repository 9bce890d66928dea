import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
XHIGH = re.compile(r"^x\w+ (\w+) (\w+) vss sky130_fd_pr__res_xhigh_po_\w+ ", re.M)


def node(name):
    return "v(vc)" if name == "vc" else f"v(xbank.{name})"


def test_bank_tc_deck_spans_every_xhigh_instance():
    bank = (ROOT / "spice" / "rc_bank.spice").read_text()
    deck = (ROOT / "benches" / "model" / "bank_tc.sp").read_text()
    instances = XHIGH.findall(bank)
    assert len(instances) == 15
    spans = re.findall(r"(v\([\w.]+\))\[last\] - (v\([\w.]+\))\[last\]", deck)
    assert sorted(spans) == sorted((node(top), node(bottom)) for top, bottom in instances)
