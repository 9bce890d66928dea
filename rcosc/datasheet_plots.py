"""Plots of the datasheet, drawn from the figures that rcosc.datasheet reads."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def trim(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(len(data["tt"]["model_hz"]))
    for corner in CORNERS:
        entry = data[corner]
        axes.plot(codes, np.asarray(entry["model_hz"]) / 1e3, color=COLORS[corner], label=f"{corner} model")
        points = sorted(entry["points"].items())
        axes.plot([code for code, _ in points], [hertz / 1e3 for _, hertz in points], "o", color=COLORS[corner],
                  markerfacecolor="none", label=f"{corner} transistors")
    axes.axhline(32.768, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (kHz)")
    axes.set_xlim(0, 63)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=3, loc="upper left")
    return save(figure, path)


def supply(data, path):
    figure, panels = plt.subplots(1, 3, figsize=SIZE)
    for axes, corner in zip(panels, CORNERS):
        entry = data[corner]
        axes.plot(entry["supplies"], np.asarray(entry["model_hz"]) / 1e3, "-", color=COLORS[corner], label="model")
        axes.plot(entry["supplies"], np.asarray(entry["transistor_hz"]) / 1e3, "s", color=COLORS[corner],
                  markerfacecolor="none", label="model bench")
        axes.plot(entry["bench_supplies"], np.asarray(entry["bench_hz"]) / 1e3, "x", color="black",
                  label="supply bench")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("VDD (V)")
        axes.ticklabel_format(axis="y", useOffset=False)
        axes.tick_params(labelsize=8)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("frequency (kHz)")
    panels[0].legend(fontsize=7)
    return save(figure, path)


def temperature(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        entry = data[corner]
        axes.plot(entry["celsius"], entry["raw_drift_pct"], "-", color=COLORS[corner], label=f"{corner} model, f")
        axes.plot(entry["celsius"], entry["ftau_drift_pct"], ":", color=COLORS[corner],
                  label=f"{corner} model, f times tau")
        axes.plot([0, 27, 70], entry["ftau_pct"], "o", color=COLORS[corner], markerfacecolor="none",
                  label=f"{corner} transistors, f times tau")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("change from 27 C (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.15))
    return save(figure, path)


def waveforms(data, path, names, label):
    figure, panels = plt.subplots(len(names), 1, figsize=SIZE, sharex=True)
    time = (data["time"] - data["time"][0]) * 1e6
    for axes, name in zip(panels, names):
        axes.plot(time, data[name], color="tab:blue", linewidth=0.8)
        axes.set_ylabel(f"{name} (V)", fontsize=8)
        axes.set_ylim(-0.1 * data["vdd"], 1.15 * data["vdd"])
        axes.tick_params(labelsize=8)
        axes.grid(alpha=0.3)
    panels[-1].set_xlabel(label)
    return save(figure, path)


def startup(data, path):
    return waveforms(data, path, ("en", "ck", "vc", "ready"), "time from 5 us before en rises (us)")


def currents(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    places = np.arange(len(CORNERS))
    bottom = np.zeros(len(CORNERS))
    for name, color in (("core", "tab:blue"), ("divider", "tab:orange"), ("counter", "tab:green"),
                        ("loads", "tab:gray")):
        heights = np.array([data[corner][name] for corner in CORNERS])
        axes.bar(places, heights, 0.5, bottom=bottom, color=color, label=name)
        bottom += heights
    axes.plot(places, [data[corner]["top_na"] for corner in CORNERS], "D", color="black",
              label="VDD current, top bench")
    axes.axhline(800, color="black", linestyle="--", linewidth=0.8, label="limit at tt")
    axes.set_xticks(places, CORNERS)
    axes.set_ylabel("mean current (nA)")
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    return save(figure, path)


def jitter(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    names = (("comparator", "comparator"), ("s2", "S2"), ("rc_node", "RC node"), ("estimate", "estimate"))
    places = np.arange(len(CORNERS))
    width = 0.2
    for index, (name, label) in enumerate(names):
        axes.bar(places + (index - 1.5) * width, [data[corner][name] for corner in CORNERS], width, label=label)
    axes.set_xticks(places, CORNERS)
    axes.set_title("cycle-to-cycle jitter, estimates from .noise", fontsize=9)
    axes.set_ylabel("jitter (ns rms)")
    axes.grid(axis="y", alpha=0.3)
    axes.legend(fontsize=8)
    return save(figure, path)


def fast_trim(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    points = sorted(data.items())
    axes.plot([code for code, _ in points], [hertz / 1e6 for _, hertz in points], "o", color=COLORS["tt"],
              markerfacecolor="none", label="tt transistors, trim search")
    axes.axhline(1.024, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_xlim(0, 63)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    return save(figure, path)


def fast_supply(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        entry = data[corner]
        hertz = np.asarray(entry["hz"])
        middle = hertz[len(hertz) // 2]
        axes.plot(entry["supplies"], 100 * (hertz / middle - 1), "o-", color=COLORS[corner],
                  label=f"{corner}, {middle / 1e6:.4f} MHz at 1.8 V")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("change from 1.8 V (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return save(figure, path)


def fast_startup(data, path):
    return waveforms(data, path, ("en", "ck", "ready"), "time from 1 us before en rises (us)")


def draw_all(data, folder):
    return [
        fast_trim(data["fast"]["trim"], folder / "fast_trim.png"),
        fast_supply(data["fast"]["supply"], folder / "fast_supply.png"),
        fast_startup(data["fast_startup"], folder / "fast_startup.png"),
        trim(data["trim"], folder / "trim.png"),
        supply(data["supply"], folder / "supply.png"),
        temperature(data["temperature"], folder / "temperature.png"),
        startup(data["startup"], folder / "startup.png"),
        currents(data["currents"], folder / "currents.png"),
        jitter(data["jitter"], folder / "jitter.png"),
    ]
