import ast
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import fit_rc_bank  # noqa: E402
import rc_bank  # noqa: E402
from fit_rc_bank import FitError  # noqa: E402

# unequal values near the bank's, none a power of two of another
KNOWN = {"base": 4.8e6, "range": 1.22e6, "bit4": 611e3, "bit3": 303e3, "bit2": 157e3, "bit1": 76.1e3,
         "bit0": 39.4e3, "step4": 146e3, "step3": 75.3e3, "step2": 36.2e3, "step1": 18.9e3, "step0": 9.07e3}
SECONDS_PER_OHM = 4.1e-12 * math.log(3)


def synthetic_times(values, seconds_per_ohm=SECONDS_PER_OHM, allowance=fit_rc_bank.ALLOWANCE):
    times = []
    for code in range(fit_rc_bank.CODES):
        ohm = sum(flag * values[group] for flag, group in zip(fit_rc_bank.conducting(code), fit_rc_bank.GROUPS))
        times.append(ohm * seconds_per_ohm - allowance)
    return times


def run_log(times, settled=None):
    lines = ["Circuit: * run at tt, 1.8 V, 27 C", ""]
    for code, time in enumerate(times):
        lines += ["No. of Data Rows : 713", "vc_release          =  1.799632e+00",
                  f"bank_settled_{code} = {1 if settled is None else settled[code]}",
                  f"bank_discharge_ns_{code} = {time * 1e9:.6f}"]
    return "\n".join(lines) + "\nNote: Simulation executed from .control section\n"


def test_known_group_values_come_back():
    effective, residual, extra = fit_rc_bank.effective_values(synthetic_times(KNOWN), KNOWN["base"])
    assert residual < 1e-15 and extra == 0
    for group, value in KNOWN.items():
        assert effective[group] == pytest.approx(value, rel=1e-9), group


def test_the_scale_is_the_period_at_code_63():
    effective, _, _ = fit_rc_bank.effective_values(synthetic_times(KNOWN), 2 * KNOWN["base"])
    assert effective["base"] == pytest.approx(2 * KNOWN["base"], rel=1e-12)
    assert effective["step0"] == pytest.approx(2 * KNOWN["step0"], rel=1e-9)


def test_a_step_segment_counts_only_while_t5_is_low():
    assert fit_rc_bank.conducting(63) == [1] + [0] * 11
    row = dict(zip(fit_rc_bank.GROUPS, fit_rc_bank.conducting(0b100110)))
    assert (row["range"], row["bit0"], row["step0"], row["bit3"], row["step3"], row["bit1"]) == (0, 1, 0, 1, 0, 0)
    row = dict(zip(fit_rc_bank.GROUPS, fit_rc_bank.conducting(0b000110)))
    assert (row["range"], row["bit0"], row["step0"], row["bit2"], row["step2"]) == (1, 1, 1, 0, 0)


def test_a_group_above_its_target_is_scaled_down():
    factors = dict.fromkeys(fit_rc_bank.GROUPS, 0.95)
    targets = dict(KNOWN)
    effective = {**KNOWN, "bit2": 1.02 * KNOWN["bit2"], "step3": 0.99 * KNOWN["step3"]}
    scaled = fit_rc_bank.new_factors(factors, targets, effective)
    assert scaled["bit2"] == pytest.approx(0.95 / 1.02)
    assert scaled["step3"] == pytest.approx(0.95 / 0.99)
    assert scaled["bit3"] == pytest.approx(0.95)


def test_length_formulas_are_inverted():
    for width in (0.35, 0.69, 1.41):
        assert fit_rc_bank.resistor_ohm("xhigh", width, rc_bank.xhigh_length(123456.0, width)) == pytest.approx(123456.0)
        assert fit_rc_bank.resistor_ohm("high", width, rc_bank.high_length(23456.0, width)) == pytest.approx(23456.0)


def test_targets_follow_the_generators_law():
    targets = fit_rc_bank.law_targets()
    assert targets["base"] == rc_bank.STRING_OHM
    assert targets["bit0"] == pytest.approx(rc_bank.FINE_STEP * rc_bank.STRING_OHM, rel=1e-4)
    for bit in range(5):
        assert targets[f"bit{bit}"] == pytest.approx(2 ** bit * targets["bit0"], rel=1e-4)
        assert targets[f"step{bit}"] == pytest.approx(2 ** bit * targets["step0"], rel=1e-3)
        # each step segment is the fine step of the range segment
        assert targets[f"step{bit}"] / (2 ** bit * targets["range"]) == pytest.approx(rc_bank.FINE_STEP, rel=1e-3)


def test_the_block_alone_is_replaced():
    text = fit_rc_bank.GENERATOR.read_text()
    assert fit_rc_bank.replace_fit(text, rc_bank.FIT) == text

    factors = {group: 1 + index / 1000 for index, group in enumerate(fit_rc_bank.GROUPS)}
    typed = fit_rc_bank.replace_fit(text, factors)
    start = text.index("FIT = {")
    assert typed[:start] == text[:start]
    assert typed[typed.index("}\n", start) + 2:] == text[text.index("}\n", start) + 2:]
    block = typed[start:typed.index("}\n", start) + 1]
    assert ast.literal_eval(block.split("=", 1)[1].strip()) == factors


