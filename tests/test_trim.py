import numpy as np
import pytest

from benches import trim
from measure.raw import RawFileError, read_raw
from rawfiles import write_raw

VDD = 1.62
STEP = 2.2e-3


TAU = 4e-9


def window_lag(lag):
    """How far the 8-period mean before the CLK fall sits from the final value, for a lag at the fall."""
    width = trim.SETTLED_PERIODS * trim.LO_PERIOD
    return lag * TAU / width * (np.exp(width / TAU) - 1)


def run_file(path, code, offset, dec=None, decide_at=None, lag=None, stop=trim.STOP, test_en=False, clock=False):
    """One run at a code, with LO ripple on the output and the comparator's nodes.

    With lag the output is still settling, lag away from offset at the CLK fall.
    test_en and clock give the mode, which a search step has and the normal runs have not.
    """
    t = np.linspace(0.0, stop, int(round(stop / 1e-12)) + 1)
    ripple = 2e-3 * np.cos(2 * np.pi * 4.9e9 * t)
    level = np.full_like(t, offset)
    if lag is not None:
        level = offset + lag * np.exp(-(t - trim.CLK_FALL) / TAU)
    vectors = {"time": t, "v(bbp)": 0.55 + (level + ripple) / 2, "v(bbn)": 0.55 - (level + ripple) / 2}
    for bit in range(trim.BITS):
        vectors[f"v(d{bit})"] = np.full_like(t, VDD if code >> bit & 1 else 0.0)
    vectors["v(dec)"] = np.full_like(t, VDD if dec else 0.0)
    low_phase = (t > trim.CLK_FALL) & (t < trim.CLK_RISE)
    vectors["v(clk)"] = np.where(low_phase, 0.0, VDD) if clock else np.zeros_like(t)
    vectors["v(test_en)"] = np.full_like(t, VDD if test_en else 0.0)
    high = np.zeros_like(t)
    if decide_at is not None:
        high = np.where(t > trim.CLK_FALL + decide_at, VDD, 0.0)
    vectors["v(x1.xcomp.op)"] = np.zeros_like(t) if dec else high
    vectors["v(x1.xcomp.on)"] = high if dec else np.zeros_like(t)
    write_raw(path, vectors)


def searched(folder, untrimmed, comparator_offset=0.0, lag=None, step_stop=trim.STEP_STOP):
    """Write the runs of an ideal search, with the output linear in the code.

    lag maps a step number to how far its input at the CLK fall is from its settled value.
    step_stop ends every step early, as the deck does once the latch has decided.
    """
    lag = lag or {}

    def output(code):
        return untrimmed + STEP * (code - 32)

    run_file(folder / "untrimmed.raw", 32, output(32))
    code = 0
    for step in range(trim.BITS):
        trial = code | 1 << (trim.BITS - 1 - step)
        dec = output(trial) > comparator_offset
        run_file(
            folder / f"step{step + 1}.raw", trial, output(trial), dec,
            decide_at=3e-9, lag=lag.get(step + 1), stop=step_stop, test_en=True, clock=True,
        )
        if not dec:
            code = trial
    run_file(folder / "residual.raw", code, output(code))
    return code, output(code)


