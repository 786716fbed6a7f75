"""DAC feed and unit currents from the dac_unit operating point."""

import os

from measure.raw import read_raw

CURRENTS = ("idac", "feed", "unit_fixed", "unit_lsb", "unit_msb", "unit_ref", "half_ref")


def unit_figures(plot):
    if "operating point" not in plot.plotname.lower():
        raise ValueError(f"expected an operating point, got plot {plot.plotname!r}")
    currents = {}
    for name in CURRENTS:
        if name not in plot:
            raise ValueError(f"operating point has no vector {name}")
        values = plot[name]
        if len(values) != 1:
            raise ValueError(f"{name} holds {len(values)} points, not one")
        value = float(values[0].real)
        # Every current here flows in its device's forward direction, so a sign slip shows.
        if not value > 0:
            raise ValueError(f"{name} is {value:.4g} A, not a positive current")
        currents[name] = value

    unit = currents["unit_fixed"]
    return {
        "idac_ua": 1e6 * currents["idac"],
        "feed_ua": 1e6 * currents["feed"],
        "unit_ua": 1e6 * unit,
        "unit_lsb_ua": 1e6 * currents["unit_lsb"],
        "unit_msb_ua": 1e6 * currents["unit_msb"],
        "unit_ref_ua": 1e6 * currents["unit_ref"],
        "half_ref_ua": 1e6 * currents["half_ref"],
        "idac_units": currents["idac"] / unit,
        "feed_ratio": currents["idac"] / currents["feed"],
    }


def figures(run_dir):
    return unit_figures(read_raw(os.path.join(run_dir, "dac_unit.raw")))
