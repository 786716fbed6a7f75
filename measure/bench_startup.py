"""Settled supply current, common modes and start-up time from the start-up bench."""

import os
import sys

import numpy as np

from measure.raw import read_raw
from measure.settling import final_mean, period_means, settling_time
from measure.signals import LO_PERIOD

# bench timing, as in benches/startup.sp
T_RAMP = 20e-9

# The final values are the means over the last 49 LO periods (20 ns) of the run.
# A tail that is still moving would make them wrong, so the same mean taken
# 100 ns earlier is printed against them as the drift.
FINAL_PERIODS = 49
DRIFT_LAG = 100e-9
TOLERANCE = 5e-3


def figures(run_dir):
    return evaluate(read_raw(os.path.join(run_dir, "startup.raw")))


def settle_after_ramp(time, wave, t_end, name):
    final = final_mean(time, wave, LO_PERIOD, t_end, FINAL_PERIODS)
    earlier = final_mean(time, wave, LO_PERIOD, t_end - DRIFT_LAG, FINAL_PERIODS)
    ends, means = period_means(time, wave, LO_PERIOD, T_RAMP, t_end)
    try:
        settled = settling_time(ends, means, final, TOLERANCE) - T_RAMP
    except ValueError as error:
        # The levels are still printed, and the missing time fails its row.
        print(f"bench_startup: {name} has not settled: {error}", file=sys.stderr)
        settled = None
    return final, final - earlier, settled


def common_mode_figures(waves, t_end):
    """Settled common modes, their drift and their settling times, from the run up to t_end."""
    time = waves["time"]
    output_cm = 0.5 * (waves["v(outp)"] + waves["v(outn)"])
    baseband_cm = 0.5 * (waves["v(bbp)"] + waves["v(bbn)"])

    output_final, output_drift, output_time = settle_after_ramp(time, output_cm, t_end, "OUTP/OUTN")
    baseband_final, baseband_drift, baseband_time = settle_after_ramp(time, baseband_cm, t_end, "BBP/BBN")

    results = {
        "outcm_v": output_final,
        "bbcm_v": baseband_final,
        "outcm_drift_mv": 1e3 * output_drift,
        "bbcm_drift_mv": 1e3 * baseband_drift,
        "startup_drift_mv": 1e3 * max(abs(output_drift), abs(baseband_drift)),
    }
    if output_time is not None:
        results["outcm_settle_ns"] = 1e9 * output_time
    if baseband_time is not None:
        results["bbcm_settle_ns"] = 1e9 * baseband_time
    if output_time is not None and baseband_time is not None:
        results["startup_time_ns"] = 1e9 * max(output_time, baseband_time)
    return results


def evaluate(waves):
    time = waves["time"]
    t_end = float(time[-1])

    # the source current flows into its positive node, so the supply draws -i(vvdd)
    supply = -final_mean(time, np.asarray(waves["i(vvdd)"]), LO_PERIOD, t_end, FINAL_PERIODS)

    results = {"idd_ma": 1e3 * supply}
    results.update(common_mode_figures(waves, t_end))
    return results
