"""Least-squares fits of one tone, over whole periods or over part of one."""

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


# Anything left in the window that the fit does not model (ripple, settling, a
# harmonic left out) reaches the amplitude multiplied by about the condition number of
# the fit's normalised basis. A fundamental alone reaches 100 at 25 ns of a 5 MHz
# period, and is at 35 over the gain bench's 40 ns.
MAX_CONDITION = 100.0


def tone_fit_part(t, v, freq, t_start, width, harmonics=()):
    """Fit a tone of known frequency over a window that may be shorter than its period.

    The model is dc + amplitude * cos(2 pi freq t + phase), plus a cosine and a sine at
    each multiple of freq listed in harmonics. Returns amplitude, phase and dc as
    tone_fit does, and refuses a window whose basis is worse conditioned than
    MAX_CONDITION.
    """
    t, v = waveform(t, v)
    if not (np.isfinite(freq) and freq > 0):
        raise ValueError(f"frequency must be positive, not {freq!r}")
    if not (np.isfinite(width) and width > 0):
        raise ValueError(f"window width must be positive, not {width!r}")
    orders = [1] + [int(order) for order in harmonics]
    if any(order < 2 for order in orders[1:]) or len(set(orders)) != len(orders):
        raise ValueError(f"harmonics must be distinct whole multiples above 1, not {harmonics!r}")
    window(t, t_start, t_start + width, width)

    inside = np.count_nonzero((t >= t_start) & (t <= t_start + width))
    count = max(4096, 4 * inside)
    grid = t_start + width * np.arange(count) / count
    samples = np.interp(grid, t, v)

    columns = [np.ones(count)]
    for order in orders:
        angle = 2.0 * np.pi * order * freq * grid
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    condition = np.linalg.cond(basis / np.linalg.norm(basis, axis=0))
    if condition > MAX_CONDITION:
        raise ValueError(
            f"a {width:.3g} s window is too short to fit {freq:.6g} Hz with "
            f"{len(orders) - 1} harmonics (condition {condition:.3g})"
        )
    (dc, in_phase, quadrature, *_), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = float(np.hypot(in_phase, quadrature))
    phase = float(np.arctan2(-quadrature, in_phase))
    return amplitude, phase, float(dc)
