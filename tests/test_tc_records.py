import json
import re
from pathlib import Path

import numpy as np
import pytest

from rcosc import bank, kit, tc_records
from rcosc.kit import Coefficients
from rcosc.tc_records import BankRun, Design, OscillatorRun, RunError

HOT = 70 - 27
COLD = 0 - 27


def log_text(ohm=6e6, xhigh=1e6, lowest=0.0, highest=1.8, skip=None, replace=None):
    lines = []
    for code in range(tc_records.TC_CODES):
        for celsius in (0, 27, 70):
            lines.append(f"bank_ohm_{celsius}c_tc{code} = {ohm}")
        lines.append(f"bank_xhigh_ohm_tc{code} = {xhigh}")
    lines += [f"bank_node_lowest = {lowest}", f"bank_node_highest = {highest}"]
    text = "\n".join(line for line in lines if not (skip and line.startswith(skip + " ")))
    if replace:
        text = text.replace(*replace)
    return text + "\n"


def linear_part(slope_at_nominal, lsb=-0.2, curvature=0.0, nominal=10):
    """Frequency by tc code at 0, 27 and 70 C whose 27 to 70 C slope moves by lsb % a code."""
    offsets = np.array([COLD, 0, HOT], dtype=float)
    rows = []
    for code in range(tc_records.TC_CODES):
        slope = (slope_at_nominal + lsb * (code - nominal)) / 100
        linear = (slope - curvature * HOT ** 2) / HOT
        rows.append(1 + linear * offsets + curvature * offsets ** 2)
    return np.array(rows)


# runs

def test_a_sane_log_gives_every_resistance():
    ohm, xhigh = tc_records.bank_figures(log_text(), 1.8)
    assert ohm.shape == (16, 3) and np.all(ohm == 6e6)
    assert xhigh.shape == (16,) and np.all(xhigh == 1e6)


@pytest.mark.parametrize("text, match", [
    (log_text(skip="bank_ohm_70c_tc15"), "bank_ohm_70c_tc15"),
    (log_text(skip="bank_node_highest"), "bank_node_highest"),
    (log_text(replace=("bank_ohm_0c_tc3 = 6000000.0", "bank_ohm_0c_tc3 = 6.0e6x")), "holds no number"),
    (log_text(replace=("bank_xhigh_ohm_tc4 = 1000000.0", "bank_xhigh_ohm_tc4 = nan")), "bank_xhigh_ohm_tc4"),
    (log_text() + "bank_ohm_27c_tc2 = 6e6\n", "bank_ohm_27c_tc2"),
    (log_text(ohm=13e6), "factor"),
    (log_text(ohm=2.9e6, xhigh=1e5), "factor"),
    (log_text(xhigh=7e6), "share"),
    (log_text(highest=1.2e3), "rails"),
    (log_text(lowest=-0.5), "rails"),
    ("", "bank_ohm_0c_tc0"),
])
def test_a_missing_garbled_or_false_run_fails(text, match):
    with pytest.raises(RunError, match=match):
        tc_records.bank_figures(text, 1.8)


def test_a_failed_run_is_kept_as_its_reason():
    def good():
        return BankRun(np.full((16, 3), 6e6), np.full(16, 1e6), 1.0)

    def bad():
        raise RunError("ngspice failed (1): timestep too small")

    runs = tc_records.run_all({"good": good, "bad": bad}, workers=2)
    assert isinstance(runs["good"], BankRun)
    assert runs["bad"] == "ngspice failed (1): timestep too small"


# arithmetic

def test_rebuild_adds_the_coefficient_to_the_xhigh_share_alone():
    ohm = np.full((2, 3), 6e6)
    xhigh = np.array([1e6, 2e6])
    rebuilt = tc_records.rebuild(ohm, xhigh, Coefficients(-1e-3, 1e-6, 27.0))
    assert rebuilt[0] == pytest.approx([6e6 + 1e6 * (27e-3 + 729e-6), 6e6, 6e6 + 1e6 * (-43e-3 + 1849e-6)])
    assert rebuilt[1] == pytest.approx([6e6 + 2e6 * (27e-3 + 729e-6), 6e6, 6e6 + 2e6 * (-43e-3 + 1849e-6)])


