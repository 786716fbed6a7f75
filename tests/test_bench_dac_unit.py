import pytest

from measure import bench_dac_unit
from measure.raw import RawFileError

NOMINAL = {
    "idac": 25e-6,
    "feed": 50e-6,
    "unit_fixed": 0.68e-6,
    "unit_lsb": 0.69e-6,
    "unit_msb": 0.67e-6,
    "unit_ref": 0.66e-6,
    "half_ref": 0.33e-6,
}


def write_op(path, currents, plotname="Operating Point"):
    lines = [
        "Title: synthetic",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(currents)}",
        "No. Points: 1",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(currents)]
    lines.append("Values:")
    for index, value in enumerate(currents.values()):
        lines.append(f" 0\t{value!r}" if index == 0 else f"\t{value!r}")
    path.write_text("\n".join(lines) + "\n\n")
    return path


def figures_of(tmp_path, currents, **options):
    write_op(tmp_path / "dac_unit.raw", currents, **options)
    return bench_dac_unit.figures(str(tmp_path))


def test_known_currents(tmp_path):
    figures = figures_of(tmp_path, NOMINAL)
    assert figures["idac_ua"] == pytest.approx(25.0)
    assert figures["unit_ua"] == pytest.approx(0.68)
    assert figures["unit_lsb_ua"] == pytest.approx(0.69)
    assert figures["unit_msb_ua"] == pytest.approx(0.67)
    assert figures["half_ref_ua"] == pytest.approx(0.33)
    assert figures["idac_units"] == pytest.approx(25 / 0.68)
    assert figures["feed_ratio"] == pytest.approx(0.5)


def test_ratio_follows_the_unit(tmp_path):
    doubled = dict(NOMINAL, unit_fixed=1.36e-6)
    assert figures_of(tmp_path, doubled)["idac_units"] == pytest.approx(25 / 1.36)


def test_reversed_current_fails(tmp_path):
    with pytest.raises(ValueError, match="idac"):
        figures_of(tmp_path, dict(NOMINAL, idac=-25e-6))


def test_missing_vector_fails(tmp_path):
    currents = dict(NOMINAL)
    del currents["unit_lsb"]
    with pytest.raises(ValueError, match="unit_lsb"):
        figures_of(tmp_path, currents)


def test_transient_in_place_of_op_fails(tmp_path):
    with pytest.raises(ValueError, match="operating point"):
        figures_of(tmp_path, NOMINAL, plotname="Transient Analysis")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        bench_dac_unit.figures(str(tmp_path))


def test_truncated_file_fails(tmp_path):
    path = write_op(tmp_path / "dac_unit.raw", NOMINAL)
    path.write_bytes(path.read_bytes()[:-30])
    with pytest.raises(RawFileError):
        bench_dac_unit.figures(str(tmp_path))
