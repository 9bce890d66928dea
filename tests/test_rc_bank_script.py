import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("variant, name", [("combined", "rc_bank.spice"), ("other", "rc_bank_other.spice")])
def test_netlist_is_the_scripts_output(variant, name):
    typed = subprocess.run([sys.executable, str(ROOT / "scripts" / "rc_bank.py"), "--variant", variant],
                           capture_output=True, text=True, check=True).stdout
    assert typed == (ROOT / "spice" / name).read_text()


def test_the_variants_differ_only_in_the_strapped_half_and_the_name():
    sys.path.insert(0, str(ROOT / "scripts"))
    import rc_bank

    combined, other = rc_bank.netlist("combined").splitlines(), rc_bank.netlist("other").splitlines()
    changed = [(left, right) for left, right in zip(combined, other) if left != right]
    assert len(combined) == len(other) and len(changed) == 4
    pair = {line.split()[0]: line.split()[1:3] for line in other if line.startswith("xbase_pair_")}
    assert pair == {"xbase_pair_x": ["base_x1", "base_pair"], "xbase_pair_h": ["base_pair", "base_pair"]}
    pair = {line.split()[0]: line.split()[1:3] for line in combined if line.startswith("xbase_pair_")}
    assert pair == {"xbase_pair_x": ["base_x1", "base_x1"], "xbase_pair_h": ["base_x1", "base_pair"]}


def test_the_base_pair_halves_are_equal_at_tt():
    sys.path.insert(0, str(ROOT / "scripts"))
    import rc_bank

    ohm = rc_bank.BASE_PAIR_SHARE * rc_bank.STRING_OHM * rc_bank.FIT["base"]
    lengths = {line.split()[0]: float(line.split("l=")[1].split()[0])
               for line in rc_bank.netlist().splitlines() if line.startswith("xbase_pair_")}
    assert abs(rc_bank.xhigh_length(ohm, 0.35) - lengths["xbase_pair_x"]) < 1e-3
    assert abs(rc_bank.high_length(ohm, 0.35) - lengths["xbase_pair_h"]) < 1e-3


def test_an_unknown_variant_fails():
    sys.path.insert(0, str(ROOT / "scripts"))
    import rc_bank

    with pytest.raises(ValueError):
        rc_bank.netlist("nokit")


def test_tc_pairs_are_equal_and_binary():
    sys.path.insert(0, str(ROOT / "scripts"))
    import rc_bank

    pair = rc_bank.TC_LSB_SHARE * rc_bank.STRING_OHM
    text = rc_bank.netlist()
    for bit, name in rc_bank.PAIR_NAMES.items():
        lengths = {}
        for line in text.splitlines():
            if line.startswith(f"xpair_{name}_x ") or line.startswith(f"xpair_{name}_h "):
                lengths[line.split()[0][-1]] = float(line.split("l=")[1].split()[0])
        assert abs(rc_bank.xhigh_length(2 ** bit * pair, 0.35) - lengths["x"]) < 1e-3
        assert abs(rc_bank.high_length(2 ** bit * pair, 0.35) - lengths["h"]) < 1e-3
