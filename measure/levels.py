"""Edges and logic levels on analog waveforms."""

import numpy as np

from measure._checks import waveform


def crossing(t, v, level, after=None, rising=True):
    """Time of the first crossing of `level` after `after`, linearly interpolated."""
    t, v = waveform(t, v)
    v = np.asarray(v, dtype=float)
    above = v > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    for index in edges:
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or when > after:
            return float(when)
    direction = "rising" if rising else "falling"
    raise ValueError(f"no {direction} crossing of {level:.4g} V after {after if after is not None else t[0]:.6g} s")


def bus_value(t, bits, when, vdd):
    """Integer on a bus of analog bits (most significant first) at time `when`.

    Every bit must sit within 20 % of a rail, so a bus caught mid-edge is an error.
    """
    value = 0
    for position, bit in enumerate(bits):
        t_bit, v_bit = waveform(t, bit)
        level = float(np.interp(when, t_bit, np.asarray(v_bit, dtype=float)))
        if level > 0.8 * vdd:
            value = 2 * value + 1
        elif level < 0.2 * vdd:
            value = 2 * value
        else:
            raise ValueError(f"bit {position} of the bus is at {level:.3f} V at {when:.6g} s, not a logic level")
    return value
