"""Loop gain by Tian's probe and the phase margin at unity."""

import numpy as np


def tian_loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Return ratio T of a loop broken by Tian's probe, from its two AC runs.

    The probe is a voltage source `Vprobe x y DC 0 AC {vac}` in series with the loop and a
    current source `Iprobe 0 x DC 0 AC {iac}` into node x. The voltage run has vac = 1 and
    iac = 0, the current run vac = 0 and iac = 1. Pass v(x) and i(vprobe) from each run.
    T is positive at low frequency for negative feedback, and the closed loop is 1/(1 + T).
    """
    arrays = [np.asarray(a, dtype=complex) for a in
              (v_voltage_run, i_voltage_run, v_current_run, i_current_run)]
    shape = arrays[0].shape
    if any(a.shape != shape for a in arrays) or arrays[0].ndim != 1 or arrays[0].size == 0:
        raise ValueError("the four probe vectors must be one-dimensional and of one length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("probe vectors hold non-finite values")
    v1, i1, v2, i2 = arrays

    determinant = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    return -1.0 / (1.0 - 1.0 / determinant)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and the unity-gain frequency of a return ratio T(f).

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop
    must sit within 90 degrees of zero. Where |T| falls through one several times,
    the smallest margin is returned with its frequency.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or loop_gain.shape != freq.shape or freq.size < 2:
        raise ValueError("frequency and loop gain must be vectors of one length, at least two")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("frequency or loop gain holds non-finite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(loop_gain == 0):
        raise ValueError("loop gain is exactly zero somewhere")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90.0:
        raise ValueError(
            f"loop gain phase is {phase[0]:.1f} deg at {freq[0]:.3g} Hz, "
            "not a negative-feedback return ratio (check the probe orientation)"
        )

    magnitude = np.log(np.abs(loop_gain))
    log_freq = np.log(freq)
    falls = np.nonzero((magnitude[:-1] >= 0.0) & (magnitude[1:] < 0.0))[0]
    if falls.size == 0:
        raise ValueError(
            f"|T| never falls through one between {freq[0]:.3g} and {freq[-1]:.3g} Hz "
            f"(|T| from {np.abs(loop_gain[0]):.3g} to {np.abs(loop_gain[-1]):.3g})"
        )

    margins = []
    for k in falls:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        unity = np.exp(log_freq[k] + share * (log_freq[k + 1] - log_freq[k]))
        phase_at_unity = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append((180.0 + phase_at_unity, unity))
    margin, unity = min(margins)
    return float(margin), float(unity)
