#!/usr/bin/env python3
"""Real-number model of the signal path, its parameters from block runs, and its gain against the transistors."""

import math
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import model  # noqa: E402
from measure.bench_gain import FIT_START, FIT_WIDTH, conversion_gain  # noqa: E402
from measure.ngspice import print_figures, simulate  # noqa: E402
from measure.raw import read_raw  # noqa: E402
from measure.signals import IF_HZ, LO_HZ, RF_HZ  # noqa: E402
from measure.tone import tone_fit  # noqa: E402

# load run: a differential test current at a frequency whole in LO periods
TEST_HZ = 25e6
TEST_CURRENT = 5e-6
LOAD_SETTLE = 20e-9
LOAD_STOP = LOAD_SETTLE + 1 / TEST_HZ

# Larger test currents, up to about the output swing at -12 dBm, show how the quad
# and the loads run out of headroom.
LOAD_LEVELS = [100e-6, 200e-6]

# static LO states for k_sw, differential volts, beyond the running peak
LO_SWEEP = [0.0, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.15, 0.18, 0.22, 0.26, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7]

# RF levels for V_3, available dBm; each run is short because the outputs are AC shorted
V3_LEVELS = [-30.0, -18.0, -12.0, -9.0, -6.0]
V3_STOP = 4.6e-9
V3_START = 1.2e-9
V3_PERIODS = 8

# model runs
TONE_DBM = -40.0
TWO_TONE_DBM = -25.0
SWEEP_FIRST = -40.0
SWEEP_STEP = 1.0
SWEEP_LAST = 10.0

MODEL_SOURCES = [ROOT / "model" / "lugmix_mixer.sv", ROOT / "benches" / "model_tb.sv"]


class ModelError(RuntimeError):
    pass


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}"]


SUPPLIES_AND_BIAS = """
* supplies and bias as in the whole circuit
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ibias vdd ibias 50u
Vcm cmsrc 0 1.15
Rcm cmsrc vcmref 1k
Xbias vdd vss ibias rfp rfn lop lon vbtail vbn vbp idac lugmix_bias
"""

CMFB = "Xcmfb vdd vss cms vcmref cmc vbn lugmix_cmfb"

# the DAC reference current goes to a resistor where the DAC is left out
DAC_STAND_IN = "Ridac idac vss 10k"


def load_deck(header, netlist, vdd):
    """Whole circuit, LO running, RF port terminated, a differential test current on the loads."""
    return "\n".join(
        ["* lugmix model: load resistance with the LO running"]
        + includes(header, netlist)
        + [
            f".include {ROOT / 'cells' / 'lugmix.spice'}",
            """
* supplies and references
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ibias vdd ibias 50u
Vcm cmsrc 0 1.15
Rcm cmsrc vcmref 1k

* LO, 0.3 V peak per side
Vlop lopsrc 0 sin(0 0.3 2.45G)
Rlop lopsrc lopb 50
Clop lopb lop 5p
Vlon lonsrc 0 sin(0 -0.3 2.45G)
Rlon lonsrc lonb 50
Clon lonb lon 5p

* RF port terminated
Rrfp rfpb 0 50
Crfp rfpb rfp 5p
Rrfn rfnb 0 50
Crfn rfnb rfn 5p

* trim at mid-code, test mode off
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vclk clk 0 0
Vten test_en 0 0

* next stage
Cbbp bbp 0 2p
Cbbn bbn 0 2p

X1 vdd vss rfp rfn lop lon ibias vcmref bbp bbn clk test_en d0 d1 d2 d3 d4 d5 dec outp outn lugmix
""",
            "* test current into OUTP and out of OUTN",
            f".param itest={TEST_CURRENT:.6g}",
            f"Itest outn outp sin(0 {{itest}} {TEST_HZ:.6g})",
            "",
            ".control",
            "save v(outp) v(outn) v(lop) v(lon)",
            f"tran 10p {LOAD_STOP * 1e9:.6g}n 0 10p",
            "write load.raw v(outp) v(outn) v(lop) v(lon)",
        ]
        + [
            line
            for index, level in enumerate(LOAD_LEVELS)
            for line in (
                f"alterparam itest = {level:.6g}",
                "reset",
                f"tran 10p {LOAD_STOP * 1e9:.6g}n 0 10p",
                f"write load_{index:02d}.raw v(outp) v(outn)",
            )
        ]
        + [
            "quit",
            ".endc",
            ".end",
            "",
        ]
    )