@pytest.mark.parametrize("text", ["x = 1\n", "FIT = {\n}\nFIT = {\n}\n"])
def test_a_generator_without_one_block_fails(text):
    with pytest.raises(FitError, match="single FIT block"):
        fit_rc_bank.replace_fit(text, rc_bank.FIT)


def test_a_whole_log_is_read_in_code_order():
    times = synthetic_times(KNOWN)
    read = fit_rc_bank.read_times(run_log(times))
    assert len(read) == 64
    assert read == pytest.approx(times, abs=1e-14)
    assert read[0] > read[31] > read[32] > read[63]


def test_a_missing_code_fails():
    text = run_log(synthetic_times(KNOWN)).replace("bank_discharge_ns_17 =", "bank_settled_17 =")
    with pytest.raises(FitError, match="printed twice"):
        fit_rc_bank.read_times(text)
    lines = [line for line in run_log(synthetic_times(KNOWN)).splitlines() if not line.startswith("bank_discharge_ns_40 ")]
    with pytest.raises(FitError, match=r"lacks codes \[40\]"):
        fit_rc_bank.read_times("\n".join(lines))


def test_a_duplicate_fails():
    text = run_log(synthetic_times(KNOWN)) + "bank_discharge_ns_5 = 31000\n"
    with pytest.raises(FitError, match="code 5 printed twice"):
        fit_rc_bank.read_times(text)


@pytest.mark.parametrize("line", ["bank_discharge_ns_9 33845.8", "bank_discharge_ns_9 = 3.2e+0x4",
                                  "bank_discharge_ns_9 = nan", "bank_discharge_ns_64 = 21000",
                                  "bank_discharge_ns = 21000", "x bank_settled_9 = 1"])
def test_an_unparsed_line_fails(line):
    text = run_log(synthetic_times(KNOWN)) + line + "\n"
    with pytest.raises(FitError):
        fit_rc_bank.read_times(text)


def test_an_unsettled_code_fails():
    settled = [1] * 64
    settled[50] = 0
    with pytest.raises(FitError, match=r"codes \[50\]"):
        fit_rc_bank.read_times(run_log(synthetic_times(KNOWN), settled))


def test_a_time_off_the_model_fails(tmp_path):
    times = synthetic_times({**KNOWN, "base": rc_bank.STRING_OHM})
    log = tmp_path / "run.log"
    log.write_text(run_log(times))
    fit_rc_bank.main(["-n", str(log)])

    times[21] += 80e-9
    log.write_text(run_log(times))
    with pytest.raises(FitError, match="off the fit"):
        fit_rc_bank.main(["-n", str(log)])


# unequal values near the fast string's, none a power of two of another
FAST_KNOWN = {"base": 1.19e6, "range": 301e3, "bit4": 142e3, "bit3": 71.3e3, "bit2": 36.9e3, "bit1": 17.6e3,
              "bit0": 9.21e3, "step4": 34.1e3, "step3": 17.4e3, "step2": 8.32e3, "step1": 4.43e3, "step0": 2.11e3}
FAST_SECONDS_PER_OHM = 0.62e-12 * math.log(3)


def fast_times(values):
    return synthetic_times(values, FAST_SECONDS_PER_OHM, rc_bank.FAST_ALLOWANCE)


def test_known_fast_values_come_back_with_the_fast_allowance():
    effective, residual, _ = fit_rc_bank.effective_values(fast_times(FAST_KNOWN), FAST_KNOWN["base"],
                                                       rc_bank.FAST_ALLOWANCE)
    assert rc_bank.FAST_ALLOWANCE == 100e-9 and residual < 1e-16
    for group, value in FAST_KNOWN.items():
        assert effective[group] == pytest.approx(value, rel=1e-9), group


def test_the_slow_allowance_on_fast_times_is_caught():
    effective, _, _ = fit_rc_bank.effective_values(fast_times(FAST_KNOWN), FAST_KNOWN["base"])
    # the base then stands for 1.4 us more, which shrinks every other group by about 40 %
    assert effective["bit0"] < 0.7 * FAST_KNOWN["bit0"]


def test_fast_targets_follow_the_fast_law_alone():
    targets = fit_rc_bank.law_targets("fast")
    assert targets["base"] == rc_bank.FAST_STRING_OHM
    assert targets["bit0"] == pytest.approx(rc_bank.FAST_FINE_STEP * rc_bank.FAST_STRING_OHM, rel=1e-4)
    for bit in range(5):
        assert targets[f"bit{bit}"] == pytest.approx(2 ** bit * targets["bit0"], rel=1e-4)
        assert targets[f"step{bit}"] / (2 ** bit * targets["range"]) == pytest.approx(rc_bank.FAST_FINE_STEP, rel=1e-3)
    slow = fit_rc_bank.group_ohms(rc_bank.netlist())
    fast = fit_rc_bank.group_ohms(rc_bank.netlist(), "fast_")
    ratio = rc_bank.FAST_STRING_OHM * rc_bank.FAST_FINE_STEP / (rc_bank.STRING_OHM * rc_bank.FINE_STEP)
    assert fast["bit3"] / slow["bit3"] == pytest.approx(ratio * rc_bank.FAST_FIT["bit3"] / rc_bank.FIT["bit3"], rel=1e-4)


