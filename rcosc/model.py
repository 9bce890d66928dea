"""Period model of the oscillator, with its parameters taken from block runs at one corner and supply.

    T = tau * ln(V_top / V_ref) + tau * ln(1 + dV_trigger / V_trigger) + t_comparator + t_pulse
    t_comparator = tau * ln(V_ref / (V_ref - V_offset)) + t_fixed

tau is the time constant of vc with the core attached, V_top the level that the charge pulse leaves
on vc, V_ref the divider's output at the crossing, V_trigger the falling threshold of S1, at which
S1 and the OTA turning on return the charge C * dV_trigger to vc, V_offset and t_fixed the
comparator's offset and delay, and t_pulse the charge pulse.

The fast range (1.024 MHz) takes the same equations with its own parameters: tau from the fast string
and C_f, V_trigger from the fast trigger, the offset and delay from the fast comparator, and V_ref
from a refresh of the divider that ends when near rises early in the discharge.
"""

import math
from dataclasses import dataclass

import numpy as np

NOMINAL_HZ = 32768.0
NOMINAL_FAST_HZ = 1.024e6
# nominal frequency and prefix of the trim figures in each range
RANGES = {"slow": (NOMINAL_HZ, ""), "fast": (NOMINAL_FAST_HZ, "fast_")}
CODES = 64


class ModelError(ValueError):
    pass


def discharge_time(tau, v_start, v_end):
    """Time for an RC node to fall from v_start to v_end."""
    if not 0 < v_end < v_start:
        raise ModelError(f"a discharge from {v_start:g} V to {v_end:g} V does not fall towards 0")
    return tau * math.log(v_start / v_end)


def trigger_delay(tau, v_trigger, step):
    """Time added when the trigger and the OTA return the charge of a step of vc at v_trigger."""
    return tau * math.log1p(step / v_trigger)


def comparator_delay(tau, v_ref, v_offset, t_fixed):
    """Delay from vc crossing v_ref to the charge switch turning on.

    A positive offset makes the comparator trip below v_ref, later on a falling vc.
    """
    return tau * math.log(v_ref / (v_ref - v_offset)) + t_fixed


def fit_comparator(runs, v_ref):
    """Offset and fixed delay from core runs at two or more time constants, as (tau, delay) pairs."""
    taus = np.array([tau for tau, _ in runs], dtype=float)
    delays = np.array([delay for _, delay in runs], dtype=float)
    if len(runs) < 2 or np.ptp(taus) < 0.05 * taus.mean():
        raise ModelError("the comparator fit needs core runs at two clearly different time constants")
    slope, t_fixed = np.polyfit(taus, delays, 1)
    return v_ref * -math.expm1(-slope), t_fixed


@dataclass(frozen=True)
class CoreRun:
    """The extracted core on the rc bank at one code, with vref from a source."""

    code: int
    tau: float          # time constant of the upper part of the discharge
    v_top: float        # start of that exponential at the rise of ck
    v_ref: float        # vref at the crossing
    discharge: float    # from the rise of ck to vc crossing vref
    delay: float        # from the crossing to the fall of ck
    pulse: float        # low time of ck
    v_trigger: float    # vc at the rise of near

    def trigger_step(self):
        """Step of vc that the extra discharge time beyond the plain exponential stands for."""
        extra = self.discharge - discharge_time(self.tau, self.v_top, self.v_ref)
        return self.v_trigger * math.expm1(extra / self.tau)


