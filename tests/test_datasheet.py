import json
import math
import pathlib
import shutil
import sys

import pytest

DOC = pathlib.Path(__file__).resolve().parents[1] / "doc"
if str(DOC) not in sys.path:
    sys.path.insert(0, str(DOC))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
RUN = CASES / "datasheet_run"


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def results(run):
    return {name: run / "results" / name for name in datasheet.CONFIGS}


def rows_of(run, sim=False):
    return datasheet.build_rows(datasheet.load_run(run, results(run), sim))


def reverse_values(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")


# min, typ and max

def test_known_values(run):
    rows = rows_of(run)

    gain = rows["conv_gain"]
    assert gain["summary"]["min"] == pytest.approx(7.7074524)
    assert gain["summary"]["typ"] == pytest.approx(8.22334637)
    assert gain["summary"]["max"] == pytest.approx(9.64796159)
    assert datasheet.cells(gain) == ["7.71", "8.22", "9.65"]
    assert gain["limit"] == "≥ 6"
    assert gain["status"] == "met"
    assert gain["source"] == "extracted core"
    assert gain["where"] == "tt, ss_cold, ss_hot and ff_cold"

    bottom = rows["dac_range_bottom"]
    assert datasheet.cells(bottom) == ["-72.3", "-67.6", "-61.5"]
    assert bottom["limit"] == "≤ -50"


def test_project_limits_are_marked(run):
    rows = rows_of(run)
    assert rows["writeback_offset"]["limit"] == "≤ 6 (project)"
    assert rows["core_gain"]["limit"] == "7 to 12 (project)"


def test_samples_have_no_typical(run):
    residual = rows_of(run)["residual_offset"]
    assert datasheet.cells(residual) == ["-1.27", "", "1.48"]
    assert residual["summary"]["count"] == 6
    assert residual["where"] == "ss_cold and ss_hot, 3 samples each"


@pytest.mark.parametrize("config", ["lugmix", "lugmix_core"])
def test_either_order(run, config):
    before = rows_of(run)
    reverse_values(run / "results" / config / "spec" / "values.csv")
    after = rows_of(run)
    for name in before:
        assert after[name]["summary"] == before[name]["summary"], name


def test_extreme_first_or_last(run):
    values = run / "results" / "lugmix" / "spec" / "values.csv"
    for order in (lambda rows: rows, lambda rows: rows[::-1]):
        lines = values.read_text().splitlines()
        gain = [line for line in lines if line.startswith("conv_gain,")]
        rest = [line for line in lines[1:] if not line.startswith("conv_gain,")]
        ordered = sorted(gain, key=lambda line: float(line.split(",")[2]))
        values.write_text("\n".join([lines[0], *order(ordered), *rest]) + "\n")
        summary = rows_of(run)["conv_gain"]["summary"]
        assert (summary["min"], summary["max"]) == (pytest.approx(7.7074524), pytest.approx(9.64796159))


# status and source

def test_missing_rows_are_not_run_or_pending(run):
    rows = rows_of(run)
    assert rows["supply_current"]["status"] == "not run"
    assert datasheet.cells(rows["supply_current"]) == ["", "", ""]
    assert rows["model_gain"]["status"] == "pending"
    assert rows["logic_bench"]["status"] == "pending"
    assert rows["flow_setup_slack"]["status"] == "not run"


def test_pending_patterns(run):
    (run / "signoff" / "pending").write_text("lugmix:spec:flow_*   the flow is not built yet\n")
    rows = rows_of(run)
    assert rows["flow_setup_slack"]["status"] == "pending"
    assert rows["model_gain"]["status"] == "not run"


def test_missed_row_on_the_pending_list(run):
    with open(run / "signoff" / "pending", "a") as handle:
        handle.write("lugmix:spec:noise_figure   the loads' own noise is above the limit\n")
    assert rows_of(run)["noise_figure"]["status"] == "stretch, missed, pending"


def test_stretch_rows(run):
    rows = rows_of(run)
    assert rows["noise_figure"]["status"] == "stretch, missed"
    assert rows["untrimmed_offset"]["status"] == "stretch, reported"
    assert rows["untrimmed_offset"]["limit"] == "reported"


def test_sources(run):
    rows = rows_of(run)
    assert rows["model_gain"]["source"] == "model"
    assert rows["logic_bench"]["source"] == "RTL in Icarus"
    assert rows["flow_setup_slack"]["source"] == "routed netlist"
    assert rows["search_cycles"]["source"] == "extracted core, RTL in d_cosim"
    assert rows["core_gain"]["source"] == "extracted core"


def test_schematic_core_is_named(run):
    netlists = run / "results" / "lugmix" / "netlists"
    (netlists / "lugmix_core.spice").rename(netlists / "lugmix_core.schematic.spice")
    assert rows_of(run)["conv_gain"]["source"] == "schematic"


def test_extracted_blocks_are_named(run):
    netlists = run / "results" / "lugmix" / "netlists"
    (netlists / "lugmix_dac.schematic.spice").rename(netlists / "lugmix_dac.spice")
    (netlists / "lugmix_comp.spice").write_text("* extracted\n")
    rows = rows_of(run)
    assert rows["conv_gain"]["source"] == "extracted core, DAC and comparator"
    assert rows["search_cycles"]["source"] == "extracted core, DAC and comparator, RTL in d_cosim"
    text = datasheet.netlist_text(datasheet.load_run(run, results(run)))
    assert "extracted core, DAC and comparator (capacitance only)" in text
    assert "the bias, CMFB and buffer are schematics" in text


def test_schematic_dac_is_not_named_extracted(run):
    text = datasheet.netlist_text(datasheet.load_run(run, results(run)))
    assert "extracted core (capacitance only)" in text
    assert "the DAC, comparator, bias, CMFB and buffer are schematics" in text


def test_no_core_netlist_fails(run):
    (run / "results" / "lugmix" / "netlists" / "lugmix_core.spice").unlink()
    with pytest.raises(DatasheetError, match="no block netlist"):
        rows_of(run)


def test_layout_rows(run):
    rows = {row["name"]: row for row in datasheet.layout_rows(datasheet.load_run(run, results(run)))}
    assert rows["Core DRC, kit deck"]["status"] == "met"
    assert rows["Core LVS against cells/lugmix_core.spice"]["conditions"] == "17 devices and 12 ports match"
    assert datasheet.cells(rows["Core area"]) == ["", "14,547", ""]


# broken inputs

def test_statistic_rows(run):
    path = run / "results" / "lugmix" / "spec" / "values.csv"
    text = path.read_text().replace("search_cycles,ss_cold,7.0094", 'search_cycles,"ss_cold, sigma of 20 samples",7.0094')
    path.write_text(text)
    assert rows_of(run)["search_cycles"]["where"] == "tt, ss_cold, ss_hot and ff_cold, sigma of 20 samples"


def test_every_configuration_is_read(run):
    (run / "signoff" / "lugmix_extra.toml").write_text(
        'kind = "analog"\nkit = "sky130"\n\n[[spec]]\nname = "extra_gain"\nfigure = "extra.gain_db"\nmin = 1\nunit = "dB"\n'
    )
    with pytest.raises(DatasheetError, match="values file not found"):
        rows_of(run)
    rows = datasheet.build_rows(datasheet.load_run(run, results(run), sim=True))
    assert rows["extra_gain"]["status"] == "not run"


def test_unknown_results_name_fails(run):
    with pytest.raises(DatasheetError, match="no configuration"):
        datasheet.load_run(run, {**results(run), "lugmix_other": run})


def test_missing_values_fails(run):
    (run / "results" / "lugmix" / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values file not found"):
        rows_of(run)


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda text: text.replace("row,where,value,unit,netlist", "row,where,value"), "header"),
        (lambda text: text.replace("8.22334637", "8.22.3"), "unparsed value"),
        (lambda text: text.replace("8.22334637,dB,schematic", "8.22334637,dB"), "fields"),
        (lambda text: text.replace("8.22334637", "nan"), "value is nan"),
        (lambda text: text.replace("ss_cold sample 2", "ss_cold sample"), "unparsed row"),
        (lambda text: text + "conv_gain,tt,8.0,dB,schematic\n", "second value"),
        (lambda text: text + "stray_row,tt,1.0,dB,schematic\n", "configuration lacks"),
        (lambda text: text.replace("8.22334637,dB", "8.22334637,mV"), "unit"),
        (lambda text: "", "header"),
    ],
)
def test_garbled_values_fail(run, garble, message):
    path = run / "results" / "lugmix" / "spec" / "values.csv"
    path.write_text(garble(path.read_text()))
    with pytest.raises(DatasheetError, match=message):
        rows_of(run)


