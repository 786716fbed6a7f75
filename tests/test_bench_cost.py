import os
import subprocess
import sys

import pytest

from doc import bench_cost


def make_run(folder, start, stop, log="run.log"):
    folder.mkdir(parents=True)
    first, last = folder / "run.sp", folder / log
    first.write_text("* deck\n")
    last.write_text("done\n")
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))


def test_costs_sum_runs_and_put_the_costliest_first(tmp_path):
    make_run(tmp_path / "spec" / "gain" / "tt", 1000, 1060)
    make_run(tmp_path / "spec" / "gain" / "ss_cold", 1000, 1180)
    make_run(tmp_path / "spec" / "trim" / "ss_cold_1", 2000, 2600, "command.log")
    make_run(tmp_path / "faults" / "cmfb_inputs_swapped" / "run" / "spec" / "cmfb" / "tt", 0, 30)
    rows = bench_cost.costs(tmp_path)
    assert rows == [
        ("trim", 1, pytest.approx(10.0)),
        ("gain", 2, pytest.approx(4.0)),
        ("fault cmfb_inputs_swapped: cmfb", 1, pytest.approx(0.5)),
    ]


def test_order_follows_cost_not_name(tmp_path):
    make_run(tmp_path / "spec" / "alpha" / "tt", 0, 60)
    make_run(tmp_path / "spec" / "beta" / "tt", 0, 600)
    assert [row[0] for row in bench_cost.costs(tmp_path)] == ["beta", "alpha"]
    make_run(tmp_path / "spec" / "alpha" / "ss_hot", 0, 1200)
    assert [row[0] for row in bench_cost.costs(tmp_path)] == ["alpha", "beta"]


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_cost.costs(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(ValueError):
        bench_cost.costs(tmp_path / "empty")
    result = subprocess.run([sys.executable, "doc/bench_cost.py", "--reference-cpu", "30", str(tmp_path / "absent")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_a_folder_around_other_runs_is_not_counted(tmp_path):
    fault = tmp_path / "faults" / "sense_resistors_half_length"
    make_run(fault / "run" / "spec" / "gain" / "tt", 100, 160)
    (fault / "patch.log").write_text("applied\n")
    (fault / "run.log").write_text("done\n")
    os.utime(fault / "patch.log", (0, 0))
    os.utime(fault / "run.log", (6000, 6000))
    assert bench_cost.costs(tmp_path) == [("fault sense_resistors_half_length: gain", 1, pytest.approx(1.0))]


def test_units_are_seconds_over_the_reference():
    assert bench_cost.units(10.0, 30.0) == pytest.approx(20.0)
    assert bench_cost.units(1.0, 60.0) == pytest.approx(1.0)
    assert bench_cost.units(30.0, 10.0) > bench_cost.units(10.0, 30.0)


def run_main(tmp_path, *extra):
    return subprocess.run([sys.executable, "doc/bench_cost.py", *extra, str(tmp_path)], capture_output=True, text=True)


def test_table_gives_units_beside_minutes(tmp_path):
    make_run(tmp_path / "spec" / "gain" / "tt", 1000, 1120)
    make_run(tmp_path / "spec" / "trim" / "ss_cold_1", 0, 600)
    result = run_main(tmp_path, "--reference-cpu", "60")
    assert result.returncode == 0, result.stderr
    rows = [line.split("|")[1:-1] for line in result.stdout.splitlines()[2:]]
    table = {row[1].strip(): (float(row[3]), float(row[4])) for row in rows}
    assert table["trim"] == (10.0, 10.0)
    assert table["gain"] == (2.0, 2.0)
    assert table["all"] == (12.0, 12.0)


def test_missing_or_garbled_reference_fails(tmp_path):
    make_run(tmp_path / "spec" / "gain" / "tt", 0, 60)
    assert run_main(tmp_path).returncode != 0
    assert run_main(tmp_path, "--reference-cpu", "fast").returncode != 0
    assert run_main(tmp_path, "--reference-cpu", "0").returncode != 0
    assert run_main(tmp_path, "--reference-cpu", "nan").returncode != 0
