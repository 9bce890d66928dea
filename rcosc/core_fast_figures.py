"""Period, delay, ck pulse, current, start-up and supply figures of the core_fast bench."""

import os
import sys
from pathlib import Path

from rcosc import periods

NAMES = ("en", "ck", "vc", "vref", "ivdd")
SUPPLIES = (("1p6", 1.6), ("1p8", 1.8), ("2p0", 2.0))


def one_supply(waves, vdd, averaged=5):
    time = waves.time
    start, rises = periods.rises_after_enable(waves, vdd, averaged)
    last = rises[-1]

    # the last ck low pulse and the last vc crossing of vref before it
    falls = periods.crossings(time, waves["ck"], vdd / 2, False)
    falls = falls[(falls > rises[-2]) & (falls < last)]
    crossings = periods.crossings(time, waves["vc"] - waves["vref"], 0.0, False)
    crossings = crossings[(crossings > rises[-2]) & (crossings < last)]
    if len(falls) != 1 or len(crossings) != 1:
        raise periods.WaveformError(f"the last period holds {len(falls)} ck falls and {len(crossings)} vc crossings, not one each")

    window = rises[-averaged - 1:]
    return {
        "period_ns": periods.periods(rises)[-1] * 1e9,
        "td_tc_ns": (last - crossings[0]) * 1e9,
        "ck_low_ns": (last - falls[0]) * 1e9,
        "idd_ua": -periods.mean_over(time, waves["ivdd"], window[0], window[-1]) * 1e6,
        "settle_us": periods.settle_time(rises, start) * 1e6,
    }


def figures(runs, vdd):
    """runs maps each supply of SUPPLIES to its waveforms; the corner's own supply gives the main figures."""
    found = {label: one_supply(runs[label], level) for label, level in SUPPLIES}
    own = [label for label, level in SUPPLIES if abs(level - vdd) < 1e-6]
    if not own:
        raise periods.WaveformError(f"the corner's supply {vdd:g} V is not one of the swept supplies")
    result = dict(found[own[0]])
    for label, _ in SUPPLIES:
        result[f"period_{label}_ns"] = found[label]["period_ns"]
    nominal = found["1p8"]["period_ns"]
    result["supply_deviation_pct"] = max(abs(nominal / found[label]["period_ns"] - 1) for label, _ in SUPPLIES) * 100
    return result


def main():
    try:
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        runs = {label: periods.read_wrdata(folder / f"core_fast_{label}.dat", NAMES) for label, _ in SUPPLIES}
        for name, value in figures(runs, vdd).items():
            print(f"{name} = {value:.6g}")
    except (KeyError, OSError, periods.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
