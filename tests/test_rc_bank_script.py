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
    assert len(combined) == len(other) and len(changed) == 6
    for prefix in ("", "fast_"):
        pair = {line.split()[0]: line.split()[1:3] for line in other if line.startswith(f"x{prefix}base_pair_")}
        assert pair == {f"x{prefix}base_pair_x": [f"{prefix}base_x1", f"{prefix}base_pair"],
                        f"x{prefix}base_pair_h": [f"{prefix}base_pair", f"{prefix}base_pair"]}
        pair = {line.split()[0]: line.split()[1:3] for line in combined if line.startswith(f"x{prefix}base_pair_")}
        assert pair == {f"x{prefix}base_pair_x": [f"{prefix}base_x1", f"{prefix}base_x1"],
                        f"x{prefix}base_pair_h": [f"{prefix}base_x1", f"{prefix}base_pair"]}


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


def lengths_of(text, prefix):
    return {line.split()[0]: float(line.split("l=")[1].split()[0])
            for line in text.splitlines() if line.startswith(f"x{prefix}") and " l=" in line}


def test_the_ports_are_in_the_top_levels_order():
    sys.path.insert(0, str(ROOT / "scripts"))
    import rc_bank

    header = next(line for line in rc_bank.netlist().splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ["vc", "vss", "t0", "t1", "t2", "t3", "t4", "t5", "tc0", "tc1", "tc2", "tc3",
                                  "tcb0", "tcb1", "tcb2", "tcb3", "fast", "fastb", "vdd"]


def test_each_range_hangs_behind_its_own_gate():
    sys.path.insert(0, str(ROOT / "scripts"))
    import rc_bank

    lines = [line.split() for line in rc_bank.netlist().splitlines() if line.startswith("x")]
    gates = {words[0]: (words[1:5], words[5]) for words in lines if words and "_gate_" in words[0]}
    assert gates == {
        "xslow_gate_n": (["vc", "fastb", "vc_slow", "vss"], "sky130_fd_pr__nfet_01v8"),
        "xslow_gate_p": (["vc", "fast", "vc_slow", "vdd"], "sky130_fd_pr__pfet_01v8_hvt"),
        "xfast_gate_n": (["vc", "fast", "vc_fast", "vss"], "sky130_fd_pr__nfet_01v8"),
        "xfast_gate_p": (["vc", "fastb", "vc_fast", "vdd"], "sky130_fd_pr__pfet_01v8_hvt"),
    }
    capacitors = [words[1:3] for words in lines if words and words[0].startswith("xcap")]
    assert capacitors == [["vc_slow", "vss"]] * 4 + [["vc_fast", "vss"]]
    tops = {words[0]: words[1] for words in lines if words and words[0] in ("xbase_x1", "xfast_base_x1")}
    assert tops == {"xbase_x1": "vc_slow", "xfast_base_x1": "vc_fast"}
    # vdd reaches only the pfet wells, and nothing but the gates touches vc
    assert [words[0] for words in lines if "vdd" in words[1:5]] == ["xslow_gate_p", "xfast_gate_p"]
    assert [words[0] for words in lines if "vc" in words[1:4]] == \
        [name for name in gates]


def test_the_fast_tc_pairs_share_the_tc_pins_and_follow_the_composition():
    sys.path.insert(0, str(ROOT / "scripts"))
    import rc_bank

    assert rc_bank.RANGES["fast"]["composition"] == pytest.approx(0.901, abs=1e-3)
    pair = rc_bank.TC_LSB_SHARE * rc_bank.FAST_STRING_OHM * rc_bank.RANGES["fast"]["composition"]
    text = rc_bank.netlist()
    lengths = lengths_of(text, "fast_pair_")
    gates = {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith("xfast_pair_")
             and "_switch " in line}
    for bit, name in rc_bank.PAIR_NAMES.items():
        assert abs(rc_bank.xhigh_length(2 ** bit * pair, 0.35) - lengths[f"xfast_pair_{name}_x"]) < 1e-3
        assert abs(rc_bank.high_length(2 ** bit * pair, 0.35) - lengths[f"xfast_pair_{name}_h"]) < 1e-3
        assert gates[f"xfast_pair_{name}_x_switch"] == f"tc{bit}"
        assert gates[f"xfast_pair_{name}_h_switch"] == f"tcb{bit}"


def test_the_fast_string_follows_its_own_law_and_factors():
    sys.path.insert(0, str(ROOT / "scripts"))
    import rc_bank

    lengths = lengths_of(rc_bank.netlist(), "fast_")
    fine = rc_bank.FAST_FINE_STEP * rc_bank.FAST_STRING_OHM
    assert abs(rc_bank.high_length(fine * rc_bank.FAST_FIT["bit0"], 0.35) - lengths["xfast_bit0"]) < 1e-3
    assert abs(rc_bank.high_length(2 * fine * rc_bank.FAST_FIT["bit1"], 0.35) - lengths["xfast_bit1"]) < 1e-3
    # the slow string keeps its own law beside it
    slow = lengths_of(rc_bank.netlist(), "bit0")
    assert abs(rc_bank.high_length(rc_bank.FINE_STEP * rc_bank.STRING_OHM * rc_bank.FIT["bit0"], 0.35)
               - slow["xbit0"]) < 1e-3


def test_the_fast_string_puts_its_fine_bits_at_vss_and_its_pairs_above_them():
    sys.path.insert(0, str(ROOT / "scripts"))
    import rc_bank

    ends = {line.split()[0]: line.split()[1:3] for line in rc_bank.netlist().splitlines()
            if line.startswith("x") and "_res_" in line}
    assert ends["xfast_range_h2"][1] == "fast_tc3_top"
    assert ends["xfast_pair_lsb_h"] == ["fast_tc0_mid", "fast_bit4_top"]
    assert ends["xfast_step0"] == ["fast_step0_top", "vss"]
    # the slow string keeps its pairs at vss
    assert ends["xrange_h2"][1] == "bit4_top" and ends["xstep0"][1] == "tc3_top"
    assert ends["xpair_lsb_h"] == ["tc0_mid", "vss"]


def test_fast_switches_are_sized_at_their_own_nodes_and_slow_ones_keep_their_table():
    sys.path.insert(0, str(ROOT / "scripts"))
    import rc_bank

    widths = {line.split()[0]: float(line.split("w=")[1].split()[0])
              for line in rc_bank.netlist().splitlines() if "nfet_01v8_lvt" in line}
    assert len(widths) == 48
    assert widths["xstep0_switch"] == 28 and widths["xbit0_switch"] == 7 and widths["xpair_lsb_x_switch"] == 2
    # step0 at vss sees 0 v: 795 ohm um over 0.6 % of its 1.57 kohm
    assert widths["xfast_step0_switch"] == widths["xfast_step0_range"] == 85
    assert rc_bank.switch_ohm_um(0.0) == 795 and rc_bank.switch_ohm_um(0.45) == pytest.approx(1426)


def test_a_switch_beyond_the_sizing_table_fails():
    sys.path.insert(0, str(ROOT / "scripts"))
    import rc_bank

    with pytest.raises(ValueError):
        rc_bank.switch_ohm_um(0.8)
    with pytest.raises(ValueError):
        rc_bank.switch_ohm_um(-0.1)


def test_sized_widths_take_the_highest_source_voltage_while_closed():
    sys.path.insert(0, str(ROOT / "scripts"))
    import rc_bank

    # 1 Mohm above two segments of 100 kohm: the lower switch sees 0 v, the upper one
    # 1.6 * 100k / 1.1M = 0.145 v with t0 open below it
    groups = [("top", 1e6, ()), ("upper", 1e5, ("t1",)), ("lower", 1e5, ("t0",))]
    switches = [("upper_switch", "upper", "t1"), ("lower_switch", "lower", "t0")]
    widths = rc_bank.sized_widths(groups, switches)
    assert widths["lower_switch"] == 2
    upper = rc_bank.switch_ohm_um(1.6 * 1e5 / 1.1e6) / (0.006 * 1e5)
    assert widths["upper_switch"] == int(upper) + 1 and upper > 1.3
