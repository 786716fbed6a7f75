import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

from layout import dac_centroids
from layout.part_centroids import LayoutError, part_gates

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT_GDS = ROOT / "build" / "gds" / "lugmix_dac.gds"
PX = 13.5
PY = 1.8


def site_plan():
    """Names on a 7 by 23 grid, every group placed in point-symmetric pairs about the centre."""
    names = {(c, r): f"DU_{c}_{r}" for c in range(-3, 4) for r in range(-11, 12) if abs(c) == 3 or abs(r) == 11}
    names[(0, 0)] = "MS0_0"
    half = [(c, r) for r in range(0, 11) for c in range(-2, 3) if r > 0 or c > 0]
    pairs = [("MS1_", 1), ("MS2_", 2), ("MS3_", 4), ("MS4_", 8), ("MS5_", 16), ("MREF", 19)]
    labels = []
    for stem, count in pairs:
        labels += [(f"{stem}{2 * i}", f"{stem}{2 * i + 1}") for i in range(count)]
    labels += [("MSF", "MST"), ("SPARE1", "SPARE2")]
    assert len(labels) == len(half)
    for (c, r), (first, second) in zip(half, labels):
        names[(c, r)] = first
        names[(-c, -r)] = second
    return {name: (c * PX, r * PY) for (c, r), name in names.items()}


def write_gds(path, sites, width=0.5, length=12.0, sizes=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lugmix_dac")
    diff = layout.layer(65, 20)
    poly = layout.layer(66, 20)
    for name, (x, y) in sites.items():
        w, l = (sizes or {}).get(name, (width, length))
        cell = layout.create_cell(f"unit_{name}")
        cell.shapes(diff).insert(db.DBox(-l / 2 - 0.29, -w / 2, l / 2 + 0.29, w / 2))
        cell.shapes(poly).insert(db.DBox(-l / 2, -w / 2 - 0.44, l / 2, w / 2 + 0.44))
        props = layout.properties_id({61: name})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))), props)
    layout.write(str(path))
    return path


def offsets_of(path):
    return dac_centroids.group_offsets(part_gates(path))


def test_symmetric_plan_is_centred(tmp_path):
    centre, offsets = offsets_of(write_gds(tmp_path / "dac.gds", site_plan()))
    assert centre == pytest.approx((0.0, 0.0), abs=1e-9)
    assert offsets["S5"][:2] == (32, pytest.approx(192.0, abs=1e-6))
    assert offsets["REF"][0] == 38
    for group, (_, _, dx, dy) in offsets.items():
        assert (dx, dy) == pytest.approx((0.0, 0.0), abs=1e-6), group


@pytest.mark.parametrize("shift", [PX, -PX])
def test_moved_msb_unit_reads_its_offset(tmp_path, shift):
    sites = site_plan()
    x, y = sites["MS5_3"]
    sites["MS5_3"] = (x + shift, y + 2 * PY)
    _, offsets = offsets_of(write_gds(tmp_path / "dac.gds", sites))
    assert offsets["S5"][2] == pytest.approx(shift / 32 - shift / 161, abs=1e-6)
    assert offsets["S5"][3] == pytest.approx(2 * PY / 32 - 2 * PY / 161, abs=1e-6)
    assert offsets["S4"][2] == pytest.approx(-shift / 161, abs=1e-6)


def test_swapped_units_move_both_groups(tmp_path):
    sites = site_plan()
    sites["MS5_0"], sites["MS4_0"] = sites["MS4_0"], sites["MS5_0"]
    _, offsets = offsets_of(write_gds(tmp_path / "dac.gds", sites))
    moved = (sites["MS5_0"][0] - sites["MS4_0"][0])
    assert offsets["S5"][2] == pytest.approx(moved / 32, abs=1e-6)
    assert offsets["S4"][2] == pytest.approx(-moved / 16, abs=1e-6)


def test_missing_unit_fails(tmp_path):
    sites = site_plan()
    del sites["MS3_5"]
    with pytest.raises(LayoutError, match="sites"):
        offsets_of(write_gds(tmp_path / "dac.gds", sites))


def test_unit_in_the_wrong_group_fails(tmp_path):
    sites = site_plan()
    sites["MS4_99"] = sites.pop("MS5_7")
    with pytest.raises(LayoutError, match="S4 has 17"):
        offsets_of(write_gds(tmp_path / "dac.gds", sites))


def test_unit_of_another_size_fails(tmp_path):
    sites = site_plan()
    with pytest.raises(LayoutError, match="MREF4"):
        offsets_of(write_gds(tmp_path / "dac.gds", sites, sizes={"MREF4": (0.5, 8.0)}))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS"):
        offsets_of(tmp_path / "none.gds")


def test_command_fails_on_garbled_gds(tmp_path):
    gds = tmp_path / "dac.gds"
    gds.write_text("not a stream file\n")
    result = subprocess.run([sys.executable, "-m", "layout.dac_centroids", str(gds)],
                            capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert result.returncode != 0
    assert "largest_offset_um" not in result.stdout


def test_built_dac_groups_share_the_centre():
    if not BUILT_GDS.is_file():
        raise AssertionError(f"{BUILT_GDS} is missing: run make layout first")
    result = subprocess.run([sys.executable, "-m", "layout.dac_centroids", str(BUILT_GDS)],
                            capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert len(re.findall(r"^(REF|S[0-5]) \d+ units", result.stdout, re.M)) == 7
    match = re.search(r"^largest_offset_um (\S+)$", result.stdout, re.M)
    assert match, result.stdout
    assert float(match.group(1)) <= 0.01
