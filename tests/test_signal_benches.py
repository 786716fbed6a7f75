import math
import pathlib
import re

import numpy as np
import pytest

from measure import bench_cmfb, bench_compression, bench_gain, bench_noise, bench_supply
from measure.noise import BOLTZMANN
from measure.raw import RawFileError

LO_HZ = 2.45e9
RF_HZ = 2.455e9
IF_HZ = 5e6


def write_raw(path, plots):
    """Write plots, each a dict of name to real or complex vector, as an ngspice binary raw file."""
    with open(path, "wb") as handle:
        for vectors in plots:
            names = list(vectors)
            columns = [np.asarray(vectors[name]) for name in names]
            complex_values = any(np.iscomplexobj(column) for column in columns)
            first = "frequency" if complex_values else "time"
            header = [
                "Title: synthetic",
                "Date: none",
                "Plotname: synthetic",
                f"Flags: {'complex' if complex_values else 'real'}",
                f"No. Variables: {len(names)}",
                f"No. Points: {len(columns[0])}",
                "Variables:",
            ]
            header += [f"\t{index}\t{name}\t{first if index == 0 else 'voltage'}"
                       for index, name in enumerate(names)]
            header.append("Binary:")
            handle.write(("\n".join(header) + "\n").encode("ascii"))
            if complex_values:
                block = np.empty((len(columns[0]), 2 * len(names)))
                for index, column in enumerate(columns):
                    block[:, 2 * index] = np.real(column)
                    block[:, 2 * index + 1] = np.imag(column)
            else:
                block = np.column_stack(columns).astype(float)
            handle.write(block.astype("<f8").tobytes())


def mixer_waves(gain, rf_amplitude=8.9e-3, offset=0.02, ripple=1e-3):
    time = np.arange(0.0, 300e-9 + 1e-15, 4e-12)
    rf = rf_amplitude * np.sin(2 * np.pi * RF_HZ * time)
    baseband = gain * rf_amplitude * np.cos(2 * np.pi * IF_HZ * time + 0.3)
    baseband += offset + ripple * np.sin(2 * np.pi * 2 * LO_HZ * time)
    return {
        "time": time,
        "v(rfp)": 0.9 + rf / 2, "v(rfn)": 0.9 - rf / 2,
        "v(bbp)": 0.5 + baseband / 2, "v(bbn)": 0.5 - baseband / 2,
        "v(rfpsrc)": rf / 2, "v(rfnsrc)": -rf / 2,
        "v(outp)": 1.15 + baseband / 2,
    }


def test_gain_known_tone(tmp_path):
    write_raw(tmp_path / "gain.raw", [mixer_waves(2.5)])
    figures = bench_gain.figures(str(tmp_path))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2.5), abs=0.01)


def test_gain_default_fits_whole_periods():
    waves = mixer_waves(2.5)
    assert bench_gain.conversion_gain(waves, start=60e-9) == pytest.approx(2.5, rel=1e-3)
    short = {name: vector[waves["time"] <= 200e-9] for name, vector in waves.items()}
    with pytest.raises(ValueError, match="not inside"):
        bench_gain.conversion_gain(short, start=60e-9)
    assert bench_gain.conversion_gain(short, 60e-9, 40e-9) == pytest.approx(2.5, rel=2e-3)


@pytest.mark.parametrize("gain", [1.25, 5.0])
def test_gain_part_window_follows_the_gain(gain):
    ratio = bench_gain.conversion_gain(mixer_waves(gain), bench_gain.FIT_START, bench_gain.FIT_WIDTH)
    assert ratio == pytest.approx(gain, rel=2e-3)


def stepped_waves(small, large, clipping=0.02):
    """The compression bench's run: -40 dBm, then -12 dBm from the step, each with its own gain."""
    waves = mixer_waves(small)
    time = waves["time"]
    after = time >= bench_compression.STEP_TIME
    rf = np.where(after, 0.225, 8.94e-3) * np.sin(2 * np.pi * RF_HZ * time)
    phase = 2 * np.pi * IF_HZ * time + 0.3
    tone = np.where(after, large * 0.225, small * 8.94e-3) * np.cos(phase)
    tone += np.where(after, -clipping * large * 0.225, 0.0) * np.cos(3 * phase)
    baseband = 0.02 + tone + 1e-3 * np.sin(2 * np.pi * 2 * LO_HZ * time)
    waves.update({
        "v(rfp)": 0.9 + rf / 2, "v(rfn)": 0.9 - rf / 2,
        "v(bbp)": 0.5 + baseband / 2, "v(bbn)": 0.5 - baseband / 2,
        "v(outp)": 1.15 + baseband / 2, "v(outn)": 1.15 - baseband / 2,
    })
    return waves


