#!/usr/bin/env python3
"""Datasheet and README results tables, and the datasheet plots, from one finished signoff run."""

import argparse
import csv
import fnmatch
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# every other configuration in signoff/ is read too, after these
CONFIGS = ("lugmix", "lugmix_core")
CORE = "lugmix_core"
TYPICAL = "tt"

# every analog block of the whole circuit, in the order the text names them
BLOCKS = (
    ("lugmix_core", "core"),
    ("lugmix_dac", "DAC"),
    ("lugmix_comp", "comparator"),
    ("lugmix_bias", "bias"),
    ("lugmix_cmfb", "CMFB"),
    ("lugmix_buf", "buffer"),
)

DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
PLOTS = {
    "gain": "lugmix_gain.png",
    "dac": "lugmix_dac_offset.png",
    "trim": "lugmix_trim_offset.png",
}

# available power of the 100 ohm differential source
SOURCE_OHMS = 100.0


class DatasheetError(RuntimeError):
    pass


# ---- rows as the datasheet names them

SECTIONS = [
    ("Conversion", ["main_tt", "main", "conv_gain", "compression", "core_gain", "noise_figure"]),
    ("Offset and trim", [
        "dac_step", "dac_range_top", "dac_range_bottom", "residual_offset", "untrimmed_offset",
        "writeback_offset", "search_injection", "search_cycles", "search_code", "trim_settling",
    ]),
    ("Supply, bias and start-up", [
        "supply_current", "cmfb_pm", "cmfb_outcm", "startup_time", "startup_drift", "startup_outcm", "startup_bbcm",
    ]),
    ("Model", ["model_gain", "iip3"]),
    ("Logic", ["logic_bench", "logic_reset", "flow_violations", "flow_setup_slack", "flow_hold_slack"]),
]

PARAMETERS = {
    "main_tt": ("Whole-circuit gain after power-up, trim and write-back", "-40 dBm, typical corner"),
    "main": ("Whole-circuit gain after power-up, trim and write-back", "-40 dBm"),
    "conv_gain": ("Conversion voltage gain, RF pins to 5 MHz baseband", "-40 dBm at 2.455 GHz"),
    "compression": ("Gain drop at -12 dBm below small-signal gain", "-40 and -12 dBm"),
    "core_gain": ("Core gain, RF pins to OUTP and OUTN", "core with bias and CMFB"),
    "noise_figure": ("DSB noise figure at 1 MHz, an estimate from .noise", "quad frozen in each LO state"),
    "dac_step": ("Largest DAC step at the output", "LO running"),
    "dac_range_top": ("DAC range, code 32 to 63", "LO running"),
    "dac_range_bottom": ("DAC range, code 32 to 0", "LO running"),
    "residual_offset": ("Residual output offset after trim", "mismatch"),
    "untrimmed_offset": ("Output offset before trim, code 32", "mismatch"),
    "writeback_offset": ("Offset after write-back on TRIM, magnitude", "load imbalance injected"),
    "search_injection": ("Injected offset against +40 and -40 mV, magnitude", "sized at each corner, code 32"),
    "search_cycles": ("TEST_EN to DONE", "+40 and -40 mV injected"),
    "search_code": ("Searched code against the best code", "+40 and -40 mV injected"),
    "trim_settling": ("Comparator input at the CLK fall against its settled value", "every search step"),
    "supply_current": ("Supply current, LO drive excluded", "normal mode, LO running"),
    "cmfb_pm": ("Common-mode loop phase margin", ""),
    "cmfb_outcm": ("Output common mode at OUTP and OUTN", "operating point, LO undriven and switched"),
    "startup_time": ("Start-up time after the supply ramp", "common modes within 5 mV"),
    "startup_drift": ("Common-mode drift from 900 to 1000 ns", "search clock idle"),
    "startup_outcm": ("Output common mode at OUTP and OUTN", "settled"),
    "startup_bbcm": ("Baseband common mode at BBP and BBN", "settled"),
    "model_gain": ("Model conversion gain error against the extracted core", "same corner, magnitude"),
    "iip3": ("IIP3", "two tones, optimistic (see the gain plot)"),
    "logic_bench": ("Controller bench failures", "offsets swept across the range"),
    "logic_reset": ("Outputs unknown after reset", ""),
    "flow_violations": ("Routing violations", "stock OpenROAD flow"),
    "flow_setup_slack": ("Worst setup slack", "slow and fast corners, 5 % derate"),
    "flow_hold_slack": ("Worst hold slack", "slow and fast corners, 5 % derate"),
}