def load_figures(run_dir):
    waves = read_raw(run_dir / "load.raw")
    time = waves["time"]
    output = waves["v(outp)"] - waves["v(outn)"]
    resistance, tau = model.load_resistance(time, output, TEST_HZ, 2 * TEST_CURRENT, LOAD_SETTLE, 1)
    lo_periods = int(round((LOAD_STOP - LOAD_SETTLE) * LO_HZ))
    lo_peak = tone_fit(time, waves["v(lop)"] - waves["v(lon)"], LO_HZ, LOAD_SETTLE, lo_periods)[0]
    common = tone_fit(time, (waves["v(outp)"] + waves["v(outn)"]) / 2, TEST_HZ, LOAD_SETTLE, 1)[2]

    # output headroom
    linear = []
    measured = []
    for index, level in enumerate([TEST_CURRENT] + LOAD_LEVELS):
        if index:
            waves = read_raw(run_dir / f"load_{index - 1:02d}.raw")
        output = waves["v(outp)"] - waves["v(outn)"]
        linear.append(2 * level * resistance / math.hypot(1.0, 2 * math.pi * TEST_HZ * tau))
        measured.append(tone_fit(waves["time"], output, TEST_HZ, LOAD_SETTLE, 1)[0])
    v3_out = model.output_third_order(linear, measured)
    return {"r_load_ohm": resistance, "tau_s": tau, "lo_peak_v": lo_peak, "out_cm_v": common, "v3_out_v": v3_out}


def gm_deck(lo_peak):
    """Bias, CMFB and core, LO held static, outputs AC shorted through ammeters."""

    def build(header, netlist, vdd):
        lines = (
            ["* lugmix model: pair G_m, quad steering and pair compression"]
            + includes(header, netlist)
            + [
                SUPPLIES_AND_BIAS,
                CMFB,
                DAC_STAND_IN,
                "",
                "* LO held static through 50 ohm once its common mode is known",
                ".param locm=0 lodiff=0 rlo=1e12 rfamp=0",
                "Vlop lopsrc 0 {locm+lodiff/2}",
                "Rlop lopsrc lop {rlo}",
                "Vlon lonsrc 0 {locm-lodiff/2}",
                "Rlon lonsrc lon {rlo}",
                "",
                "* RF through the bench's blocking caps",
                "Vrfp rfpsrc 0 dc 0 ac 0.5 sin(0 {rfamp} 2.455G)",
                "Rrfp rfpsrc rfpb 50",
                "Crfp rfpb rfp 5p",
                "Vrfn rfnsrc 0 dc 0 ac 0.5 180 sin(0 {-rfamp} 2.455G)",
                "Rrfn rfnsrc rfnb 50",
                "Crfn rfnb rfn 5p",
                "",
                "X1 vdd vss rfp rfn lop lon outp outn cms cmc vbtail vbp lugmix_core",
                "",
                "* outputs held at their operating point for every signal",
                "Vmp outp shp 0",
                "Csp shp 0 1",
                "Vmn outn shn 0",
                "Csn shn 0 1",
                "",
                ".control",
                "op",
                "let locm = (v(lop) + v(lon)) / 2",
                "echo model_locm $&locm",
                "alterparam locm = $&locm",
                "alterparam rlo = 50",
            ]
        )
        saved = "v(rfp) v(rfn) i(vmp) i(vmn)"
        lines += [
            f"alterparam lodiff = {lo_peak:.6g}",
            "reset",
            "ac lin 1 1k 1k",
            f"write gm_dc.raw {saved}",
            f"ac lin 1 {RF_HZ:.6g} {RF_HZ:.6g}",
            f"write gm_rf.raw {saved}",
        ]
        for index, level in enumerate(LO_SWEEP):
            lines += [
                f"alterparam lodiff = {level:.6g}",
                "reset",
                f"ac lin 1 {RF_HZ:.6g} {RF_HZ:.6g}",
                f"write lo{index:02d}.raw {saved}",
            ]
        lines += [f"alterparam lodiff = {lo_peak:.6g}"]
        for index, level in enumerate(V3_LEVELS):
            emf = model.emf_amplitude(level) / 2
            lines += [
                f"alterparam rfamp = {emf:.6g}",
                "reset",
                f"tran 2p {V3_STOP * 1e9:.6g}n 0 2p",
                f"write v3_{index:02d}.raw {saved}",
            ]
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    return build