@pytest.mark.parametrize("small, large", [(2.5, 2.2), (2.2, 2.5)])
def test_compression_drop_is_signed(tmp_path, small, large):
    write_raw(tmp_path / "compression.raw", [stepped_waves(small, large)])
    figures = bench_compression.figures(str(tmp_path))
    assert figures["gain_small_db"] == pytest.approx(20 * math.log10(small), abs=0.01)
    assert figures["gain_large_db"] == pytest.approx(20 * math.log10(large), abs=0.005)
    assert figures["drop_db"] == pytest.approx(20 * math.log10(small / large), abs=0.01)
    peak = large * 0.225 * (1 - 0.02) / 2
    assert figures["vout_max"] == pytest.approx(1.15 + 0.02 / 2 + peak, abs=0.003)
    assert figures["vout_min"] == pytest.approx(1.15 + 0.02 / 2 - peak, abs=0.003)


def test_compression_before_the_step_is_not_the_large_level(tmp_path):
    waves = stepped_waves(2.5, 2.2)
    keep = waves["time"] < bench_compression.LARGE_START + 50e-9
    write_raw(tmp_path / "compression.raw", [{name: vector[keep] for name, vector in waves.items()}])
    with pytest.raises(ValueError, match="not inside"):
        bench_compression.figures(str(tmp_path))


def test_compression_deck_steps_where_the_reader_expects():
    deck = (pathlib.Path(__file__).resolve().parents[1] / "benches" / "compression.sp").read_text()
    periods, = re.findall(r"^\.param .*\bt_step=\{(\d+)/2\.455G\}", deck, re.M)
    stop, = re.findall(r"^tran \S+ (\S+)n 0 \S+$", deck, re.M)
    assert int(periods) / RF_HZ == pytest.approx(bench_compression.STEP_TIME, abs=1e-15)
    assert bench_gain.FIT_START + bench_gain.FIT_WIDTH <= bench_compression.STEP_TIME
    assert bench_compression.LARGE_START >= bench_compression.STEP_TIME + 20e-9
    assert bench_compression.LARGE_START + bench_compression.LARGE_WIDTH <= float(stop) * 1e-9 + 1e-15


def test_compression_two_runs_fail(tmp_path):
    write_raw(tmp_path / "compression.raw", [stepped_waves(2.5, 2.2), stepped_waves(2.5, 2.2)])
    with pytest.raises(ValueError, match="2 plots"):
        bench_compression.figures(str(tmp_path))


def probe_runs(loop_gains, freq):
    """Probe vectors that make Tian's formula return the given loop gains (i = 0 in both runs)."""
    voltage_run = {"frequency": freq.astype(complex)}
    current_run = {"frequency": freq.astype(complex)}
    for state, loop_gain in zip(bench_cmfb.STATES, loop_gains):
        voltage_run[f"v(cmcx{state})"] = loop_gain / (loop_gain + 1)
        voltage_run[f"i(vprobe{state})"] = np.zeros_like(freq, dtype=complex)
        current_run[f"v(cmcx{state})"] = np.ones_like(freq, dtype=complex)
        current_run[f"i(vprobe{state})"] = np.zeros_like(freq, dtype=complex)
    return voltage_run, current_run


def two_pole(freq, dc, first, second):
    s = 1j * freq
    return dc / ((1 + s / first) * (1 + s / second))


def write_cmfb_op(path, undriven=1.13, switched=1.12, differential=0.004):
    plot = {"v(cmcx1)": np.array([1.4])}
    for state, mode in zip(bench_cmfb.STATES, (undriven, switched)):
        plot[f"v(outp{state})"] = np.array([mode + differential / 2])
        plot[f"v(outn{state})"] = np.array([mode - differential / 2])
    write_raw(path, [plot])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_cmfb_takes_the_smaller_margin(tmp_path, order):
    freq = np.logspace(3, 10, 600)
    # unity near 20 MHz in both, second pole at 40 MHz and 200 MHz
    loops = [two_pole(freq, 100.0, 2e5, 4e7), two_pole(freq, 100.0, 2e5, 2e8)]
    loops = [loops[index] for index in order]
    write_cmfb_op(tmp_path / "cmfb_op.raw")
    write_raw(tmp_path / "cmfb.raw", list(probe_runs(loops, freq)))
    figures = bench_cmfb.figures(str(tmp_path))
    margins = [180 + np.degrees(np.angle(loop[np.argmin(np.abs(np.abs(loop) - 1))])) for loop in loops]
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=1.0)
    assert 50 < figures["pm_deg"] < 70


@pytest.mark.parametrize("undriven, switched, farthest", [
    (1.13, 1.09, 1.09), (1.09, 1.13, 1.09),
    (1.21, 1.12, 1.21), (1.12, 1.21, 1.21),
])
def test_cmfb_common_mode_farthest_from_reference(tmp_path, undriven, switched, farthest):
    freq = np.logspace(3, 10, 600)
    loop = two_pole(freq, 100.0, 2e5, 4e7)
    write_cmfb_op(tmp_path / "cmfb_op.raw", undriven, switched)
    write_raw(tmp_path / "cmfb.raw", list(probe_runs([loop, loop], freq)))
    figures = bench_cmfb.figures(str(tmp_path))
    assert figures["outcm_v"] == pytest.approx(farthest, abs=1e-9)
    assert figures["outcm_undriven_v"] == pytest.approx(undriven, abs=1e-9)
    assert figures["outcm_switched_v"] == pytest.approx(switched, abs=1e-9)


