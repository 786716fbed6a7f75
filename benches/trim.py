#!/usr/bin/env python3
"""Trim search for one corner and mismatch sample, with the transistor comparator deciding."""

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
    SETTLED_PERIODS,
    STEP_STOP,
    clock_timing,
    settled_input,
    settling_error,
    surroundings,
    wrong_decisions,
)
from measure.signals import LO_PERIOD  # noqa: E402

BITS = 6

# Every figure is a level averaged over LO periods, and at ss_cold a 20 ps step moved
# them by at most 0.013 mV from a 10 ps one, with the same decisions, at 56 % of the CPU.
MAX_STEP = 20e-12

# Every transient starts from its own operating point, and the LO's start moves the
# output by up to about 30 mV at ss_cold. 36 ns leaves the offset, a mean over 24 LO
# periods, within about 0.01 mV of its final value.
STOP = 36e-9
NORMAL_PERIODS = 24

# A step ends DEC_SETTLE after one latch output passes DECIDED of the supply, in place
# of at the CLK rise. Only DEC and the latch split are read after the CLK fall, and DEC
# settles within 0.1 ns of that crossing at ss_cold and ss_hot.
DECIDED = 0.8
DEC_SETTLE = 1e-9

SAVED = (
    "v(bbp) v(bbn) v(dec) v(clk) v(test_en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)"
    " v(x1.xcomp.op) v(x1.xcomp.on)"
)


class TrimError(RuntimeError):
    pass


def transient(stop):
    return f"tran {MAX_STEP * 1e12:.4g}p {stop * 1e9:.4g}n 0 {MAX_STEP * 1e12:.4g}p"


def control(vdd):
    """ngspice control block: untrimmed offset, six search steps, residual."""
    half = vdd / 2

    # The code, TEST_EN and CLK change by alter on their sources. alterparam would need
    # a reset, which parses the whole deck again for about 1.3 s a run, and each tran
    # still takes its own operating point.
    lines = [".control", f"save {SAVED}"]
    lines += [
        "* offset before trim, code 32 in normal mode",
        transient(STOP),
        f"write untrimmed.raw {SAVED}",
        "",
        "* search, MSB first",
        f"alter vten dc = {vdd}",
        f"alter vclk pulse = [ {vdd} 0 {clock_timing(CLK_FALL, CLK_RISE)} ]",
    ]
    for step in range(BITS):
        bit = BITS - 1 - step
        lines += [
            f"alter vd{bit} dc = {vdd}",
            *decided_transient(vdd),
            f"write step{step + 1}.raw {SAVED}",
            f"meas tran decision{step + 1} find v(dec) at=$&dec_read",
            f"if decision{step + 1} > {half}",
            f"  alter vd{bit} dc = 0",
            "end",
        ]
    lines += [
        "",
        "* residual at the final code in normal mode",
        "delete all",
        f"save {SAVED}",
        "alter vten dc = 0",
        f"alter vclk pulse = [ 0 0 {clock_timing(CLK_FALL, CLK_RISE)} ]",
        transient(STOP),
        f"write residual.raw {SAVED}",
        "rusage all",
        "quit",
        ".endc",
    ]
    return "\n".join(lines)


def decided_transient(vdd):
    """A search step that pauses once the latch has decided, and ends DEC_SETTLE later.

    delete all also drops the saved vectors, so they are saved again before each run. The
    next tran still starts from its own operating point, although this one stays paused.
    A step whose latch never decides runs to its end, and DEC is read at the CLK rise.
    """
    return [
        "delete all",
        f"save {SAVED}",
        f"stop when v(x1.xcomp.op) > {DECIDED * vdd:.4g}",
        f"stop when v(x1.xcomp.on) > {DECIDED * vdd:.4g}",
        transient(STEP_STOP),
        "let dec_read = time[length(time) - 1]",
        f"if dec_read < {STEP_STOP - 1e-12:.6g}",
        f"  let dec_read = dec_read + {DEC_SETTLE:.4g}",
        f"  if dec_read > {CLK_RISE:.4g}",
        f"    let dec_read = {CLK_RISE:.4g}",
        "  end",
        "  delete all",
        "  stop when time = $&dec_read",
        "  resume",
        "else",
        f"  let dec_read = {CLK_RISE:.4g}",
        "end",
    ]


def deck(header, netlist, vdd):
    return "\n".join(
        [
            "* lugmix trim search",
            f".include {header}",
            f".include {netlist}",
            f".include {ROOT / 'cells' / 'lugmix.spice'}",
            surroundings(CLK_FALL, CLK_RISE),
            control(vdd),
            ".end",
            "",
        ]
    )