def test_rebuild_takes_the_sets_own_tnom():
    rebuilt = tc_records.rebuild(np.full((1, 3), 6e6), np.array([1e6]), Coefficients(-1e-3, 0.0, 25.0))
    assert rebuilt[0, 1] == pytest.approx(6e6 - 2e3)


def test_ratios_are_taken_against_27_c():
    ratios = tc_records.ratio_pct([[99.0, 100.0, 102.0], [101.0, 100.0, 97.0]])
    assert ratios == pytest.approx(np.array([[-1.0, 2.0], [1.0, -3.0]]))


@pytest.mark.parametrize("curvature, offsets, slope, least", [
    (0.0, [-27, 0, 43], 0.0, 0.0),
    (1.0, [-1, 0, 1], 0.0, 1.0),
    (1.0, [0, 1, 2], -5 / 3, 2 / 3),
    (-1.0, [0, 1, 2], 5 / 3, 2 / 3),
    (-1e-6, [-27, 0, 8, 43], 16e-6, 1161e-6),
])
def test_balanced_slope_has_known_answers(curvature, offsets, slope, least):
    assert tc_records.balanced_slope(curvature, offsets) == pytest.approx((slope, least))


def test_design_values_give_the_lsb_and_no_target_without_curvature():
    design = tc_records.design_values(linear_part(0.3, lsb=-0.19))
    assert design.lsb_pct == pytest.approx(-0.19)
    assert design.target_pct == pytest.approx(0.0, abs=1e-9)
    assert design.floor_pct == pytest.approx(0.0, abs=1e-9)
    # the slope is 0.3 - 0.19 (code - 10), least near code 11.6
    assert design.code == 12


def test_design_target_leans_against_the_curvature():
    design = tc_records.design_values(linear_part(0.0, curvature=-1.5e-6))
    assert design.target_pct == pytest.approx(100 * 1161 * -1.5e-6)
    assert design.floor_pct == pytest.approx(100 * 1161 * 1.5e-6)


# the procedure: two codes twelve apart, and the part's own slope per code

@pytest.mark.parametrize("slopes, target, answer", [
    ((0.4, -2.0), 0.0, (4, -0.2)),
    ((-0.4, 2.0), 0.0, (4, 0.2)),
    ((0.4, -2.0), -0.51, (7, -0.2)),
    ((0.4, -2.0), -0.49, (6, -0.2)),
    ((0.8, -1.6), 0.0, (6, -0.2)),
])
def test_the_code_comes_from_the_slopes_at_the_two_codes(slopes, target, answer):
    code, per_code = tc_records.chosen_code(slopes, target)
    assert code == answer[0] and per_code == pytest.approx(answer[1])


def test_equal_slopes_give_no_code():
    with pytest.raises(RunError, match="no slope per code"):
        tc_records.chosen_code((0.3, 0.3), 0.0)


@pytest.mark.parametrize("lsb", [-0.2, -0.11, 0.09, 0.23])
@pytest.mark.parametrize("right", [0, 1, 7, 8, 13, 15])
@pytest.mark.parametrize("target", [0.0, -0.17])
def test_a_linear_part_gets_exactly_its_right_code(lsb, right, target):
    # the slope passes the target at the right code, a third of a code from it
    slope_at_nominal = target - lsb * (right + 0.3 - 10)
    design = Design(code=8, lsb_pct=-0.2, target_pct=target, floor_pct=0.0)
    part = tc_records.trim_part(linear_part(slope_at_nominal, lsb=lsb), design, nominal_tc=10)
    assert part["code"] == right and "failure" not in part
    assert part["per_code_pct"] == pytest.approx(lsb)
    assert part["slopes_pct"] == pytest.approx([slope_at_nominal + lsb * (code - 10) for code in (2, 14)])
    assert part["residual_pct"] == pytest.approx(tc_records.residual(linear_part(slope_at_nominal, lsb=lsb)[right])[0])


@pytest.mark.parametrize("lsb", [-0.2, 0.09])
def test_the_design_lsb_does_not_set_the_code(lsb):
    # a design lsb of twice the part's own would stop the part half way to its code
    slope_at_nominal = -lsb * (13 - 10)
    part = tc_records.trim_part(linear_part(slope_at_nominal, lsb=lsb),
                                Design(code=8, lsb_pct=2 * lsb, target_pct=0.0, floor_pct=0.0), nominal_tc=10)
    assert part["code"] == 13


