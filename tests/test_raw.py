import numpy as np
import pytest

from measure.raw import RawFileError, read_raw, read_raw_plots
from ngspice_cases import run_case


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return run_case("raw_writer.cir", tmp_path_factory.mktemp("raw"))


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_transient_matches_source(written, name):
    plot = read_raw(written / name)
    assert set(plot) == {"time", "v(a)", "v(b)"}
    t = plot["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(3e-6, rel=1e-9)
    expected = 0.25 + 0.5 * np.sin(2 * np.pi * 1e6 * t)
    assert np.max(np.abs(plot["v(a)"] - expected)) < 1e-6


def test_binary_and_ascii_agree(written):
    binary = read_raw(written / "tran_binary.raw")
    ascii_ = read_raw(written / "tran_ascii.raw")
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw"])
def test_ac_is_complex_low_pass(written, name):
    plot = read_raw(written / name)
    frequency = plot["frequency"]
    assert frequency.dtype == float
    expected = 1 / (1 + 1j * frequency / 1e6)
    assert np.max(np.abs(plot["v(b)"] - expected)) < 1e-6
    corner = np.argmin(np.abs(frequency - 1e6))
    assert np.angle(plot["v(b)"][corner], deg=True) == pytest.approx(-45, abs=0.01)


def test_two_plots(written):
    plots = read_raw_plots(written / "two_plots.raw")
    assert [plot.plotname for plot in plots] == ["AC Analysis", "Transient Analysis"]
    with pytest.raises(RawFileError, match="2 plots"):
        read_raw(written / "two_plots.raw")


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
@pytest.mark.parametrize("cut", [1, 9, 500])
def test_truncated_file(written, tmp_path, name, cut):
    data = (written / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(data[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_garbled_header(written, tmp_path, name):
    data = (written / name).read_bytes().replace(b"No. Points:", b"No. Pints:", 1)
    path = tmp_path / name
    path.write_bytes(data)
    with pytest.raises(RawFileError, match="no. points"):
        read_raw(path)


def test_garbled_value(written, tmp_path):
    text = (written / "tran_ascii.raw").read_text()
    lines = text.splitlines(keepends=True)
    index = next(k for k, line in enumerate(lines) if line.startswith(" 10\t"))
    lines[index + 1] = "\t0.12x4e-01\n"
    path = tmp_path / "garbled.raw"
    path.write_text("".join(lines))
    with pytest.raises(RawFileError, match="unparsed"):
        read_raw(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_text("* not a raw file\nR1 a 0 1k\n")
    with pytest.raises(RawFileError, match="Title"):
        read_raw(path)
