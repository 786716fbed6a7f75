"""Double-sideband noise figure estimated from .noise."""

import numpy as np

BOLTZMANN = 1.380649e-23


def dsb_noise_figure(output_noise, conversion_gain, source_resistance=100.0, temperature=290.0):
    """DSB noise figure in dB from the output noise and the conversion gain.

    NF = 10 log10(S_out / (2 G^2 4 k T R_s)), with S_out the differential output noise
    density in V^2/Hz (the square of ngspice's onoise_spectrum, source resistors included),
    G the voltage conversion gain of one tone from the differential source EMF, R_s the
    differential source resistance and T the reference temperature in kelvin. The 2 counts
    the source noise of both sidebands that the LO folds onto baseband.
    """
    output_noise = float(output_noise)
    conversion_gain = float(conversion_gain)
    if not (np.isfinite(output_noise) and output_noise > 0):
        raise ValueError(f"output noise density must be positive, not {output_noise!r}")
    if not (np.isfinite(conversion_gain) and conversion_gain > 0):
        raise ValueError(f"conversion gain must be a positive ratio, not {conversion_gain!r}")
    if not (source_resistance > 0 and temperature > 0):
        raise ValueError("source resistance and temperature must be positive")
    source = 2.0 * conversion_gain ** 2 * 4.0 * BOLTZMANN * temperature * source_resistance
    return float(10.0 * np.log10(output_noise / source))
