import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_netlist_is_the_scripts_output():
    typed = subprocess.run([sys.executable, str(ROOT / "scripts" / "rc_bank.py")], capture_output=True, text=True,
                           check=True).stdout
    assert typed == (ROOT / "spice" / "rc_bank.spice").read_text()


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