def test_cmfb_positive_loop_prints_the_operating_point_alone(tmp_path, capsys):
    freq = np.logspace(3, 10, 600)
    loop = two_pole(freq, -12.0, 2e5, 4e7)
    write_cmfb_op(tmp_path / "cmfb_op.raw", 0.19, 0.192)
    write_raw(tmp_path / "cmfb.raw", list(probe_runs([loop, loop], freq)))
    figures = bench_cmfb.figures(str(tmp_path))
    assert "pm_deg" not in figures and "unity_mhz" not in figures
    assert figures["outcm_v"] == pytest.approx(0.19, abs=1e-9)
    assert "no phase margin" in capsys.readouterr().err


def test_cmfb_missing_loop_gain_fails(tmp_path):
    write_cmfb_op(tmp_path / "cmfb_op.raw")
    with pytest.raises(RawFileError):
        bench_cmfb.figures(str(tmp_path))


def test_cmfb_missing_operating_point_fails(tmp_path):
    freq = np.logspace(3, 10, 600)
    loop = two_pole(freq, 100.0, 2e5, 4e7)
    write_raw(tmp_path / "cmfb.raw", list(probe_runs([loop, loop], freq)))
    with pytest.raises(RawFileError):
        bench_cmfb.figures(str(tmp_path))


def test_cmfb_operating_point_of_a_sweep_fails(tmp_path):
    sweep = {"v(cmcx1)": np.array([1.4, 1.4])}
    for state in bench_cmfb.STATES:
        sweep[f"v(outp{state})"] = np.array([1.1, 1.2])
        sweep[f"v(outn{state})"] = np.array([1.1, 1.2])
    write_raw(tmp_path / "cmfb_op.raw", [sweep])
    with pytest.raises(ValueError, match="not one"):
        bench_cmfb.figures(str(tmp_path))


def test_supply_mean(tmp_path):
    time = np.arange(0.0, 150e-9 + 1e-15, 5e-12)
    current = -(2.5e-3 + 0.4e-3 * np.sin(2 * np.pi * LO_HZ * time))
    write_raw(tmp_path / "supply.raw", [{"time": time, "i(vvdd)": current}])
    assert bench_supply.figures(str(tmp_path))["idd_ma"] == pytest.approx(2.5, abs=1e-3)


def test_noise_figure(tmp_path):
    gain = 2.5
    waves = mixer_waves(gain)
    densities = [4e-16, 2e-16]
    plots = [waves] + [{"frequency": np.array([1e6 + 0j]), "onoise_spectrum": np.array([math.sqrt(d) + 0j])}
                       for d in densities]
    write_raw(tmp_path / "noise.raw", plots)
    figures = bench_noise.figures(str(tmp_path))
    expected = 10 * math.log10(np.mean(densities) / (2 * gain ** 2 * 4 * BOLTZMANN * 290 * 100))
    assert figures["nf_db"] == pytest.approx(expected, abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


BENCHES = [
    (bench_gain, "gain.raw", lambda: [mixer_waves(2.5)]),
    (bench_compression, "compression.raw", lambda: [stepped_waves(2.5, 2.2)]),
    (bench_supply, "supply.raw", lambda: [{"time": np.linspace(0, 150e-9, 3001),
                                            "i(vvdd)": np.full(3001, -2.5e-3)}]),
]


@pytest.mark.parametrize("module, name, plots", BENCHES)
def test_missing_raw_fails(tmp_path, module, name, plots):
    with pytest.raises(RawFileError):
        module.figures(str(tmp_path))


@pytest.mark.parametrize("module, name, plots", BENCHES)
def test_truncated_raw_fails(tmp_path, module, name, plots):
    path = tmp_path / name
    write_raw(path, plots())
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 1000])
    with pytest.raises(RawFileError):
        module.figures(str(tmp_path))


@pytest.mark.parametrize("module, name", [(bench_cmfb, "cmfb.raw"), (bench_noise, "noise.raw")])
def test_missing_raw_fails_for_ac_benches(tmp_path, module, name):
    with pytest.raises(RawFileError):
        module.figures(str(tmp_path))


def test_short_run_fails(tmp_path):
    waves = mixer_waves(2.5)
    keep = waves["time"] <= bench_gain.FIT_START + bench_gain.FIT_WIDTH - 5e-9
    write_raw(tmp_path / "gain.raw", [{name: vector[keep] for name, vector in waves.items()}])
    with pytest.raises(ValueError, match="window"):
        bench_gain.figures(str(tmp_path))