# benches that are not transistor runs
BENCH_SOURCES = {
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "routed netlist",
}

# transistor benches that also run the controller
COSIM_BENCHES = {"system", "search"}

# sized in the search bench's own runs, before the controller runs
NO_COSIM_ROWS = {"search_injection"}

UNITS = {"deg": "°", "um2": "µm²"}


# ---- configuration of the run

def load_config(path):
    """A configuration with its included files folded in: name, corners and rows in order."""
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error

    corners = []
    rows = []
    library = data.get("library", {})
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    if library.get("layout"):
        drawn |= set(library.get("cells", []))
    layout = [label for cell, label in BLOCKS if cell in drawn]
    include = data.get("include")
    if include:
        parent = load_config(path.parents[1] / include if not pathlib.Path(include).is_absolute() else include)
        corners += parent["corners"]
        rows += parent["rows"]
    corners += data.get("corner", [])
    own = "specification" if path.name.endswith(".limits.toml") else "project"
    rows += [{**spec, "owner": own} for spec in data.get("spec", [])]
    # a configuration that lists no block is read as the core's
    cells = [cell for cell in library.get("cells", []) if cell in dict(BLOCKS)] or [CORE]
    return {"name": data.get("name", path.stem), "corners": corners, "rows": rows, "layout": layout, "cells": cells}


def read_pending(path):
    """Keys of the pending list, each with its reason."""
    pending = {}
    if not path.is_file():
        return pending
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


# ---- the run's figures

# "tt", "ss_cold sample 3", or "ss_cold, sigma of 20 samples" for a row judged on a statistic
WHERE = re.compile(
    r"^(?P<corner>[A-Za-z0-9_]+)(?: sample (?P<sample>\d+)|, (?P<statistic>[a-z0-9/ ]+ of \d+ samples))?$"
)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(path):
    """spec/values.csv: a list of (row, corner, sample or None, value, unit, statistic or None)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: values file not found")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = []
    seen = set()
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, _ = fields
        match = WHERE.match(where)
        if not row or not match:
            raise DatasheetError(f"{path}:{line_number}: unparsed row or place {row!r}, {where!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: unparsed value {text!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: value is {text}")
        if (row, where) in seen:
            raise DatasheetError(f"{path}:{line_number}: second value for {row} at {where}")
        seen.add((row, where))
        sample = int(match["sample"]) if match["sample"] else None
        values.append((row, match["corner"], sample, value, unit, match["statistic"]))
    return values


def read_table(path):
    """spec/table.md: signoff's columns for each row, keyed by the row's description."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: table not found")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not lines[1].startswith("|---"):
        raise DatasheetError(f"{path}: not a signoff spec table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if not {"Status", "Least", "Greatest"} <= set(header):
        raise DatasheetError(f"{path}: table lacks a Status, Least or Greatest column")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise DatasheetError(f"{path}: unparsed table line {line!r}")
        rows[cells[0]] = dict(zip(header, cells))
    return rows


def status_word(text, stretch):
    """met, missed or reported from signoff's status text."""
    lowered = text.lower()
    for prefix, word in (("met", "met"), ("missed", "missed"), ("measured", "reported")):
        if lowered.startswith(prefix):
            return f"stretch, {word}" if stretch else word
    raise DatasheetError(f"unknown status {text!r}")


def summarise(values):
    """Least, typical and greatest of one row's values, with the places they came from."""
    if not values:
        return None
    numbers = [value for _, _, value in values]
    typical = [value for corner, sample, value in values if corner == TYPICAL and sample is None]
    corners = {}
    for corner, sample, value in values:
        counts = corners.setdefault(corner, [0, 0])
        counts[0 if sample is None else 1] += 1
    return {
        "min": min(numbers),
        "max": max(numbers),
        "typ": typical[0] if typical else None,
        "count": len(numbers),
        "corners": corners,
    }


def places(corners, order):
    known = [name for name in order if name in corners] + [name for name in corners if name not in order]
    names = ", ".join(known[:-1]) + " and " + known[-1] if len(known) > 1 else known[0]
    samples = {corners[name][1] for name in known}
    if samples == {0}:
        return names
    if len(samples) == 1:
        count = samples.pop()
        return f"{names}, {count} samples each" if len(known) > 1 else f"{names}, {count} samples"
    return ", ".join(f"{name} ({corners[name][1]} samples)" for name in known)


def agree(name, summary, line):
    """values.csv and table.md must give the same least and greatest value."""
    for column, value in (("Least", summary["min"]), ("Greatest", summary["max"])):
        try:
            shown = float(line[column])
        except ValueError:
            raise DatasheetError(f"{name}: unparsed {column} {line[column]!r} in table.md") from None
        if not math.isclose(shown, value, rel_tol=1e-3, abs_tol=1e-9):
            raise DatasheetError(f"{name}: table.md gives {column} {shown}, values.csv {value}")


def words(names):
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]


