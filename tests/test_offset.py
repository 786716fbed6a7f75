import numpy as np
import pytest

from measure.offset import mean_over_periods

PERIOD = 1 / 2.45e9


def stepped(first, second):
    """Ripple at the LO period on an offset that steps from first to second at 20 ns."""
    t = np.sort(np.random.default_rng(5).uniform(0, 40e-9, 60000))
    t = np.concatenate(([0.0], t, [40e-9]))
    offset = np.where(t < 20e-9, first, second)
    ripple = 0.02 * np.cos(2 * np.pi * t / PERIOD + 0.3) + 0.005 * np.cos(4 * np.pi * t / PERIOD)
    return t, offset + ripple


@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_signed_offsets_both_orders(first, second):
    t, v = stepped(first, second)
    assert mean_over_periods(t, v, PERIOD, 19.9e-9, 20) == pytest.approx(first, abs=2e-5)
    assert mean_over_periods(t, v, PERIOD, 39.9e-9, 20) == pytest.approx(second, abs=2e-5)


def test_weighting_by_time_not_by_sample():
    t = np.array([0.0, 1e-9, 1.001e-9, 1.002e-9, 1.003e-9, 2e-9])
    v = np.array([1.0, 1.0, 0.0, 0.0, 0.0, 0.0])
    assert mean_over_periods(t, v, 1e-9, 2e-9, 2) == pytest.approx(0.5, abs=1e-3)


def test_window_outside_data():
    t, v = stepped(1e-3, 1e-3)
    with pytest.raises(ValueError, match="not inside"):
        mean_over_periods(t, v, PERIOD, 1e-9, 10)
    with pytest.raises(ValueError, match="not inside"):
        mean_over_periods(t, v, PERIOD, 41e-9, 2)


def test_garbled_input():
    t, v = stepped(1e-3, 1e-3)
    with pytest.raises(ValueError, match="monotonic"):
        mean_over_periods(t[::-1], v, PERIOD, 30e-9, 2)
    with pytest.raises(ValueError, match="whole"):
        mean_over_periods(t, v, PERIOD, 30e-9, 1.5)
