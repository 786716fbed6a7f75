"""Range and major carries of the offset DAC from the short dac_codes bench."""

import os

import numpy as np

from measure.offset import mean_over_periods
from measure.raw import read_raw
from measure.signals import LO_PERIOD

# must match the code sequence in benches/dac_codes.sp
CODES = (0, 15, 16, 31, 32, 47, 48, 63)
FIRST_END = 50e-9
SLOT = 30e-9
PERIODS = 12


def code_offsets(time, differential):
    """Mean differential output at each code of the sequence, in volts, keyed by code."""
    ends = FIRST_END + SLOT * np.arange(len(CODES))
    return {
        code: mean_over_periods(time, differential, LO_PERIOD, end, PERIODS)
        for code, end in zip(CODES, ends)
    }


def dac_code_figures(offsets):
    missing = [code for code in CODES if code not in offsets]
    if missing:
        raise ValueError(f"no offset for codes {missing}")
    values = {code: float(offsets[code]) for code in CODES}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError(f"non-finite offset among {values}")

    carries = {code: values[code + 1] - values[code] for code in (15, 31, 47)}
    figures = {
        "step_mv": 1e3 * max(abs(step) for step in carries.values()),
        "step_mean_mv": 1e3 * (values[63] - values[0]) / 63,
        "range_top_mv": 1e3 * (values[63] - values[32]),
        "range_bottom_mv": 1e3 * (values[0] - values[32]),
        "offset_code32_mv": 1e3 * values[32],
    }
    for code, step in carries.items():
        figures[f"carry_{code}_mv"] = 1e3 * step
    return figures


def figures(run_dir):
    waves = read_raw(os.path.join(run_dir, "dac_codes.raw"))
    differential = waves["v(bbp)"] - waves["v(bbn)"]
    return dac_code_figures(code_offsets(waves["time"], differential))
