import numpy as np
import pytest

from measure import bench_dac_codes
from measure.raw import RawFileError
from rawfiles import write_raw

LO = 2.45e9
CODES = bench_dac_codes.CODES
STOP = bench_dac_codes.FIRST_END + bench_dac_codes.SLOT * (len(CODES) - 1)


def line(step, offset=0.0, carry31=None):
    """Output at every code of a DAC with a given step, and optionally a bent 31-32 carry."""
    levels = {code: offset + step * (code - 32) for code in range(64)}
    if carry31 is not None:
        for code in range(32, 64):
            levels[code] += carry31 - step
    return levels


def staircase(levels, settle=2e-9):
    """Differential output through the bench's code sequence, with LO ripple on top."""
    t = np.linspace(0.0, STOP, 260001)
    starts = np.concatenate(([0.0], bench_dac_codes.FIRST_END + bench_dac_codes.SLOT * np.arange(len(CODES) - 1)))
    slot = np.searchsorted(starts, t, side="right") - 1
    values = np.array([levels[code] for code in CODES])
    previous = values[np.maximum(slot - 1, 0)]
    out = values[slot] + (previous - values[slot]) * np.exp(-(t - starts[slot]) / settle)
    ripple = 3e-3 * np.cos(2 * np.pi * 2 * LO * t + 0.4)
    return t, 0.55 + (out + ripple) / 2, 0.55 - (out - ripple) / 2


def figures_of(tmp_path, levels):
    t, bbp, bbn = staircase(levels)
    write_raw(tmp_path / "dac_codes.raw", {"time": t, "v(bbp)": bbp, "v(bbn)": bbn})
    return bench_dac_codes.figures(str(tmp_path))


def test_known_dac(tmp_path):
    figures = figures_of(tmp_path, line(2e-3, offset=1.5e-3, carry31=2.6e-3))
    assert figures["carry_31_mv"] == pytest.approx(2.6, abs=0.01)
    assert figures["carry_15_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["carry_47_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["step_mv"] == pytest.approx(2.6, abs=0.01)
    assert figures["range_top_mv"] == pytest.approx(62.0, abs=0.01)
    assert figures["range_bottom_mv"] == pytest.approx(-64.6, abs=0.01)
    assert figures["offset_code32_mv"] == pytest.approx(1.5 + 0.6, abs=0.01)
    assert figures["step_mean_mv"] == pytest.approx((62.0 + 64.6) / 63, abs=0.01)


def test_reversed_dac_keeps_signs(tmp_path):
    figures = figures_of(tmp_path, line(-1.8e-3))
    assert figures["range_top_mv"] == pytest.approx(-55.8, abs=0.01)
    assert figures["range_bottom_mv"] == pytest.approx(57.6, abs=0.01)
    assert figures["step_mv"] == pytest.approx(1.8, abs=0.01)


@pytest.mark.parametrize("bent", [15, 47])
@pytest.mark.parametrize("size", [2.7e-3, -2.7e-3])
def test_largest_carry_anywhere(bent, size):
    offsets = {code: 2e-3 * (code - 32) for code in CODES}
    for code in CODES:
        if code > bent:
            offsets[code] += size - 2e-3
    figures = bench_dac_codes.dac_code_figures(offsets)
    assert figures["step_mv"] == pytest.approx(2.7, abs=1e-9)


def test_missing_code():
    offsets = {code: 0.0 for code in CODES if code != 48}
    with pytest.raises(ValueError, match="48"):
        bench_dac_codes.dac_code_figures(offsets)


def test_missing_raw(tmp_path):
    with pytest.raises(RawFileError):
        bench_dac_codes.figures(str(tmp_path))


def test_short_run_fails(tmp_path):
    t, bbp, bbn = staircase(line(2e-3))
    keep = t < STOP / 2
    write_raw(tmp_path / "dac_codes.raw", {"time": t[keep], "v(bbp)": bbp[keep], "v(bbn)": bbn[keep]})
    with pytest.raises(ValueError, match="not inside"):
        bench_dac_codes.figures(str(tmp_path))
