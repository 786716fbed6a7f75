"""Supply current from the supply bench."""

import os

from measure.offset import mean_over_periods
from measure.raw import read_raw
from measure.signals import LO_PERIOD

PERIODS = 196


def figures(run_dir):
    waves = read_raw(os.path.join(run_dir, "supply.raw"))
    time = waves["time"]
    # the source current flows into its positive node, so the supply draws -i(vvdd)
    current = -mean_over_periods(time, waves["i(vvdd)"], LO_PERIOD, time[-1], PERIODS)
    return {"idd_ma": current * 1e3}
