"""Least-squares fit of one tone over whole periods."""

import numpy as np

from measure._checks import waveform, whole_periods, window


def tone_fit(t, v, freq, t_start, periods):
    """Fit v(t) = dc + amplitude * cos(2 pi freq t + phase) from t_start over whole periods.

    Phase is in radians against absolute time, so phases of two signals from the same
    run can be subtracted. The waveform is first resampled on a uniform grid because
    ngspice's time step is not uniform.
    """
    t, v = waveform(t, v)
    if not (np.isfinite(freq) and freq > 0):
        raise ValueError(f"frequency must be positive, not {freq!r}")
    periods = whole_periods(periods)
    period = 1.0 / freq
    width = periods * period
    window(t, t_start, t_start + width, period)

    inside = np.count_nonzero((t >= t_start) & (t <= t_start + width))
    count = max(64 * periods, 4 * inside)
    grid = t_start + width * np.arange(count) / count
    samples = np.interp(grid, t, v)

    angle = 2.0 * np.pi * freq * grid
    basis = np.column_stack([np.ones(count), np.cos(angle), np.sin(angle)])
    (dc, in_phase, quadrature), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = float(np.hypot(in_phase, quadrature))
    phase = float(np.arctan2(-quadrature, in_phase))
    return amplitude, phase, float(dc)
