"""Start-up, search, write-back and conversion gain from the system bench."""

import math
import os

import numpy as np
from scipy.interpolate import CubicSpline

from measure.bench_gain import IF_PERIODS, RF_PERIODS, conversion_gain
from measure.bench_startup import common_mode_figures
from measure.levels import bus_value, crossing
from measure.limits import bound
from measure.offset import mean_over_periods
from measure.raw import read_raw
from measure.signals import CLOCK_PERIOD, CODE_BITS, IF_HZ, LO_PERIOD, RF_HZ, TRIM_BITS

OFFSET_PERIODS = 100

# bench timing, as in benches/system.sp
START_UP_END = 1000e-9
T_TONE = 1420.5e-9
GAIN_START = 1445.5e-9

# The tone fit interpolates linearly between time points, which reads a 2.455 GHz
# tone 0.07 dB low on a 20 ps step and 0.28 dB low on 40 ps. The gain window is put
# on a 2 ps grid through a cubic spline first, which leaves under 0.001 dB.
GAIN_WAVES = ("v(rfp)", "v(rfn)", "v(bbp)", "v(bbn)")
FINE_STEP = 2e-12


def figures(run_dir):
    return evaluate(read_raw(os.path.join(run_dir, "system.raw")), float(os.environ["SIGNOFF_VDD"]))


def resampled(waves, names, start, stop, step):
    """The named waves from start to stop on a uniform grid, through a cubic spline."""
    time = np.asarray(waves["time"], dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"{start:.6g} s to {stop:.6g} s is not inside the run ({time[0]:.6g} s to {time[-1]:.6g} s)")

    # ngspice can repeat a time point at a breakpoint, which a spline cannot take
    inside = np.flatnonzero((time >= start) & (time <= stop))
    first, last = max(inside[0] - 2, 0), min(inside[-1] + 3, time.size)
    points, unique = np.unique(time[first:last], return_index=True)
    if np.any(np.diff(time[first:last]) < 0):
        raise ValueError("time vector is not monotonic")

    grid = np.linspace(start, stop, int(math.ceil((stop - start) / step)) + 1)
    fine = {"time": grid}
    for name in names:
        values = np.asarray(waves[name], dtype=float)[first:last][unique]
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} holds non-finite values")
        fine[name] = CubicSpline(points, values)(grid)
    return fine


def system_gain(waves, start):
    stop = start + max(RF_PERIODS / RF_HZ, IF_PERIODS / IF_HZ)
    return conversion_gain(resampled(waves, GAIN_WAVES, start, stop, FINE_STEP), start=start)


def evaluate(waves, vdd):
    time = waves["time"]
    differential = waves["v(bbp)"] - waves["v(bbn)"]

    t_test = crossing(time, waves["v(test_en)"], vdd / 2)
    t_done = crossing(time, waves["v(done)"], vdd / 2, after=t_test)
    t_back = crossing(time, waves["v(test_en)"], vdd / 2, after=t_done, rising=False)
    code = bus_value(time, [waves[name] for name in CODE_BITS], t_done + 1e-9, vdd)
    trim = bus_value(time, [waves[name] for name in TRIM_BITS], t_back + 5e-9, vdd)

    before = mean_over_periods(time, differential, LO_PERIOD, t_test, OFFSET_PERIODS)
    after = mean_over_periods(time, differential, LO_PERIOD, T_TONE, OFFSET_PERIODS)

    # start-up, read before TEST_EN rises
    if t_test < START_UP_END:
        raise ValueError(f"TEST_EN rose at {1e9 * t_test:.1f} ns, inside the start-up window")
    results = common_mode_figures(waves, START_UP_END)

    results.update({
        "done_cycles": (t_done - t_test) / CLOCK_PERIOD,
        "code": code,
        "trim_code": trim,
        "offset_before_mv": 1e3 * before,
        "offset_mv": 1e3 * after,
        "writeback_offset_mv": abs(1e3 * after),
    })

    # The gain counts only for a circuit trimmed through its own write-back path.
    if trim == code and abs(1e3 * after) <= bound("residual_offset", "max"):
        results["gain_db"] = 20 * math.log10(system_gain(waves, GAIN_START))
    return results
