"""Injection sizing, cycles to DONE and distance to the best code from the search bench."""

from measure.levels import bus_value, crossing
from measure.offset import mean_over_periods
from measure.signals import CLOCK_PERIOD, CODE_BITS, LO_PERIOD, TRIM_BITS
from measure.worst import worst

# offsets at the written-back code and the one above, over the last 12 LO periods (4.9 ns)
# of each 30 ns slot
OFFSET_PERIODS = 12

# sizing runs: code 32 in normal mode, each from its own operating point, with the
# offset taken as in the trim bench's normal-mode runs. The injection is a difference
# of two offsets at the same step, so a 40 ps step serves.
SIZING_SAVED = "v(bbp) v(bbn)"
SIZING_STEP = "40p"
SIZING_STOP = 40e-9
SIZING_PERIODS = 24

# the line of benches/search.sp that benches/search.py replaces with the sized currents
INJECTION_LINE = ".param iinj_pos=0 iinj_neg=0"


def sizing_raw(index):
    return f"sizing_{index:02d}.raw"


def sizing_offset(waves):
    differential = waves["v(bbp)"] - waves["v(bbn)"]
    return mean_over_periods(waves["time"], differential, LO_PERIOD, SIZING_STOP, SIZING_PERIODS)


def sized_current(trial, made, target):
    """Current that makes `target` of offset, from the offset `made` by the trial current (one sign)."""
    if not (trial > 0 and target > 0):
        raise ValueError(f"trial current {trial!r} and target {target!r} must be positive")
    if not made > 0.25 * target:
        raise ValueError(f"{1e6 * trial:.3g} uA made {1e3 * made:.3f} mV, not an offset of the injected sign")
    return trial * target / made


def injection_figures(positive, negative, made_pos, made_neg, target):
    """Sized currents and the offsets that they made, measured again."""
    return {
        "iinj_pos_ua": 1e6 * positive,
        "iinj_neg_ua": 1e6 * negative,
        "injected_pos_mv": 1e3 * made_pos,
        "injected_neg_mv": 1e3 * made_neg,
        "injection_error_mv": 1e3 * worst([abs(made_pos - target), abs(-made_neg - target)], "max"),
    }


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
    """One search: cycles from TEST_EN to DONE, the code, the best code, and the offset and step there."""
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
    return (t_done - t_test) / CLOCK_PERIOD, code, best, offset, offset_above - offset, t_end


def evaluate(waves, vdd):
    time = waves["time"]
    differential = waves["v(bbp)"] - waves["v(bbn)"]

    cycles_pos, code_pos, best_pos, residual_pos, step_pos, t_end = search(time, waves, differential, 0, vdd)
    cycles_neg, code_neg, best_neg, residual_neg, step_neg, _ = search(time, waves, differential, t_end, vdd)

    return {
        "done_cycles": worst([cycles_pos, cycles_neg], "max"),
        "code_error": worst([abs(code_pos - best_pos), abs(code_neg - best_neg)], "max"),
        "code_pos": code_pos,
        "best_pos": best_pos,
        "code_neg": code_neg,
        "best_neg": best_neg,
        "residual_pos_mv": 1e3 * residual_pos,
        "step_pos_mv": 1e3 * step_pos,
        "residual_neg_mv": 1e3 * residual_neg,
        "step_neg_mv": 1e3 * step_neg,
    }
