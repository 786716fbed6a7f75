import math
import sys
import types

import pytest

from measure import post


@pytest.fixture
def bench(monkeypatch, tmp_path):
    module = types.ModuleType("measure.bench_example")
    monkeypatch.setitem(sys.modules, "measure.bench_example", module)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return module


def test_prints_figures(bench, capsys, tmp_path):
    bench.figures = lambda run_dir: {"gain_db": 7.25, "offset_mv": -1.5} if run_dir == str(tmp_path) else {}
    post.main(["example"])
    assert capsys.readouterr().out.splitlines() == ["gain_db = 7.25", "offset_mv = -1.5"]


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_figure_fails(bench, value):
    bench.figures = lambda run_dir: {"gain_db": value}
    with pytest.raises(RuntimeError, match="gain_db"):
        post.main(["example"])


def test_no_figures_fails(bench):
    bench.figures = lambda run_dir: {}
    with pytest.raises(RuntimeError, match="no figures"):
        post.main(["example"])


def test_unset_run_dir_fails(bench, monkeypatch):
    bench.figures = lambda run_dir: {"gain_db": 1.0}
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        post.main(["example"])


def test_unknown_bench_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ModuleNotFoundError):
        post.main(["no_such_bench"])
