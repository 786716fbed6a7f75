"""Conversion gain, output common mode and supply current of the core alone."""

import math
import os

import numpy as np

from measure._checks import waveform, window
from measure.bench_gain import FIT_START, FIT_WIDTH
from measure.raw import read_raw
from measure.signals import IF_HZ, LO_HZ, RF_HZ
from measure.tone import tone_fit, tone_fit_part

# 98 LO periods
MEAN_WIDTH = 98 / LO_HZ


def core_gain(waves, start=FIT_START, width=FIT_WIDTH):
    """Ratio of the differential output amplitude at IF to the differential RF pin amplitude, fitted as the gain bench does."""
    time = waves["time"]
    rf = waves["v(rfp)"] - waves["v(rfn)"]
    output = waves["v(outp)"] - waves["v(outn)"]
    rf_amplitude = tone_fit(time, rf, RF_HZ, start, math.floor(width * RF_HZ))[0]
    if_amplitude = tone_fit_part(time, output, IF_HZ, start, width)[0]
    if rf_amplitude <= 0:
        raise ValueError("no RF tone at the pins")
    return if_amplitude / rf_amplitude


def window_mean(time, value, start=FIT_START, width=MEAN_WIDTH):
    """Mean of a waveform over a window from start."""
    time, value = waveform(time, value)
    window(time, start, start + width, width)
    grid = start + width * np.arange(4096) / 4096
    return float(np.mean(np.interp(grid, time, value)))


def figures(run_dir):
    waves = read_raw(os.path.join(run_dir, "core.raw"))
    common = (waves["v(outp)"] + waves["v(outn)"]) / 2
    return {
        "gain_db": 20.0 * math.log10(core_gain(waves)),
        "out_cm_v": window_mean(waves["time"], common),
        "idd_ma": -1e3 * window_mean(waves["time"], waves["i(vvdd)"]),
    }
