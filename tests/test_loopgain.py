import numpy as np
import pytest
from scipy.optimize import brentq

from measure.loopgain import phase_margin, tian_loop_gain
from measure.raw import read_raw
from ngspice_cases import run_case


def two_pole(freq, dc_gain=1000.0, first=1e4, second=5e6):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def test_two_pole_margin():
    freq = np.logspace(2, 9, 300)
    unity = brentq(lambda f: abs(two_pole(f)) - 1, 1e4, 1e9)
    expected = 180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / 5e6))
    margin, found = phase_margin(freq, two_pole(freq))
    assert found == pytest.approx(unity, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert expected == pytest.approx(38.76, abs=0.01)


def test_three_pole_margin_goes_negative():
    freq = np.logspace(2, 9, 400)
    gain = two_pole(freq, second=1e6) / (1 + 1j * freq / 2e6)
    margin, _ = phase_margin(freq, gain)
    assert margin < 0


def test_picks_smallest_margin_over_several_crossings():
    freq = np.logspace(2, 9, 600)
    # |T| dips through one, rises above it on a resonance and falls again
    resonance = 1 / (1 + 1j * 0.05 * freq / 2e7 - (freq / 2e7) ** 2)
    gain = two_pole(freq, dc_gain=100.0, first=1e5, second=1e9) * resonance * 0.2
    magnitude = np.abs(gain)
    assert np.count_nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1)) == 2
    margin, unity = phase_margin(freq, gain)
    assert unity > 1e7
    assert margin < 30


def test_inverted_loop_is_refused():
    freq = np.logspace(2, 9, 300)
    with pytest.raises(ValueError, match="orientation"):
        phase_margin(freq, -two_pole(freq))


def test_no_unity_crossing():
    freq = np.logspace(2, 9, 300)
    with pytest.raises(ValueError, match="never falls"):
        phase_margin(freq, 0.5 * two_pole(freq) / 1000)
    with pytest.raises(ValueError, match="never falls"):
        phase_margin(freq[:50], two_pole(freq[:50]))


def test_garbled_input():
    freq = np.logspace(2, 9, 300)
    gain = two_pole(freq)
    gain[7] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        phase_margin(freq, gain)
    with pytest.raises(ValueError, match="one length"):
        phase_margin(freq[:-1], two_pole(freq))
    with pytest.raises(ValueError, match="rising"):
        phase_margin(freq[::-1], two_pole(freq[::-1]))


def test_tian_on_network_model():
    # driver: v_y = a v_x - z_out i, input network draws y_in v_x
    freq = np.logspace(3, 9, 50)
    a = -500 / (1 + 1j * freq / 1e5)
    z_out = 2e3 / (1 + 1j * freq / 3e7)
    y_in = 1 / 20e3 + 1j * 2 * np.pi * freq * 0.2e-12
    expected = -a / (1 + z_out * y_in)

    denominator = 1 - a + z_out * y_in
    v_voltage = 1 / denominator
    v_current = z_out / denominator
    # i(vprobe) flows from x through the probe to y
    i_voltage = -y_in * v_voltage
    i_current = 1 - y_in * v_current
    found = tian_loop_gain(v_voltage, i_voltage, v_current, i_current)
    assert np.max(np.abs(found / expected - 1)) < 1e-9


def test_tian_in_ngspice(tmp_path):
    folder = run_case("tian_loop.cir", tmp_path)
    voltage_run = read_raw(folder / "voltage_run.raw")
    current_run = read_raw(folder / "current_run.raw")
    found = tian_loop_gain(voltage_run["v(x)"], voltage_run["i(vprobe)"],
                           current_run["v(x)"], current_run["i(vprobe)"])
    expected = voltage_run["v(fbo)"]
    assert np.max(np.abs(found / expected - 1)) < 1e-6
    margin, unity = phase_margin(voltage_run["frequency"], found)
    assert margin == pytest.approx(45.38, abs=0.05)
    assert unity == pytest.approx(40.29e6, rel=1e-3)


def test_tian_shape_mismatch():
    with pytest.raises(ValueError, match="one length"):
        tian_loop_gain(np.ones(3), np.ones(3), np.ones(3), np.ones(2))
