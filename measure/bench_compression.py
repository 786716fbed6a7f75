"""Gain drop at -12 dBm and the load-node swing from the compression bench."""

import math
import os

import numpy as np

from measure.bench_gain import FIT_START, FIT_WIDTH, conversion_gain
from measure.raw import read_raw_plots
from measure.signals import IF_HZ
from measure.tone import tone_fit_part

# must match t_step and the stop time in benches/compression.sp
STEP_TIME = 197 / 2.455e9

# The -12 dBm gain is within 0.002 dB of its settled value 20 ns after the step at tt
# and ss_hot, and 10 ns after it still 0.03 to 0.04 dB off.
LARGE_START = 105e-9

# Half an IF period, fitted with the odd harmonics of the clipped tone. On the 10 ps
# runs of 250 ns, such a fit reads the -12 dBm gain within 0.008 dB of the whole-period
# fit at tt and ss_hot wherever the window falls, and without the harmonics up to
# 0.05 and 0.15 dB off.
LARGE_WIDTH = 0.5 / IF_HZ
LARGE_HARMONICS = (3, 5, 7)


def figures(run_dir):
    plots = read_raw_plots(os.path.join(run_dir, "compression.raw"))
    if len(plots) != 1:
        raise ValueError(f"compression.raw holds {len(plots)} plots, not the one stepped run")
    waves = plots[0]
    if FIT_START + FIT_WIDTH > STEP_TIME:
        raise ValueError("the small-signal window runs past the step to -12 dBm")
    gain_small = 20.0 * math.log10(conversion_gain(waves, FIT_START, FIT_WIDTH))
    gain_large = 20.0 * math.log10(conversion_gain(waves, LARGE_START, LARGE_WIDTH, LARGE_HARMONICS))

    # The differential tone repeats inverted after half a period, so over half a period
    # V(OUTN), moved by the differential dc, shows the half of the V(OUTP) swing that
    # V(OUTP) itself does not.
    time = waves["time"]
    outp, outn = waves["v(outp)"], waves["v(outn)"]
    offset = tone_fit_part(time, outp - outn, IF_HZ, LARGE_START, LARGE_WIDTH, LARGE_HARMONICS)[2]
    inside = (time >= LARGE_START) & (time <= LARGE_START + LARGE_WIDTH)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no V(OUTP) samples inside the fit window")
    outputs = np.concatenate([outp[inside], outn[inside] + offset])
    return {
        "gain_small_db": gain_small,
        "gain_large_db": gain_large,
        "drop_db": gain_small - gain_large,
        "vout_min": float(outputs.min()),
        "vout_max": float(outputs.max()),
    }
