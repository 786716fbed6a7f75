"""Input checks shared by the measurements."""

import numpy as np


def waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and value vectors differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time vector is not monotonic")
    return t, v


def whole_periods(periods):
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, not {periods!r}")
    return int(periods)


def window(t, start, stop, period):
    # ngspice ends a run on TSTOP give or take rounding, so allow a part per million of a period
    slack = 1e-6 * period
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(
            f"window {start:.6g} s to {stop:.6g} s is not inside the data "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)"
        )
    return max(start, t[0]), min(stop, t[-1])