@pytest.mark.parametrize("lsb", [-0.2, 0.09])
@pytest.mark.parametrize("right", [-1, 16, 22])
def test_a_tc_code_outside_the_range_is_a_failed_part(lsb, right):
    design = Design(code=8, lsb_pct=lsb, target_pct=0.0, floor_pct=0.0)
    part = tc_records.trim_part(linear_part(-lsb * (right - 10), lsb=lsb), design, nominal_tc=10)
    assert part["code"] == right
    assert "outside 0 to 15" in part["failure"] and "residual_pct" not in part
    assert 0 <= part["best_code"] < 16


def test_a_part_without_a_slope_per_code_fails():
    part = tc_records.trim_part(linear_part(0.3, lsb=0.0), Design(8, -0.2, 0.0, 0.0), nominal_tc=10)
    assert "no slope per code" in part["failure"] and "code" not in part


def test_the_best_code_is_measured_at_every_code():
    # a part whose codes 2 and 14 lie on a line that misses its own code 9
    frequency = linear_part(0.06 - 0.2 * 4, lsb=-0.2)
    frequency[9] = linear_part(0.0)[10]
    part = tc_records.trim_part(frequency, Design(8, -0.2, 0.0, 0.0), nominal_tc=10)
    assert part["code"] == 6 and part["best_code"] == 9


def test_the_frequency_code_takes_back_the_shift_of_the_tc_code():
    design = Design(code=8, lsb_pct=-0.2, target_pct=0.0, floor_pct=0.0)
    frequency = linear_part(0.6, lsb=-0.2)
    frequency[13] *= 1.016
    part = tc_records.trim_part(frequency, design, nominal_tc=10)
    assert part["code"] == 13
    assert part["f27_shift_pct"] == pytest.approx(1.6)
    assert part["frequency_steps"] == -2


@pytest.mark.parametrize("values, expected", [([0.1, -0.3, 0.2], (-0.3, 1)), ([0.2, -0.3, 0.1], (-0.3, 1)),
                                               ([-0.3, 0.1], (-0.3, 0)), ([0.1, -0.3], (-0.3, 1))])
def test_the_worst_is_the_largest_magnitude_in_either_order(values, expected):
    assert tc_records.worst(values) == expected


def test_no_worst_of_nothing():
    with pytest.raises(RunError):
        tc_records.worst([])


@pytest.mark.parametrize("order", [1, -1])
def test_a_corner_summary_keeps_its_failures(order):
    parts = [{"sample": 1, "per_code_pct": -0.10, "code": 10, "best_code": 10, "residual_pct": 0.12,
              "best_residual_pct": 0.1},
             {"sample": 2, "per_code_pct": -0.12, "code": 11, "best_code": 9, "residual_pct": -0.25,
              "best_residual_pct": -0.2},
             {"sample": 3, "failure": "run failed: ngspice failed (1)"},
             {"sample": 4, "per_code_pct": -0.5, "code": 20, "failure": "TC code 20 is outside 0 to 15",
              "best_residual_pct": 0.5}][::order]
    summary = tc_records.corner_summary(parts)
    assert summary["parts"] == 4 and summary["failures"] == 2
    assert summary["worst_pct"] == -0.25 and summary["worst_sample"] == 2
    assert (summary["code_low"], summary["code_high"]) == (10, 11) and summary["missed"] == 1
    assert (summary["best_low"], summary["best_high"]) == (9, 10)
    assert summary["mean_abs_pct"] == pytest.approx(0.185)
    assert summary["per_code_mean_pct"] == pytest.approx(-0.11)
    assert summary["best_worst_pct"] == -0.2


def test_a_corner_of_failures_has_no_worst():
    summary = tc_records.corner_summary([{"sample": 1, "failure": "run failed: timeout"}])
    assert summary == {"parts": 1, "failures": 1}


@pytest.mark.parametrize("order", [1, -1])
def test_samples_that_draw_the_same_part_are_named(order):
    draws = [("nominal", [6.0e6, 1.0]), (1, [6.01e6, 2.0]), (2, [6.01e6, 3.0]), (3, [6.01e6, 2.0])][::order]
    found = tc_records.distinct_draws([(sample, np.array(figures)) for sample, figures in draws])
    assert found["samples"] == 4 and found["distinct"] == 3
    assert sorted(map(sorted, found["same"])) == [[1, 3]]


