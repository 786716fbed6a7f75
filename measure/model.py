"""Parameters of the real-number model from block runs, and the model's own figures."""

import math

import numpy as np

from measure._checks import waveform
from measure.bench_gain import IF_PERIODS, RF_PERIODS, START
from measure.signals import IF_HZ, RF_HZ
from measure.tone import tone_fit

# available power of the 100 ohm differential source, as the benches define it
SOURCE_OHMS = 100.0


def emf_amplitude(power_dbm):
    """Peak differential source EMF for an available power in dBm (-40 dBm is 8.94 mV)."""
    return math.sqrt(8.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (power_dbm / 10.0))


def power_dbm(emf):
    """Available power in dBm of a peak differential source EMF."""
    if not emf > 0:
        raise ValueError(f"source EMF must be positive, not {emf!r}")
    return 10.0 * math.log10(emf ** 2 / (8.0 * SOURCE_OHMS) / 1e-3)


def at_frequency(plot, frequency):
    if "frequency" not in plot:
        raise ValueError("not an AC plot: no frequency vector")
    frequencies = np.asarray(plot["frequency"], dtype=float)
    matches = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6))
    if matches.size != 1:
        raise ValueError(f"AC plot has {matches.size} points at {frequency:.6g} Hz, not one")
    return int(matches[0])


def _vector(plot, name):
    if name not in plot:
        raise ValueError(f"plot has no vector {name}")
    return np.asarray(plot[name])


def transconductance(plot, frequency):
    """Complex differential G_m, output short-circuit current over the RF pin voltage.

    The plot holds i(vmp) and i(vmn), the currents into the AC shorts on OUTP and OUTN.
    """
    index = at_frequency(plot, frequency)
    current = _vector(plot, "i(vmp)")[index] - _vector(plot, "i(vmn)")[index]
    pins = _vector(plot, "v(rfp)")[index] - _vector(plot, "v(rfn)")[index]
    if abs(pins) == 0:
        raise ValueError("no RF voltage at the pins")
    gain = complex(current / pins)
    if not np.isfinite(gain):
        raise ValueError(f"G_m is {gain}")
    return gain


def pin_transfer(plot, frequency, emf=1.0):
    """Differential RF pin voltage over the differential source EMF."""
    index = at_frequency(plot, frequency)
    pins = _vector(plot, "v(rfp)")[index] - _vector(plot, "v(rfn)")[index]
    ratio = abs(pins) / emf
    if not 0 < ratio <= 1.0 + 1e-6:
        raise ValueError(f"the pins see {ratio:.4g} of the source EMF")
    return float(ratio)


def follower_gain(plot, frequency):
    """Differential gain of the followers, BBP/BBN over OUTP/OUTN."""
    index = at_frequency(plot, frequency)
    inputs = _vector(plot, "v(outp)")[index] - _vector(plot, "v(outn)")[index]
    outputs = _vector(plot, "v(bbp)")[index] - _vector(plot, "v(bbn)")[index]
    if abs(inputs) == 0:
        raise ValueError("no signal on the follower inputs")
    gain = float(abs(outputs / inputs))
    if not 0 < gain < 1:
        raise ValueError(f"follower gain {gain:.4g} is not that of a source follower")
    return gain


def dac_current_step(lower, upper):
    """Change of the differential current that the held outputs supply, from one code to the next.

    lower and upper are operating points with i(vop) and i(von), the currents into the
    sources that hold OUTP and OUTN. A DAC that sinks less from OUTP at the higher code
    gives a positive step, the direction that raises V(BBP) - V(BBN).
    """
    steps = []
    for point in (lower, upper):
        values = [np.asarray(_vector(point, name)) for name in ("i(vop)", "i(von)")]
        if any(value.size != 1 for value in values):
            raise ValueError("an operating point holds one value a vector")
        steps.append(float(np.real(values[0][0] - values[1][0])))
    return steps[1] - steps[0]


def switching_factor(lo_volts, gains, lo_peak, points=4001):
    """k_sw of a sine LO from the quad's G_m against a static differential LO voltage.

    gains[n] is the complex G_m with the LO held at lo_volts[n] (0 up to at least
    lo_peak). G_m is odd in the LO voltage, so over one LO period its fundamental is
    (2/pi) times the integral of G(lo_peak sin t) sin t over a half period. An ideal
    square wave gives (4/pi) G(lo_peak), and k_sw is the ratio of the two.
    """
    lo_volts = np.asarray(lo_volts, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if lo_volts.ndim != 1 or lo_volts.shape != gains.shape or lo_volts.size < 3:
        raise ValueError("need at least three LO voltages, each with its G_m")
    if not (np.all(np.isfinite(lo_volts)) and np.all(np.isfinite(gains))):
        raise ValueError("non-finite LO sweep")
    if lo_volts[0] != 0 or np.any(np.diff(lo_volts) <= 0):
        raise ValueError("the LO sweep must start at 0 V and rise")
    if not 0 < lo_peak <= lo_volts[-1] * (1 + 1e-9):
        raise ValueError(f"LO peak {lo_peak!r} V is outside the sweep (to {lo_volts[-1]:.4g} V)")

    angle = np.linspace(0.0, np.pi, points)
    level = lo_peak * np.sin(angle)
    gain = np.interp(level, lo_volts, gains.real) + 1j * np.interp(level, lo_volts, gains.imag)
    integrand = gain * np.sin(angle)
    fundamental = (2.0 / np.pi) * np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(angle))
    full = np.interp(lo_peak, lo_volts, gains.real) + 1j * np.interp(lo_peak, lo_volts, gains.imag)
    if abs(full) == 0:
        raise ValueError("no G_m with the LO at its peak")
    return float(abs(fundamental) / (4.0 / np.pi * abs(full)))


