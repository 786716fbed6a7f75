"""ngspice runner and figure printer for the command benches."""

import os
import pathlib
import subprocess

import numpy as np

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""


def simulate(name, build_deck, error):
    """Runs one command bench's deck in $SIGNOFF_DIR and returns the folder and the supply."""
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
