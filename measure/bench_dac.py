"""Output offset against trim code from the dac bench."""

import os

import numpy as np

from measure.offset import mean_over_periods
from measure.raw import read_raw
from measure.signals import LO_PERIOD

# must match the code counter in benches/dac.sp
FIRST_END = 62e-9
SLOT = 20e-9
CODES = 64

# The last 4 LO periods (1.6 ns) of each slot. The 31 to 32 carry settles slowest.
PERIODS = 4

# Major carries, where the step depends on how well the upper bits match the lower ones.
CARRIES = (7, 15, 23, 31, 39, 47, 55)


def code_offsets(time, differential):
    """Mean differential output at every code, in volts, indexed by code."""
    ends = FIRST_END + SLOT * np.arange(CODES)
    return np.array(
        [mean_over_periods(time, differential, LO_PERIOD, end, PERIODS) for end in ends]
    )


def dac_figures(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (CODES,):
        raise ValueError(f"expected {CODES} code offsets, got shape {offsets.shape}")
    steps = np.diff(offsets)
    figures = {
        "step_mv": 1e3 * float(np.max(np.abs(steps))),
        "step_mean_mv": 1e3 * float((offsets[-1] - offsets[0]) / (CODES - 1)),
        "step_min_mv": 1e3 * float(np.min(steps)),
        "range_top_mv": 1e3 * float(offsets[63] - offsets[32]),
        "range_bottom_mv": 1e3 * float(offsets[0] - offsets[32]),
        "offset_code32_mv": 1e3 * float(offsets[32]),
    }
    for code in CARRIES:
        figures[f"carry_{code}_mv"] = 1e3 * float(offsets[code + 1] - offsets[code])
    return figures


def figures(run_dir):
    waves = read_raw(os.path.join(run_dir, "dac.raw"))
    differential = waves["v(bbp)"] - waves["v(bbn)"]
    return dac_figures(code_offsets(waves["time"], differential))
