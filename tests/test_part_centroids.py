import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

from layout import part_centroids
from layout.part_centroids import LayoutError

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT_GDS = ROOT / "build" / "gds" / "lugmix_core.gds"
SCRIPT = ROOT / "layout" / "part_centroids.py"


def write_gds(path, parts):
    """parts: name -> (x, y, gate width, gate length) in um; an empty gate leaves the cell empty."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lugmix_core")
    diff = layout.layer(65, 20)
    poly = layout.layer(66, 20)
    for name, (x, y, width, length) in parts.items():
        cell = layout.create_cell(f"device_{name}")
        if width > 0:
            cell.shapes(diff).insert(db.DBox(-length / 2 - 0.3, -width / 2, length / 2 + 0.3, width / 2))
            cell.shapes(poly).insert(db.DBox(-length / 2, -width / 2 - 0.2, length / 2, width / 2 + 0.2))
        props = layout.properties_id({61: name})
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(float(x), float(y)))), props)
    layout.write(str(path))
    return path


def even_parts(a_x, b_x, a_y=0.0, b_y=0.0):
    parts = {f"LA{i + 1}": (x, a_y, 2.0, 1.0) for i, x in enumerate(a_x)}
    parts.update({f"LB{i + 1}": (x, b_y, 2.0, 1.0) for i, x in enumerate(b_x)})
    return parts


def test_known_difference_and_sign(tmp_path):
    gds = write_gds(tmp_path / "core.gds", even_parts([0, 10, 20, 30, 40], [5, 15, 25, 35, 45], b_y=2.0))
    parts, loads, dx, dy = part_centroids.fixed_load_difference(gds)
    assert loads["XMLF1"][1] == pytest.approx(20.0, abs=1e-6)
    assert loads["XMLF2"][1] == pytest.approx(25.0, abs=1e-6)
    assert loads["XMLF1"][0] == pytest.approx(10.0, abs=1e-6)
    assert dx == pytest.approx(5.0, abs=1e-6)
    assert dy == pytest.approx(2.0, abs=1e-6)
    assert parts["LA2"][1] == pytest.approx(10.0, abs=1e-6)


def test_swapped_loads_change_sign(tmp_path):
    gds = write_gds(tmp_path / "core.gds", even_parts([5, 15, 25, 35, 45], [0, 10, 20, 30, 40]))
    _, _, dx, dy = part_centroids.fixed_load_difference(gds)
    assert dx == pytest.approx(-5.0, abs=1e-6)
    assert dy == pytest.approx(0.0, abs=1e-6)


def test_centroid_weights_parts_by_gate_area(tmp_path):
    # XMLF1: 2 um2 at x = 0 and four 1 um2 parts at x = 12, centroid 8 (9.6 unweighted)
    # XMLF2: four 1 um2 parts at x = 0 and 2 um2 at x = 30, centroid 10 (6 unweighted)
    parts = {"LA1": (0, 0, 2.0, 1.0)}
    parts.update({f"LA{i}": (12, 0, 1.0, 1.0) for i in range(2, 6)})
    parts.update({f"LB{i}": (0, 0, 1.0, 1.0) for i in range(1, 5)})
    parts["LB5"] = (30, 0, 2.0, 1.0)
    _, loads, dx, _ = part_centroids.fixed_load_difference(write_gds(tmp_path / "core.gds", parts))
    assert loads["XMLF1"][1] == pytest.approx(8.0, abs=1e-6)
    assert loads["XMLF2"][1] == pytest.approx(10.0, abs=1e-6)
    assert dx == pytest.approx(2.0, abs=1e-6)


def test_missing_part_fails(tmp_path):
    parts = even_parts([0, 10, 20, 30, 40], [5, 15, 25, 35, 45])
    del parts["LB3"]
    with pytest.raises(LayoutError, match="LB3"):
        part_centroids.fixed_load_difference(write_gds(tmp_path / "core.gds", parts))


def test_empty_part_fails(tmp_path):
    parts = even_parts([0, 10, 20, 30, 40], [5, 15, 25, 35, 45])
    parts["LA4"] = (30, 0, 0.0, 1.0)
    with pytest.raises(LayoutError, match="LA4"):
        part_centroids.fixed_load_difference(write_gds(tmp_path / "core.gds", parts))


def test_unequal_loads_fail(tmp_path):
    parts = even_parts([0, 10, 20, 30, 40], [5, 15, 25, 35, 45])
    parts["LB2"] = (15, 0, 3.0, 1.0)
    with pytest.raises(LayoutError, match="gate area"):
        part_centroids.fixed_load_difference(write_gds(tmp_path / "core.gds", parts))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS"):
        part_centroids.fixed_load_difference(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "core.gds"
    gds.write_text("not a stream file\n")
    with pytest.raises(LayoutError):
        part_centroids.fixed_load_difference(gds)


def test_command_fails_without_gds(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no such GDS" in result.stderr
    assert "centroid" not in result.stdout


def test_built_core_fixed_loads_share_a_centroid():
    if not BUILT_GDS.is_file():
        raise AssertionError(f"{BUILT_GDS} is missing: run make layout first")
    result = subprocess.run([sys.executable, str(SCRIPT), str(BUILT_GDS)],
                            capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert len(re.findall(r"^XMLF[12] L[AB]\d ", result.stdout, re.M)) == 10
    match = re.search(r"^centroid_distance_um (\S+)$", result.stdout, re.M)
    assert match, result.stdout
    assert float(match.group(1)) <= 1.0