def test_distinct_draws_give_the_spread_of_the_first_figure():
    found = tc_records.distinct_draws([(1, np.array([99.0, 5.0])), (2, np.array([101.0, 5.0]))])
    assert found["same"] == [] and found["distinct"] == 2
    assert found["sigma_pct"] == pytest.approx(100 * np.sqrt(2) / 100)


@pytest.mark.parametrize("values, place", [([0.7, 0.9, 0.8], 1), ([0.8, 0.9, 0.7], 1), ([0.9, 0.7, 0.8], 0)])
def test_step_statistics_have_known_answers(values, place):
    statistics = tc_records.step_statistics(values, 0.8)
    assert statistics["worst_pct"] == 0.9 and statistics["worst_index"] == place
    assert statistics["mean_pct"] == pytest.approx(0.8)
    assert statistics["sigma_pct"] == pytest.approx(0.1)
    assert statistics["above"] == 1


@pytest.mark.parametrize("values", [[0.7], [0.7, float("nan")], [0.7, 0.0]])
def test_step_statistics_refuse_garbled_steps(values):
    with pytest.raises(RunError):
        tc_records.step_statistics(values, 0.8)


# the step samples

def sample_folder(root, sample, log, seed=None, mismatch=1):
    folder = root / "spec" / "bank_codes" / f"tt_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.param MC_MM_SWITCH={mismatch}\n.option seed={seed or sample} reltol=1e-4\n")
    (folder / "run.log").write_text(log)
    return folder


def test_step_samples_are_read_and_failures_kept(tmp_path):
    sample_folder(tmp_path, 1, "bank_max_step_pct = 0.75\n")
    sample_folder(tmp_path, 2, "bank_max_step_pct = 0.81\n")
    sample_folder(tmp_path, 3, "bank_max_step_pct = 0.7x\n")
    sample_folder(tmp_path, 5, "bank_f0_khz = 28.9\n")
    sample_folder(tmp_path, 6, "bank_max_step_pct = 0.78\n", mismatch=0)
    sample_folder(tmp_path, 7, "bank_max_step_pct = 0.76\n")
    record = tc_records.step_record(tmp_path, 0.8, count=7)
    assert [sample["sample"] for sample in record["samples"]] == [1, 2, 7]
    assert [failure["sample"] for failure in record["failures"]] == [3, 4, 5, 6]
    assert record["worst_pct"] == 0.81 and record["worst_sample"] == 2 and record["above"] == 1
    assert record["first_worst_pct"] == 0.81


# decks and headers

@pytest.mark.parametrize("model_set", ["combined", "other"])
def test_the_setup_gives_the_deck_every_xhigh_po_instance_of_its_variant(model_set):
    setup = tc_records.setup_text(["* models"], 1.8, 34, tc_records.variant(model_set))
    path = bank.VARIANTS[model_set]
    assert f".include {path}\n" in setup
    upper = re.search(r"^set xhigh_upper = \( (.*) \)$", setup, re.M).group(1).split()
    lower = re.search(r"^set xhigh_lower = \( (.*) \)$", setup, re.M).group(1).split()
    # the slow range's string alone, because the fast one carries no current there
    instances = re.findall(r"^x(?!fast_)\w+ (\w+) (\w+) vss sky130_fd_pr__res_xhigh_po_", path.read_text(), re.M)
    carrying = [pair for pair in instances if pair[0] != pair[1]]
    assert carrying and not any(net.startswith("fast_") for pair in carrying for net in pair)
    assert carrying
    assert list(zip(upper, lower)) == [tuple(net if net == "vc" else f"xbank.{net}" for net in pair)
                                       for pair in carrying]
    instance = re.search(r"^xbank .*$", setup, re.M).group(0).split()
    assert instance[-1] == ("rc_bank" if model_set == "combined" else "rc_bank_other")
    assert [f".param trim_t{bit} = {(34 >> bit) & 1}" in setup for bit in range(6)] == [True] * 6


@pytest.mark.parametrize("model_set", ["combined", "other"])
def test_the_deck_checks_every_net_with_a_wire_estimate(model_set):
    setup = tc_records.setup_text([], 1.8, 34, tc_records.variant(model_set))
    checked = set(re.search(r"^set bank_nets = \( (.*) \)$", setup, re.M).group(1).split())
    wired = set(re.findall(r"^cw_\w+ (\w+) vss", bank.VARIANTS[model_set].read_text(), re.M))
    assert wired and wired <= checked
    assert "foreach net $bank_nets" in tc_records.DECK.read_text()


