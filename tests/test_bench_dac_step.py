import pathlib
import re

import numpy as np
import pytest

from measure import bench_dac_step
from measure.raw import RawFileError

ROOT = pathlib.Path(__file__).resolve().parents[1]
UNIT = 0.68e-6


def write_dc_raw(path, vectors):
    """A binary raw file of one DC sweep, as ngspice writes it."""
    names = list(vectors)
    block = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    header = [
        "Title: synthetic",
        "Date: none",
        "Plotname: DC transfer characteristic",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {block.shape[0]}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode("ascii") + block.tobytes())
    return path


def levels(bends=None):
    """Differential sink current at every code: two units a code, plus extra units past each bent carry."""
    codes = np.arange(64)
    current = 2 * UNIT * codes
    for code, extra in (bends or {}).items():
        current = current + np.where(codes > code, extra * 2 * UNIT, 0.0)
    return current


def sweep(tmp_path, current, swap=False):
    """Raw file of the bench: each side sinks half the differential current about 22 uA."""
    codes = np.arange(64, dtype=float)
    sink_p = 22e-6 - current / 2
    sink_n = 22e-6 + current / 2
    if swap:
        sink_p, sink_n = sink_n, sink_p
    vectors = {"v(v-sweep)": codes, "v(code)": codes, "i(von)": -sink_n, "i(vop)": -sink_p}
    return write_dc_raw(tmp_path / "dac_step.raw", vectors)


def test_known_bent_carry(tmp_path):
    sweep(tmp_path, levels({31: 0.4}))
    figures = bench_dac_step.figures(str(tmp_path))
    mean = 2 * UNIT * 63.4 / 63
    assert figures["mean_step_ua"] == pytest.approx(1e6 * mean, rel=1e-9)
    assert figures["carry_31_units"] == pytest.approx(1.4 * 63 / 63.4, rel=1e-9)
    assert figures["step_units"] == pytest.approx(1.4 * 63 / 63.4, rel=1e-9)
    assert figures["carry_15_units"] == pytest.approx(63 / 63.4, rel=1e-9)
    assert figures["step_smallest_units"] == pytest.approx(63 / 63.4, rel=1e-9)


def test_exact_dac_reads_one_unit(tmp_path):
    sweep(tmp_path, levels())
    figures = bench_dac_step.figures(str(tmp_path))
    for name in ("step_units", "step_smallest_units", "carry_15_units", "carry_31_units", "carry_47_units"):
        assert figures[name] == pytest.approx(1.0, abs=1e-9)
    assert figures["mean_step_ua"] == pytest.approx(1.36, abs=1e-9)


@pytest.mark.parametrize("first, second", [(15, 47), (47, 15)])
def test_largest_of_two_bent_carries(first, second):
    figures = bench_dac_step.step_figures(levels({first: 0.5, second: 0.2}))
    mean = 2 * UNIT * 63.7 / 63
    assert figures["step_units"] == pytest.approx(1.5 * 2 * UNIT / mean, rel=1e-9)
    assert figures[f"carry_{first}_units"] == pytest.approx(1.5 * 2 * UNIT / mean, rel=1e-9)
    assert figures[f"carry_{second}_units"] == pytest.approx(1.2 * 2 * UNIT / mean, rel=1e-9)


def test_largest_step_away_from_the_major_carries():
    figures = bench_dac_step.step_figures(levels({31: -0.3, 6: 0.3}))
    assert figures["step_units"] == pytest.approx(1.3, rel=1e-9)
    assert figures["carry_31_units"] == pytest.approx(0.7, rel=1e-9)
    assert figures["step_smallest_units"] == pytest.approx(0.7, rel=1e-9)


def test_swapped_outputs_fail(tmp_path):
    sweep(tmp_path, levels(), swap=True)
    with pytest.raises(ValueError, match="does not rise"):
        bench_dac_step.figures(str(tmp_path))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawFileError):
        bench_dac_step.figures(str(tmp_path))


def test_truncated_raw_fails(tmp_path):
    path = sweep(tmp_path, levels())
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(RawFileError):
        bench_dac_step.figures(str(tmp_path))


def test_short_sweep_fails(tmp_path):
    codes = np.arange(32, dtype=float)
    write_dc_raw(tmp_path / "dac_step.raw", {"v(v-sweep)": codes, "v(code)": codes,
                                             "i(von)": -codes * UNIT, "i(vop)": codes * UNIT})
    with pytest.raises(ValueError, match="64 codes"):
        bench_dac_step.figures(str(tmp_path))


def test_codes_out_of_order_fail():
    codes = np.arange(64, dtype=float)
    codes[[31, 32]] = codes[[32, 31]]
    with pytest.raises(ValueError, match="in order"):
        bench_dac_step.code_levels(codes, levels())


def test_missing_vector_fails(tmp_path):
    codes = np.arange(64, dtype=float)
    write_dc_raw(tmp_path / "dac_step.raw", {"v(v-sweep)": codes, "v(code)": codes, "i(vop)": codes * UNIT})
    with pytest.raises(KeyError):
        bench_dac_step.figures(str(tmp_path))


def test_deck_sweeps_every_code():
    deck = (ROOT / "benches" / "dac_step.sp").read_text()
    assert re.search(r"^dc vcode 0 63 1$", deck, re.M)
    assert re.search(r"^Vten test_en 0 0$", deck, re.M)
