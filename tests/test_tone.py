import numpy as np
import pytest

from measure.tone import tone_fit


def uneven_grid(stop, count, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def test_known_tone():
    t = uneven_grid(1e-6, 40000)
    v = 0.9 + 0.0123 * np.cos(2 * np.pi * 5e6 * t - 2.1) + 0.004 * np.cos(2 * np.pi * 10e6 * t)
    amplitude, phase, dc = tone_fit(t, v, 5e6, 0.2e-6, 3)
    assert amplitude == pytest.approx(0.0123, rel=1e-4)
    assert phase == pytest.approx(-2.1, abs=1e-3)
    assert dc == pytest.approx(0.9, abs=1e-6)


def test_gain_and_inversion():
    t = uneven_grid(1e-6, 40000)
    source = 0.01 * np.cos(2 * np.pi * 5e6 * t + 0.4)
    output = -2.0 * source + 0.3
    a_in, p_in, _ = tone_fit(t, source, 5e6, 0.4e-6, 2)
    a_out, p_out, dc_out = tone_fit(t, output, 5e6, 0.4e-6, 2)
    assert a_out / a_in == pytest.approx(2.0, rel=1e-4)
    assert np.cos(p_out - p_in) == pytest.approx(-1.0, abs=1e-6)
    assert dc_out == pytest.approx(0.3, abs=1e-6)


def test_quarter_period_delay_is_minus_ninety_degrees():
    t = uneven_grid(1e-6, 40000)
    v = np.sin(2 * np.pi * 5e6 * t)
    _, phase, _ = tone_fit(t, v, 5e6, 0.0, 4)
    assert np.degrees(phase) == pytest.approx(-90.0, abs=0.05)


def test_window_past_data():
    t = uneven_grid(1e-6, 2000)
    v = np.cos(2 * np.pi * 5e6 * t)
    with pytest.raises(ValueError, match="not inside"):
        tone_fit(t, v, 5e6, 0.5e-6, 3)
    with pytest.raises(ValueError, match="not inside"):
        tone_fit(t, v, 5e6, -0.1e-6, 1)


@pytest.mark.parametrize("periods", [0, 2.5, -1])
def test_periods_must_be_whole(periods):
    t = uneven_grid(1e-6, 2000)
    with pytest.raises(ValueError, match="whole"):
        tone_fit(t, np.cos(2 * np.pi * 5e6 * t), 5e6, 0.0, periods)


def test_garbled_input():
    t = uneven_grid(1e-6, 2000)
    v = np.cos(2 * np.pi * 5e6 * t)
    v[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        tone_fit(t, v, 5e6, 0.0, 2)
    with pytest.raises(ValueError, match="shape"):
        tone_fit(t, v[:-1], 5e6, 0.0, 2)
