"""Worst of a set of figures."""

import math


def worst(values, sense):
    """Largest ('max'), smallest ('min') or largest-magnitude value with its sign ('abs')."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"non-finite value among {values}")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    if sense == "abs":
        return max(values, key=abs)
    raise ValueError(f"sense must be 'max', 'min' or 'abs', not {sense!r}")
