import numpy as np
import pytest

from measure import bench_comp_decision
from measure.raw import RawFileError
from tests.rawfiles import write_raw

VDD = 1.62
STEP = 0.02e-9
FALLS = (20e-9, 70e-9, 120e-9)
EDGE = 0.1e-9
LOW = 25e-9


def ramp(time, start, level_from, level_to, duration=EDGE):
    fraction = np.clip((time - start) / duration, 0, 1)
    return level_from + fraction * (level_to - level_from)


def waves(delays=(6e-9, 4e-9), inputs=(-1e-3, 1e-3, -1e-3), dec_levels=None, dip=-0.3):
    time = np.arange(0, 146e-9, STEP)
    clk = np.full_like(time, VDD)
    for fall in FALLS:
        clk = np.minimum(clk, ramp(time, fall, VDD, 0) + ramp(time, fall + LOW, 0, VDD))

    vin = np.full_like(time, inputs[0])
    for change, value in zip((55e-9, 105e-9), inputs[1:]):
        vin = np.where(time >= change, value, vin)

    # DEC follows the sign of the input, delay after each measured fall
    if dec_levels is None:
        dec_levels = [VDD if value > 0 else 0.0 for value in inputs]
    dec = np.full_like(time, dec_levels[0])
    for fall, delay, before, after in zip(FALLS[1:], delays, dec_levels[:-1], dec_levels[1:]):
        dec = np.where(time >= fall + delay - EDGE / 2, ramp(time, fall + delay - EDGE / 2, before, after), dec)

    drain = np.zeros_like(time)
    for fall in FALLS:
        drain += dip * np.exp(-((time - fall - 0.5e-9) / 0.3e-9) ** 2)

    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clk,
        "v(dec)": dec,
        "v(bbp)": 0.42 + vin / 2,
        "v(bbn)": 0.42 - vin / 2,
        "v(x1.xp)": drain,
        "v(x1.xn)": 0.9 * drain,
    }


def figures_of(tmp_path, vectors):
    write_raw(tmp_path / "comp_decision.raw", vectors)
    return bench_comp_decision.figures(str(tmp_path))


def test_known_delays(tmp_path):
    figures = figures_of(tmp_path, waves(delays=(6e-9, 4e-9)))
    # CLK crosses VDD/2 half an edge after its fall starts
    assert figures["decision_ns"] == pytest.approx(6.0 - 0.05, abs=0.01)
    assert figures["drains_low_mv"] == pytest.approx(-300.0, rel=0.01)


def test_slower_decision_in_either_cycle(tmp_path):
    first = figures_of(tmp_path, waves(delays=(3e-9, 7.5e-9)))["decision_ns"]
    second = figures_of(tmp_path, waves(delays=(7.5e-9, 3e-9)))["decision_ns"]
    assert first == pytest.approx(7.45, abs=0.01)
    assert second == pytest.approx(7.45, abs=0.01)


def test_wrong_sign_at_plus_one_millivolt_fails(tmp_path):
    vectors = waves(dec_levels=[0.0, 0.0, 0.0])
    figures = figures_of(tmp_path, vectors)
    assert figures["decision_ns"] == bench_comp_decision.WRONG_SIGN_NS


def test_wrong_sign_at_minus_one_millivolt_fails(tmp_path):
    vectors = waves(dec_levels=[0.0, VDD, VDD])
    figures = figures_of(tmp_path, vectors)
    assert figures["decision_ns"] == bench_comp_decision.WRONG_SIGN_NS


def test_swapped_input_reads_as_wrong(tmp_path):
    vectors = waves()
    vectors["v(bbp)"], vectors["v(bbn)"] = vectors["v(bbn)"], vectors["v(bbp)"]
    assert figures_of(tmp_path, vectors)["decision_ns"] == bench_comp_decision.WRONG_SIGN_NS


def test_input_of_another_size_fails(tmp_path):
    with pytest.raises(ValueError, match="input"):
        figures_of(tmp_path, waves(inputs=(-0.1e-3, 0.1e-3, -0.1e-3)))


def test_missing_clock_edge_fails(tmp_path):
    vectors = waves()
    vectors["v(clk)"] = np.where(vectors["time"] > 110e-9, VDD, vectors["v(clk)"])
    with pytest.raises(ValueError, match="CLK"):
        figures_of(tmp_path, vectors)


def test_missing_vector_fails(tmp_path):
    vectors = waves()
    del vectors["v(x1.xn)"]
    with pytest.raises(ValueError, match="v\\(x1.xn\\)"):
        figures_of(tmp_path, vectors)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        bench_comp_decision.figures(str(tmp_path))


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "comp_decision.raw"
    write_raw(path, waves())
    path.write_bytes(path.read_bytes()[:-1000])
    with pytest.raises(RawFileError):
        bench_comp_decision.figures(str(tmp_path))
