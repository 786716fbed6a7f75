"""Bench around the top cell for one comparator decision, and the settling of its input."""

import numpy as np
from scipy.optimize import curve_fit

from measure.offset import mean_over_periods
from measure.signals import LO_PERIOD

# In a search step CLK is high (comparator reset) while the output settles, falls at
# 30 ns, and rises again at 50 ns, where the controller would take DEC.
# The operating point is taken with the LO at its common mode, and once the LO runs
# the differential output moves to its running value with a time constant of 3.5 to
# 4.5 ns. At 14 ns up to about 1 mV of that move was still to come. The low phase is
# 20 ns, 5 ns shorter than on the chip, which only tightens the decision.
# The run ends just after DEC has been read at the CLK rise.
CLK_FALL = 30e-9
CLK_RISE = 50e-9
STEP_STOP = CLK_RISE + 0.2e-9
SETTLED_PERIODS = 8

# The settled input is the final value of an exponential fitted to the input's
# LO-period means over the 16 ns before CLK falls. It cannot be read after the fall,
# because at ss_cold the latch's kickback still rings on the input when CLK rises.
FIT_START = 14e-9
FIT_TAU_BOUNDS = (0.5, 30.0)
FIT_RMS_MV = 0.01

SURROUNDINGS_TEMPLATE = """
* supplies and references
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ibias vdd ibias 50u
Vcm cmsrc 0 1.15
Rcm cmsrc vcmref 1k

* LO, 0.3 V peak per side
Vlop lopsrc 0 sin(0 0.3 2.45G)
Rlop lopsrc lopb 50
Clop lopb lop 5p
Vlon lonsrc 0 sin(0 -0.3 2.45G)
Rlon lonsrc lonb 50
Clon lonb lon 5p

* RF port terminated
Rrfp rfpb 0 50
Crfp rfpb rfp 5p
Rrfn rfnb 0 50
Crfn rfnb rfn 5p

* code, test enable and search clock
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1 ten=0 clkamp=0
Vd0 d0 0 {b0*vdd}
Vd1 d1 0 {b1*vdd}
Vd2 d2 0 {b2*vdd}
Vd3 d3 0 {b3*vdd}
Vd4 d4 0 {b4*vdd}
Vd5 d5 0 {b5*vdd}
Vten tensrc 0 {ten*vdd}
Rten tensrc test_en 50
Vclk clksrc 0 pulse({clkamp} 0 CLOCK_TIMING)
Rclk clksrc clk 50

* next stage
Cbbp bbp 0 2p
Cbbn bbn 0 2p

X1 vdd vss rfp rfn lop lon ibias vcmref bbp bbn clk test_en d0 d1 d2 d3 d4 d5 dec outp outn lugmix
"""


class SettlingError(RuntimeError):
    pass


def clock_timing(clk_fall, clk_rise):
    """Delay, edges, width and period of the CLK pulse, which starts high."""
    return f"{clk_fall * 1e9:.6g}n 100p 100p {(clk_rise - clk_fall) * 1e9 - 0.1:.6g}n 50n"


def surroundings(clk_fall, clk_rise):
    """The bench around the top cell, with CLK falling and rising at the given times."""
    return SURROUNDINGS_TEMPLATE.replace("CLOCK_TIMING", clock_timing(clk_fall, clk_rise))


def settled_input(time, differential):
    """Final value of the input's settling before the CLK fall, in volts, and its time constant."""
    periods = int(round((CLK_FALL - FIT_START) / LO_PERIOD))
    ends = CLK_FALL - LO_PERIOD * np.arange(periods)[::-1]
    means = 1e3 * np.array([mean_over_periods(time, differential, LO_PERIOD, end, 1) for end in ends])
    since = 1e9 * (ends - LO_PERIOD / 2 - CLK_FALL)

    def exponential(t, final, amplitude, tau):
        return final + amplitude * np.exp(-t / tau)

    # mV and ns keep the fit well conditioned
    try:
        (final, amplitude, tau), _ = curve_fit(
            exponential,
            since,
            means,
            p0=(means[-1], (means[0] - means[-1]) / np.e, 4.0),
            bounds=([-np.inf, -np.inf, FIT_TAU_BOUNDS[0]], [np.inf, np.inf, FIT_TAU_BOUNDS[1]]),
            maxfev=20000,
        )
    except (RuntimeError, ValueError) as error:
        raise SettlingError(f"no exponential fits the input before the CLK fall: {error}") from error
    rms = float(np.sqrt(np.mean((exponential(since, final, amplitude, tau) - means) ** 2)))
    if not rms <= FIT_RMS_MV:
        raise SettlingError(f"the input before the CLK fall is {rms:.4f} mV rms off an exponential")
    return 1e-3 * final, 1e-9 * tau


def settling_error(at_fall, settled):
    """Largest distance between the comparator's input at the CLK fall and its settled value."""
    at_fall = np.asarray(at_fall, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if at_fall.size == 0 or at_fall.shape != settled.shape:
        raise SettlingError(f"{at_fall.size} inputs at the CLK fall against {settled.size} settled ones")
    if not np.all(np.isfinite(at_fall)) or not np.all(np.isfinite(settled)):
        raise SettlingError("non-finite comparator input")
    return float(np.max(np.abs(at_fall - settled)))


def wrong_decisions(settled, decisions):
    """Steps whose DEC disagrees in sign with the settled comparator input, and the largest such input.

    DEC high says the input is positive. An input of exactly zero has no right answer, so it
    is never counted. The largest input is None when every decision was right.
    """
    settled = np.asarray(settled, dtype=float)
    decisions = np.asarray(decisions)
    if settled.ndim != 1 or settled.size == 0 or decisions.shape != settled.shape:
        raise SettlingError(f"{settled.size} settled inputs against {decisions.size} decisions")
    if not np.all(np.isfinite(settled)):
        raise SettlingError("non-finite settled input")
    if decisions.dtype != bool:
        raise SettlingError(f"decisions must be true or false, not {decisions.dtype}")
    wrong = np.where(decisions, settled < 0, settled > 0)
    if not np.any(wrong):
        return 0, None
    return int(np.count_nonzero(wrong)), float(np.max(np.abs(settled[wrong])))