def extracted_blocks(results):
    """Labels of the blocks that a run simulated from their extracted netlists."""
    netlists = results / "netlists"
    return [label for cell, label in BLOCKS if (netlists / f"{cell}.spice").is_file()]


def core_source(results, cells=(CORE,)):
    """What a transistor row ran on, from the netlists signoff kept for every listed block."""
    netlists = results / "netlists"
    for cell in cells:
        if not any((netlists / f"{cell}{suffix}").is_file() for suffix in (".spice", ".schematic.spice")):
            return None
    drawn = extracted_blocks(results)
    return "extracted " + words(drawn) if drawn else "schematic"


def read_report(path):
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: not a signoff report")
    return report


# ---- one run, every configuration

def load_run(run, results=None, sim=False):
    """Everything the tables need from one run: configurations, values, statuses and reports."""
    run = pathlib.Path(run)
    results = dict(results or {})
    pending = read_pending(run / "signoff" / "pending")
    names = [path.stem for path in sorted((run / "signoff").glob("*.toml")) if not path.name.endswith(".limits.toml")]
    missing = [name for name in CONFIGS if name not in names]
    if missing:
        raise DatasheetError(f"{run / 'signoff'}: no {', '.join(missing)} configuration")
    unknown = sorted(set(results) - set(names))
    if unknown:
        raise DatasheetError(f"--results names no configuration of the run: {', '.join(unknown)}")
    configs = []
    for name in [*CONFIGS, *sorted(set(names) - set(CONFIGS))]:
        config_path = run / "signoff" / f"{name}.toml"
        config = load_config(config_path)
        folder = pathlib.Path(results.get(name, run / "build" / "signoff" / config["name"]))
        config["results"] = folder
        config["path"] = f"signoff/{name}.toml"
        if sim and not folder.is_dir():
            config.update(values=[], table={}, report=None, ran=False)
            configs.append(config)
            continue
        config["ran"] = True
        config["values"] = read_values(folder / "spec" / "values.csv")
        config["table"] = read_table(folder / "spec" / "table.md")
        report = folder / "report.json"
        if report.is_file():
            config["report"] = read_report(report)
        elif sim:
            config["report"] = None
        else:
            raise DatasheetError(f"{report}: not found, so this is no signoff run (--sim takes signoff sim output)")
        configs.append(config)
    return {"run": run, "configs": configs, "pending": pending, "sim": sim}


