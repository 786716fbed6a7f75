#!/usr/bin/env python3
"""lugmix_ctrl's self-checking bench around the model, and its reset test, in Icarus."""

import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).absolute().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.logic_report import count, figures  # noqa: E402

SOURCES = [ROOT / "model" / "lugmix_offset.sv", ROOT / "rtl" / "lugmix_ctrl.sv"]

# DAC step at the fast and slow ends of the dac rows, carry errors of about 3 sigma
# of the MSB's matching, and the comparator's offset and slowest decision.
VARIANTS = {
    "typical": {},
    "fast": {"STEP_MV": 1.94, "BIT5_ERROR": -0.3, "BIT4_ERROR": 0.2,
             "COMP_OFFSET_MV": 0.6, "DECISION_NS": 3.0},
    "slow": {"STEP_MV": 2.33, "BIT5_ERROR": 0.3, "BIT3_ERROR": -0.2,
             "COMP_OFFSET_MV": -0.6, "DECISION_NS": 15.0},
}
RESET_CASES = ["clk_low", "clk_high", "clk_running"]


class LogicError(RuntimeError):
    pass


def run(command, log_path, cwd):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return text


def compile_bench(top, bench, parameters, output, work):
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [str(bench)] + [str(path) for path in SOURCES]
    run(command, work / f"{output.stem}.build.log", work)


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        work = pathlib.Path(tempfile.mkdtemp(prefix="lugmix_logic_"))
    work.mkdir(parents=True, exist_ok=True)
    for stale in work.glob("*.vvp"):
        stale.unlink()

    failures = 0
    unknown = 0
    worst_cycles = 0.0
    worst_residual = 0.0

    # search bench
    for name, parameters in VARIANTS.items():
        output = work / f"logic_{name}.vvp"
        compile_bench("lugmix_logic_tb", ROOT / "tb" / "lugmix_logic_tb.sv", parameters, output, work)
        text = run(["vvp", "-n", str(output)], work / f"logic_{name}.log", work)
        found = figures(text, ["failures", "searches", "worst_cycles", "worst_residual_mv"],
                        "logic bench complete")
        failures += count(found["failures"], "failures")
        if count(found["searches"], "searches") == 0:
            raise LogicError(f"no searches in variant {name}")
        worst_cycles = max(worst_cycles, found["worst_cycles"])
        worst_residual = max(worst_residual, found["worst_residual_mv"])
        print(f"# {name}: {found['failures']:.0f} failures in {found['searches']:.0f} searches")

    # reset test
    output = work / "reset.vvp"
    compile_bench("lugmix_reset_tb", ROOT / "tb" / "lugmix_reset_tb.sv", {}, output, work)
    for case in RESET_CASES:
        text = run(["vvp", "-n", str(output), f"+{case}"], work / f"reset_{case}.log", work)
        found = figures(text, ["failures", "unknown_outputs", "searches"], "reset test complete")
        failures += count(found["failures"], "failures")
        unknown += count(found["unknown_outputs"], "unknown_outputs")
        if count(found["searches"], "searches") == 0:
            raise LogicError(f"no searches in reset case {case}")
        print(f"# reset {case}: {found['unknown_outputs']:.0f} unknown outputs, "
              f"{found['failures']:.0f} failures")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"done_cycles = {worst_cycles:.4f}")
    print(f"residual_mv = {worst_residual:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
