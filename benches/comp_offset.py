#!/usr/bin/env python3
"""Input-referred offset of the trim comparator in the whole circuit, by bisection."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.ngspice import print_figures, simulate  # noqa: E402
from measure.offset import mean_over_periods  # noqa: E402
from measure.raw import read_raw  # noqa: E402
from measure.search_step import (  # noqa: E402
    CLK_FALL,
    CLK_RISE,
    STEP_STOP,
    settled_input,
    settling_error,
    surroundings,
)
from measure.signals import LO_PERIOD  # noqa: E402

# Every run sits at code 32 in test mode with a load-current imbalance injected at OUTP
# and OUTN, and has the trim bench's timing. The injected current cancels the sample's
# offset at the output but not its settling from the operating point. With CLK falling
# at 14 ns the input still moved by 0.25 mV/ns, which read as up to 1 mV of offset.
STOP = STEP_STOP
INPUT_PERIODS = 8

# The first run finds the sample's own input, the second its gain from injected current,
# then six halvings of a +-2.5 mV bracket leave about 0.08 mV.
PROBE_CURRENT = 2e-6
BRACKET = 2.5e-3
HALVINGS = 6
RUNS = 2 + HALVINGS

# A bracket wider than this means the runs did not close on the threshold.
RESOLUTION = 0.25e-3

INJECTION = """
* load-current imbalance
.param iinj=0
Iinjp vdd outp {iinj/2}
Iinjn outn 0 {iinj/2}
"""

SAVED = "v(bbp) v(bbn) v(dec) v(x1.xcomp.op) v(x1.xcomp.on)"


class OffsetError(RuntimeError):
    pass


def control(vdd):
    window = INPUT_PERIODS * LO_PERIOD
    start, stop = CLK_FALL - window, CLK_FALL
    measure_input = [
        f"meas tran vp avg v(bbp) from={start:.6g} to={stop:.6g}",
        f"meas tran vn avg v(bbn) from={start:.6g} to={stop:.6g}",
        "let vin = vp - vn",
    ]

    def run(number):
        return [
            "reset",
            f"tran 10p {STOP * 1e9:.4g}n 0 10p",
            f"write run{number}.raw {SAVED}",
            *measure_input,
        ]

    # bisection state lives in the const plot, so it is made before the first tran
    lines = [
        ".control",
        f"save {SAVED}",
        "let vin = 0",
        "let v0 = 0",
        "let gain = 0",
        f"let low = {-BRACKET:.6g}",
        f"let high = {BRACKET:.6g}",
        "let inj = 0",
        "alterparam ten=1",
        f"alterparam clkamp={vdd}",
        "",
        "* input with no injection",
        *run(1),
        "let v0 = vin",
        "",
        "* gain from injected current",
        f"alterparam iinj={PROBE_CURRENT:.6g}",
        *run(2),
        f"let gain = (vin - v0) / {PROBE_CURRENT:.6g}",
    ]
    for halving in range(HALVINGS):
        lines += [
            "",
            f"* halving {halving + 1}",
            "let inj = ((low + high) / 2 - v0) / gain",
            "alterparam iinj = $&inj",
            *run(halving + 3),
            f"meas tran dec find v(dec) at={CLK_RISE:.6g}",
            f"if dec > {vdd / 2:.6g}",
            "  let high = vin",
            "else",
            "  let low = vin",
            "end",
        ]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def deck(header, netlist, vdd):
    return "\n".join(
        [
            "* lugmix comparator offset in place",
            f".include {header}",
            f".include {netlist}",
            f".include {ROOT / 'cells' / 'lugmix.spice'}",
            surroundings(CLK_FALL, CLK_RISE),
            INJECTION,
            control(vdd),
            ".end",
            "",
        ]
    )


def decision(waves, vdd):
    """Comparator input at the CLK fall, its settled value, the decision and its delay."""
    time = waves["time"]
    if time[-1] < CLK_RISE:
        raise OffsetError(f"the run stops at {time[-1] * 1e9:.2f} ns, before CLK rises")
    differential = waves["v(bbp)"] - waves["v(bbn)"]
    value = mean_over_periods(time, differential, LO_PERIOD, CLK_FALL, INPUT_PERIODS)
    settled = settled_input(time, differential)[0]

    split = waves["v(x1.xcomp.op)"] - waves["v(x1.xcomp.on)"]
    after = (time > CLK_FALL) & (time < CLK_RISE) & (np.abs(split) > vdd / 2)
    if not np.any(after):
        raise OffsetError("the latch did not decide within the low phase")
    delay = float(time[np.argmax(after)] - CLK_FALL)

    dec = float(np.interp(CLK_RISE, time, waves["v(dec)"]))
    if min(dec, vdd - dec) > 0.2 * vdd:
        raise OffsetError(f"DEC is {dec:.3f} V at CLK rise, not a logic level")
    high = dec > vdd / 2

    # ON rises when V(BBP) > V(BBN), and DEC must follow it
    if high != (split[np.argmax(after)] < 0):
        raise OffsetError("DEC disagrees with the latch")
    return value, settled, high, delay


def threshold(inputs, decisions):
    """Input at which the decisions change, from runs on both sides of it."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.size == 0 or inputs.shape != decisions.shape:
        raise OffsetError(f"{inputs.size} inputs against {decisions.size} decisions")
    if not np.all(np.isfinite(inputs)):
        raise OffsetError("non-finite comparator input")
    if decisions.all() or not decisions.any():
        raise OffsetError("every run decided the same way")
    below = float(np.max(inputs[~decisions]))
    above = float(np.min(inputs[decisions]))
    if below >= above:
        raise OffsetError(
            f"a run decided low at {1e3 * below:.3f} mV, above one that decided high at {1e3 * above:.3f} mV"
        )
    if above - below > RESOLUTION:
        raise OffsetError(f"the threshold is only known within {1e3 * (above - below):.3f} mV")
    return 0.5 * (below + above), above - below


def evaluate(run_dir, vdd):
    results = [decision(read_raw(run_dir / f"run{number}.raw"), vdd) for number in range(1, RUNS + 1)]
    inputs, settled, decisions, delays = zip(*results)
    offset, width = threshold(inputs, decisions)
    return {
        "offset_mv": 1e3 * offset,
        "bracket_mv": 1e3 * width,
        "input_mv": 1e3 * inputs[0],
        "settling_mv": 1e3 * settling_error(inputs, settled),
        "decision_ns": 1e9 * max(delays),
    }


def main():
    run_dir, vdd = simulate("comp_offset", deck, OffsetError)
    print_figures(evaluate(run_dir, vdd), OffsetError)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"comp_offset: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
