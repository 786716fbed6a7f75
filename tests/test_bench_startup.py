import math

import numpy as np
import pytest

from measure import bench_startup
from measure.raw import RawFileError
from measure.settling import period_means, settling_time
from measure.signals import LO_HZ
from rawfiles import write_raw

T_END = 1000e-9


def approach(time, start, final, t0, tau):
    """A level held at `start` until t0, then an exponential approach to `final`."""
    late = np.clip(time - t0, 0.0, None)
    return final + (start - final) * np.exp(-late / tau)


def startup_waves(output=(1.75, 1.15, 100e-9, 60e-9), baseband=(1.05, 0.45, 100e-9, 40e-9), idd=2.7e-3):
    time = np.arange(0.0, T_END + 1e-15, 10e-12)
    ripple = 4e-3 * np.sin(2 * np.pi * LO_HZ * time) + 2e-3 * np.sin(4 * np.pi * LO_HZ * time)
    output_cm = approach(time, *output) + ripple
    baseband_cm = approach(time, *baseband) + 0.5 * ripple
    differential = 0.01 * np.sin(2 * np.pi * 5e6 * time)
    current = approach(time, 0.5e-3, idd, 30e-9, 20e-9) + 0.2e-3 * np.sin(2 * np.pi * LO_HZ * time)
    return {
        "time": time,
        "v(outp)": output_cm + differential,
        "v(outn)": output_cm - differential,
        "v(bbp)": baseband_cm + differential,
        "v(bbn)": baseband_cm - differential,
        "i(vvdd)": -current,
    }


def expected_ns(start, final, t0, tau):
    return 1e9 * (t0 + tau * math.log(abs(start - final) / bench_startup.TOLERANCE) - bench_startup.T_RAMP)


@pytest.mark.parametrize("start", [1.75, 0.55])
def test_settling_both_directions(tmp_path, start):
    output = (start, 1.15, 100e-9, 60e-9)
    write_raw(tmp_path / "startup.raw", startup_waves(output=output))
    figures = bench_startup.figures(str(tmp_path))
    # expected 399.3 ns from either side, to within one LO period
    assert figures["outcm_settle_ns"] == pytest.approx(expected_ns(*output), abs=1.0)
    assert figures["outcm_v"] == pytest.approx(1.15, abs=0.2e-3)
    assert figures["bbcm_v"] == pytest.approx(0.45, abs=0.2e-3)
    assert figures["idd_ma"] == pytest.approx(2.7, abs=0.01)


@pytest.mark.parametrize("output_tau, baseband_tau", [(60e-9, 90e-9), (90e-9, 60e-9)])
def test_startup_time_is_the_later_one(tmp_path, output_tau, baseband_tau):
    output = (1.75, 1.15, 100e-9, output_tau)
    baseband = (1.05, 0.45, 100e-9, baseband_tau)
    write_raw(tmp_path / "startup.raw", startup_waves(output=output, baseband=baseband))
    figures = bench_startup.figures(str(tmp_path))
    later = max(expected_ns(*output), expected_ns(*baseband))
    assert figures["startup_time_ns"] == pytest.approx(later, abs=1.0)
    assert figures["bbcm_settle_ns"] == pytest.approx(expected_ns(*baseband), abs=1.0)


@pytest.mark.parametrize("output, baseband", [
    ((1.75, 1.15, 100e-9, 400e-9), (0.2, 0.45, 100e-9, 200e-9)),
    ((0.55, 1.15, 100e-9, 200e-9), (1.05, 0.45, 100e-9, 400e-9)),
])
def test_slow_tail_shows_as_drift(tmp_path, output, baseband):
    write_raw(tmp_path / "startup.raw", startup_waves(output=output, baseband=baseband))
    figures = bench_startup.figures(str(tmp_path))

    def drift_mv(level, final, t0, tau):
        # window means centred 10 ns before the end and 100 ns before that
        late, early = [(level - final) * math.exp(-(T_END - 10e-9 - lag - t0) / tau) for lag in (0, 100e-9)]
        return 1e3 * (late - early)

    # -18.4 mV on the slow side, +1.9 or +4.5 mV on the other
    assert figures["outcm_drift_mv"] == pytest.approx(drift_mv(*output), rel=0.02)
    assert figures["bbcm_drift_mv"] == pytest.approx(drift_mv(*baseband), rel=0.02)
    assert figures["startup_drift_mv"] == pytest.approx(18.4, abs=0.4)


def test_unsettled_run_prints_no_time(tmp_path):
    # the outputs settle, then run away by 20 mV over the last 20 ns
    waves = startup_waves()
    runaway = 0.02 * np.clip((waves["time"] - (T_END - 20e-9)) / 20e-9, 0.0, None)
    waves["v(outp)"] = waves["v(outp)"] + runaway
    waves["v(outn)"] = waves["v(outn)"] + runaway
    write_raw(tmp_path / "startup.raw", waves)
    figures = bench_startup.figures(str(tmp_path))
    assert "outcm_settle_ns" not in figures
    assert "startup_time_ns" not in figures
    assert figures["outcm_drift_mv"] == pytest.approx(10.0, abs=0.3)
    assert figures["bbcm_settle_ns"] == pytest.approx(expected_ns(1.05, 0.45, 100e-9, 40e-9), abs=1.0)


def test_never_settling_fails():
    ends = np.arange(1, 11) * 1e-9
    means = np.linspace(1.0, 1.1, 10)
    with pytest.raises(ValueError, match="final value"):
        settling_time(ends, means, 1.05, 5e-3)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        bench_startup.figures(str(tmp_path))


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "startup.raw", startup_waves())
    data = (tmp_path / "startup.raw").read_bytes()
    (tmp_path / "startup.raw").write_bytes(data[: len(data) - 4096])
    with pytest.raises(RawFileError, match="truncated"):
        bench_startup.figures(str(tmp_path))


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "startup.raw").write_bytes(b"Title: startup\nNo. Variables: x\n")
    with pytest.raises(RawFileError):
        bench_startup.figures(str(tmp_path))


def test_missing_vector_fails(tmp_path):
    waves = startup_waves()
    del waves["v(bbn)"]
    write_raw(tmp_path / "startup.raw", waves)
    with pytest.raises(KeyError):
        bench_startup.figures(str(tmp_path))


def test_period_means_remove_the_lo():
    time = np.arange(0.0, 20e-9 + 1e-15, 5e-12)
    wave = 0.3 + 0.1 * np.sin(2 * np.pi * LO_HZ * time)
    ends, means = period_means(time, wave, 1 / LO_HZ, 0.0, 20e-9)
    assert ends.size == 49
    assert np.allclose(means, 0.3, atol=1e-5)


def test_period_means_outside_the_data_fail():
    time = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(ValueError, match="not inside"):
        period_means(time, np.zeros_like(time), 1 / LO_HZ, 5e-9, 12e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_ignores_an_early_pass(sign):
    ends = np.arange(1, 11) * 1e-9
    # passes through the band at 3 ns, leaves it again and settles after 6 ns
    means = 1.0 + sign * np.array([0.2, 0.1, 0.0, -0.02, 0.02, 0.01, 0.004, 0.002, 0.0, 0.0])
    assert settling_time(ends, means, 1.0, 5e-3) == pytest.approx(6e-9)
