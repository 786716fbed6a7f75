"""Common-mode loop phase margin from the cmfb bench."""

import os

from measure.loopgain import phase_margin, tian_loop_gain
from measure.raw import read_raw_plots

# one copy of the circuit for each LO state
STATES = ("1", "2")


def margins(voltage_run, current_run):
    """Phase margin and unity frequency of each LO state, from the two probe runs."""
    results = []
    for state in STATES:
        loop_gain = tian_loop_gain(
            voltage_run[f"v(cmcx{state})"], voltage_run[f"i(vprobe{state})"],
            current_run[f"v(cmcx{state})"], current_run[f"i(vprobe{state})"])
        results.append(phase_margin(voltage_run["frequency"].real, loop_gain))
    return results


def figures(run_dir):
    plots = read_raw_plots(os.path.join(run_dir, "cmfb.raw"))
    if len(plots) != 2:
        raise ValueError(f"cmfb.raw holds {len(plots)} plots, not the two probe runs")
    results = margins(*plots)
    pm, unity = min(results)
    return {"pm_deg": pm, "unity_mhz": unity / 1e6}