def test_an_unknown_model_set_has_no_variant():
    with pytest.raises(RunError, match="nokit"):
        tc_records.variant("nokit")


@pytest.mark.parametrize("name", ["tt", "ss_cold", "ff_hot"])
def test_every_model_file_of_a_corner_header_exists(name):
    corner = tc_records.corners()[name]
    for seed in (None, 7):
        header = tc_records.combined_header(corner, "reltol=1e-4", seed)
        for line in header:
            if line.startswith(".include"):
                assert tc_records.Path(line.split()[1]).is_file(), line
        assert f".param MC_MM_SWITCH={0 if seed is None else 1}" in header
        assert header[-1] == f".option seed={seed or 1} reltol=1e-4"


def test_the_other_set_has_the_sections_that_are_run():
    text = kit.OTHER_LIBRARY.read_text()
    for corner in tc_records.corners().values():
        for seed in (None, 4):
            header = tc_records.other_header(corner.process, "reltol=1e-4", seed)
            section = header[0].split()[-1]
            assert section == corner.process + ("" if seed is None else "_mm")
            assert re.search(rf"^\.lib {section}$", text, re.M)
            assert header[1] == f".option seed={seed or 1} reltol=1e-4"


def test_the_mismatch_sections_switch_mismatch_on():
    text = kit.OTHER_LIBRARY.read_text()
    for process in ("tt", "ss", "ff"):
        body = re.search(rf"^\.lib {process}_mm$(.*?)^\.endl", text, re.M | re.S).group(1)
        assert re.search(r"^\.param mc_mm_switch=1$", body, re.M | re.I)


def test_the_other_set_has_no_section_for_nokit():
    with pytest.raises(RunError):
        tc_records.other_header("nokit", "reltol=1e-4")


def test_corner_sheets_follow_the_passives():
    sheets = {name: corner.sheet for name, corner in tc_records.corners().items()}
    assert sheets == {"tt": 2000.0, "ss_cold": 2300.0, "ff_hot": 1700.0}


# the document

def synthetic_run(share, tc1, scale=1.0):
    """A bank whose simulated resistance moves by tc1 a kelvin, with the given xhigh_po share at every code."""
    ohm = 6e6 * scale * (1 + tc1 * (np.array([0.0, 27.0, 70.0]) - 27))
    return BankRun(np.tile(ohm, (16, 1)), np.linspace(share, share / 3, 16) * 6e6, 9.5)


def temperature_block(best_other=7):
    frequency = (32768 * (1 + 1e-4 * np.outer(np.arange(16) - 8, [-27, 0, 43]))).tolist()
    return {"nominal_tc": 10, "best_tc": {"combined": 10, "other": best_other},
            "frequency_hz": {"combined": np.array(frequency), "other": np.array(frequency)}}