def level(waves, name, at, vdd):
    value = float(np.interp(at, waves["time"], waves[name]))
    if min(value, vdd - value) > 0.2 * vdd:
        raise TrimError(f"{name} is {value:.3f} V at {at * 1e9:.2f} ns, not a logic level")
    return value > vdd / 2


def applied_code(waves, at, vdd):
    return sum(int(level(waves, f"v(d{bit})", at, vdd)) << bit for bit in range(BITS))


def check_mode(waves, test, vdd, name):
    """TEST_EN, and CLK high before its fall, must match the run's mode."""
    if level(waves, "v(test_en)", CLK_FALL, vdd) != test:
        raise TrimError(f"{name} ran with TEST_EN {'low' if test else 'high'}")
    if level(waves, "v(clk)", CLK_FALL / 2, vdd) != test:
        raise TrimError(f"{name} ran with CLK {'held low' if test else 'running'}")
    if test and level(waves, "v(clk)", (CLK_FALL + decision_read(waves)) / 2, vdd):
        raise TrimError(f"{name} ran with CLK high through its low phase")


def decision_read(waves):
    """When DEC is read: at the CLK rise, or at the end of a step that stopped once decided."""
    end = float(waves["time"][-1])
    if end <= CLK_FALL:
        raise TrimError(f"the run ends at {end * 1e9:.2f} ns, before the CLK fall")
    return min(end, CLK_RISE)


def differential(waves):
    return waves["v(bbp)"] - waves["v(bbn)"]


def normal_offset(waves):
    return mean_over_periods(waves["time"], differential(waves), LO_PERIOD, STOP, NORMAL_PERIODS)


def decision_time(waves, vdd):
    """Time from the falling CLK edge until the latch outputs are half a supply apart."""
    time = waves["time"]
    split = np.abs(waves["v(x1.xcomp.op)"] - waves["v(x1.xcomp.on)"])
    after = (time > CLK_FALL) & (split > vdd / 2)
    if not np.any(after):
        return None
    return float(time[np.argmax(after)] - CLK_FALL)


def evaluate(run_dir, vdd):
    """Read every run, replay the search from the recorded decisions, return the figures."""
    untrimmed = read_raw(run_dir / "untrimmed.raw")
    check_mode(untrimmed, False, vdd, "the untrimmed run")
    if applied_code(untrimmed, STOP, vdd) != 32:
        raise TrimError("the untrimmed run was not at code 32")

    code = 0
    trials = []
    delays = []
    at_fall = []
    settled = []
    decisions = []
    for step in range(BITS):
        bit = BITS - 1 - step
        waves = read_raw(run_dir / f"step{step + 1}.raw")
        check_mode(waves, True, vdd, f"step {step + 1}")
        trial = code | (1 << bit)
        ran = applied_code(waves, CLK_FALL, vdd)
        if ran != trial:
            raise TrimError(f"step {step + 1} ran code {ran}, not {trial}")
        delays.append(decision_time(waves, vdd))
        read = decision_read(waves)
        if read < CLK_RISE and delays[-1] is None:
            raise TrimError(f"step {step + 1} ends at {read * 1e9:.2f} ns with the latch undecided")
        decisions.append(level(waves, "v(dec)", read, vdd))
        if not decisions[-1]:
            code = trial
        trials.append(trial)
        at_fall.append(
            mean_over_periods(waves["time"], differential(waves), LO_PERIOD, CLK_FALL, SETTLED_PERIODS)
        )
        settled.append(settled_input(waves["time"], differential(waves))[0])

    residual = read_raw(run_dir / "residual.raw")
    check_mode(residual, False, vdd, "the residual run")
    final_code = applied_code(residual, STOP, vdd)
    if final_code != code:
        raise TrimError(f"the residual ran code {final_code}, the recorded decisions give {code}")

    # The last two trial codes differ by exactly one, so they give a code-to-code step in test mode.
    search_step = (at_fall[-1] - at_fall[-2]) / (trials[-1] - trials[-2])

    figures = {
        "untrimmed_mv": 1e3 * normal_offset(untrimmed),
        "residual_mv": 1e3 * normal_offset(residual),
        "final_code": final_code,
        "search_step_mv": 1e3 * search_step,
        "settling_mv": 1e3 * settling_error(at_fall, settled),
        "undecided_steps": sum(delay is None for delay in delays),
    }
    decided = [delay for delay in delays if delay is not None]
    if decided:
        figures["decision_ns"] = 1e9 * max(decided)

    # reported only, to tell the comparator's wrong calls from the DAC's steps in the residual
    count, largest = wrong_decisions(settled, decisions)
    figures["wrong_decisions"] = count
    if largest is not None:
        figures["wrong_input_mv"] = 1e3 * largest
    return figures


def main():
    run_dir, vdd = simulate("trim", deck, TrimError)
    print_figures(evaluate(run_dir, vdd), TrimError)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"trim: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
