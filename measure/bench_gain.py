"""Conversion gain from the gain bench."""

import math
import os

from measure.raw import read_raw
from measure.signals import IF_HZ, RF_HZ
from measure.tone import tone_fit, tone_fit_part

# The baseband has settled 50 ns after the operating point. From 40 to 60 ns the gain
# moves by less than 0.001 dB at tt, ss_cold and ss_hot.
START = 50e-9
IF_PERIODS = 1
RF_PERIODS = 491

# The gain bench fits its IF tone over 40 ns from 40 ns, a fifth of the 200 ns IF
# period, so that the transient can stop at 80 ns rather than 250 ns. Fitted on the
# same 10 ps runs, this reads 0.007 dB below the whole-period fit from 50 ns at tt and
# 0.006 dB below at ff_cold. About 0.004 dB of that is LO leaking onto the RF pins,
# which only whole periods of the 5 MHz beat cancel, and the rest the baseband's last
# settling. tone_fit_part refuses a window too short to resolve the tone.
FIT_START = 40e-9
FIT_WIDTH = 40e-9


def conversion_gain(waves, start=START, width=None, harmonics=()):
    """Ratio of the baseband amplitude at IF to the differential RF pin amplitude.

    By default both tones are fitted over whole periods from start. Given a width, the
    IF tone is fitted over that window with the IF harmonics listed, and the RF tone
    over the whole RF periods inside it.
    """
    time = waves["time"]
    rf = waves["v(rfp)"] - waves["v(rfn)"]
    baseband = waves["v(bbp)"] - waves["v(bbn)"]
    if width is None:
        rf_amplitude = tone_fit(time, rf, RF_HZ, start, RF_PERIODS)[0]
        if_amplitude = tone_fit(time, baseband, IF_HZ, start, IF_PERIODS)[0]
    else:
        rf_amplitude = tone_fit(time, rf, RF_HZ, start, math.floor(width * RF_HZ))[0]
        if_amplitude = tone_fit_part(time, baseband, IF_HZ, start, width, harmonics)[0]
    if rf_amplitude <= 0:
        raise ValueError("no RF tone at the pins")
    return if_amplitude / rf_amplitude


def figures(run_dir):
    waves = read_raw(os.path.join(run_dir, "gain.raw"))
    return {"gain_db": 20.0 * math.log10(conversion_gain(waves, FIT_START, FIT_WIDTH))}
