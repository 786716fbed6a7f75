"""Cycles to DONE and distance to the best code from the search bench."""

import os

from measure.levels import bus_value, crossing
from measure.offset import mean_over_periods
from measure.raw import read_raw
from measure.signals import CLOCK_PERIOD, CODE_BITS, LO_PERIOD, TRIM_BITS
from measure.worst import worst

OFFSET_PERIODS = 50


def best_code(code, offset, offset_above):
    """Code nearest the zero crossing, from the offsets at `code` and `code + 1`."""
    step = offset_above - offset
    if step <= 0:
        raise ValueError(f"offset falls from code {code} to {code + 1} ({1e3 * offset:.3f} to {1e3 * offset_above:.3f} mV)")
    return min(63, max(0, round(code - offset / step)))


def next_fall(time, wave, level, after):
    """The request for the code above ends at its falling edge, or with the run."""
    falls = time[(time > after) & (wave < level)]
    return float(falls[0]) if falls.size else float(time[-1])


def search(time, waves, differential, after, vdd):
    """One search: cycles from TEST_EN to DONE, the code, and the best code."""
    t_test = crossing(time, waves["v(test_en)"], vdd / 2, after=after)
    t_done = crossing(time, waves["v(done)"], vdd / 2, after=t_test)
    t_back = crossing(time, waves["v(test_en)"], vdd / 2, after=t_done, rising=False)
    t_next = crossing(time, waves["v(trim_step)"], vdd / 2, after=t_back)
    t_end = next_fall(time, waves["v(trim_step)"], vdd / 2, t_next)

    code = bus_value(time, [waves[name] for name in CODE_BITS], t_done + 1e-9, vdd)
    written = bus_value(time, [waves[name] for name in TRIM_BITS], t_next - 1e-9, vdd)
    above = bus_value(time, [waves[name] for name in TRIM_BITS], t_end - 1e-9, vdd)
    if written != code or above != code + 1:
        raise ValueError(f"tester wrote {written} and {above} after searching {code}")

    offset = mean_over_periods(time, differential, LO_PERIOD, t_next, OFFSET_PERIODS)
    offset_above = mean_over_periods(time, differential, LO_PERIOD, t_end, OFFSET_PERIODS)
    best = best_code(code, offset, offset_above)
    return (t_done - t_test) / CLOCK_PERIOD, code, best, t_end


def figures(run_dir):
    return evaluate(read_raw(os.path.join(run_dir, "search.raw")), float(os.environ["SIGNOFF_VDD"]))


def evaluate(waves, vdd):
    time = waves["time"]
    differential = waves["v(bbp)"] - waves["v(bbn)"]

    cycles_pos, code_pos, best_pos, t_end = search(time, waves, differential, 0, vdd)
    cycles_neg, code_neg, best_neg, _ = search(time, waves, differential, t_end, vdd)

    return {
        "done_cycles": worst([cycles_pos, cycles_neg], "max"),
        "code_error": worst([abs(code_pos - best_pos), abs(code_neg - best_neg)], "max"),
        "code_pos": code_pos,
        "best_pos": best_pos,
        "code_neg": code_neg,
        "best_neg": best_neg,
    }
