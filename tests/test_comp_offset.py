import numpy as np
import pytest

from benches import comp_offset
from measure.raw import RawFileError
from rawfiles import write_raw

VDD = 1.62


def run_file(path, value, high, decide_at=4e-9, stop=comp_offset.STOP):
    """One offset run: a steady input with LO ripple, and a latch that decides at CLK fall + decide_at."""
    t = np.linspace(0.0, stop, int(round(stop / 1e-12)) + 1)
    ripple = 1.5e-3 * np.cos(2 * np.pi * 4.9e9 * t)
    decided = np.where(t > comp_offset.CLK_FALL + decide_at, VDD, 0.0)
    write_raw(
        path,
        {
            "time": t,
            "v(bbp)": 0.4 + (value + ripple) / 2,
            "v(bbn)": 0.4 - (value + ripple) / 2,
            "v(dec)": np.full_like(t, VDD if high else 0.0),
            "v(x1.xcomp.op)": np.zeros_like(t) if high else decided,
            "v(x1.xcomp.on)": decided if high else np.zeros_like(t),
        },
    )


def bisected(folder, offset, first=-7.3e-3):
    """The runs of a bisection around a comparator with the given offset."""
    low, high = -comp_offset.BRACKET, comp_offset.BRACKET
    inputs = [first, first + 3.1e-3]
    for _ in range(comp_offset.HALVINGS):
        inputs.append((low + high) / 2)
        if inputs[-1] > offset:
            high = inputs[-1]
        else:
            low = inputs[-1]
    for number, value in enumerate(inputs, start=1):
        run_file(folder / f"run{number}.raw", value, value > offset)
    return low, high


@pytest.mark.parametrize("offset", [0.61e-3, -1.37e-3])
def test_offset_of_a_bisection(tmp_path, offset):
    low, high = bisected(tmp_path, offset)
    figures = comp_offset.evaluate(tmp_path, VDD)
    assert figures["offset_mv"] == pytest.approx(1e3 * offset, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(1e3 * (low + high) / 2, abs=1e-3)
    assert figures["bracket_mv"] == pytest.approx(1e3 * (high - low), abs=1e-3)
    assert figures["input_mv"] == pytest.approx(-7.3, abs=1e-3)
    assert figures["decision_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["settling_mv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_threshold_in_either_order(order):
    inputs = [0.3e-3, 0.2e-3] if order[0] else [0.2e-3, 0.3e-3]
    offset, width = comp_offset.threshold(inputs, order)
    assert offset == pytest.approx(0.25e-3)
    assert width == pytest.approx(0.1e-3)


def test_slowest_decision_is_reported(tmp_path):
    bisected(tmp_path, 0.2e-3)
    run_file(tmp_path / "run4.raw", -1.25e-3, False, decide_at=9e-9)
    figures = comp_offset.evaluate(tmp_path, VDD)
    assert figures["decision_ns"] == pytest.approx(9.0, abs=0.01)


def test_one_sided_decisions_fail():
    with pytest.raises(comp_offset.OffsetError, match="same way"):
        comp_offset.threshold([1e-3, 2e-3, 3e-3], [True, True, True])


def test_crossed_decisions_fail():
    with pytest.raises(comp_offset.OffsetError, match="decided low"):
        comp_offset.threshold([1e-3, 0.9e-3], [False, True])


def test_wide_bracket_fails():
    with pytest.raises(comp_offset.OffsetError, match="within"):
        comp_offset.threshold([-0.2e-3, 0.2e-3], [False, True])


def test_undecided_latch_fails(tmp_path):
    bisected(tmp_path, 0.2e-3)
    run_file(tmp_path / "run5.raw", 0.1e-3, False, decide_at=20e-9)
    with pytest.raises(comp_offset.OffsetError, match="did not decide"):
        comp_offset.evaluate(tmp_path, VDD)


def test_missing_run_fails(tmp_path):
    bisected(tmp_path, 0.2e-3)
    (tmp_path / "run8.raw").unlink()
    with pytest.raises(RawFileError):
        comp_offset.evaluate(tmp_path, VDD)


def test_short_run_fails(tmp_path):
    bisected(tmp_path, 0.2e-3)
    run_file(tmp_path / "run3.raw", 0.0, True, stop=20e-9)
    with pytest.raises(comp_offset.OffsetError, match="before CLK rises"):
        comp_offset.evaluate(tmp_path, VDD)