def test_the_document_holds_every_record_and_its_failures(tmp_path):
    corner_list = tc_records.corners()
    runs = {}
    for corner in corner_list.values():
        runs[("other", corner.process)] = synthetic_run(0.2, 0.3e-3)
        runs[("rebuild", corner.process)] = synthetic_run(0.3, 0.4e-3)
    runs[("other", "ff")] = "ngspice failed (1): timestep too small"
    for model_set in kit.SETS:
        for name in corner_list:
            for seed in (None, *tc_records.SEEDS):
                runs[("trim", model_set, name, seed)] = synthetic_run(0.3, 0.4e-3, 1 + 1e-4 * (seed or 0))
    runs[("trim", "combined", "ss_cold", 4)] = "a node of the bank sat at -2 to 1200 V, outside the rails"
    runs[("trim", "other", "ff_hot", 9)] = synthetic_run(0.3, 2e-3)
    for celsius, hertz in zip(tc_records.CELSIUS, (32700.0, 32768.0, 32800.0)):
        runs[("oscillator", 7, celsius)] = OscillatorRun(hertz, 4, 0.0001, 0.0003, 200.0)
        runs[("oscillator", 10, celsius)] = "ck rose 3 times, 8 are needed"
    sample_folder(tmp_path, 1, "bank_max_step_pct = 0.75\n")
    sample_folder(tmp_path, 2, "bank_max_step_pct = 0.81\n")
    blocks = {name: temperature_block() for name in corner_list}
    trims = {model_set: tc_records.trim_record(runs, corner_list, 10, model_set) for model_set in kit.SETS}
    results = {"other": tc_records.other_set_record(runs, corner_list), "trim": trims,
               "oscillator": tc_records.oscillator_record(runs, blocks["tt"], (7, 10)),
               "steps": tc_records.step_record(tmp_path, 0.8, count=3),
               "model": {name: {"best_tc": block["best_tc"]} for name, block in blocks.items()}}
    summaries = {name: entry["summary"] for name, entry in trims["combined"]["corners"].items()}
    assert summaries["tt"]["failures"] == 0 and summaries["ss_cold"]["failures"] == 1
    assert len(trims["other"]["corners"]["ff_hot"]["parts"]) == len(tc_records.SEEDS) + 1
    assert trims["other"]["corners"]["tt"]["draws"]["distinct"] == len(tc_records.SEEDS) + 1
    oscillator = results["oscillator"]
    assert oscillator[7]["drift_pct"] == pytest.approx([100 * (32700 / 32768 - 1), 100 * (32800 / 32768 - 1)])
    assert oscillator[7]["model_pct"] == pytest.approx([0.27, -0.43], rel=1e-9)
    assert "ck rose" in oscillator[10]["failure"]
    context = {"out": "build/records/tc", "model_runs": "build/records/runs", "workers": 3,
               "folders": {name: f"build/records/tc/{name}" for name in
                           ("other", "rebuild", "trim", "oscillator", "steps")},
               "date": "a date", "commit": "0000000", "clean": True, "ngspice": "ngspice-45", "nominal_code": 34,
               "nominal_tc": 10, "oscillator": {"supply": 1.8, "best_tc": 7, "codes": [7, 10]},
               "step_command": "signoff sim", "times": {"trim procedure": {"wall_s": 1.0, "runs": "2 runs"}}}
    text = tc_records.document(results, context)
    assert "generated by" in text.splitlines()[3] and "``make tc-records``" in text
    assert "timestep too small" in text and "outside the rails" in text
    assert "Sample 3 failed" in text and "ck rose 3 times" in text
    assert "build/records/tc/oscillator/tc7_CELSIUSc" in text and "build/records/runs/spec/model/tt" in text
    json.dumps(results)


def test_the_share_rebuild_with_the_combined_share_is_the_rebuild():
    ohm = np.array([[5.95e6, 6e6, 6.1e6], [5.9e6, 6e6, 6.2e6]])
    xhigh = np.array([2e6, 1e6])
    coefficients = Coefficients(-1.47e-3, 2.7e-6, 27.0)
    shared = tc_records.share_rebuild_pct(ohm, xhigh, xhigh / ohm[:, 1], coefficients)
    assert shared == pytest.approx(tc_records.ratio_pct(tc_records.rebuild(ohm, xhigh, coefficients)))


def test_the_share_rebuild_weighs_both_materials_by_the_share():
    ohm = np.array([[5.97e6, 6e6, 6.06e6]])
    coefficients = Coefficients(-1e-3, 0.0, 27.0)
    shared = tc_records.share_rebuild_pct(ohm, np.array([3e6]), np.array([0.25]), coefficients)
    # the rest moves by -1 % and +2 % over half the bank
    assert shared == pytest.approx(np.array([[0.75 * -1 + 0.25 * 2.7, 0.75 * 2 + 0.25 * -4.3]]))


# the oscillator runs

def square(periods, high=0.6, edge=5e-9, supply=1.8, start=1e-6):
    """ck as straight edges: low until start, then one period after another, each high for a share of it."""
    times, levels, moment = [0.0, start], [0.0, 0.0], start
    for period in periods:
        times += [moment + edge, moment + high * period, moment + high * period + edge, moment + period]
        levels += [supply, supply, 0.0, 0.0]
        moment += period
    # the rise that ends the last period
    return np.array([*times, moment + edge]), np.array([*levels, supply])


START_UP = [29.0e-6, 30.2e-6, 30.49e-6]


