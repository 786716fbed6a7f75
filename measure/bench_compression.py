"""Gain drop at -12 dBm and the load-node swing from the compression bench."""

import math
import os

import numpy as np

from measure.bench_gain import START, conversion_gain
from measure.raw import read_raw_plots
from measure.signals import IF_HZ


def figures(run_dir):
    plots = read_raw_plots(os.path.join(run_dir, "compression.raw"))
    if len(plots) != 2:
        raise ValueError(f"compression.raw holds {len(plots)} plots, not the -40 and -12 dBm runs")
    small, large = plots
    gain_small = 20.0 * math.log10(conversion_gain(small))
    gain_large = 20.0 * math.log10(conversion_gain(large))

    # swing over the same whole IF period that the gain is fitted on
    time = large["time"]
    inside = (time >= START) & (time <= START + 1.0 / IF_HZ)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no V(OUTP) samples inside the fit window")
    outp = large["v(outp)"][inside]
    return {
        "gain_small_db": gain_small,
        "gain_large_db": gain_large,
        "drop_db": gain_small - gain_large,
        "vout_min": float(outp.min()),
        "vout_max": float(outp.max()),
    }
