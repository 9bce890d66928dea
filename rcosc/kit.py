"""Temperature coefficients and sheet resistances of the kit's passives, typed in from its model files."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SETS = ("combined", "other")
# ngspice takes tnom as 27 C for an element whose line names none
DEFAULT_TNOM = 27.0


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    tc1: float
    tc2: float
    tnom: float

    def factor(self, celsius):
        delta = np.asarray(celsius, dtype=float) - self.tnom
        return 1 + self.tc1 * delta + self.tc2 * delta ** 2


# SkyWater SKY130 PDK, combined ngspice models, models_resistors: 2K Ohm/sq Poly Resistors, model resbody
XHIGH_BODY_TC1 = -1.47e-3
XHIGH_BODY_TC1_PER_SHEET = -5e-7
XHIGH_BODY_TC2 = 2.7e-6
XHIGH_BODY_TNOM = 25.0

# SkyWater SKY130 PDK, combined ngspice models, models_resistors: 2K Ohm/sq Poly Resistors, model reshead
XHIGH_HEAD = Coefficients(-4.3e-4, -1.3e-5, 25.0)

# SkyWater SKY130 PDK, sky130_fd_pr ngspice models, res_xhigh_po base model: element rbody, which names no tnom
OTHER_XHIGH_BODY = Coefficients(-1.47e-3, 2.7e-6, DEFAULT_TNOM)

# SkyWater SKY130 PDK, combined ngspice models, models_resistors: the res_generic_pobody parameters,
# taken by the 300 Ohm/sq Scalable Poly Resistors' model rbody_model about its tnom
HIGH_BODY = Coefficients(0.514e-3, 1.22e-6, 30.0)

# SkyWater SKY130 PDK, combined ngspice models, parameters_res_nom, parameters_res_high and
# parameters_res_low, at the corner_factor of 1 that every section of the library sets
XHIGH_SHEET = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}
HIGH_SHEET = {"nom": 325.0, "high": 370.0, "low": 277.0}

# SkyWater SKY130 PDK, sky130_fd_pr ngspice models, cap_mim_m3_1: element c1, which names no tnom.
# The combined models give the capacitor no coefficient at all.
MIM = Coefficients(0.0, 0.0, DEFAULT_TNOM)


def xhigh_body(model_set, sheet):
    """Coefficients of the res_xhigh_po body under one model set, at a sheet resistance in ohm/sq."""
    if model_set == "combined":
        if not (math.isfinite(sheet) and sheet > 0):
            raise KitError(f"{sheet!r} is not a sheet resistance")
        return Coefficients(XHIGH_BODY_TC1 + XHIGH_BODY_TC1_PER_SHEET * sheet, XHIGH_BODY_TC2, XHIGH_BODY_TNOM)
    # the other set's tc1 does not follow the sheet resistance
    if model_set == "other":
        return OTHER_XHIGH_BODY
    raise KitError(f"no model set {model_set!r}, only {' and '.join(SETS)}")


# SkyWater SKY130 PDK, sky130_fd_pr ngspice models: the library of the other set, whose ss and ff
# sections move only the MOS models; the sections with _mm draw mismatch
OTHER_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
OTHER_SECTIONS = ("tt", "ss", "ff")


def other_library(process, mismatch=False):
    """The .lib line of the other set at a process corner."""
    if process not in OTHER_SECTIONS:
        raise KitError(f"the other set has no section for process {process!r}")
    return f".lib {OTHER_LIBRARY} {process}{'_mm' if mismatch else ''}"