def test_table_disagreeing_with_values_fails(run):
    path = run / "results" / "lugmix" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| 7.7075 | 9.648 |", "| 7.7075 | 9.748 |"))
    with pytest.raises(DatasheetError, match="Greatest"):
        rows_of(run)


def test_values_without_table_line_fail(run):
    path = run / "results" / "lugmix" / "spec" / "table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "Conversion gain" not in line))
    with pytest.raises(DatasheetError, match="no line"):
        rows_of(run)


def test_unknown_status_fails(run):
    path = run / "results" / "lugmix" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| 7.7075 | 9.648 | met on the schematic |", "| 7.7075 | 9.648 | ok |"))
    with pytest.raises(DatasheetError, match="unknown status"):
        rows_of(run)


def test_missing_report_fails_unless_sim(run):
    (run / "results" / "lugmix" / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json"):
        rows_of(run)
    assert rows_of(run, sim=True)["conv_gain"]["status"] == "met"


def test_garbled_report_fails(run):
    (run / "results" / "lugmix_core" / "report.json").write_text('{"verdict": "PASS"')
    with pytest.raises(DatasheetError, match="report.json"):
        rows_of(run)


def test_sim_without_a_configuration(run):
    shutil.rmtree(run / "results" / "lugmix_core")
    with pytest.raises(DatasheetError, match="values file not found"):
        rows_of(run)
    loaded = datasheet.load_run(run, results(run), sim=True)
    assert datasheet.build_rows(loaded)["core_gain"]["status"] == "not run"
    assert {row["status"] for row in datasheet.layout_rows(loaded)} == {"not run"}


# generated text

def marked(name):
    return (
        f"# Title\n\nBefore.\n\n<!-- begin generated {name}: doc/datasheet.py, edit the generator -->\n"
        f"stale text\n<!-- end generated {name} -->\n\nAfter.\n"
    )


def test_write_fills_both_blocks(run, tmp_path):
    sheet, readme = tmp_path / "datasheet.md", tmp_path / "README.md"
    sheet.write_text(marked("electrical"))
    readme.write_text(marked("results"))
    datasheet.write(run, results(run), commit="abc1234", datasheet=sheet, readme=readme, plots=False)

    sheet_text, readme_text = sheet.read_text(), readme.read_text()
    assert "stale text" not in sheet_text and "After." in sheet_text and "Before." in sheet_text
    assert "the `signoff run` of commit abc1234" in sheet_text
    assert "signoff/lugmix_core.toml ended SIGNOFF PASS" in sheet_text
    row = (
        "| Conversion voltage gain, RF pins to 5 MHz baseband | -40 dBm at 2.455 GHz | tt, ss_cold, ss_hot and ff_cold "
        "| 7.71 | 8.22 | 9.65 | dB | ≥ 6 | extracted core | met |"
    )
    assert row in sheet_text and row in readme_text
    assert "| quad_gate_wrong_lo | signoff/lugmix_core.toml | yes | caught by lvs |" in readme_text


def test_write_needs_markers(run, tmp_path):
    sheet, readme = tmp_path / "datasheet.md", tmp_path / "README.md"
    sheet.write_text("# Title\n\nNo markers.\n")
    readme.write_text(marked("results"))
    with pytest.raises(DatasheetError, match="exactly one"):
        datasheet.write(run, results(run), commit="abc1234", datasheet=sheet, readme=readme, plots=False)


def test_number_format():
    assert datasheet.number(8.22320754) == "8.22"
    assert datasheet.number(-61.5168303) == "-61.5"
    assert datasheet.number(0.00872931) == "0.00873"
    assert datasheet.number(563.265306) == "563"
    assert datasheet.number(14546.7428) == "14,547"
    assert datasheet.number(0.0) == "0"


# data behind the plots

def test_model_sweep_and_p1db():
    power, gain = datasheet.read_model_sweep(CASES / "datasheet_sweep.csv")
    assert power[0] == -40 and gain[0] == 8.0
    assert datasheet.input_p1db(power, gain) == pytest.approx(-22.5)


def test_p1db_not_reached():
    assert datasheet.input_p1db([-40, -30, -20], [8.0, 7.9, 7.5]) is None


@pytest.mark.parametrize(
    "text, message",
    [
        ("pin,gain\n-40,8\n-30,7\n", "header"),
        ("pin_dbm,gain_db\n-40,8\n-30,x\n", "unparsed"),
        ("pin_dbm,gain_db\n-40,8\n-30,7,1\n", "unparsed"),
        ("pin_dbm,gain_db\n-30,8\n-40,7\n", "does not rise"),
        ("pin_dbm,gain_db\n-40,8\n", "fewer than two"),
        ("pin_dbm,gain_db\n-40,8\n-30,inf\n", "non-finite"),
    ],
)
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "model_sweep.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_model_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_model_sweep(tmp_path / "model_sweep.csv")


def test_compression_levels():
    low, high = datasheet.compression_levels(CASES / "datasheet_compression.sp")
    assert low == pytest.approx(-40.0, abs=0.01)
    assert high == pytest.approx(-12.0, abs=0.02)


def test_compression_levels_of_the_bench_deck():
    low, high = datasheet.compression_levels(ROOT / "benches" / "compression.sp")
    assert low == pytest.approx(-40.0, abs=0.01)
    assert high == pytest.approx(-12.0, abs=0.02)


def test_compression_deck_without_levels_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* no levels\n.param rf_amp=8.94m\n")
    with pytest.raises(DatasheetError, match="rf_large"):
        datasheet.compression_levels(path)


def test_post_log(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("gain_small_db = 8.25\ngain_large_db = -7.5\n")
    assert datasheet.read_post_log(path) == {"gain_small_db": 8.25, "gain_large_db": -7.5}
    path.write_text("gain_small_db = 8.25\nTraceback (most recent call last):\n")
    with pytest.raises(DatasheetError, match="unparsed"):
        datasheet.read_post_log(path)


def test_plot_plans(run):
    plans = datasheet.plot_plans(datasheet.load_run(run, results(run)))
    assert list(plans) == ["trim"]
    assert plans["trim"]["limit"] == 6

    # a post log counts only once its row has a value at tt
    folder = run / "results" / "lugmix" / "spec" / "compression" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("gain_small_db = 8.2\ngain_large_db = 7.9\ndrop_db = 0.3\n")
    shutil.copy(CASES / "datasheet_compression.sp", folder / "run.sp")
    assert "gain" not in datasheet.plot_plans(datasheet.load_run(run, results(run)))

    config = run / "signoff" / "lugmix.limits.toml"
    config.write_text(config.read_text() + '\n[[spec]]\nname = "compression"\nfigure = "compression.drop_db"\nmax = 1\nunit = "dB"\nabout = "Gain drop"\n')
    with open(run / "results" / "lugmix" / "spec" / "values.csv", "a") as handle:
        handle.write("compression,tt,0.3,dB,schematic\n")
    with open(run / "results" / "lugmix" / "spec" / "table.md", "a") as handle:
        handle.write("| Gain drop | at most 1 | 0.3 | dB | tt | 0.3 | 0.3 | met on the schematic |\n")
    plan = datasheet.plot_plans(datasheet.load_run(run, results(run)))["gain"]
    assert plan["sweep"] is None and plan["p1db"] is None
    (low, small), (high, large) = plan["points"]
    assert (low, high) == (pytest.approx(-40.0, abs=0.01), pytest.approx(-12.0, abs=0.02))
    assert (small, large) == (8.2, 7.9)


def test_trim_samples(run):
    values = datasheet.read_values(run / "results" / "lugmix" / "spec" / "values.csv")
    samples = datasheet.trim_samples(values)
    assert list(samples) == ["ss_cold", "ss_hot"]
    assert samples["ss_cold"][1] == (2, -17.45, -1.26826)
    assert samples["ss_hot"][0] == (1, 22.213, 1.47832)


def test_trim_samples_must_pair(run):
    path = run / "results" / "lugmix" / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("untrimmed_offset,ss_hot sample 3")) + "\n")
    with pytest.raises(DatasheetError, match="different samples"):
        datasheet.trim_samples(datasheet.read_values(path))


