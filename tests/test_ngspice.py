import pathlib
import shutil

import numpy as np
import pytest

from measure import ngspice
from measure.raw import read_raw

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class RunError(RuntimeError):
    pass


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "header.spice").write_text("* corner header\n")
    (tmp_path / "netlist.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    return tmp_path


def case(name):
    def build(header, netlist, vdd):
        text = (CASES / name).read_text()
        return text.replace("HEADER", str(header)).replace("NETLIST", str(netlist))

    return build


def test_deck_runs(run_dir):
    (run_dir / "stale.raw").write_text("from an earlier run")
    folder, vdd = ngspice.simulate("rc", case("runner_rc.cir"), RunError)
    assert folder == run_dir
    assert vdd == 1.62
    assert not (run_dir / "stale.raw").exists()
    assert "set num_threads=1" in (run_dir / ".spiceinit").read_text()
    assert (run_dir / "rc.sp").is_file() and (run_dir / "rc.log").is_file()

    waves = read_raw(run_dir / "rc.raw")
    t = waves["time"]
    expected = np.where(t > 1e-9, 1 - np.exp(-(t - 1e-9) / 1e-9), 0.0)
    assert np.max(np.abs(waves["v(b)"] - expected)) < 0.01
    assert float(np.interp(2e-9, t, waves["v(b)"])) == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_error_line_fails_though_ngspice_exits_zero(run_dir):
    with pytest.raises(RunError, match="no such vector"):
        ngspice.simulate("error", case("runner_error.cir"), RunError)


def test_unknown_cell_fails(run_dir):
    with pytest.raises(RunError, match="exited with"):
        ngspice.simulate("unknown", case("runner_unknown_cell.cir"), RunError)


def test_missing_netlist_fails(run_dir):
    (run_dir / "netlist.spice").unlink()
    with pytest.raises(RunError, match="is missing"):
        ngspice.simulate("rc", case("runner_rc.cir"), RunError)
    assert not (run_dir / "rc.raw").exists()


def test_print_figures(capsys):
    ngspice.print_figures({"residual_mv": -1.2345678, "final_code": 31}, RunError)
    assert capsys.readouterr().out == "residual_mv = -1.23457\nfinal_code = 31\n"


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_non_finite_figure_fails(value, capsys):
    with pytest.raises(RunError, match="settling_mv"):
        ngspice.print_figures({"residual_mv": 1.0, "settling_mv": value}, RunError)
