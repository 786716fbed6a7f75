import numpy as np
import pytest

from measure.tone import tone_fit, tone_fit_part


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



def compressed_tone(t, amplitude=0.5, phase=-2.1):
    """A clipped differential tone with odd harmonics to the 7th, a dc and LO ripple."""
    v = 0.0004 + amplitude * np.cos(2 * np.pi * 5e6 * t + phase)
    for order, size in ((3, -0.02), (5, 0.004), (7, -0.001)):
        v += size * amplitude * np.cos(order * (2 * np.pi * 5e6 * t + phase))
    return v + 3e-4 * np.sin(2 * np.pi * 4.905e9 * t)


@pytest.mark.parametrize("start", [50e-9, 83e-9])
def test_half_period_of_a_compressed_tone(start):
    t = uneven_grid(300e-9, 60000)
    amplitude, phase, dc = tone_fit_part(t, compressed_tone(t), 5e6, start, 100e-9, (3, 5, 7))
    assert amplitude == pytest.approx(0.5, rel=2e-4)
    assert phase == pytest.approx(-2.1, abs=2e-4)
    assert dc == pytest.approx(0.0004, abs=2e-5)


def test_part_of_a_period_small_tone():
    t = uneven_grid(300e-9, 60000)
    v = 0.9 + 0.0224 * np.cos(2 * np.pi * 5e6 * t + 0.7) + 2e-5 * np.sin(2 * np.pi * 4.905e9 * t)
    amplitude, phase, dc = tone_fit_part(t, v, 5e6, 40e-9, 40e-9)
    assert amplitude == pytest.approx(0.0224, rel=1e-3)
    assert phase == pytest.approx(0.7, abs=1e-3)
    assert dc == pytest.approx(0.9, abs=1e-5)


def test_part_of_a_period_gain_and_inversion():
    t = uneven_grid(300e-9, 60000)
    source = 0.01 * np.cos(2 * np.pi * 5e6 * t + 0.4)
    a_in, p_in, _ = tone_fit_part(t, source, 5e6, 50e-9, 40e-9)
    a_out, p_out, _ = tone_fit_part(t, -2.0 * source + 0.3, 5e6, 50e-9, 40e-9)
    assert a_out / a_in == pytest.approx(2.0, rel=1e-4)
    assert np.cos(p_out - p_in) == pytest.approx(-1.0, abs=1e-6)


def test_part_of_a_period_agrees_with_whole_periods():
    t = uneven_grid(1e-6, 40000)
    v = 0.9 + 0.0123 * np.cos(2 * np.pi * 5e6 * t - 2.1)
    whole = tone_fit(t, v, 5e6, 0.2e-6, 1)
    part = tone_fit_part(t, v, 5e6, 0.2e-6, 40e-9)
    assert part == pytest.approx(whole, rel=1e-4, abs=1e-6)


def test_unfitted_harmonics_spoil_the_part_fit():
    t = uneven_grid(300e-9, 60000)
    amplitude = tone_fit_part(t, compressed_tone(t), 5e6, 50e-9, 100e-9)[0]
    assert abs(amplitude / 0.5 - 1) > 0.005


@pytest.mark.parametrize("width, harmonics", [(20e-9, ()), (40e-9, (3,)), (60e-9, (3, 5, 7)), (100e-9, (2, 3))])
def test_part_window_too_short(width, harmonics):
    t = uneven_grid(300e-9, 60000)
    with pytest.raises(ValueError, match="too short"):
        tone_fit_part(t, compressed_tone(t), 5e6, 50e-9, width, harmonics)


def test_part_window_past_data():
    t = uneven_grid(100e-9, 20000)
    with pytest.raises(ValueError, match="not inside"):
        tone_fit_part(t, compressed_tone(t), 5e6, 70e-9, 40e-9)


@pytest.mark.parametrize("harmonics", [(1,), (3, 3), (0,)])
def test_part_harmonics_must_be_multiples(harmonics):
    t = uneven_grid(300e-9, 60000)
    with pytest.raises(ValueError, match="harmonics"):
        tone_fit_part(t, compressed_tone(t), 5e6, 50e-9, 100e-9, harmonics)


def test_part_garbled_input():
    t = uneven_grid(300e-9, 60000)
    v = compressed_tone(t)
    v[500] = np.inf
    with pytest.raises(ValueError, match="non-finite"):
        tone_fit_part(t, v, 5e6, 50e-9, 40e-9)
    with pytest.raises(ValueError, match="shape"):
        tone_fit_part(t, v[:-3], 5e6, 50e-9, 40e-9)
    with pytest.raises(ValueError, match="width"):
        tone_fit_part(t, compressed_tone(t), 5e6, 50e-9, -40e-9)