def gm_figures(run_dir, lo_peak):
    gm_dc = model.transconductance(read_raw(run_dir / "gm_dc.raw"), 1e3)
    rf_plot = read_raw(run_dir / "gm_rf.raw")
    gm_rf = model.transconductance(rf_plot, RF_HZ)
    pin_ratio = model.pin_transfer(rf_plot, RF_HZ)

    gains = [model.transconductance(read_raw(run_dir / f"lo{index:02d}.raw"), RF_HZ) for index in range(len(LO_SWEEP))]
    k_sw = model.switching_factor(LO_SWEEP, gains, lo_peak)

    amplitudes = []
    currents = []
    for index in range(len(V3_LEVELS)):
        waves = read_raw(run_dir / f"v3_{index:02d}.raw")
        time = waves["time"]
        pins = waves["v(rfp)"] - waves["v(rfn)"]
        current = waves["i(vmp)"] - waves["i(vmn)"]
        amplitudes.append(tone_fit(time, pins, RF_HZ, V3_START, V3_PERIODS)[0])
        currents.append(tone_fit(time, current, RF_HZ, V3_START, V3_PERIODS)[0])
    gm_large, v3 = model.third_order(amplitudes, currents)
    return {
        "gm_dc_ms": 1e3 * abs(gm_dc),
        "gm_rf_ms": 1e3 * abs(gm_rf),
        "gm_tran_ms": 1e3 * gm_large,
        "k_sw": k_sw,
        "v3_v": v3,
        "pin_ratio": pin_ratio,
    }


def buffer_deck(out_cm):
    """Bias, followers and DAC, with OUTP and OUTN held at the running output common mode."""

    def build(header, netlist, vdd):
        return "\n".join(
            ["* lugmix model: follower gain and DAC step"]
            + includes(header, netlist)
            + [
                SUPPLIES_AND_BIAS,
                "* RF and LO pins as the bench's blocking caps leave them",
                "Crfp rfp 0 5p",
                "Crfn rfn 0 5p",
                "Clop lop 0 5p",
                "Clon lon 0 5p",
                "",
                f"Vop outp 0 dc {out_cm:.6g} ac 0.5",
                f"Von outn 0 dc {out_cm:.6g} ac 0.5 180",
                "Xbuf vdd vss outp outn bbp bbn vbn lugmix_buf",
                "Cbbp bbp 0 2p",
                "Cbbn bbn 0 2p",
                "",
                "* DAC at mid-code, test mode off",
                ".param b0=0",
                "Vd5 d5 0 {vdd}",
                "Vd4 d4 0 0",
                "Vd3 d3 0 0",
                "Vd2 d2 0 0",
                "Vd1 d1 0 0",
                "Vd0 d0 0 {b0*vdd}",
                "Vten test_en 0 0",
                "Xdac vdd vss d0 d1 d2 d3 d4 d5 outp outn idac test_en lugmix_dac",
                "",
                ".control",
                f"ac lin 1 {IF_HZ:.6g} {IF_HZ:.6g}",
                "write buffer.raw v(outp) v(outn) v(bbp) v(bbn)",
                "op",
                "write code32.raw i(vop) i(von)",
                "alterparam b0=1",
                "reset",
                "op",
                "write code33.raw i(vop) i(von)",
                "quit",
                ".endc",
                ".end",
                "",
            ]
        )

    return build