@pytest.mark.parametrize("untrimmed", [23.3e-3, -41.1e-3, 0.7e-3, -0.7e-3])
def test_search_replay(tmp_path, untrimmed):
    code, residual = searched(tmp_path, untrimmed)
    figures = trim.evaluate(tmp_path, VDD)
    assert figures["final_code"] == code
    assert -STEP < residual <= 0
    assert figures["residual_mv"] == pytest.approx(1e3 * residual, abs=1e-3)
    assert figures["untrimmed_mv"] == pytest.approx(1e3 * untrimmed, abs=1e-3)
    assert figures["search_step_mv"] == pytest.approx(1e3 * STEP, abs=1e-3)
    assert figures["decision_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["undecided_steps"] == 0
    assert figures["settling_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["wrong_decisions"] == 0
    assert "wrong_input_mv" not in figures


@pytest.mark.parametrize("lag", [{2: -0.4e-3, 5: 0.15e-3}, {2: 0.15e-3, 5: -0.4e-3}])
def test_settling_is_the_worst_step(tmp_path, lag):
    searched(tmp_path, 3.3e-3, lag=lag)
    figures = trim.evaluate(tmp_path, VDD)
    assert figures["settling_mv"] == pytest.approx(1e3 * window_lag(0.4e-3), rel=0.01)


def test_comparator_offset_moves_the_code(tmp_path):
    code, residual = searched(tmp_path, 5.1e-3, comparator_offset=3e-3)
    figures = trim.evaluate(tmp_path, VDD)
    assert figures["final_code"] == code
    assert figures["residual_mv"] == pytest.approx(1e3 * residual, abs=1e-3)
    assert residual > 0


def test_steps_ended_once_decided(tmp_path):
    code, residual = searched(tmp_path, -12.4e-3, step_stop=trim.CLK_FALL + 3e-9 + trim.DEC_SETTLE)
    figures = trim.evaluate(tmp_path, VDD)
    assert figures["final_code"] == code
    assert figures["residual_mv"] == pytest.approx(1e3 * residual, abs=1e-3)
    assert figures["decision_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["undecided_steps"] == 0


def test_step_ended_undecided_fails(tmp_path):
    searched(tmp_path, 10e-3)
    path = tmp_path / "step2.raw"
    run_file(path, applied(read_raw(path)), 0.0, dec=True, stop=trim.CLK_FALL + 4e-9, test_en=True, clock=True)
    with pytest.raises(trim.TrimError, match="step 2 ends at 34.00 ns with the latch undecided"):
        trim.evaluate(tmp_path, VDD)


def test_step_ended_before_the_clock_fall_fails(tmp_path):
    searched(tmp_path, 10e-3)
    path = tmp_path / "step5.raw"
    run_file(path, applied(read_raw(path)), 0.0, decide_at=1e-9, stop=trim.CLK_FALL - 2e-9, test_en=True, clock=True)
    with pytest.raises(trim.TrimError, match="before the CLK fall"):
        trim.evaluate(tmp_path, VDD)


def misjudged_inputs(untrimmed, comparator_offset):
    """Test-mode inputs of the steps that a comparator with this offset gets wrong."""
    code, wrong = 0, []
    for step in range(trim.BITS):
        trial = code | 1 << (trim.BITS - 1 - step)
        value = untrimmed + STEP * (trial - 32)
        dec = value > comparator_offset
        if dec != (value > 0):
            wrong.append(value)
        if not dec:
            code = trial
    return wrong


@pytest.mark.parametrize("untrimmed, comparator_offset, count", [(5.1e-3, 3e-3, 2), (-4.7e-3, -1.5e-3, 1)])
def test_wrong_decisions_are_counted(tmp_path, untrimmed, comparator_offset, count):
    wrong = misjudged_inputs(untrimmed, comparator_offset)
    assert len(wrong) == count
    searched(tmp_path, untrimmed, comparator_offset=comparator_offset)
    figures = trim.evaluate(tmp_path, VDD)
    assert figures["wrong_decisions"] == count
    assert figures["wrong_input_mv"] == pytest.approx(1e3 * max(abs(value) for value in wrong), abs=1e-3)


def test_residual_at_another_code_fails(tmp_path):
    code, residual = searched(tmp_path, 10e-3)
    run_file(tmp_path / "residual.raw", code + 1, residual + STEP)
    with pytest.raises(trim.TrimError, match="recorded decisions"):
        trim.evaluate(tmp_path, VDD)


def test_missing_step_fails(tmp_path):
    searched(tmp_path, 10e-3)
    (tmp_path / "step4.raw").unlink()
    with pytest.raises(RawFileError):
        trim.evaluate(tmp_path, VDD)


def test_decision_between_levels_fails(tmp_path):
    searched(tmp_path, 10e-3)
    path = tmp_path / "step1.raw"
    waves = dict(read_raw(path))
    waves["v(dec)"] = np.full_like(waves["time"], VDD / 2)
    write_raw(path, waves)
    with pytest.raises(trim.TrimError, match="not a logic level"):
        trim.evaluate(tmp_path, VDD)


@pytest.mark.parametrize("test_en, clock, match", [(False, True, "TEST_EN low"), (True, False, "CLK held low")])
def test_step_outside_test_mode_fails(tmp_path, test_en, clock, match):
    searched(tmp_path, 10e-3)
    path = tmp_path / "step3.raw"
    waves = read_raw(path)
    run_file(path, applied(waves), 0.0, stop=trim.STEP_STOP, test_en=test_en, clock=clock)
    with pytest.raises(trim.TrimError, match=f"step 3 ran with {match}"):
        trim.evaluate(tmp_path, VDD)


@pytest.mark.parametrize("name, test_en, clock, match", [
    ("untrimmed", True, True, "the untrimmed run ran with TEST_EN high"),
    ("residual", False, True, "the residual run ran with CLK running"),
])
def test_normal_run_in_test_mode_fails(tmp_path, name, test_en, clock, match):
    searched(tmp_path, 10e-3)
    path = tmp_path / f"{name}.raw"
    run_file(path, applied(read_raw(path)), 0.0, test_en=test_en, clock=clock)
    with pytest.raises(trim.TrimError, match=match):
        trim.evaluate(tmp_path, VDD)


def applied(waves):
    return trim.applied_code(waves, trim.CLK_FALL, VDD)
