import re

import numpy as np
import pytest

from rcosc import tc_records
from rcosc.kit import Coefficients
from rcosc.tc_records import BankRun, Design, RunError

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


def test_a_failed_run_is_kept_as_its_reason(monkeypatch):
    def run_bank(folder, header, supply, code):
        if folder == "bad":
            raise RunError("ngspice failed (1): timestep too small")
        return BankRun(np.full((16, 3), 6e6), np.full(16, 1e6), 1.0)

    monkeypatch.setattr(tc_records, "run_bank", run_bank)
    runs = tc_records.run_all({"good": ("good", [], 1.8, 34), "bad": ("bad", [], 1.8, 34)})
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
    design = tc_records.design_values(linear_part(0.3, lsb=-0.19), nominal_tc=10)
    assert design.lsb_pct == pytest.approx(-0.19)
    assert design.target_pct == pytest.approx(0.0, abs=1e-9)
    assert design.floor_pct == pytest.approx(0.0, abs=1e-9)


def test_design_target_leans_against_the_curvature():
    design = tc_records.design_values(linear_part(0.0, curvature=-1.5e-6), nominal_tc=10)
    assert design.target_pct == pytest.approx(100 * 1161 * -1.5e-6)
    assert design.floor_pct == pytest.approx(100 * 1161 * 1.5e-6)


@pytest.mark.parametrize("slope, code", [(0.0, 10), (0.61, 13), (-0.59, 7), (0.09, 10), (0.11, 11)])
def test_the_tc_code_comes_from_the_slope_and_the_lsb(slope, code):
    design = Design(nominal_tc=10, lsb_pct=-0.2, target_pct=0.0, floor_pct=0.0)
    part = tc_records.trim_part(linear_part(slope), design)
    assert part["code"] == code
    assert part["slope_pct"] == pytest.approx(slope)
    assert part["best_code"] == code
    assert abs(part["residual_pct"]) <= abs(slope - 0.2 * (code - 10)) + 1e-9


def test_a_tc_code_outside_the_range_is_a_failed_part():
    design = Design(nominal_tc=10, lsb_pct=-0.2, target_pct=0.0, floor_pct=0.0)
    part = tc_records.trim_part(linear_part(2.0), design)
    assert part["code"] == 20
    assert "outside" in part["failure"] and "residual_pct" not in part


def test_the_frequency_code_takes_back_the_shift_of_the_tc_code():
    design = Design(nominal_tc=10, lsb_pct=-0.2, target_pct=0.0, floor_pct=0.0)
    frequency = linear_part(0.61)
    frequency[13] *= 1.016
    part = tc_records.trim_part(frequency, design)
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
    parts = [{"sample": 1, "slope_pct": 0.1, "code": 10, "best_code": 10, "residual_pct": 0.12,
              "best_residual_pct": 0.1},
             {"sample": 2, "slope_pct": -0.1, "code": 11, "best_code": 10, "residual_pct": -0.25,
              "best_residual_pct": -0.2},
             {"sample": 3, "failure": "run failed: ngspice failed (1)"},
             {"sample": 4, "slope_pct": 2.0, "code": 20, "failure": "TC code 20 is outside 0 to 15",
              "best_residual_pct": 0.5}][::order]
    summary = tc_records.corner_summary(parts)
    assert summary["parts"] == 4 and summary["failures"] == 2
    assert summary["worst_pct"] == -0.25 and summary["worst_sample"] == 2
    assert (summary["code_low"], summary["code_high"]) == (10, 11) and summary["missed"] == 1
    assert summary["mean_abs_pct"] == pytest.approx(0.185)
    assert summary["best_worst_pct"] == -0.2


def test_a_corner_of_failures_has_no_worst():
    summary = tc_records.corner_summary([{"sample": 1, "failure": "run failed: timeout"}])
    assert summary == {"parts": 1, "failures": 1}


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

