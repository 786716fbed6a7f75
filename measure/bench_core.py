"""Conversion gain, output common mode and supply current of the core alone."""

import math
import os

import numpy as np

from measure._checks import waveform, window
from measure.raw import read_raw
from measure.signals import IF_HZ, RF_HZ
from measure.tone import tone_fit

# The outputs have settled 50 ns after the operating point.
START = 50e-9
IF_PERIODS = 1
RF_PERIODS = 491


def core_gain(waves, start=START):
    """Ratio of the differential output amplitude at IF to the differential RF pin amplitude."""
    time = waves["time"]
    rf = waves["v(rfp)"] - waves["v(rfn)"]
    output = waves["v(outp)"] - waves["v(outn)"]
    rf_amplitude = tone_fit(time, rf, RF_HZ, start, RF_PERIODS)[0]
    if_amplitude = tone_fit(time, output, IF_HZ, start, IF_PERIODS)[0]
    if rf_amplitude <= 0:
        raise ValueError("no RF tone at the pins")
    return if_amplitude / rf_amplitude


def window_mean(time, value, start=START, periods=IF_PERIODS):
    """Mean of a waveform over whole IF periods from start."""
    time, value = waveform(time, value)
    width = periods / IF_HZ
    window(time, start, start + width, 1.0 / IF_HZ)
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
