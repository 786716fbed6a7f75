"""Logic-level waveforms for the search and system bench tests."""

import numpy as np

VDD = 1.8


def edge(t, at, rising=True):
    """A 100 ps logic edge centred on `at`."""
    ramp = np.clip((t - at) / 100e-12 + 0.5, 0.0, 1.0)
    return VDD * (ramp if rising else 1.0 - ramp)


def pulse(t, start, stop):
    return edge(t, start) * (1 - edge(t, stop) / VDD)


def bus(t, changes, bits=6):
    """Analog bits, most significant first, for a list of (time, code) changes."""
    waves = []
    for bit in range(bits - 1, -1, -1):
        level = np.zeros_like(t)
        for when, code in changes:
            level = np.where(t >= when, VDD * ((code >> bit) & 1), level)
        waves.append(level)
    return waves