def build_rows(loaded):
    """One dict per specification row, in the datasheet's order."""
    rows = {}
    for config in loaded["configs"]:
        order = [corner["name"] for corner in config["corners"]]
        by_row = {}
        for row, corner, sample, value, unit, statistic in config["values"]:
            by_row.setdefault(row, []).append((corner, sample, value, unit, statistic))
        names = {spec["name"] for spec in config["rows"]}
        stray = sorted(set(by_row) - names)
        if stray:
            raise DatasheetError(f"{config['results']}: values for rows the configuration lacks: {', '.join(stray)}")

        transistors = core_source(config["results"], config["cells"]) if config["ran"] else None
        for spec in config["rows"]:
            name = spec["name"]
            bench = spec["figure"].split(".")[0]
            measured = by_row.get(name, [])
            units = {unit for _, _, _, unit, _ in measured}
            if units - {spec.get("unit", "")}:
                raise DatasheetError(f"{name}: unit {', '.join(sorted(units))} in the values, {spec.get('unit')} in the row")
            summary = summarise([(corner, sample, value) for corner, sample, value, _, _ in measured])
            about = spec.get("about", name)
            stretch = bool(spec.get("stretch"))
            key = f"{config['name']}:spec:{name}"
            listed = any(fnmatch.fnmatchcase(key, pattern) for pattern in loaded["pending"])

            if summary:
                if about not in config["table"]:
                    raise DatasheetError(f"{name}: values but no line in {config['results']}/spec/table.md")
                line = config["table"][about]
                agree(name, summary, line)
                status = status_word(line["Status"], stretch)
                if listed and "missed" in status:
                    status += ", pending"
            elif listed:
                status = "stretch, pending" if stretch else "pending"
            else:
                status = "stretch, not run" if stretch else "not run"

            if bench in BENCH_SOURCES:
                source = BENCH_SOURCES[bench]
            elif summary and transistors is None:
                raise DatasheetError(f"{name}: no block netlist in {config['results']}/netlists")
            else:
                source = transistors or ("extracted " + words(config["layout"]) if config["layout"] else "schematic")
                if bench in COSIM_BENCHES and name not in NO_COSIM_ROWS:
                    source += ", RTL in d_cosim"

            parameter, conditions = PARAMETERS.get(name, (about, ""))
            where = ""
            if summary:
                where = places(summary["corners"], order)
                statistics = sorted({statistic for *_, statistic in measured if statistic})
                if statistics:
                    where += ", " + ", ".join(statistics)
            rows[name] = {
                "name": name,
                "parameter": parameter,
                "conditions": conditions,
                "where": where,
                "summary": summary,
                "unit": spec.get("unit", ""),
                "limit": limit_text(spec),
                "source": source,
                "status": status,
            }
    return rows


def layout_rows(loaded):
    """DRC, LVS, area and wiring of every drawn block from its own configuration's report."""
    rows = []
    for cell, label in BLOCKS:
        config = next((config for config in loaded["configs"] if config["name"] == cell), None)
        if config is None and cell != CORE:
            continue
        rows += block_layout_rows(config, cell, label[0].upper() + label[1:])
    return rows