def test_the_frequency_is_taken_over_the_counted_periods_after_start_up():
    period = 30.5e-6
    time_s, ck = square([*START_UP, *[period] * 4, 25e-6])
    frequency, halves, spread = tc_records.oscillator_frequency(time_s, ck, 1.8)
    assert frequency == pytest.approx(1 / period, rel=1e-9)
    assert halves == pytest.approx(0.0, abs=1e-9) and spread == pytest.approx(0.0, abs=1e-9)


def test_a_longer_duty_moves_no_rising_edge():
    periods = [*START_UP, 30.5e-6, 30.5e-6, 30.6e-6, 30.6e-6]
    short, long = (tc_records.oscillator_frequency(*square(periods, high=share), 1.8) for share in (0.1, 0.9))
    assert short == pytest.approx(long, rel=1e-9)
    assert short[0] == pytest.approx(4 / (2 * 30.5e-6 + 2 * 30.6e-6), rel=1e-9)
    assert short[1] == pytest.approx(100 * (30.6 / 30.5 - 1), rel=1e-6)
    assert short[2] == pytest.approx(100 * (30.6 / 30.5 - 1), rel=1e-6)


def test_a_falling_drift_gives_a_negative_parting():
    periods = [*START_UP, 30.6e-6, 30.6e-6, 30.5e-6, 30.5e-6]
    _, halves, spread = tc_records.oscillator_frequency(*square(periods), 1.8)
    assert halves == pytest.approx(100 * (30.5 / 30.6 - 1), rel=1e-6) and spread > 0


def test_too_few_periods_fail():
    with pytest.raises(RunError, match="ck rose 7 times, 8 are needed"):
        tc_records.oscillator_frequency(*square([*START_UP, *[30.5e-6] * 3]), 1.8)


def test_a_ck_that_never_crosses_half_the_supply_fails():
    time_s, ck = square([30.5e-6] * 10)
    with pytest.raises(RunError):
        tc_records.oscillator_frequency(time_s, 0.4 * ck, 1.8)


def test_the_top_level_takes_the_other_variant_and_the_extracted_core(tmp_path):
    extracted = tmp_path / "core.spice"
    extracted.write_text(".subckt core vdd vss en ibias vc vref ck\n.ends\n")
    top = tc_records.other_top(extracted)
    banks = re.findall(r"^xbank .*$", top, re.M)
    assert len(banks) == 1 and banks[0].split()[-1] == "rc_bank_other"
    includes = [line.split()[1] for line in top.splitlines() if line.startswith(".include")]
    assert str(extracted) in includes and str(tc_records.CORE) not in includes
    assert str(bank.VARIANTS["other"]) in includes and str(tc_records.DIVIDER) in includes
    assert all(Path(name).is_absolute() for name in includes)


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(RunError, match="signoff extract"):
        tc_records.other_top(tmp_path / "core.spice")


def test_a_top_level_on_another_bank_fails(tmp_path):
    extracted = tmp_path / "core.spice"
    extracted.write_text("")
    top = tmp_path / "rcosc.spice"
    top.write_text("xbank vc vss t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 nokit\n")
    with pytest.raises(RunError, match="nokit"):
        tc_records.other_top(extracted, top)


def test_kit_cells_are_those_that_the_instances_name(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 a\n.ends\n\n"
                       ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 b\n.ends\n")
    found = tc_records.kit_cells(["* sky130_fd_sc_hd__buf_1 in a comment\nxi a 0 0 v v y sky130_fd_sc_hd__inv_1\n"],
                                 library)
    assert found.startswith(".subckt sky130_fd_sc_hd__inv_1 ") and "buf_1" not in found
    with pytest.raises(RunError, match="sky130_fd_sc_hd__nokit"):
        tc_records.kit_cells(["xi a 0 0 v v y sky130_fd_sc_hd__nokit\n"], library)


def test_the_kit_holds_every_cell_of_the_top_level():
    texts = [tc_records.TOP.read_text(), tc_records.HARNESS.read_text()]
    found = tc_records.kit_cells(texts)
    assert ".subckt sky130_fd_sc_hd__inv_1 " in found


def test_the_model_bench_run_must_be_there(tmp_path):
    with pytest.raises(RunError, match="model.json is missing"):
        tc_records.model_rebuild(tmp_path, ["tt"])
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text("{not json")
    with pytest.raises(RunError, match="cannot read"):
        tc_records.model_rebuild(tmp_path, ["tt"])
