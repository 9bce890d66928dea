import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bank_switches  # noqa: E402

BANK = (ROOT / "spice" / "rc_bank.spice").read_text()
BANKS = [(ROOT / "spice" / file_name).read_text() for *_, file_name in bank_switches.VARIANTS]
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


@pytest.mark.parametrize("prefix", ["", "other_"])
def test_every_switch_of_each_variant_is_measured_open_once_and_closed_once(prefix):
    text = bank_switches.deck(BANKS, TOP)
    names = [name for name, *_ in bank_switches.switches(BANK)]
    assert len(names) == 48 and sum(name.startswith("fast_") for name in names) == 24
    for name in names:
        assert text.count(f"let const.segment_{prefix}{name} =") == 1
        assert text.count(f"let const.on_{prefix}{name} =") == 1
        assert text.index(f"let const.segment_{prefix}{name} =") < text.index(f"let const.on_{prefix}{name} =")


def test_each_variant_is_read_on_its_own_instance_and_current():
    text = bank_switches.deck(BANKS, TOP)
    assert "let const.segment_pair_lsb_h_switch = (v(xbank.tc0_mid)[last] - 0)/string_current" in text
    assert "let const.segment_other_pair_lsb_h_switch = (v(xbank_other.tc0_mid)[last] - 0)/string_current" in text
    assert "xbank_other vc_other 0 t0 " in text and text.rstrip().endswith(".end")
    assert text.count("let string_current = abs(i(vvc_other)[last])") == text.count("tran 20n 8u uic")
    assert "let switch_on_pct = max(switch_on_combined_pct, switch_on_other_pct)" in text


def test_a_bank_without_switches_fails():
    with pytest.raises(ValueError):
        bank_switches.deck([BANK, ".subckt rc_bank_other vc vss\nxr a b vss sky130_fd_pr__res_high_po_0p35 l=10\n"],
                           TOP)


def test_one_variant_alone_fails():
    with pytest.raises(ValueError):
        bank_switches.deck([BANK], TOP)


def test_a_top_level_without_the_nominal_tc_code_fails():
    with pytest.raises(ValueError):
        bank_switches.deck(BANKS, ".param nominal_code = 34\n")


def test_each_range_is_measured_with_its_own_gate_closed():
    text = bank_switches.deck(BANKS, TOP)
    runs = text.split(".control")[1].split("tran 20n 8u uic")
    assert len(runs) == 21
    for run in runs[:-1]:
        fast = "alter vfast dc = $&supply" in run
        assert ("alter vfastb dc = 0" in run) == fast and ("alter vfastb dc = $&supply" in run) != fast
    slow = [run for run in runs[:-1] if "alter vfast dc = 0" in run]
    assert len(slow) == 10
    # the measures after each run belong to that run's range only
    for before, after in zip(runs[:-1], runs[1:]):
        measured = [line for line in after.splitlines() if line.startswith("let const.segment_")
                    or line.startswith("let const.on_")]
        fast = "alter vfast dc = $&supply" in before
        assert all(("fast_" in line) == fast for line in measured)
    assert "let const.segment_fast_step0_switch = (v(xbank.fast_step0_top)[last] - v(xbank.fast_bit0_top)[last])" \
        "/string_current" not in text
    assert "let const.segment_fast_step0_switch = (v(xbank.fast_step0_top)[last] - 0)/string_current" in text
    assert "let const.segment_step0_switch = (v(xbank.step0_top)[last] - v(xbank.tc3_top)[last])/string_current" in text


def test_the_rows_take_the_worse_range_and_print_the_fast_one():
    text = bank_switches.deck(BANKS, TOP)
    assert "let switch_on_combined_pct = max(on_slow_combined_pct, on_fast_combined_pct)" in text
    assert "let switch_leak_other_pct = max(leak_slow_other_pct, leak_fast_other_pct)" in text
    assert "print switch_on_pct switch_leak_pct switch_on_fast_pct switch_leak_fast_pct" in text
    assert "xbank vc 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 fast fastb vdd rc_bank" in text