def block_layout_rows(config, cell, label):
    checks_named = (("drc", f"{label} DRC, kit deck"), ("lvs", f"{label} LVS against cells/{cell}.spice"))
    report = config["report"] if config else None
    if report is None:
        return [layout_row(parameter, "", "", "not run") for _, parameter in checks_named]
    checks = report["checks"]
    rows = []
    for check, parameter in checks_named:
        if check not in checks or "status" not in checks[check]:
            raise DatasheetError(f"{config['results']}/report.json has no {check} check")
        items = [item for item in checks[check].get("items", []) if item.get("name") == cell]
        text = items[0]["text"] if items else ""
        status = {"pass": "met", "fail": "missed"}.get(checks[check]["status"], checks[check]["status"])
        rows.append(layout_row(parameter, text, "", status))

    figures = report.get("figures", {})
    for key, parameter, unit in ((f"{cell}.area_um2", f"{label} area", "um2"), (f"{cell}.wiring_fF", f"{label} wiring capacitance, extracted", "fF")):
        if key in figures:
            value = float(figures[key])
            rows.append(layout_row(parameter, "", unit, "reported", value))
    return rows


def layout_row(parameter, conditions, unit, status, value=None):
    summary = None
    if value is not None:
        summary = {"min": value, "max": value, "typ": value, "count": 1, "corners": {}}
    return {
        "name": parameter,
        "parameter": parameter,
        "conditions": conditions,
        "where": "",
        "summary": summary,
        "unit": unit,
        "limit": "",
        "source": "layout",
        "status": status,
    }


# ---- markdown

def number(value):
    """Three significant figures, never in exponent form."""
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    text = f"{value:.{digits}f}"
    return "0" if float(text) == 0 else text


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"≥ {low:g}"
    elif high is not None:
        text = f"≤ {high:g}"
    else:
        return "reported"
    return text if spec.get("owner") == "specification" else f"{text} (project)"


def cells(row):
    summary = row["summary"]
    if summary is None:
        return ["", "", ""]
    if summary["count"] == 1:
        if summary["typ"] is not None:
            return ["", number(summary["typ"]), ""]
        return [number(summary["min"]), "", number(summary["max"])]
    typical = number(summary["typ"]) if summary["typ"] is not None else ""
    return [number(summary["min"]), typical, number(summary["max"])]


