#!/usr/bin/env python3
"""lugmix_ctrl through the stock OpenROAD flow on sky130hd, then timed per corner."""

import os
import pathlib
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).absolute().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.flow_report import size, violations, worst_slacks  # noqa: E402

DESIGN = "lugmix_ctrl"
CORES = 2
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"${name} is not set")
    return pathlib.Path(value)


def work_folder():
    # signoff's run folder, or a fresh one outside the project
    if os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = pathlib.Path(tempfile.mkdtemp(prefix="lugmix_flow_"))
    work = work.absolute()
    work.mkdir(parents=True, exist_ok=True)
    return work


def run(command, log_path, cwd, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return log_path.read_text(errors="replace")


def main():
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    work = work_folder()

    # stock flow
    start = time.monotonic()
    run(
        [
            "make", "-f", str(flow_home / "Makefile"),
            f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}",
            f"LUGMIX_ROOT={ROOT}",
            f"NUM_CORES={CORES}",
        ],
        work / "flow.log",
        cwd=work,
    )
    flow_seconds = time.monotonic() - start

    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    results = work / "results" / "sky130hd" / DESIGN / "base"
    for path in (logs / "5_2_route.json", logs / "6_report.json"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    route_json = (logs / "5_2_route.json").read_text()
    finish_json = (logs / "6_report.json").read_text()
    count, parts = violations(route_json, finish_json)
    cells, area = size(finish_json)

    # own timing, one corner loaded at a time
    reports = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ)
        env.update(
            LUGMIX_ODB=str(results / "6_final.odb"),
            LUGMIX_SDC=str(ROOT / "flow" / "constraint.sdc"),
            LUGMIX_SPEF=str(results / "6_final.spef"),
            LUGMIX_LIBERTY=str(pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / liberty),
            LUGMIX_CORNER=corner,
        )
        for name in ("LUGMIX_ODB", "LUGMIX_SDC", "LUGMIX_SPEF", "LUGMIX_LIBERTY"):
            if not pathlib.Path(env[name]).is_file():
                raise FlowError(f"{env[name]} is missing")
        reports[corner] = run(
            ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
            work / f"timing_{corner}.log",
            cwd=work,
            env=env,
        )
    setup, hold = worst_slacks(reports)

    for key, value in parts.items():
        print(f"# {key}: {value}")
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")
    print(f"# flow wall time: {flow_seconds:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"flow: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
