import math
import pathlib
import re

import numpy as np
import pytest

from measure import bench_system
from measure.bench_gain import IF_PERIODS, RF_PERIODS
from measure.levels import bus_value, crossing
from measure.signals import IF_HZ, LO_PERIOD, RF_HZ
from logic_waves import VDD, bus, edge, pulse

STEP = 10e-12


# edges and buses

def test_crossing_rising_and_falling():
    t = np.arange(0, 20e-9, STEP)
    wave = pulse(t, 5e-9, 12e-9)
    assert crossing(t, wave, VDD / 2) == pytest.approx(5e-9, abs=1e-12)
    assert crossing(t, wave, VDD / 2, rising=False) == pytest.approx(12e-9, abs=1e-12)
    with pytest.raises(ValueError, match="no rising crossing"):
        crossing(t, wave, VDD / 2, after=13e-9)


def test_bus_order_and_levels():
    t = np.arange(0, 10e-9, STEP)
    assert bus_value(t, bus(t, [(0, 0b100000)]), 5e-9, VDD) == 32
    assert bus_value(t, bus(t, [(0, 0b000001)]), 5e-9, VDD) == 1
    half = [np.full_like(t, VDD / 2)] + bus(t, [(0, 0)], bits=5)
    with pytest.raises(ValueError, match="not a logic level"):
        bus_value(t, half, 5e-9, VDD)


# system bench

SYSTEM_DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "system.sp"
UNITS = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def seconds(text):
    return float(text[:-1]) * UNITS[text[-1]]


def system_timing():
    """TEST_EN edges, tone start and stop time as the system deck sets them."""
    deck = SYSTEM_DECK.read_text()
    timing = {name: seconds(value) for name, value in re.findall(r"^\.param (t_\w+)=(\S+)$", deck, re.M)}
    timing["stop"] = seconds(re.search(r"^tran \S+ (\S+) ", deck, re.M).group(1))
    return timing


def test_system_deck_timing_matches_measurement():
    timing = system_timing()
    assert timing["t_tone"] == pytest.approx(bench_system.T_TONE, abs=1e-12)
    offset_start = bench_system.T_TONE - bench_system.OFFSET_PERIODS * LO_PERIOD
    assert offset_start - timing["t_back"] > 19e-9 - 1e-12
    assert bench_system.GAIN_START - timing["t_tone"] > 25e-9 - 1e-12
    assert bench_system.GAIN_START + RF_PERIODS / RF_HZ <= timing["stop"]
    assert bench_system.GAIN_START + IF_PERIODS / IF_HZ <= timing["stop"]


def system_waves(offset_after, trim_code=21, code=21):
    timing = system_timing()
    t_test, t_back, t_tone = timing["t_test"], timing["t_back"], timing["t_tone"]
    t_done = t_test + 350.5e-9
    t = np.arange(0, timing["stop"], STEP)
    tone = t >= t_tone
    rf = np.where(tone, 8.94e-3 * np.sin(2 * np.pi * 2.455e9 * t), 0.0)
    baseband = np.where(tone, 22.5e-3 * np.sin(2 * np.pi * 5e6 * t), 0.0)
    differential = np.where(t < t_back, 20e-3, offset_after) + baseband
    # common modes settled well before the start-up window ends
    output_cm = 1.12 - 1.12 * np.exp(-t / 60e-9)
    baseband_cm = 0.55 - 0.55 * np.exp(-t / 60e-9)
    waves = {
        "time": t,
        "v(outp)": output_cm + differential / 4,
        "v(outn)": output_cm - differential / 4,
        "v(bbp)": baseband_cm + differential / 2,
        "v(bbn)": baseband_cm - differential / 2,
        "v(rfp)": 0.8 + rf / 2,
        "v(rfn)": 0.8 - rf / 2,
        "v(test_en)": pulse(t, t_test, t_back),
        "v(done)": pulse(t, t_done, t_back),
    }
    for name, wave in zip([f"v(code{b})" for b in range(5, -1, -1)], bus(t, [(0, 32), (t_done - 0.2e-9, code), (t_back, 32)])):
        waves[name] = wave
    for name, wave in zip([f"v(trim{b})" for b in range(5, -1, -1)], bus(t, [(0, 32), (t_done + 0.3e-9, trim_code)])):
        waves[name] = wave
    return waves


def test_system_gain_and_offsets():
    figures = bench_system.evaluate(system_waves(-2e-3), VDD)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(22.5 / 8.94), abs=0.02)
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=0.05)
    assert figures["offset_before_mv"] == pytest.approx(20.0, abs=0.05)
    assert figures["done_cycles"] == pytest.approx(7.01, abs=0.002)
    assert figures["code"] == 21 and figures["trim_code"] == 21


@pytest.mark.parametrize("offset", [6.5e-3, -6.5e-3])
def test_system_prints_no_gain_when_untrimmed(offset):
    figures = bench_system.evaluate(system_waves(offset), VDD)
    assert "gain_db" not in figures
    assert figures["offset_mv"] == pytest.approx(1e3 * offset, abs=0.05)
    assert figures["writeback_offset_mv"] == pytest.approx(6.5, abs=0.05)


def test_system_prints_no_gain_when_trim_differs():
    figures = bench_system.evaluate(system_waves(-1e-3, trim_code=42), VDD)
    assert "gain_db" not in figures


def test_system_missing_done_fails():
    waves = system_waves(-1e-3)
    waves["v(done)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="no rising crossing"):
        bench_system.evaluate(waves, VDD)
