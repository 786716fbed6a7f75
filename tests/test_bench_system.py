import math

import numpy as np
import pytest

from measure import bench_system
from measure.bench_gain import conversion_gain
from measure.signals import IF_HZ, RF_HZ
from logic_waves import VDD, bus, pulse
from test_trim_benches import system_timing, system_waves

GAIN = 22.5 / 8.94


def coarse(waves, step, seed=1):
    """The waves on an uneven grid of about `step`, as a simulator with that maximum step leaves them."""
    rng = np.random.default_rng(seed)
    time = waves["time"]
    grid = np.cumsum(step * rng.uniform(0.7, 1.0, int(time[-1] / (0.7 * step)) + 2))
    grid = np.concatenate(([0.0], grid[grid < time[-1]]))
    return {name: grid if name == "time" else np.interp(grid, time, wave) for name, wave in waves.items()}


def tone_waves(step):
    """RF and baseband tones computed exactly at the time points of an uneven grid."""
    timing = system_timing()
    start = bench_system.GAIN_START - 30e-9
    time = np.concatenate(([0.0], start + np.cumsum(step * np.random.default_rng(2).uniform(0.5, 1.0, int(300e-9 / (0.5 * step))))))
    time = time[time <= timing["stop"]]
    rf = 8.94e-3 * np.sin(2 * np.pi * RF_HZ * time)
    baseband = GAIN * 8.94e-3 * np.sin(2 * np.pi * IF_HZ * time + 0.4)
    return {"time": time, "v(rfp)": 0.8 + rf / 2, "v(rfn)": 0.8 - rf / 2,
            "v(bbp)": 0.5 + baseband / 2, "v(bbn)": 0.5 - baseband / 2}


# gain window on a coarse step

@pytest.mark.parametrize("step", [20e-12, 40e-12])
def test_gain_of_a_coarse_run_is_exact(step):
    waves = tone_waves(step)
    exact = 20 * math.log10(GAIN)
    assert 20 * math.log10(bench_system.system_gain(waves, bench_system.GAIN_START)) == pytest.approx(exact, abs=0.002)
    # straight lines between the points read the RF low, so the gain high
    linear = 20 * math.log10(conversion_gain(waves, start=bench_system.GAIN_START))
    assert linear - exact > (0.03 if step < 30e-12 else 0.12)


def test_repeated_time_point_is_taken_once():
    waves = tone_waves(40e-12)
    index = np.searchsorted(waves["time"], bench_system.GAIN_START + 50e-9)
    repeated = {name: np.insert(wave, index, wave[index]) for name, wave in waves.items()}
    assert bench_system.system_gain(repeated, bench_system.GAIN_START) == pytest.approx(
        bench_system.system_gain(waves, bench_system.GAIN_START), rel=1e-9)


def test_gain_window_past_the_run_fails():
    waves = tone_waves(40e-12)
    keep = waves["time"] <= bench_system.GAIN_START + 150e-9
    with pytest.raises(ValueError, match="not inside the run"):
        bench_system.system_gain({name: wave[keep] for name, wave in waves.items()}, bench_system.GAIN_START)


def test_non_finite_gain_wave_fails():
    waves = tone_waves(40e-12)
    waves["v(rfn)"][np.searchsorted(waves["time"], bench_system.GAIN_START + 10e-9)] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        bench_system.system_gain(waves, bench_system.GAIN_START)


# start-up from the same run

def test_startup_is_read_before_the_search():
    waves = coarse(system_waves(-1e-3), 20e-12)
    # the common modes move by 30 mV once the clock starts, which the start-up figures must not see
    late = 0.03 * np.clip((waves["time"] - bench_system.START_UP_END) / 100e-9, 0.0, 1.0)
    for name in ("v(outp)", "v(outn)", "v(bbp)", "v(bbn)"):
        waves[name] = waves[name] + late
    figures = bench_system.evaluate(waves, VDD)
    assert figures["outcm_v"] == pytest.approx(1.12, abs=0.1e-3)
    assert figures["bbcm_v"] == pytest.approx(0.55, abs=0.1e-3)
    assert figures["startup_drift_mv"] < 0.01
    # 60 ns times ln(1.12 V / 5 mV), less the 20 ns ramp, to within a period
    assert figures["startup_time_ns"] == pytest.approx(60 * math.log(1.12 / 5e-3) - 20, abs=0.5)


def test_test_enable_inside_the_startup_window_fails():
    waves = system_waves(-1e-3)
    timing = system_timing()
    waves["v(test_en)"] = pulse(waves["time"], bench_system.START_UP_END - 10e-9, timing["t_back"])
    with pytest.raises(ValueError, match="inside the start-up window"):
        bench_system.evaluate(waves, VDD)


def test_missing_common_mode_fails():
    waves = system_waves(-1e-3)
    del waves["v(outn)"]
    with pytest.raises(KeyError):
        bench_system.evaluate(waves, VDD)
