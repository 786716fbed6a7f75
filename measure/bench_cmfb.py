"""Common-mode loop phase margin and operating point from the cmfb bench."""

import os
import sys

from measure.loopgain import phase_margin, tian_loop_gain
from measure.raw import read_raw, read_raw_plots
from measure.worst import worst

# one copy of the circuit for each LO state
STATES = ("1", "2")

# the bench's VCMREF
VCMREF = 1.15


def loop_gains(voltage_run, current_run):
    """Return ratio of each LO state, from the two probe runs."""
    return [
        tian_loop_gain(
            voltage_run[f"v(cmcx{state})"], voltage_run[f"i(vprobe{state})"],
            current_run[f"v(cmcx{state})"], current_run[f"i(vprobe{state})"])
        for state in STATES
    ]


def output_common_modes(op):
    """Output common mode at the operating point of each LO state, in volts."""
    modes = []
    for state in STATES:
        outp, outn = op[f"v(outp{state})"], op[f"v(outn{state})"]
        if outp.size != 1 or outn.size != 1:
            raise ValueError(f"the operating point holds {outp.size} values of v(outp{state}), not one")
        modes.append(float((outp[0] + outn[0]) / 2))
    return modes


def figures(run_dir):
    modes = output_common_modes(read_raw(os.path.join(run_dir, "cmfb_op.raw")))
    results = {
        # the common mode farthest from VCMREF, with its sign
        "outcm_v": VCMREF + worst([mode - VCMREF for mode in modes], "abs"),
        "outcm_undriven_v": modes[0],
        "outcm_switched_v": modes[1],
    }

    plots = read_raw_plots(os.path.join(run_dir, "cmfb.raw"))
    if len(plots) != 2:
        raise ValueError(f"cmfb.raw holds {len(plots)} plots, not the two probe runs")
    voltage_run, current_run = plots
    freq = voltage_run["frequency"].real
    gains = loop_gains(voltage_run, current_run)
    try:
        pm, unity = min(phase_margin(freq, gain) for gain in gains)
    except ValueError as error:
        # A loop with no margin to measure prints no pm_deg, so cmfb_pm fails as unmeasured
        # while the operating point is still printed.
        print(f"bench_cmfb: no phase margin: {error}", file=sys.stderr)
        return results
    results["pm_deg"] = pm
    results["unity_mhz"] = unity / 1e6
    return results