def load_resistance(time, output, frequency, current, start, periods):
    """R_L and the output time constant from a differential test current current*sin(wt).

    The current goes into OUTP and out of OUTN, so the output follows it with a lag
    under a single pole, R_L / (1 + j w tau).
    """
    if not current > 0:
        raise ValueError(f"test current must be positive, not {current!r}")
    amplitude, phase, _ = tone_fit(time, output, frequency, start, periods)
    # sin(wt) is cos(wt - pi/2)
    angle = math.remainder(phase + math.pi / 2, 2 * math.pi)
    if not -math.pi / 2 < angle <= 0.05:
        raise ValueError(
            f"output is {math.degrees(angle):.1f} degrees from the test current, not a lagging load"
        )
    angle = min(angle, 0.0)
    resistance = amplitude / current / math.cos(angle)
    tau = -math.tan(angle) / (2 * math.pi * frequency)
    return resistance, tau


def third_order(amplitudes, currents):
    """G_m0 and V_3 of G(v) = G_m0 v (1 - (v/V_3)^2) from fundamental currents at several amplitudes.

    A cosine of amplitude A gives a fundamental of G_m0 A (1 - 0.75 (A/V_3)^2), which is
    linear in A^2 once divided by A.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != currents.shape or amplitudes.size < 2:
        raise ValueError("need at least two amplitudes, each with its current")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(currents))):
        raise ValueError("non-finite amplitudes or currents")
    if np.any(amplitudes <= 0) or np.any(currents <= 0):
        raise ValueError("amplitudes and currents must be positive")
    if np.unique(amplitudes).size < 2:
        raise ValueError("need at least two different amplitudes")
    basis = np.column_stack([np.ones_like(amplitudes), amplitudes ** 2])
    (linear, cubic), *_ = np.linalg.lstsq(basis, currents / amplitudes, rcond=None)
    if not linear > 0:
        raise ValueError(f"small-signal G_m of the fit is {linear:.4g}")
    if not cubic < 0:
        raise ValueError("the pair does not compress over the levels run")
    return float(linear), float(math.sqrt(-0.75 * linear / cubic))


def output_third_order(linear, measured):
    """V_3 of the output node, v = v_lin (1 - (v_lin/V_3)^2), from test-current runs.

    linear holds the amplitudes that R_L and the pole alone would give, measured the
    amplitudes seen. The smallest level must be in the linear range.
    """
    scale, v3 = third_order(linear, measured)
    if abs(scale - 1.0) > 0.05:
        raise ValueError(f"the small-signal output is {scale:.3f} of R_L's, so R_L does not fit the levels")
    return v3


def _series(time, values):
    time, values = waveform(time, values)
    return time, np.asarray(values, dtype=float)


def model_gain(time, rf, baseband):
    """Baseband amplitude at IF over the RF pin amplitude, as the gain bench measures it."""
    time, rf = _series(time, rf)
    _, baseband = _series(time, baseband)
    rf_amplitude = tone_fit(time, rf, RF_HZ, START, RF_PERIODS)[0]
    if_amplitude = tone_fit(time, baseband, IF_HZ, START, IF_PERIODS)[0]
    if rf_amplitude <= 0:
        raise ValueError("no RF tone at the model's input")
    return if_amplitude / rf_amplitude


def intercept(input_dbm, fundamentals, products):
    """Input third-order intercept in dBm from the output tones of a two-tone run.

    fundamentals and products are the output amplitudes of the two wanted tones and of
    the two third-order products. The weaker tone and the stronger product are used.
    """
    fundamentals = np.asarray(fundamentals, dtype=float)
    products = np.asarray(products, dtype=float)
    if fundamentals.shape != (2,) or products.shape != (2,):
        raise ValueError("need two fundamentals and two third-order products")
    if not (np.all(np.isfinite(fundamentals)) and np.all(np.isfinite(products))):
        raise ValueError("non-finite tone amplitudes")
    if np.any(fundamentals <= 0) or np.any(products <= 0):
        raise ValueError("tone amplitudes must be positive")
    ratio_db = 20.0 * math.log10(fundamentals.min() / products.max())
    if ratio_db <= 0:
        raise ValueError(f"third-order products are {-ratio_db:.2f} dB above the tones")
    return input_dbm + ratio_db / 2.0


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Available input power where the gain has fallen drop_db below its first, small-signal value."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.ndim != 1 or input_dbm.shape != gain_db.shape or input_dbm.size < 2:
        raise ValueError("need at least two levels, each with its gain")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(gain_db))):
        raise ValueError("non-finite sweep")
    if np.any(np.diff(input_dbm) <= 0):
        raise ValueError("input levels must rise")
    drop = gain_db[0] - gain_db
    past = np.flatnonzero(drop >= drop_db)
    if past.size == 0:
        raise ValueError(f"the sweep ends at {drop[-1]:.3f} dB of compression, short of {drop_db} dB")
    index = int(past[0])
    if index == 0:
        raise ValueError("the first level is already compressed")
    fraction = (drop_db - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1]))
