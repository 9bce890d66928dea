import os
import re
from pathlib import Path

import pytest

from rcosc import kit
from rcosc.kit import Coefficients, KitError

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = PDK / "libs.tech" / "combined"
RESISTORS = COMBINED / "continuous" / "models_resistors.spice"
LIBRARY = COMBINED / "sky130.lib.spice"
PRIMITIVES = PDK / "libs.ref" / "sky130_fd_pr" / "spice"
OTHER_BODY = PRIMITIVES / "sky130_fd_pr__res_xhigh_po__base.model.spice"
CAPACITOR = PRIMITIVES / "sky130_fd_pr__cap_mim_m3_1.model.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
UNSIGNED = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read(path):
    assert path.is_file(), f"missing {path}"
    return path.read_text()


def subckt(path, name):
    found = re.findall(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", read(path), re.M | re.S)
    assert len(found) == 1, f"{path} defines {name} {len(found)} times, once is expected"
    return found[0]


def one(pattern, text, where):
    found = re.findall(pattern, text, re.M)
    assert len(found) == 1, f"{where} holds {len(found)} lines like {pattern!r}, one is expected"
    return found[0]


# typed figures

def test_factor_is_quadratic_about_tnom():
    coefficients = Coefficients(-2e-3, 3e-6, 25.0)
    assert coefficients.factor(25.0) == 1.0
    assert coefficients.factor(70.0) == pytest.approx(1 - 2e-3 * 45 + 3e-6 * 45 ** 2, rel=1e-12)
    assert coefficients.factor([0.0])[0] == pytest.approx(1 + 2e-3 * 25 + 3e-6 * 25 ** 2, rel=1e-12)


@pytest.mark.parametrize("corner, tc1", [("high", -1.47e-3 - 5e-7 * 2300), ("low", -1.47e-3 - 5e-7 * 1700)])
def test_combined_body_follows_the_sheet(corner, tc1):
    body = kit.xhigh_body("combined", kit.XHIGH_SHEET[corner])
    assert body.tc1 == pytest.approx(tc1, rel=1e-12)
    assert (body.tc2, body.tnom) == (2.7e-6, 25.0)


def test_other_body_ignores_the_sheet():
    assert kit.xhigh_body("other", 2300.0) == kit.xhigh_body("other", 1700.0) == Coefficients(-1.47e-3, 2.7e-6, 27.0)


@pytest.mark.parametrize("model_set, sheet", [("nokit", 2000.0), ("combined", float("nan")), ("combined", 0.0)])
def test_unknown_set_or_garbled_sheet_fails(model_set, sheet):
    with pytest.raises(KitError):
        kit.xhigh_body(model_set, sheet)


# the installed kit's own lines

def test_combined_xhigh_body_matches_the_kit():
    text = subckt(RESISTORS, "sky130_fd_pr__res_xhigh_po")
    tc1, per_sheet, tc2, tnom = one(
        rf"^\.model resbody r tc1 = \{{({NUMBER})([-+]{UNSIGNED})\*sw_sky130_fd_pr__res_xhigh_po_rs\}} "
        rf"tc2 = ({NUMBER}) tnom = ({NUMBER})\s*$", text, RESISTORS)
    assert float(tc1) == kit.XHIGH_BODY_TC1
    assert float(per_sheet) == kit.XHIGH_BODY_TC1_PER_SHEET
    assert float(tc2) == kit.XHIGH_BODY_TC2
    assert float(tnom) == kit.XHIGH_BODY_TNOM


def test_combined_xhigh_head_matches_the_kit():
    text = subckt(RESISTORS, "sky130_fd_pr__res_xhigh_po")
    tc1, tc2, tnom = one(rf"^\.model reshead r tc1 = ({NUMBER}) tc2 = ({NUMBER}) tnom = ({NUMBER})\s*$", text,
                         RESISTORS)
    assert Coefficients(float(tc1), float(tc2), float(tnom)) == kit.XHIGH_HEAD


def test_combined_high_po_body_matches_the_kit():
    text = read(RESISTORS)
    tc1 = one(rf"^\.param\s+tc1sky130_fd_pr__res_generic_pobody\s*=\s*({NUMBER})\s*$", text, RESISTORS)
    tc2 = one(rf"^\.param\s+tc2sky130_fd_pr__res_generic_pobody\s*=\s*({NUMBER})\s*$", text, RESISTORS)
    tnom = one(r"^\.model rbody_model r\s*\n(?:\+.*\n)*?\+ tc1 = \{tc1sky130_fd_pr__res_generic_pobody\} "
               rf"tc2 = \{{tc2sky130_fd_pr__res_generic_pobody\}} tnom = ({NUMBER})\s*$",
               subckt(RESISTORS, "sky130_fd_pr__res_high_po"), RESISTORS)
    assert Coefficients(float(tc1), float(tc2), float(tnom)) == kit.HIGH_BODY


def test_other_xhigh_body_matches_the_kit():
    text = subckt(OTHER_BODY, "sky130_fd_pr__res_xhigh_po__base")
    continuation = one(r"^rbody ra r2 r = .*\n((?:[+*].*\n)*)", text, OTHER_BODY)
    # the kit comments out a tnom among these lines, so only the + lines are read
    lines = "\n".join(line for line in continuation.splitlines() if line.startswith("+"))
    tc1 = one(rf"^\+ tc1 = ({NUMBER})\s*$", lines, f"{OTHER_BODY} rbody")
    tc2 = one(rf"^\+ tc2 = ({NUMBER})\s*$", lines, f"{OTHER_BODY} rbody")
    assert not re.search(r"\b(tnom|tref)\b", lines, re.I), f"{OTHER_BODY}: rbody now names its tnom"
    assert Coefficients(float(tc1), float(tc2), kit.DEFAULT_TNOM) == kit.OTHER_XHIGH_BODY


def test_mim_capacitor_matches_the_kit():
    text = subckt(CAPACITOR, "sky130_fd_pr__cap_mim_m3_1")
    elements = re.findall(r"^c\S*\s.*$", text, re.M | re.I)
    assert len(elements) == 1, f"{CAPACITOR}: cap_mim_m3_1 holds {len(elements)} capacitors, one is expected"
    tc1, tc2 = one(rf"^c1 c0\s+a\s+'czero'\s+tc1 = ({NUMBER}) tc2 = ({NUMBER})\s*$", text, CAPACITOR)
    assert not re.search(r"\b(tnom|tref)\b", elements[0], re.I), f"{CAPACITOR}: c1 now names its tnom"
    assert Coefficients(float(tc1), float(tc2), kit.DEFAULT_TNOM) == kit.MIM


@pytest.mark.parametrize("corner", ["nom", "high", "low"])
@pytest.mark.parametrize("device, sheets", [("xhigh_po", kit.XHIGH_SHEET), ("high_po", kit.HIGH_SHEET)])
def test_sheet_resistances_match_the_kit(corner, device, sheets):
    path = COMBINED / "continuous" / f"parameters_res_{corner}.spice"
    base, step = one(rf"^\.param sw_sky130_fd_pr__res_{device}_rs = \{{({NUMBER})\+corner_factor\*({NUMBER})\}}",
                     read(path), path)
    assert float(base) + float(step) == sheets[corner]


def test_every_library_section_sets_corner_factor_to_one():
    factors = re.findall(rf"^\.param\s+corner_factor\s*=\s*({NUMBER})\s*$", read(LIBRARY), re.M)
    assert factors, f"{LIBRARY} sets no corner_factor"
    assert {float(factor) for factor in factors} == {1.0}
