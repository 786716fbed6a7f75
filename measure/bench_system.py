"""Search, write-back and conversion gain from the system bench."""

import math
import os

from measure.bench_gain import conversion_gain
from measure.levels import bus_value, crossing
from measure.limits import bound
from measure.offset import mean_over_periods
from measure.raw import read_raw
from measure.signals import CLOCK_PERIOD, CODE_BITS, LO_PERIOD, TRIM_BITS

OFFSET_PERIODS = 100

# bench timing, as in benches/system.sp
T_TONE = 1170e-9
GAIN_START = 1195e-9


def figures(run_dir):
    return evaluate(read_raw(os.path.join(run_dir, "system.raw")), float(os.environ["SIGNOFF_VDD"]))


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

    results = {
        "done_cycles": (t_done - t_test) / CLOCK_PERIOD,
        "code": code,
        "trim_code": trim,
        "offset_before_mv": 1e3 * before,
        "offset_mv": 1e3 * after,
        "writeback_offset_mv": abs(1e3 * after),
    }

    # The gain counts only for a circuit trimmed through its own write-back path.
    if trim == code and abs(1e3 * after) <= bound("residual_offset", "max"):
        results["gain_db"] = 20 * math.log10(conversion_gain(waves, start=GAIN_START))
    return results
