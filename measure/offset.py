"""Mean of a waveform over whole periods."""

import numpy as np

from measure._checks import waveform, whole_periods, window


def mean_over_periods(t, v, period, t_end, periods):
    """Time-weighted mean of v over exactly `periods` periods ending at t_end."""
    t, v = waveform(t, v)
    v = np.asarray(v, dtype=float)
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, not {period!r}")
    periods = whole_periods(periods)
    width = periods * period
    start, stop = window(t, t_end - width, t_end, period)

    # trapezoids of the piecewise-linear waveform, cut at the window edges
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))