def table(rows):
    lines = [
        "| Parameter | Conditions | Corners | Min | Typ | Max | Unit | Limit | Source | Status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        unit = UNITS.get(row["unit"], row["unit"])
        lines.append(
            "| " + " | ".join([row["parameter"], row["conditions"], row["where"], *cells(row), unit, row["limit"], row["source"], row["status"]]) + " |"
        )
    return lines


def corner_table(loaded):
    seen = {}
    for config in loaded["configs"]:
        for corner in config["corners"]:
            seen.setdefault(corner["name"], corner)
    lines = ["| Corner | Process | VDD (V) | Temperature (°C) | Passives |", "|---|---|---|---|---|"]
    for corner in seen.values():
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
    return lines


def commit_of(run):
    try:
        head = subprocess.run(["git", "-C", str(run), "rev-parse", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(
            ["git", "-C", str(run), "status", "--porcelain", "--untracked-files=no"],
            capture_output=True, text=True, check=True,
        )
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"{run}: no git commit to name the run by ({error}), give --commit") from error
    commit = head.stdout.strip()[:7]
    return commit + (" with local changes" if changes.stdout.strip() else "")


def run_name(loaded, commit, label):
    command = "`signoff sim`" if loaded["sim"] else "`signoff run`"
    configs = words([config["path"] for config in loaded["configs"] if config["ran"]] or ["no configuration"])
    name = f"the {command} of commit {commit} on {configs}"
    return f"{name} ({label})" if label else name


def verdicts(loaded):
    if loaded["sim"]:
        return "`signoff sim` gives no verdict."
    parts = []
    for config in loaded["configs"]:
        report = config.get("report")
        if report is not None:
            parts.append(f"{config['path']} ended SIGNOFF {report['verdict']}")
        elif config["ran"]:
            parts.append(f"{config['path']} left no report.json")
        else:
            parts.append(f"{config['path']} was not run")
    return "In this run " + words(parts) + "."


def netlist_text(loaded):
    config = next(config for config in loaded["configs"] if config["name"] == "lugmix")
    source = core_source(config["results"]) if config["ran"] else None
    if source is None:
        return "No transistor row ran."
    drawn = extracted_blocks(config["results"])
    others = [label for _, label in BLOCKS if label not in drawn]
    schematics = f"the {words(others)} {'are schematics' if len(others) > 1 else 'is a schematic'} with estimated wire loads"
    if not drawn:
        return f"Transistor rows simulate every block as a schematic with estimated wire loads."
    text = f"Transistor rows simulate the extracted {words(drawn)} (capacitance only)"
    return f"{text}, and {schematics}." if others else f"{text}."


def electrical_block(loaded, rows, name):
    lines = [
        f"Generated by doc/datasheet.py from {name}. {verdicts(loaded)} {netlist_text(loaded)} "
        f"Min and Max run over every corner and sample that the row names, and Typ is the {TYPICAL} "
        "value. A row that is not run or pending has no figure in this run.",
        "",
        "Corners:",
        "",
        *corner_table(loaded),
    ]
    placed = set()
    for title, names in SECTIONS:
        members = [rows[row] for row in names if row in rows]
        placed.update(row["name"] for row in members)
        if members:
            lines += ["", f"**{title}**", "", *table(members)]
    others = [row for key, row in rows.items() if key not in placed]
    if others:
        lines += ["", "**Other rows**", "", *table(others)]
    lines += ["", "**Layout**", "", *table(layout_rows(loaded))]
    return lines


def fault_block(loaded):
    lines = ["| Planted fault | Configuration | Caught | Check |", "|---|---|---|---|"]
    found = False
    for config in loaded["configs"]:
        report = config.get("report")
        if report is None:
            continue
        for item in report["checks"].get("faults", {}).get("items", []):
            caught = {"pass": "yes", "fail": "no"}.get(item.get("status"), item.get("status"))
            # the first clause names the check that caught it, the rest is its detail
            text = str(item.get("text", "")).split(": ")[0].replace("|", "/")
            lines.append(f"| {item.get('name')} | {config['path']} | {caught} | {text} |")
            found = True
    return lines if found else ["No planted fault ran in this run."]


def replace_block(text, marker, lines, path):
    """Swaps the lines between a marker pair for new ones, keeping the markers."""
    begin = f"<!-- begin generated {marker}: doc/datasheet.py, edit the generator -->"
    end = f"<!-- end generated {marker} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{path}: needs exactly one {begin!r} ... {end!r} pair")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


# ---- data behind the plots

def read_post_log(path):
    """Figures a post script printed, as 'name = number' lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name.strip().isidentifier() or not math.isfinite(value):
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        figures[name.strip()] = value
    return figures


def read_model_sweep(path):
    """The model's gain against available input power: pin_dbm, gain_db, with power rising."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    with open(path, newline="") as handle:
        lines = [line for line in csv.reader(handle) if line]
    if not lines or [cell.strip() for cell in lines[0]] != ["pin_dbm", "gain_db"]:
        raise DatasheetError(f"{path}: header is not pin_dbm,gain_db")
    power, gain = [], []
    for line_number, fields in enumerate(lines[1:], start=2):
        try:
            if len(fields) != 2:
                raise ValueError
            pin, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: unparsed line {','.join(fields)!r}") from None
        if not (math.isfinite(pin) and math.isfinite(value)):
            raise DatasheetError(f"{path}:{line_number}: non-finite value")
        power.append(pin)
        gain.append(value)
    if len(power) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    if any(b <= a for a, b in zip(power, power[1:])):
        raise DatasheetError(f"{path}: input power does not rise from line to line")
    return power, gain


def input_p1db(power, gain):
    """Input power where the gain has fallen 1 dB below its value at the lowest power, or None."""
    target = gain[0] - 1.0
    for (p0, g0), (p1, g1) in zip(zip(power, gain), zip(power[1:], gain[1:])):
        if g0 > target >= g1:
            return p0 + (target - g0) * (p1 - p0) / (g1 - g0)
    return None


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise DatasheetError(f"unparsed SPICE number {text!r}")
    return float(match[1]) * SPICE_SCALE.get(match[2] or "", 1.0)


def available_dbm(emf_peak):
    """Available power of the differential source for a peak differential EMF."""
    return 10 * math.log10(emf_peak**2 / (8 * SOURCE_OHMS) / 1e-3)


def compression_levels(deck):
    """Input powers of the compression deck's two levels, from its rf_amp and rf_large parameters."""
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise DatasheetError(f"{deck}: not found")
    text = deck.read_text().lower()
    levels = {}
    for line in re.findall(r"^\.param\s+(.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            levels[name] = value
    if "rf_amp" not in levels or "rf_large" not in levels:
        raise DatasheetError(f"{deck}: no .param of rf_amp and rf_large")
    return available_dbm(spice_number(levels["rf_amp"])), available_dbm(spice_number(levels["rf_large"]))


def trim_samples(values):
    """Untrimmed and residual offset of every trim sample, by corner: {corner: [(sample, untrimmed, residual)]}."""
    found = {"untrimmed_offset": {}, "residual_offset": {}}
    for row, corner, sample, value, _, _ in values:
        if row in found and sample is not None:
            found[row][(corner, sample)] = value
    untrimmed, residual = found["untrimmed_offset"], found["residual_offset"]
    if set(untrimmed) != set(residual):
        raise DatasheetError("the untrimmed and residual offsets come from different samples")
    samples = {}
    for corner, sample in sorted(residual):
        samples.setdefault(corner, []).append((sample, untrimmed[(corner, sample)], residual[(corner, sample)]))
    return samples


def dac_offsets(raw):
    """Differential output at every code, in mV, from the dac bench's raw file."""
    from measure.bench_dac import code_offsets
    from measure.raw import read_raw

    waves = read_raw(raw)
    return [1e3 * value for value in code_offsets(waves["time"], waves["v(bbp)"] - waves["v(bbn)"])]


def plot_plans(loaded):
    """The data of every plot that the run can give."""
    config = next(config for config in loaded["configs"] if config["name"] == "lugmix")
    spec = config["results"] / "spec"
    limits = {row["name"]: row for row in config["rows"]}
    typical = {row for row, corner, sample, *_ in config["values"] if corner == TYPICAL and sample is None}
    plans = {}

    # gain against input power, the transistor points only from a run whose row was judged
    points, sweep = [], None
    post = spec / "compression" / TYPICAL / "post.log"
    if "compression" in typical:
        figures = read_post_log(post)
        if not {"gain_small_db", "gain_large_db"} <= set(figures):
            raise DatasheetError(f"{post}: no gain_small_db and gain_large_db")
        low, high = compression_levels(spec / "compression" / TYPICAL / "run.sp")
        points = [(low, figures["gain_small_db"]), (high, figures["gain_large_db"])]
    model = spec / "model" / TYPICAL / "model_sweep.csv"
    if model.is_file():
        sweep = read_model_sweep(model)
    if points or sweep:
        plans["gain"] = {"points": points, "sweep": sweep, "p1db": input_p1db(*sweep) if sweep else None}

    # offset against code
    raw = spec / "dac" / TYPICAL / "dac.raw"
    if "dac_step" in typical:
        plans["dac"] = {"offsets": dac_offsets(raw), "range": limits["dac_range_top"].get("min")}

    # trim over mismatch
    samples = trim_samples(config["values"])
    if samples:
        plans["trim"] = {"samples": samples, "limit": limits["residual_offset"].get("max")}
    return plans


def plot_block(plans, name, core):
    lines = []
    if "gain" in plans:
        plan = plans["gain"]
        parts = ["Conversion gain against available input power at tt"]
        if plan["sweep"]:
            parts.append(
                f"The line is the model's sweep, whose input -1 dB point is {number(plan['p1db'])} dBm"
                if plan["p1db"] is not None else "The line is the model's sweep, which does not reach its -1 dB point"
            )
            parts.append(
                "The model takes its compression from the Gm pair and from the output node driven by a test "
                "current, which leaves out the RF swing on the quad, so it compresses less than the transistors "
                "and its -1 dB point is optimistic"
            )
        else:
            parts.append("The model's sweep is not in this run")
        if plan["points"]:
            parts.append(f"The points are the compression bench's two levels on the {core}")
        else:
            parts.append("The compression bench did not run at tt")
        text = ". ".join(parts)
        lines += [f"![Gain against input power]({PLOTS['gain']})", "", f"{text}. From {name}.", ""]
    else:
        lines += ["Gain against input power: neither the model sweep nor the compression bench ran at tt in this run.", ""]

    if "dac" in plans:
        lines += [
            f"![Output offset against code]({PLOTS['dac']})",
            "",
            "Differential output offset against trim code at tt, from the dac bench's raw file "
            f"on the {core}, with the LO running. From {name}.",
            "",
        ]
    else:
        lines += ["Output offset against code: the dac bench did not run at tt in this run.", ""]

    if "trim" in plans:
        corners = places({corner: [0, len(rows)] for corner, rows in plans["trim"]["samples"].items()}, [])
        lines += [
            f"![Offset before and after trim]({PLOTS['trim']})",
            "",
            f"Output offset before trim and the residual after trim in every mismatch sample of the trim "
            f"bench at {corners}, on the {core} with the transistor comparator deciding. From {name}.",
            "",
        ]
    else:
        lines += ["Offset before and after trim: the trim bench ran no mismatch sample in this run.", ""]
    return lines[:-1]


# ---- main

def write(run, results=None, sim=False, commit=None, label=None, datasheet=DATASHEET, readme=README, plots=True):
    loaded = load_run(run, results, sim)
    name = run_name(loaded, commit or commit_of(run), label)
    rows = build_rows(loaded)
    electrical = electrical_block(loaded, rows, name)

    datasheet = pathlib.Path(datasheet)
    text = datasheet.read_text()
    text = replace_block(text, "electrical", electrical, datasheet)

    plans = plot_plans(loaded) if plots else {}
    if plots:
        lugmix = next(config for config in loaded["configs"] if config["name"] == "lugmix")
        source = core_source(lugmix["results"]) or "extracted " + words(lugmix["layout"] or ["core"])
        core = "schematic core" if source == "schematic" else source
        text = replace_block(text, "plots", plot_block(plans, name, core), datasheet)
    datasheet.write_text(text)

    readme = pathlib.Path(readme)
    text = replace_block(readme.read_text(), "results", electrical + ["", *fault_block(loaded)], readme)
    readme.write_text(text)

    if plots:
        import plot_datasheet

        folder = datasheet.parent
        for key, filename in PLOTS.items():
            path = folder / filename
            if key in plans:
                plot_datasheet.draw(key, plans[key], path, name)
            elif path.exists():
                # a picture from an earlier run must not stand for this one
                path.unlink()
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet and README tables and plots from a signoff run.")
    parser.add_argument("run", help="project root of the run")
    parser.add_argument("--results", action="append", default=[], metavar="NAME=DIR", help="results folder of one configuration")
    parser.add_argument("--commit", help="commit of the run, when its root is no git clone")
    parser.add_argument("--label", help="words that name the run, such as its CI job")
    parser.add_argument("--sim", action="store_true", help="take signoff sim output, which has no report.json")
    parser.add_argument("--no-plots", action="store_true")
    options = parser.parse_args(arguments)

    results = {}
    for entry in options.results:
        name, equals, folder = entry.partition("=")
        if not equals or not name:
            parser.error("--results takes NAME=DIR, NAME being a configuration's file name")
        results[name] = folder
    write(options.run, results, options.sim, options.commit, options.label, plots=not options.no_plots)


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
