"""Run a deck from tests/cases with ngspice in a scratch folder."""

import pathlib
import shutil
import subprocess

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def run_case(deck, folder):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / deck)],
        cwd=folder, capture_output=True, text=True, timeout=60,
    )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    return pathlib.Path(folder)
