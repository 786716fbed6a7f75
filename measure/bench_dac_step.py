"""Code steps of the DAC alone, in units, from the dac_step bench."""

import os

import numpy as np

from measure.raw import read_raw

CODES = 64
MAJOR = (15, 31, 47)


def code_levels(codes, current):
    """Differential current at codes 0 to 63, checked against the sweep's code vector."""
    codes = np.asarray(codes, dtype=float)
    current = np.asarray(current, dtype=float)
    if codes.shape != (CODES,) or current.shape != (CODES,):
        raise ValueError(f"expected {CODES} codes, got {codes.shape} codes and {current.shape} currents")
    if not np.allclose(codes, np.arange(CODES), atol=1e-6):
        raise ValueError("the sweep does not run through codes 0 to 63 in order")
    if not np.all(np.isfinite(current)):
        raise ValueError("non-finite current")
    return current


def step_figures(levels):
    """Largest step and major carries in units, from the differential current at every code."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise ValueError(f"expected {CODES} code levels, got {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("non-finite code level")
    mean = (levels[-1] - levels[0]) / (CODES - 1)
    if mean <= 0:
        raise ValueError(f"differential current does not rise with the code (mean step {mean:.4g} A)")
    steps = np.diff(levels) / mean
    figures = {
        "step_units": float(np.max(steps)),
        "step_smallest_units": float(np.min(steps)),
        "mean_step_ua": 1e6 * mean,
    }
    for code in MAJOR:
        figures[f"carry_{code}_units"] = float(steps[code])
    return figures


def figures(run_dir):
    waves = read_raw(os.path.join(run_dir, "dac_step.raw"))
    # i(v) is positive into the source's plus node, so a sink on OUTP reads negative
    sink_p = -waves["i(vop)"]
    sink_n = -waves["i(von)"]
    return step_figures(code_levels(waves["v(code)"], sink_n - sink_p))