def test_the_deck_covers_every_xhigh_po_instance_of_the_bank():
    deck = tc_records.DECK.read_text()
    upper = re.search(r"^set upper = \( (.*) \)$", deck, re.M).group(1).split()
    lower = re.search(r"^set lower = \( (.*) \)$", deck, re.M).group(1).split()
    bank = tc_records.BANK.read_text()
    instances = re.findall(r"^x\w+ (\w+) (\w+) vss sky130_fd_pr__res_xhigh_po_", bank, re.M)
    assert instances
    assert list(zip(upper, lower)) == [tuple(net if net == "vc" else f"xbank.{net}" for net in pair)
                                       for pair in instances]


def test_the_deck_checks_every_net_with_a_wire_estimate():
    checked = set(re.search(r"^\s*foreach node (.*)$", tc_records.DECK.read_text(), re.M).group(1).split())
    wired = set(re.findall(r"^cw_\w+ (\w+) vss", tc_records.BANK.read_text(), re.M))
    assert wired and wired <= checked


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
    text = tc_records.OTHER_LIBRARY.read_text()
    for section in tc_records.OTHER_SECTIONS:
        assert re.search(rf"^\.lib {section}$", text, re.M)


def test_corner_sheets_follow_the_passives():
    sheets = {name: corner.sheet for name, corner in tc_records.corners().items()}
    assert sheets == {"tt": 2000.0, "ss_cold": 2300.0, "ff_hot": 1700.0}


# the document

def synthetic_run(share, tc1):
    """A bank whose simulated resistance moves by tc1 a kelvin, with the given xhigh_po share at every code."""
    ohm = 6e6 * (1 + tc1 * (np.array([0.0, 27.0, 70.0]) - 27))
    return BankRun(np.tile(ohm, (16, 1)), np.linspace(share, share / 3, 16) * 6e6, 9.5)


def test_the_document_holds_every_record_and_its_failures(tmp_path):
    corner_list = tc_records.corners()
    runs = {}
    for section in tc_records.OTHER_SECTIONS:
        runs[("other", section)] = synthetic_run(0.2, 0.3e-3)
        runs[("combined", section)] = synthetic_run(0.3, 0.4e-3)
    runs[("other", "ff")] = "ngspice failed (1): timestep too small"
    for name in corner_list:
        for seed in (None, *tc_records.SEEDS):
            runs[("trim", name, seed)] = synthetic_run(0.3, 0.4e-3)
    runs[("trim", "ss_cold", 4)] = "a node of the bank sat at -2 to 1200 V, outside the rails"
    runs[("trim", "ff_hot", 9)] = synthetic_run(0.3, 2e-3)
    sample_folder(tmp_path, 1, "bank_max_step_pct = 0.75\n")
    sample_folder(tmp_path, 2, "bank_max_step_pct = 0.81\n")
    results = {"other": tc_records.other_set_record(runs, corner_list),
               "trim": tc_records.trim_record(runs, corner_list, 10),
               "steps": tc_records.step_record(tmp_path, 0.8, count=3)}
    summaries = {name: entry["summary"] for name, entry in results["trim"]["corners"].items()}
    assert summaries["tt"]["failures"] == 0
    assert summaries["ss_cold"]["failures"] == 1 and summaries["ff_hot"]["failures"] == 1
    assert len(results["trim"]["corners"]["ss_cold"]["parts"]) == len(tc_records.SEEDS) + 1
    context = {"out": "build/records/tc", "folders": {name: f"build/records/tc/{name}" for name in
                                                      ("other", "combined", "trim", "steps")},
               "date": "a date", "commit": "0000000", "clean": True, "ngspice": "ngspice-45",
               "step_command": "signoff sim", "times": {"trim procedure": {"wall_s": 1.0, "runs": "2 runs"}}}
    text = tc_records.document(results, context)
    assert "generated by" in text.splitlines()[3] and "``make tc-records``" in text
    assert "timestep too small" in text and "outside the rails" in text
    assert "outside 0 to 15" in text and "Sample 3 failed" in text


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
