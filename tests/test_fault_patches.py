"""Each planted fault still applies to the sources it edits."""

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def edited_files(patch):
    return [line[len("+++ b/"):].split("\t")[0].strip() for line in patch.read_text().splitlines() if line.startswith("+++ b/")]


def test_there_are_faults():
    assert len(PATCHES) >= 4


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_applies(patch, tmp_path):
    if shutil.which("patch") is None:
        raise RuntimeError("patch is not on PATH")
    files = edited_files(patch)
    assert files, f"{patch.name} edits no file"
    for name in files:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    result = subprocess.run(
        ["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True, timeout=30
    )
    assert result.returncode == 0, result.stdout + result.stderr


def test_stale_fault_fails(tmp_path):
    patch = ROOT / "tests" / "faults" / "cmfb_inputs_swapped.patch"
    target = tmp_path / "cells" / "lugmix_cmfb.spice"
    target.parent.mkdir(parents=True)
    target.write_text((ROOT / "cells" / "lugmix_cmfb.spice").read_text().replace("XM1 CMC VCMREF", "XM1 CMC VREF"))
    result = subprocess.run(
        ["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True, timeout=30
    )
    assert result.returncode != 0
