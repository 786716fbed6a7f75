"""Conversion gain from the gain bench."""

import math
import os

from measure.raw import read_raw
from measure.signals import IF_HZ, RF_HZ
from measure.tone import tone_fit

# The baseband has settled 50 ns after the operating point. From 40 to 60 ns the gain
# moves by less than 0.001 dB at tt, ss_cold and ss_hot.
START = 50e-9
IF_PERIODS = 1
RF_PERIODS = 491


def conversion_gain(waves, start=START):
    """Ratio of the baseband amplitude at IF to the differential RF pin amplitude."""
    time = waves["time"]
    rf = waves["v(rfp)"] - waves["v(rfn)"]
    baseband = waves["v(bbp)"] - waves["v(bbn)"]
    rf_amplitude = tone_fit(time, rf, RF_HZ, start, RF_PERIODS)[0]
    if_amplitude = tone_fit(time, baseband, IF_HZ, start, IF_PERIODS)[0]
    if rf_amplitude <= 0:
        raise ValueError("no RF tone at the pins")
    return if_amplitude / rf_amplitude


def figures(run_dir):
    waves = read_raw(os.path.join(run_dir, "gain.raw"))
    return {"gain_db": 20.0 * math.log10(conversion_gain(waves))}
