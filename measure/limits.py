"""Bounds from the locked limits file, so that a bench never keeps a copy of one."""

import os
import tomllib

LIMITS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "lugmix.limits.toml")


def bound(row, key, path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    for spec in limits.get("spec", []):
        if spec.get("name") == row:
            if key not in spec:
                raise KeyError(f"row {row} has no {key} in {path}")
            return float(spec[key])
    raise KeyError(f"no row {row} in {path}")