def buffer_figures(run_dir):
    return {
        "a_buf": model.follower_gain(read_raw(run_dir / "buffer.raw"), IF_HZ),
        "dac_current": model.dac_current_step(read_raw(run_dir / "code32.raw"), read_raw(run_dir / "code33.raw")),
    }


def chain_deck(header, netlist, vdd):
    """The gain bench's own deck, with the corner and the cells included, on a 10 ps step."""
    text = (ROOT / "benches" / "gain.sp").read_text()
    cells = ".include $ROOT/cells/lugmix.spice"
    if cells not in text:
        raise ModelError("benches/gain.sp no longer includes the top cell as expected")
    replacement = "\n".join(includes(header, netlist) + [f".include {ROOT / 'cells' / 'lugmix.spice'}"])

    # The gain bench runs on 20 ps, which reads the gain 0.06 dB high. The block runs
    # stay on 10 ps, so the chain must too, or the error would move with the step.
    tran = re.compile(r"^tran 20p (\S+) 0 20p$", re.M)
    if len(tran.findall(text)) != 1:
        raise ModelError("benches/gain.sp no longer has one tran on a 20 ps step")
    return tran.sub(r"tran 10p \1 0 10p", text.replace(cells, replacement))


def chain_gain(run_dir):
    return conversion_gain(read_raw(run_dir / "gain.raw"), FIT_START, FIT_WIDTH)