def test_report_fixture_is_json():
    for name in datasheet.CONFIGS:
        json.loads((RUN / "results" / name / "report.json").read_text())
    assert math.isfinite(datasheet.available_dbm(8.94e-3))


# the project's own rows

@pytest.mark.parametrize("config", datasheet.CONFIGS)
def test_every_project_row_is_placed(config):
    rows = datasheet.load_config(datasheet.ROOT / "signoff" / f"{config}.toml")["rows"]
    placed = [name for _, names in datasheet.SECTIONS for name in names]
    assert rows
    for spec in rows:
        assert placed.count(spec["name"]) == 1, spec["name"]
        assert spec["name"] in datasheet.PARAMETERS, spec["name"]


def test_layout_rows_of_every_drawn_block(run):
    (run / "signoff" / "lugmix_dac.toml").write_text(
        'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = ["lugmix_dac"]\nlayout = "build/gds/{cell}.gds"\n'
    )
    loaded = datasheet.load_run(run, results(run), sim=True)
    rows = {row["name"]: row for row in datasheet.layout_rows(loaded)}
    assert rows["DAC DRC, kit deck"]["status"] == "not run"
    assert rows["DAC LVS against cells/lugmix_dac.spice"]["status"] == "not run"
    assert "Comparator DRC, kit deck" not in rows
    assert list(rows)[:2] == ["Core DRC, kit deck", "Core LVS against cells/lugmix_core.spice"]


def test_block_configuration_needs_only_its_own_netlist(run):
    (run / "signoff" / "lugmix_comp.toml").write_text(
        'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = ["lugmix_comp"]\nlayout = "build/gds/{cell}.gds"\n'
    )
    folder = run / "results" / "lugmix_comp" / "netlists"
    folder.mkdir(parents=True)
    assert datasheet.core_source(folder.parent, ["lugmix_comp"]) is None
    (folder / "lugmix_comp.spice").write_text("* extracted\n")
    assert datasheet.core_source(folder.parent, ["lugmix_comp"]) == "extracted comparator"
    assert datasheet.load_config(run / "signoff" / "lugmix_comp.toml")["cells"] == ["lugmix_comp"]
