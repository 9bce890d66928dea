import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bank_switches  # noqa: E402

BANK = (ROOT / "spice" / "rc_bank.spice").read_text()
TOP = (ROOT / "spice" / "rcosc.spice").read_text()


def test_deck_is_the_scripts_output():
    typed = subprocess.run([sys.executable, str(ROOT / "scripts" / "bank_switches.py")], capture_output=True,
                           text=True, check=True).stdout
    assert typed == (ROOT / "benches" / "bank_switches.sp").read_text()


def test_gate_levels_of_a_known_code():
    levels = bank_switches.gate_levels(34, 10)
    assert [levels[f"t{bit}"] for bit in range(6)] == [False, True, False, False, False, True]
    assert [levels[f"tc{bit}"] for bit in range(4)] == [False, True, False, True]
    assert [levels[f"tcb{bit}"] for bit in range(4)] == [True, False, True, False]


def test_every_switch_is_measured_open_once_and_closed_once():
    text = bank_switches.deck(BANK, TOP)
    for name, *_ in bank_switches.switches(BANK):
        assert text.count(f"let const.segment_{name} =") == 1
        assert text.count(f"let const.on_{name} =") == 1
        assert text.index(f"let const.segment_{name} =") < text.index(f"let const.on_{name} =")


def test_the_grounded_end_reads_zero():
    text = bank_switches.deck(BANK, TOP)
    assert "let const.segment_pair_lsb_h_switch = (v(xbank.tc0_mid)[last] - 0)/string_current" in text


def test_a_bank_without_switches_fails():
    with pytest.raises(ValueError):
        bank_switches.deck("xr a b vss sky130_fd_pr__res_high_po_0p35 l=10\n", TOP)


def test_a_top_level_without_the_nominal_tc_code_fails():
    with pytest.raises(ValueError):
        bank_switches.deck(BANK, ".param nominal_code = 34\n")