@dataclass(frozen=True)
class Parameters:
    supply: float
    bank: dict            # discharge time of the bank alone from the supply to a third, by code
    core: CoreRun         # at the code that the oscillator is compared at
    v_ref: float          # divider output at the crossing, with the core as its load
    v_offset: float
    t_fixed: float

    def tau(self, code):
        """Time constant with the core attached, scaled from the core run by the bank alone."""
        for needed in (code, self.core.code):
            if needed not in self.bank:
                raise ModelError(f"no bank run at code {needed}")
        return self.core.tau * self.bank[code] / self.bank[self.core.code]

    def period(self, code, tau_scale=1.0):
        tau = self.tau(code) * tau_scale
        return (discharge_time(tau, self.core.v_top, self.v_ref)
                + trigger_delay(tau, self.core.v_trigger, self.core.trigger_step())
                + comparator_delay(tau, self.v_ref, self.v_offset, self.t_fixed)
                + self.core.pulse)

    def frequency(self, code, tau_scale=1.0):
        return 1.0 / self.period(code, tau_scale)

    def sag_pct(self, code):
        """Share of the period that the sag of vc below the supply after the charge pulse takes, in %."""
        return 100 * discharge_time(self.tau(code), self.supply, self.core.v_top) / self.period(code)

    def slope(self, code):
        """Slope of vc where it crosses vref, in V/s."""
        return self.v_ref / self.tau(code)

    def window(self, code):
        """Time from the fall of vc through the trigger threshold to the crossing, in which the OTA settles."""
        return discharge_time(self.tau(code), self.core.v_trigger, self.v_ref)


def trip_jitter(noise_rms, slope):
    """rms spread of the crossing time from a voltage noise at the comparator's input."""
    if slope <= 0 or noise_rms < 0:
        raise ModelError("trip jitter needs a falling ramp and a noise level")
    return noise_rms / slope


def trim_figures(frequencies, mode="slow"):
    """Reach of the trim about the range's nominal frequency and its largest step, in %, from f at codes 0 to 63."""
    if mode not in RANGES:
        raise ModelError(f"no range {mode!r}")
    nominal, prefix = RANGES[mode]
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (CODES,) or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ModelError(f"trim figures need {CODES} positive frequencies")
    steps = np.abs(frequencies[1:] / frequencies[:-1] - 1)
    return {
        f"{prefix}trim_up_pct": 100 * (frequencies[-1] / nominal - 1),
        f"{prefix}trim_down_pct": 100 * (1 - frequencies[0] / nominal),
        f"{prefix}trim_step_pct": 100 * steps.max(),
        f"{prefix}trim_step_code": int(np.argmax(steps)),
    }


def supply_error(model, transistors):
    """Largest |f_model / f_transistors - 1| in %, over supplies given as dicts of frequency by supply."""
    if not transistors or set(model) != set(transistors):
        raise ModelError("the model and the transistor runs cover different supplies")
    return 100 * max(abs(model[supply] / transistors[supply] - 1) for supply in transistors)


def true_resistance(simulated, xhigh_body, celsius, coefficients):
    """Bank resistance with the coefficient of the xhigh_po bodies, which the simulator drops, put back.

    simulated holds the bank's resistance at each temperature, in which those bodies keep the value
    they have at their model's tnom; xhigh_body is their conducting resistance.
    """
    return np.asarray(simulated, dtype=float) + xhigh_body * (coefficients.factor(celsius) - 1)


def chord_coefficient(resistance, celsius):
    """First-order coefficient of a resistance over the whole temperature range, in 1/K."""
    resistance = np.asarray(resistance, dtype=float)
    celsius = np.asarray(celsius, dtype=float)
    reference = int(np.argmin(np.abs(celsius - 27.0)))
    return (resistance[-1] - resistance[0]) / ((celsius[-1] - celsius[0]) * resistance[reference])


def best_code(drifts):
    """TC code whose largest |drift| over temperature is smallest, with that drift of largest magnitude."""
    drifts = np.asarray(drifts, dtype=float)
    if drifts.ndim != 2 or not len(drifts) or not np.all(np.isfinite(drifts)):
        raise ModelError("the best tc code needs finite drifts at every code and temperature")
    worst = np.max(np.abs(drifts), axis=1)
    code = int(np.argmin(worst))
    row = drifts[code]
    return code, float(row[np.argmax(np.abs(row))])
