"""Period means and settling time of a slowly moving waveform."""

import numpy as np

from measure._checks import waveform, whole_periods, window


def period_means(t, v, period, start, stop):
    """Mean of v over each whole period from start to stop, with the end time of each period."""
    t, v = waveform(t, v)
    v = np.asarray(v, dtype=float)
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, not {period!r}")
    count = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if count < 1:
        raise ValueError(f"no whole period between {start:.6g} s and {stop:.6g} s")
    edges = start + period * np.arange(count + 1)
    window(t, edges[0], edges[-1], period)
    edges = np.clip(edges, t[0], t[-1])

    # running integral of the piecewise-linear waveform, read at the period edges
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    at_edges = np.interp(edges, t, area)
    return edges[1:], np.diff(at_edges) / np.diff(edges)


def settling_time(ends, means, final, tolerance):
    """Time at which the period means enter final +- tolerance for good.

    A waveform that is still outside the band in its last period has not settled,
    and is an error.
    """
    ends = np.asarray(ends, dtype=float)
    means = np.asarray(means, dtype=float)
    if ends.ndim != 1 or means.shape != ends.shape or ends.size < 2:
        raise ValueError("settling needs two or more period means with their times")
    if not (np.all(np.isfinite(means)) and np.isfinite(final)):
        raise ValueError("period means or final value are not finite")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, not {tolerance!r}")

    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    if outside.size == 0:
        return float(ends[0])
    last = outside[-1]
    if last == ends.size - 1:
        raise ValueError(
            f"still {means[-1] - final:+.4g} from the final value at {ends[-1]:.6g} s, "
            f"outside +-{tolerance:.3g}"
        )
    return float(ends[last])


def final_mean(t, v, period, t_end, periods):
    """Mean over the last `periods` whole periods before t_end."""
    periods = whole_periods(periods)
    ends, means = period_means(t, v, period, t_end - periods * period, t_end)
    return float(np.mean(means))
