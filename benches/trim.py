#!/usr/bin/env python3
"""Trim search for one corner and mismatch sample, with the transistor comparator deciding."""

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.offset import mean_over_periods  # noqa: E402
from measure.raw import read_raw  # noqa: E402
from measure.signals import LO_PERIOD  # noqa: E402

BITS = 6

# every transient is 40 ns from its own operating point
STOP = 40e-9
NORMAL_PERIODS = 24

# In a search step CLK is high (comparator reset) until 14 ns while the output
# settles, falls, and rises again at 39 ns, where the controller would take DEC.
CLK_FALL = 14e-9
CLK_RISE = 39e-9
SETTLED_PERIODS = 8

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

SURROUNDINGS = """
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
Vclk clksrc 0 pulse({clkamp} 0 14n 100p 100p 24.9n 50n)
Rclk clksrc clk 50

* next stage
Cbbp bbp 0 2p
Cbbn bbn 0 2p

X1 vdd vss rfp rfn lop lon ibias vcmref bbp bbn clk test_en d0 d1 d2 d3 d4 d5 dec outp outn lugmix
"""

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
            "tran 10p 40n 0 10p",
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
            SURROUNDINGS,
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


def evaluate(run_dir, vdd):
    """Read every run, replay the search from the recorded decisions, return the figures."""
    untrimmed = read_raw(run_dir / "untrimmed.raw")
    if applied_code(untrimmed, STOP, vdd) != 32:
        raise TrimError("the untrimmed run was not at code 32")

    code = 0
    trials = []
    delays = []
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
        settled.append(
            mean_over_periods(waves["time"], differential(waves), LO_PERIOD, CLK_FALL, SETTLED_PERIODS)
        )

    residual = read_raw(run_dir / "residual.raw")
    final = applied_code(residual, STOP, vdd)
    if final != code:
        raise TrimError(f"the residual ran code {final}, the recorded decisions give {code}")

    # The last two trial codes differ by exactly one, so they give a code-to-code step in test mode.
    search_step = (settled[-1] - settled[-2]) / (trials[-1] - trials[-2])

    figures = {
        "untrimmed_mv": 1e3 * normal_offset(untrimmed),
        "residual_mv": 1e3 * normal_offset(residual),
        "final_code": final,
        "search_step_mv": 1e3 * search_step,
        "undecided_steps": sum(delay is None for delay in delays),
    }
    decided = [delay for delay in delays if delay is not None]
    if decided:
        figures["decision_ns"] = 1e9 * max(decided)
    return figures


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for path in (header, netlist):
        if not path.is_file():
            raise TrimError(f"{path} is missing")

    # stale results must never be read as this run's
    for stale in run_dir.glob("*.raw"):
        stale.unlink()
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "trim.sp").write_text(deck(header, netlist, vdd))

    with open(run_dir / "trim.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "trim.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT
        )
    text = (run_dir / "trim.log").read_text(errors="replace")
    if result.returncode != 0:
        raise TrimError(f"ngspice exited with {result.returncode}, see {run_dir / 'trim.log'}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "aborted" in lowered or "timestep too small" in lowered:
            raise TrimError(f"ngspice: {line.strip()}")

    figures = evaluate(run_dir, vdd)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise TrimError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"trim: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
