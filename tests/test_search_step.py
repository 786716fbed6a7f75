import re

import numpy as np
import pytest

from measure import search_step

TAU = 4e-9


@pytest.mark.parametrize("lag", [0.3e-3, -0.05e-3])
def test_settled_input_of_an_exponential(lag):
    t = np.linspace(0.0, search_step.STEP_STOP, 51001)
    ripple = 2e-3 * np.cos(2 * np.pi * 4.9e9 * t)
    final, tau = search_step.settled_input(t, 1.7e-3 + lag * np.exp(-(t - search_step.CLK_FALL) / TAU) + ripple)
    assert final == pytest.approx(1.7e-3, abs=1e-6)
    assert tau == pytest.approx(TAU, rel=0.02)


def test_settled_input_of_a_step_fails():
    t = np.linspace(0.0, search_step.STEP_STOP, 51001)
    jump = np.where(t > search_step.CLK_FALL - 5e-9, 0.5e-3, 0.0)
    with pytest.raises(search_step.SettlingError, match="off an exponential"):
        search_step.settled_input(t, jump)


def test_settled_input_of_a_short_run_fails():
    t = np.linspace(0.0, search_step.CLK_FALL - 5e-9, 1001)
    with pytest.raises(ValueError, match="not inside the data"):
        search_step.settled_input(t, np.full_like(t, 1e-3))


def test_settling_of_unequal_lists_fails():
    with pytest.raises(search_step.SettlingError, match="settled"):
        search_step.settling_error([1e-3, 2e-3], [1e-3])
    with pytest.raises(search_step.SettlingError, match="non-finite"):
        search_step.settling_error([1e-3, np.nan], [1e-3, 2e-3])


@pytest.mark.parametrize("at_fall, settled", [([1.0e-3, 2.3e-3], [1.1e-3, 2.0e-3]), ([2.3e-3, 1.0e-3], [2.0e-3, 1.1e-3])])
def test_settling_is_the_largest_distance(at_fall, settled):
    assert search_step.settling_error(at_fall, settled) == pytest.approx(0.3e-3)


def test_clock_falls_and_rises_on_time():
    text = search_step.surroundings(30e-9, 50e-9)
    line = next(line for line in text.splitlines() if line.startswith("Vclk"))
    values = re.search(r"pulse\((.*)\)", line).group(1).split()
    assert values[1:] == ["0", "30n", "100p", "100p", "19.9n", "50n"]
    assert "CLOCK_TIMING" not in text


# wrong decisions

def test_right_decisions_count_none():
    assert search_step.wrong_decisions([1.2e-3, -0.4e-3, 0.1e-3], [True, False, True]) == (0, None)


def test_decision_against_the_input_is_wrong():
    count, largest = search_step.wrong_decisions([0.72e-3, -0.3e-3, 1.9e-3], [False, False, True])
    assert count == 1
    assert largest == pytest.approx(0.72e-3)


@pytest.mark.parametrize("settled, decisions", [
    ([0.5e-3, -0.2e-3, -3.0e-3], [False, True, False]),
    ([-3.0e-3, -0.2e-3, 0.5e-3], [False, True, False]),
])
def test_largest_wrong_input_in_either_order(settled, decisions):
    count, largest = search_step.wrong_decisions(settled, decisions)
    assert count == 2
    assert largest == pytest.approx(0.5e-3)


def test_zero_input_is_never_wrong():
    assert search_step.wrong_decisions([0.0, 0.0], [True, False]) == (0, None)


@pytest.mark.parametrize("settled, decisions, match", [
    ([1e-3, 2e-3], [True], "against 1 decisions"),
    ([], [], "0 settled"),
    ([1e-3, np.nan], [True, False], "non-finite"),
    ([1e-3, -1e-3], [1.62, 0.0], "true or false"),
])
def test_garbled_decisions_fail(settled, decisions, match):
    with pytest.raises(search_step.SettlingError, match=match):
        search_step.wrong_decisions(settled, decisions)
