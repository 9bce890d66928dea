import re
from pathlib import Path

import pytest

from rcosc import bank

ROOT = Path(__file__).resolve().parents[1]
XHIGH = re.compile(r"^x\w+ (\w+) (\w+) vss sky130_fd_pr__res_xhigh_po_\w+ ", re.M)


@pytest.mark.parametrize("variant, strapped", [("combined", 1), ("other", 0)])
def test_each_variant_spans_every_xhigh_instance_that_carries_current(variant, strapped):
    path = bank.VARIANTS[variant]
    instances = XHIGH.findall(path.read_text())
    found = bank.read(path)
    slow = [(top, bottom) for top, bottom in instances if not top.startswith(("fast_", "vc_fast"))]
    assert len(instances) == 32 and len(slow) == 16 and sum(top == bottom for top, bottom in slow) == strapped
    assert found.xhigh_spans == tuple((top, bottom) for top, bottom in slow if top != bottom)
    assert "fast_base_pair" in found.nets and "vc_fast" in found.nets
    assert "vc" not in found.nets and "vss" not in found.nets and "base_pair" in found.nets


def test_setup_lines_name_the_variant_and_probe_its_nets():
    lines = bank.read(bank.VARIANTS["other"]).setup_lines()
    assert lines[0] == "vbank_supply bank_supply 0 {supply}"
    assert lines[1].split()[-1] == "rc_bank_other" and lines[1].split()[1:3] == ["vc", "0"]
    assert lines[1].split()[-4:-1] == ["0", "bank_supply", "bank_supply"]
    assert lines[3].startswith("set xhigh_upper = ( xbank.vc_slow xbank.base_x1 ")
    assert lines[4].startswith("set xhigh_lower = ( xbank.base_x1 xbank.base_pair ")


def test_the_deck_walks_the_lists_of_the_setup():
    deck = (ROOT / "benches" / "model" / "bank_tc.sp").read_text()
    assert "$xhigh_upper[$&span]" in deck and "foreach net $bank_nets" in deck and "xbank" not in deck.split(".control")[0].replace("xbank.", "")


def test_a_netlist_without_the_bank_fails(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text(".subckt rc_bank vc vss t0\nxr vc a vss sky130_fd_pr__res_xhigh_po_0p35 l=10\n.ends\n")
    with pytest.raises(bank.BankError):
        bank.read(path)
    path.write_text(".subckt nokit vc vss t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3\n.ends\n")
    with pytest.raises(bank.BankError):
        bank.read(path)