def test_the_fast_block_alone_is_replaced():
    text = fit_rc_bank.GENERATOR.read_text()
    assert fit_rc_bank.replace_fit(text, rc_bank.FAST_FIT, "FAST_FIT") == text
    factors = {group: 1 - index / 1000 for index, group in enumerate(fit_rc_bank.GROUPS)}
    typed = fit_rc_bank.replace_fit(text, factors, "FAST_FIT")
    start = text.index("FAST_FIT = {")
    assert typed[:start] == text[:start]
    block = typed[start:typed.index("}\n", start) + 1]
    assert ast.literal_eval(block.split("=", 1)[1].strip()) == factors
    assert fit_rc_bank.replace_fit(typed, rc_bank.FAST_FIT, "FAST_FIT") == text


def test_a_generator_without_the_fast_block_fails():
    with pytest.raises(FitError, match="single FAST_FIT block"):
        fit_rc_bank.replace_fit("FIT = {\n}\n", rc_bank.FAST_FIT, "FAST_FIT")


def test_a_fast_time_off_the_model_fails(tmp_path):
    times = fast_times({**FAST_KNOWN, "base": rc_bank.FAST_STRING_OHM})
    log = tmp_path / "run.log"
    log.write_text(run_log(times))
    fit_rc_bank.main(["-n", "--range", "fast", str(log)])

    # 2 ns is a quarter of the fast string's smallest group and would pass the slow range's bound
    times[21] += 2e-9
    log.write_text(run_log(times))
    with pytest.raises(FitError, match="off the fit"):
        fit_rc_bank.main(["-n", "--range", "fast", str(log)])


def test_a_garbled_fast_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(run_log(fast_times(FAST_KNOWN)).replace("bank_discharge_ns_63 = ", "bank_discharge_ns_63 = x"))
    with pytest.raises(FitError):
        fit_rc_bank.main(["-n", "--range", "fast", str(log)])


# 120 fF above the fine bits, near what the fast string carries
STRING_CAPACITANCE = 120e-15


def bowed_times(values, capacitance=STRING_CAPACITANCE):
    term = fit_rc_bank.string_term(values)
    return [time + capacitance * math.log(3) * extra for time, extra in zip(fast_times(values), term)]


def test_the_string_term_is_zero_at_code_63_and_largest_at_code_0():
    term = fit_rc_bank.string_term(FAST_KNOWN)
    fine = sum(FAST_KNOWN[group] for group in fit_rc_bank.FINE_GROUPS)
    assert term[63] == 0 and term[31] == 0
    assert term[0] == pytest.approx(fine ** 2 / (fine + FAST_KNOWN["base"] + FAST_KNOWN["range"]), rel=1e-12)
    # t5 high leaves the step segments and the range segment out
    fine_high = sum(FAST_KNOWN[f"bit{bit}"] for bit in range(5))
    assert term[32] == pytest.approx(fine_high ** 2 / (fine_high + FAST_KNOWN["base"]), rel=1e-12)


def test_the_string_term_comes_back_with_the_groups():
    term = fit_rc_bank.string_term(FAST_KNOWN)
    effective, residual, extra = fit_rc_bank.effective_values(bowed_times(FAST_KNOWN), FAST_KNOWN["base"],
                                                              rc_bank.FAST_ALLOWANCE, term)
    assert residual < 1e-16
    assert extra / math.log(3) == pytest.approx(STRING_CAPACITANCE, rel=1e-6)
    for group, value in FAST_KNOWN.items():
        assert effective[group] == pytest.approx(value, rel=1e-6), group


def test_a_bow_without_the_term_misses_the_fast_bound():
    times = bowed_times(FAST_KNOWN)
    _, residual, _ = fit_rc_bank.effective_values(times, FAST_KNOWN["base"], rc_bank.FAST_ALLOWANCE)
    assert residual > 4e-4 * (times[-1] + rc_bank.FAST_ALLOWANCE)
    # with the term the same times fit, and a bow of the other sign gives a negative capacitance
    term = fit_rc_bank.string_term(FAST_KNOWN)
    _, _, extra = fit_rc_bank.effective_values(bowed_times(FAST_KNOWN, -STRING_CAPACITANCE), FAST_KNOWN["base"],
                                               rc_bank.FAST_ALLOWANCE, term)
    assert extra / math.log(3) == pytest.approx(-STRING_CAPACITANCE, rel=1e-6)


def test_the_fast_fit_takes_a_bowed_log(tmp_path):
    values = {**FAST_KNOWN, "base": rc_bank.FAST_STRING_OHM}
    log = tmp_path / "run.log"
    log.write_text(run_log(bowed_times(values)))
    fit_rc_bank.main(["-n", "--range", "fast", str(log)])
