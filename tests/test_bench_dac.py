import pathlib
import re

import numpy as np
import pytest

from measure import bench_dac
from measure.raw import RawFileError
from rawfiles import write_raw

LO = 2.45e9
STOP = bench_dac.FIRST_END + bench_dac.SLOT * (bench_dac.CODES - 1)


def staircase(levels, settle=1e-9):
    """Differential output that settles to levels[code] in each slot, with LO ripple on top."""
    t = np.linspace(0.0, STOP, 400001)
    starts = np.concatenate(([0.0], bench_dac.FIRST_END + bench_dac.SLOT * np.arange(63)))
    code = np.searchsorted(starts, t, side="right") - 1
    previous = np.asarray(levels)[np.maximum(code - 1, 0)]
    target = np.asarray(levels)[code]
    since = t - starts[code]
    out = target + (previous - target) * np.exp(-since / settle)
    ripple = 3e-3 * np.cos(2 * np.pi * 2 * LO * t + 0.4) + 1e-3 * np.cos(2 * np.pi * LO * t)
    common = 0.55 + 0.01 * np.cos(2 * np.pi * 2 * LO * t)
    return t, common + (out + ripple) / 2, common - (out - ripple) / 2


def figures_of(tmp_path, levels):
    t, bbp, bbn = staircase(levels)
    write_raw(tmp_path / "dac.raw", {"time": t, "v(bbp)": bbp, "v(bbn)": bbn})
    return bench_dac.figures(str(tmp_path))


def test_known_staircase(tmp_path):
    levels = 1e-3 * (2.0 * np.arange(64) - 64.0)
    levels[32:] += 0.5e-3
    figures = figures_of(tmp_path, levels)
    assert figures["step_mv"] == pytest.approx(2.5, abs=0.01)
    assert figures["carry_31_mv"] == pytest.approx(2.5, abs=0.01)
    assert figures["carry_15_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["range_top_mv"] == pytest.approx(62.0, abs=0.01)
    assert figures["range_bottom_mv"] == pytest.approx(-64.5, abs=0.01)
    assert figures["offset_code32_mv"] == pytest.approx(0.5, abs=0.01)


def test_reversed_dac_keeps_signs(tmp_path):
    levels = -1e-3 * (2.0 * np.arange(64) - 64.0)
    figures = figures_of(tmp_path, levels)
    assert figures["step_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["range_top_mv"] == pytest.approx(-62.0, abs=0.01)
    assert figures["range_bottom_mv"] == pytest.approx(64.0, abs=0.01)
    assert figures["step_min_mv"] == pytest.approx(-2.0, abs=0.01)


@pytest.mark.parametrize("code", [3, 60])
@pytest.mark.parametrize("size", [2.9e-3, -2.9e-3])
def test_largest_step_anywhere(code, size):
    levels = 1e-3 * (2.0 * np.arange(64) - 64.0)
    levels[code + 1:] += size - 2e-3
    figures = bench_dac.dac_figures(levels)
    assert figures["step_mv"] == pytest.approx(max(2.0, abs(size * 1e3)), abs=1e-9)


def test_missing_raw(tmp_path):
    with pytest.raises(RawFileError):
        bench_dac.figures(str(tmp_path))


def test_short_run_fails(tmp_path):
    t, bbp, bbn = staircase(np.zeros(64))
    keep = t < STOP / 2
    write_raw(tmp_path / "dac.raw", {"time": t[keep], "v(bbp)": bbp[keep], "v(bbn)": bbn[keep]})
    with pytest.raises(ValueError, match="not inside"):
        bench_dac.figures(str(tmp_path))


def test_wrong_code_count():
    with pytest.raises(ValueError, match="64"):
        bench_dac.dac_figures(np.zeros(63))


def test_deck_counts_codes_as_the_reader_expects():
    deck = (pathlib.Path(__file__).resolve().parents[1] / "benches" / "dac.sp").read_text()
    found = re.findall(r"^Vd(\d) d\d 0 pulse\(0 \{vdd\} (\S+)n 100p 100p \S+n (\S+)n\)$", deck, re.M)
    pulses = {bit: (delay, period) for bit, delay, period in found}
    assert sorted(pulses) == [str(bit) for bit in range(6)]
    starts = []
    for bit in range(6):
        delay, period = (float(value) * 1e-9 for value in pulses[str(bit)])
        assert period == pytest.approx(2 * bench_dac.SLOT * 2**bit, abs=1e-15)
        assert delay - bit * 7e-12 == pytest.approx(bench_dac.FIRST_END + bench_dac.SLOT * (2**bit - 1), abs=1e-15)
        starts.append(delay)
    assert len(set(starts)) == 6
