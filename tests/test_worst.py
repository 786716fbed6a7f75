import math

import pytest

from measure.worst import worst


@pytest.mark.parametrize("values", [[1.5, -3.0, 2.0], [2.0, -3.0, 1.5], [-3.0, 2.0, 1.5]])
def test_picks_in_any_order(values):
    assert worst(values, "max") == 2.0
    assert worst(values, "min") == -3.0
    assert worst(values, "abs") == -3.0


@pytest.mark.parametrize("values", [[4.0, -1.0], [-1.0, 4.0]])
def test_abs_keeps_positive_sign(values):
    assert worst(values, "abs") == 4.0


def test_bad_input():
    with pytest.raises(ValueError, match="no values"):
        worst([], "max")
    with pytest.raises(ValueError, match="non-finite"):
        worst([1.0, math.nan], "max")
    with pytest.raises(ValueError, match="sense"):
        worst([1.0], "mean")
