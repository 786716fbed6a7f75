"""Decision time of the comparator alone at +1 mV and -1 mV."""

import os

import numpy as np

from measure.raw import read_raw

NEEDED = ("time", "v(vdd)", "v(clk)", "v(dec)", "v(bbp)", "v(bbn)", "v(x1.xp)", "v(x1.xn)")

# the first cycle only sets DEC, the second and third are measured
CYCLES = 3
MEASURED = (1, 2)

# a differential input outside this band means the deck drove something else
INPUT_BAND = (0.5e-3, 2e-3)

# A decision of the wrong sign is printed as 1000 ns, far over any bound, so that
# the row fails on the figure itself.
WRONG_SIGN_NS = 1000.0


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, interpolated."""
    above = wave > level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[steps]) / (wave[steps + 1] - wave[steps])
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def decisions(plot):
    for name in NEEDED:
        if name not in plot:
            raise ValueError(f"the run saved no vector {name}")
    time = np.asarray(plot["time"], dtype=float).real
    if time.size < 100 or np.any(np.diff(time) <= 0):
        raise ValueError("the time axis is short or not increasing")
    waves = {name: np.asarray(plot[name]).real for name in NEEDED[1:]}
    vdd = float(np.median(waves["v(vdd)"]))
    if not 1.5 < vdd < 2.1:
        raise ValueError(f"VDD reads {vdd:.3f} V")
    half = vdd / 2

    falls = crossings(time, waves["v(clk)"], half, rising=False)
    rises = crossings(time, waves["v(clk)"], half, rising=True)
    if falls.size != CYCLES or rises.size != CYCLES:
        raise ValueError(f"CLK falls {falls.size} and rises {rises.size} times, not {CYCLES}")

    results = []
    for cycle in MEASURED:
        fall, rise = falls[cycle], rises[cycle]
        if not fall < rise:
            raise ValueError(f"CLK rises before it falls in cycle {cycle + 1}")
        vin = float(np.interp(fall, time, waves["v(bbp)"] - waves["v(bbn)"]))
        if not INPUT_BAND[0] <= abs(vin) <= INPUT_BAND[1]:
            raise ValueError(f"the input is {1e3 * vin:.3f} mV in cycle {cycle + 1}")
        high = vin > 0

        dec_at_rise = float(np.interp(rise, time, waves["v(dec)"]))
        window = (time >= fall) & (time <= rise)
        edges = crossings(time[window], waves["v(dec)"][window], half, rising=high)
        right = (dec_at_rise > half) == high
        delay = float(edges[0] - fall) if right and edges.size else None

        low = min(float(np.min(waves[name][window])) for name in ("v(x1.xp)", "v(x1.xn)"))
        results.append({"input": vin, "right": right, "delay": delay, "drains_low": low})
    return results


def decision_figures(plot):
    results = decisions(plot)
    slowest = 0.0
    for result in results:
        if result["delay"] is None:
            slowest = WRONG_SIGN_NS
        else:
            slowest = max(slowest, 1e9 * result["delay"])
    return {
        "decision_ns": slowest,
        "drains_low_mv": 1e3 * min(result["drains_low"] for result in results),
    }


def figures(run_dir):
    return decision_figures(read_raw(os.path.join(run_dir, "comp_decision.raw")))