def run_model(run_dir, params):
    """Compile the model with the extracted parameters and run its three benches."""
    build = run_dir / "model.vvp"
    overrides = [
        f"-Pmodel_tb.{name}={params[key]:.9e}"
        for name, key in [
            ("GM0", "gm_rf_s"),
            ("V3", "v3_v"),
            ("KSW", "k_sw"),
            ("RL", "r_load_ohm"),
            ("TAU", "tau_s"),
            ("ABUF", "a_buf"),
            ("V3_OUT", "v3_out_v"),
            ("PIN_RATIO", "pin_ratio"),
        ]
    ]
    command = ["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(build)] + overrides
    command += [str(source) for source in MODEL_SOURCES]
    run_tool(command, run_dir, "iverilog")

    runs = {
        "tone": [f"+dbm={TONE_DBM}"],
        "twotone": [f"+dbm={TWO_TONE_DBM}"],
        "sweep": [f"+first={SWEEP_FIRST}", f"+last={SWEEP_LAST}", f"+step={SWEEP_STEP}"],
    }
    for mode, arguments in runs.items():
        run_tool(["vvp", "-n", str(build), f"+mode={mode}", f"+out=model_{mode}.txt"] + arguments, run_dir, mode)


def run_tool(command, run_dir, name):
    log = run_dir / f"model_{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=run_dir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower() or "fatal" in text.lower():
        raise ModelError(f"{name} failed (exit {result.returncode}), see {log}")


def load_columns(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from error
    if data.shape[1] != columns or data.shape[0] < 2:
        raise ModelError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not {columns} columns")
    return data


def model_figures(run_dir, pin_ratio):
    tone = load_columns(run_dir / "model_tone.txt", 3)
    gain = model.model_gain(tone[:, 0], tone[:, 1], tone[:, 2])

    two = load_columns(run_dir / "model_twotone.txt", 2)
    fits = {}
    for hertz in (4e6, 5e6, 6e6, 7e6):
        fits[hertz] = tone_fit(two[:, 0], two[:, 1], hertz, 100e-9, int(round(hertz * 1e-6)))[0]
    iip3 = model.intercept(TWO_TONE_DBM, [fits[5e6], fits[6e6]], [fits[4e6], fits[7e6]])

    sweep = load_columns(run_dir / "model_sweep.txt", 3)
    levels = np.unique(sweep[:, 0])
    expected = np.arange(SWEEP_FIRST, SWEEP_LAST + SWEEP_STEP / 2, SWEEP_STEP)
    if levels.size != expected.size or not np.allclose(levels, expected, atol=1e-3):
        raise ModelError(f"the sweep ran {levels.size} levels, not {expected.size}")
    gains = []
    for level in levels:
        rows = sweep[np.isclose(sweep[:, 0], level, atol=1e-6)]
        amplitude = tone_fit(rows[:, 1], rows[:, 2], IF_HZ, 0.0, 1)[0]
        gains.append(20 * math.log10(amplitude / (pin_ratio * model.emf_amplitude(level))))
    return gain, iip3, levels, np.array(gains)


def write_outputs(run_dir, params, levels, gains):
    with open(run_dir / "model_params.txt", "w") as handle:
        handle.write("# model parameters from the block runs at this corner\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")
    with open(run_dir / "model_sweep.csv", "w") as handle:
        handle.write("pin_dbm,gain_db\n")
        for level, gain in zip(levels, gains):
            handle.write(f"{level:.2f},{gain:.4f}\n")


def main():
    run_dir, _ = simulate("model_load", load_deck, ModelError)
    load = load_figures(run_dir)

    run_dir, _ = simulate("model_gm", gm_deck(load["lo_peak_v"]), ModelError)
    pair = gm_figures(run_dir, load["lo_peak_v"])

    run_dir, _ = simulate("model_buffer", buffer_deck(load["out_cm_v"]), ModelError)
    follower = buffer_figures(run_dir)

    params = {
        "gm_rf_s": pair["gm_rf_ms"] * 1e-3,
        "gm_dc_s": pair["gm_dc_ms"] * 1e-3,
        "v3_v": pair["v3_v"],
        "k_sw": pair["k_sw"],
        "r_load_ohm": load["r_load_ohm"],
        "tau_s": load["tau_s"],
        "a_buf": follower["a_buf"],
        "v3_out_v": load["v3_out_v"],
        "pin_ratio": pair["pin_ratio"],
        "lo_peak_v": load["lo_peak_v"],
        "dac_step_v": follower["dac_current"] * load["r_load_ohm"] * follower["a_buf"],
    }
    run_model(run_dir, params)
    gain, iip3, levels, gains = model_figures(run_dir, params["pin_ratio"])
    write_outputs(run_dir, params, levels, gains)

    # transistor chain, run once every parameter is fixed
    run_dir, _ = simulate("model_chain", chain_deck, ModelError)
    chain = chain_gain(run_dir)

    gain_db = 20 * math.log10(gain)
    chain_db = 20 * math.log10(chain)
    print_figures(
        {
            "gain_db": gain_db,
            "chain_gain_db": chain_db,
            "gain_error_db": abs(gain_db - chain_db),
            "iip3_dbm": iip3,
            "p1db_dbm": model.compression_point(levels, gains),
            "gm_dc_ms": pair["gm_dc_ms"],
            "gm_rf_ms": pair["gm_rf_ms"],
            "gm_tran_ms": pair["gm_tran_ms"],
            "v3_mv": 1e3 * pair["v3_v"],
            "k_sw": pair["k_sw"],
            "r_load_kohm": 1e-3 * load["r_load_ohm"],
            "tau_ns": 1e9 * load["tau_s"],
            "v3_out_mv": 1e3 * load["v3_out_v"],
            "a_buf": follower["a_buf"],
            "lo_peak_v": load["lo_peak_v"],
            "pin_ratio": pair["pin_ratio"],
            "dac_step_mv": 1e3 * params["dac_step_v"],
        },
        ModelError,
    )


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
