"""Frequency, current and start-up of one enable, from the waveforms of the typical bench."""

from rcosc import periods

NAMES = ("en", "ck", "ivdd")


def figures(waves, vdd, averaged=3):
    time = waves.time
    start, rises = periods.rises_after_enable(waves, vdd, averaged)

    # current over the last whole periods
    last = rises[-averaged - 1:]
    return {
        "freq_khz": 1e-3 / periods.periods(rises)[-1],
        "idd_ua": -periods.mean_over(time, waves["ivdd"], last[0], last[-1]) * 1e6,
        "settle_us": periods.settle_time(rises, start) * 1e6,
    }


if __name__ == "__main__":
    periods.post("typical.dat", NAMES, figures)
