"""DSB noise-figure estimate from the noise bench."""

import math
import os

import numpy as np

from measure.bench_gain import FIT_START, FIT_WIDTH
from measure.noise import dsb_noise_figure
from measure.raw import read_raw_plots
from measure.signals import IF_HZ, RF_HZ
from measure.tone import tone_fit, tone_fit_part


def source_gain(waves, start=FIT_START, width=FIT_WIDTH):
    """Conversion gain from the differential source EMF to the baseband output, fitted as the gain bench does."""
    time = waves["time"]
    source = waves["v(rfpsrc)"] - waves["v(rfnsrc)"]
    baseband = waves["v(bbp)"] - waves["v(bbn)"]
    source_amplitude = tone_fit(time, source, RF_HZ, start, math.floor(width * RF_HZ))[0]
    if source_amplitude <= 0:
        raise ValueError("no RF tone at the source")
    return tone_fit_part(time, baseband, IF_HZ, start, width)[0] / source_amplitude


def spot_density(plot):
    """Output noise density in V^2/Hz from a one-point noise spectrum."""
    spectrum = np.abs(np.asarray(plot["onoise_spectrum"]))
    if spectrum.size != 1:
        raise ValueError(f"noise spectrum holds {spectrum.size} points, not one at 1 MHz")
    return float(spectrum[0]) ** 2


def figures(run_dir):
    plots = read_raw_plots(os.path.join(run_dir, "noise.raw"))
    if len(plots) != 3:
        raise ValueError(f"noise.raw holds {len(plots)} plots, not a transient and two noise runs")
    gain = source_gain(plots[0])

    # the quad spends half of each LO period in each state
    density = 0.5 * (spot_density(plots[1]) + spot_density(plots[2]))
    return {
        "nf_db": dsb_noise_figure(density, gain),
        "gain_db": 20.0 * math.log10(gain),
        "noise_nv": math.sqrt(density) * 1e9,
    }
