import math

import numpy as np
import pytest

from measure import bench_core
from measure.raw import RawFileError
from tests.rawfiles import write_raw

LO_HZ = 2.45e9
RF_HZ = 2.455e9
IF_HZ = 5e6


def core_waves(gain, common=1.05, current=1.7e-3, rf_amplitude=8.9e-3):
    time = np.arange(0.0, 300e-9 + 1e-15, 4e-12)
    rf = rf_amplitude * np.sin(2 * np.pi * RF_HZ * time)
    output = gain * rf_amplitude * np.cos(2 * np.pi * IF_HZ * time + 0.7)
    output += 4e-3 * np.sin(2 * np.pi * 2 * LO_HZ * time)
    return {
        "time": time,
        "v(rfp)": 0.8 + rf / 2, "v(rfn)": 0.8 - rf / 2,
        "v(outp)": common + output / 2, "v(outn)": common - output / 2,
        "i(vvdd)": -current + 1e-4 * np.sin(2 * np.pi * LO_HZ * time),
    }


def test_known_gain_common_mode_and_current(tmp_path):
    write_raw(tmp_path / "core.raw", core_waves(2.7))
    figures = bench_core.figures(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.7), abs=0.01)
    assert figures["out_cm_v"] == pytest.approx(1.05, abs=1e-3)
    assert figures["idd_ma"] == pytest.approx(1.7, abs=0.01)


def test_swapped_outputs_keep_the_gain(tmp_path):
    waves = core_waves(2.7)
    waves["v(outp)"], waves["v(outn)"] = waves["v(outn)"], waves["v(outp)"]
    write_raw(tmp_path / "core.raw", waves)
    assert bench_core.figures(str(tmp_path))["gain_db"] == pytest.approx(20 * math.log10(2.7), abs=0.01)


@pytest.mark.parametrize("small, large", [(1.2, 2.7), (2.7, 1.2)])
def test_gain_follows_the_output_in_both_orders(tmp_path, small, large):
    results = []
    for gain in (small, large):
        write_raw(tmp_path / "core.raw", core_waves(gain))
        results.append(bench_core.figures(str(tmp_path))["gain_db"])
    assert results[1] - results[0] == pytest.approx(20 * math.log10(large / small), abs=0.01)


def test_no_rf_tone_fails(tmp_path):
    waves = core_waves(2.7, rf_amplitude=0.0)
    write_raw(tmp_path / "core.raw", waves)
    with pytest.raises(ValueError, match="no RF tone"):
        bench_core.figures(str(tmp_path))


def test_missing_output_fails(tmp_path):
    waves = core_waves(2.7)
    del waves["v(outn)"]
    write_raw(tmp_path / "core.raw", waves)
    with pytest.raises(KeyError):
        bench_core.figures(str(tmp_path))


def test_short_run_fails(tmp_path):
    waves = {name: vector[:20000] for name, vector in core_waves(2.7).items()}
    write_raw(tmp_path / "core.raw", waves)
    with pytest.raises(ValueError, match="not inside"):
        bench_core.figures(str(tmp_path))


def test_truncated_file_fails(tmp_path):
    write_raw(tmp_path / "core.raw", core_waves(2.7))
    data = (tmp_path / "core.raw").read_bytes()
    (tmp_path / "core.raw").write_bytes(data[: len(data) - 1000])
    with pytest.raises(RawFileError):
        bench_core.figures(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises((OSError, RawFileError)):
        bench_core.figures(str(tmp_path))
