"""Datasheet plots, drawn from the plans that doc/datasheet.py reads out of a run."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 100

# no software tag or date, so a rerun on the same figures gives the same file
METADATA = {"Software": None}


def gain(plan, axes):
    if plan["sweep"]:
        power, values = plan["sweep"]
        axes.plot(power, values, color="tab:blue", label="model, tt")
        axes.axhline(values[0] - 1.0, color="grey", linestyle=":", linewidth=1, label="1 dB below small signal")
        if plan["p1db"] is not None:
            axes.axvline(plan["p1db"], color="tab:blue", linestyle="--", linewidth=1, label="input -1 dB point, model")
    if plan["points"]:
        power, values = zip(*plan["points"])
        axes.plot(power, values, "o", color="tab:red", label="extracted core, compression bench, tt")
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.legend(fontsize=8)


def dac(plan, axes):
    offsets = plan["offsets"]
    axes.plot(range(len(offsets)), offsets, ".-", color="tab:blue", markersize=3, linewidth=1, label="extracted core, dac bench, tt")
    if plan["range"] is not None:
        for level, label in ((plan["range"], "range limit"), (-plan["range"], None)):
            axes.axhline(level, color="grey", linestyle=":", linewidth=1, label=label)
    axes.axvline(32, color="grey", linewidth=0.5)
    axes.legend(fontsize=8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("V(BBP) - V(BBN) (mV)")
    axes.set_xlim(0, 63)


def trim(plan, figure):
    top, bottom = figure.subplots(2, 1, sharex=True)
    for corner, marker in zip(plan["samples"], "os^v"):
        samples = plan["samples"][corner]
        numbers = [sample for sample, _, _ in samples]
        top.plot(numbers, [untrimmed for _, untrimmed, _ in samples], marker, linestyle="none", markersize=4, label=corner)
        bottom.plot(numbers, [residual for _, _, residual in samples], marker, linestyle="none", markersize=4)
    if plan["limit"] is not None:
        for level, label in ((plan["limit"], "limit"), (-plan["limit"], None)):
            bottom.axhline(level, color="grey", linestyle=":", linewidth=1, label=label)
        bottom.legend(fontsize=8)
    top.set_ylabel("Before (mV)")
    bottom.set_ylabel("Residual (mV)")
    bottom.set_xlabel("Mismatch sample")
    top.legend(fontsize=8, ncol=2)
    bottom.xaxis.set_major_locator(MaxNLocator(integer=True))
    for axes in (top, bottom):
        axes.axhline(0, color="grey", linewidth=0.5)


def draw(key, plan, path, name):
    figure = plt.figure(figsize=SIZE, dpi=DPI)
    if key == "trim":
        trim(plan, figure)
    else:
        axes = figure.add_subplot()
        {"gain": gain, "dac": dac}[key](plan, axes)
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=METADATA)
    plt.close(figure)
