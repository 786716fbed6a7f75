#!/usr/bin/env python3
"""Trim search for one corner and mismatch sample, with the transistor comparator deciding."""

import os
import pathlib
import subprocess
import sys

import numpy as np
from scipy.optimize import curve_fit

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.offset import mean_over_periods  # noqa: E402
from measure.raw import read_raw  # noqa: E402
from measure.signals import LO_PERIOD  # noqa: E402

BITS = 6

# every transient starts from its own operating point
STOP = 40e-9
NORMAL_PERIODS = 24

# In a search step CLK is high (comparator reset) while the output settles, falls at
# 30 ns, and rises again at 50 ns, where the controller would take DEC.
# The operating point is taken with the LO at its common mode, and once the LO runs
# the differential output moves to its running value with a time constant of 3.5 to
# 4.5 ns. At 14 ns up to about 1 mV of that move was still to come. The low phase is
# 20 ns, 5 ns shorter than on the chip, which only tightens the decision.
STEP_STOP = 51e-9
CLK_FALL = 30e-9
CLK_RISE = 50e-9
SETTLED_PERIODS = 8

# The settled input is the final value of an exponential fitted to the input's
# LO-period means over the 16 ns before CLK falls. It cannot be read after the fall,
# because at ss_cold the latch's kickback still rings on the input when CLK rises.
FIT_START = 14e-9
FIT_TAU_BOUNDS = (0.5, 30.0)
FIT_RMS_MV = 0.01

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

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
Vclk clksrc 0 pulse({clkamp} 0 CLK_FALL 100p 100p CLK_LOW 50n)
Rclk clksrc clk 50

* next stage
Cbbp bbp 0 2p
Cbbn bbn 0 2p

X1 vdd vss rfp rfn lop lon ibias vcmref bbp bbn clk test_en d0 d1 d2 d3 d4 d5 dec outp outn lugmix
"""


def surroundings(clk_fall, clk_rise):
    """The bench around the top cell, with CLK falling and rising at the given times."""
    text = SURROUNDINGS_TEMPLATE.replace("CLK_FALL", f"{clk_fall * 1e9:.6g}n")
    return text.replace("CLK_LOW", f"{(clk_rise - clk_fall) * 1e9 - 0.1:.6g}n")


SAVED = "v(bbp) v(bbn) v(dec) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(x1.xcomp.op) v(x1.xcomp.on)"


class TrimError(RuntimeError):
    pass


def control(vdd):
    """ngspice control block: untrimmed offset, six search steps, residual."""
    half = vdd / 2
    lines = [".control", f"save {SAVED}"]

    lines += [
        "* offset before trim, code 32 in normal mode",
        "tran 10p 40n 0 10p",
        f"write untrimmed.raw {SAVED}",
        "",
        "* search, MSB first",
        "alterparam ten=1",
        f"alterparam clkamp={vdd}",
    ]
    for step in range(BITS):
        bit = BITS - 1 - step
        lines += [
            f"alterparam b{bit}=1",
            "reset",
            f"tran 10p {STEP_STOP * 1e9:.4g}n 0 10p",
            f"write step{step + 1}.raw {SAVED}",
            f"meas tran decision{step + 1} find v(dec) at={CLK_RISE:.4g}",
            f"if decision{step + 1} > {half}",
            f"  alterparam b{bit}=0",
            "end",
        ]
    lines += [
        "",
        "* residual at the final code in normal mode",
        "alterparam ten=0",
        "alterparam clkamp=0",
        "reset",
        "tran 10p 40n 0 10p",
        f"write residual.raw {SAVED}",
        "quit",
        ".endc",
    ]
    return "\n".join(lines)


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
        raise TrimError(f"no exponential fits the input before the CLK fall: {error}") from error
    rms = float(np.sqrt(np.mean((exponential(since, final, amplitude, tau) - means) ** 2)))
    if not rms <= FIT_RMS_MV:
        raise TrimError(f"the input before the CLK fall is {rms:.4f} mV rms off an exponential")
    return 1e-3 * final, 1e-9 * tau


def settling_error(at_fall, settled):
    """Largest distance between the comparator's input at the CLK fall and its settled value."""
    at_fall = np.asarray(at_fall, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if at_fall.size == 0 or at_fall.shape != settled.shape:
        raise TrimError(f"{at_fall.size} inputs at the CLK fall against {settled.size} settled ones")
    if not np.all(np.isfinite(at_fall)) or not np.all(np.isfinite(settled)):
        raise TrimError("non-finite comparator input")
    return float(np.max(np.abs(at_fall - settled)))


def evaluate(run_dir, vdd):
    """Read every run, replay the search from the recorded decisions, return the figures."""
    untrimmed = read_raw(run_dir / "untrimmed.raw")
    if applied_code(untrimmed, STOP, vdd) != 32:
        raise TrimError("the untrimmed run was not at code 32")

    code = 0
    trials = []
    delays = []
    at_fall = []
    settled = []
    for step in range(BITS):
        bit = BITS - 1 - step
        waves = read_raw(run_dir / f"step{step + 1}.raw")
        trial = code | (1 << bit)
        ran = applied_code(waves, CLK_FALL, vdd)
        if ran != trial:
            raise TrimError(f"step {step + 1} ran code {ran}, not {trial}")
        if not level(waves, "v(dec)", CLK_RISE, vdd):
            code = trial
        trials.append(trial)
        delays.append(decision_time(waves, vdd))
        at_fall.append(
            mean_over_periods(waves["time"], differential(waves), LO_PERIOD, CLK_FALL, SETTLED_PERIODS)
        )
        settled.append(settled_input(waves["time"], differential(waves))[0])

    residual = read_raw(run_dir / "residual.raw")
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
    return figures


def simulate(name, build_deck, error):
    """Runs one command bench's deck in $SIGNOFF_DIR and prints its figures."""
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for path in (header, netlist):
        if not path.is_file():
            raise error(f"{path} is missing")

    # stale results must never be read as this run's
    for stale in run_dir.glob("*.raw"):
        stale.unlink()
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / f"{name}.sp").write_text(build_deck(header, netlist, vdd))

    log_path = run_dir / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT
        )
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode}, see {log_path}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "aborted" in lowered or "timestep too small" in lowered:
            raise error(f"ngspice: {line.strip()}")
    return run_dir, vdd


def print_figures(figures, error):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise error(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


def main():
    run_dir, vdd = simulate("trim", deck, TrimError)
    print_figures(evaluate(run_dir, vdd), TrimError)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"trim: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
