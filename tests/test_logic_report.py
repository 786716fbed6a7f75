"""Parsing of the controller's Icarus runs.

tests/cases/logic_*.log are runs of tb/lugmix_logic_tb.sv and tb/lugmix_reset_tb.sv made
by benches/logic.py (logic_trim_reversed.log with tests/faults/trim_bits_reversed.patch).
"""

import pathlib

import pytest

from measure.logic_report import LogicReportError, count, figures

CASES = pathlib.Path(__file__).parent / "cases"
BENCH = ["failures", "searches", "worst_cycles", "worst_residual_mv"]


def text(name):
    return (CASES / name).read_text()


def test_clean_search_run():
    found = figures(text("logic_typical.log"), BENCH, "logic bench complete")
    assert found == {"failures": 0, "searches": 348, "worst_cycles": 7.4978,
                     "worst_residual_mv": 1.035}


def test_reversed_trim_run():
    found = figures(text("logic_trim_reversed.log"), BENCH, "logic bench complete")
    assert found["failures"] == 300
    assert found["worst_residual_mv"] == pytest.approx(102.2994)


def test_reset_run():
    found = figures(text("logic_reset_clk_low.log"), ["failures", "unknown_outputs", "searches"],
                    "reset test complete")
    assert found == {"failures": 0, "unknown_outputs": 0, "searches": 2}


def test_run_that_ended_early():
    lines = text("logic_typical.log").splitlines()
    cut = "\n".join(line for line in lines if line != "logic bench complete")
    with pytest.raises(LogicReportError, match="ended before"):
        figures(cut, BENCH, "logic bench complete")


def test_missing_figure():
    cut = text("logic_typical.log").replace("failures = 0\n", "")
    with pytest.raises(LogicReportError, match="no failures"):
        figures(cut, BENCH, "logic bench complete")


def test_figure_after_the_last_line_is_not_read():
    moved = text("logic_typical.log").replace("failures = 0\n", "")
    moved = moved.replace("logic bench complete\n", "logic bench complete\nfailures = 0\n")
    with pytest.raises(LogicReportError, match="no failures"):
        figures(moved, BENCH, "logic bench complete")


@pytest.mark.parametrize("line", ["failures = 0x3", "failures = ", "failures = nan"])
def test_garbled_figure(line):
    garbled = text("logic_typical.log").replace("failures = 0", line)
    with pytest.raises(LogicReportError, match="garbled"):
        figures(garbled, BENCH, "logic bench complete")


def test_figure_printed_twice():
    doubled = text("logic_typical.log").replace("failures = 0\n", "failures = 0\nfailures = 0\n")
    with pytest.raises(LogicReportError, match="twice"):
        figures(doubled, BENCH, "logic bench complete")


@pytest.mark.parametrize("line", ["VVP ERROR: %cmp/u operand width mismatch",
                                  "logic bench: cycle limit reached"])
def test_simulator_complaint(line):
    with pytest.raises(LogicReportError, match="simulator reported"):
        figures(text("logic_typical.log") + line + "\n", BENCH, "logic bench complete")


def test_count():
    assert count(3.0, "failures") == 3
    for value in (-1.0, 2.5):
        with pytest.raises(LogicReportError, match="not a count"):
            count(value, "failures")
