import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import model
from measure.raw import Plot, RawFileError
from measure.signals import IF_HZ, RF_HZ
from measure.tone import tone_fit
from rawfiles import write_raw

ROOT = pathlib.Path(__file__).resolve().parents[1]


def ac_plot(frequencies, gains, pins=0.97):
    """AC plot of the core with its outputs shorted, G_m given at each frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    half = pins / 2 * np.exp(0.3j) * np.ones_like(gains)
    current = gains * 2 * half
    return Plot(
        {
            "frequency": frequencies,
            "v(rfp)": half,
            "v(rfn)": -half,
            "i(vmp)": current / 2 + 1e-4,
            "i(vmn)": -current / 2 + 1e-4,
        },
        plotname="AC Analysis",
        flags="complex",
    )


def test_power_and_emf():
    assert model.emf_amplitude(-40.0) == pytest.approx(8.944e-3, rel=1e-3)
    assert model.emf_amplitude(-12.0) == pytest.approx(0.2245, rel=1e-3)
    assert model.power_dbm(model.emf_amplitude(-7.5)) == pytest.approx(-7.5, abs=1e-9)
    with pytest.raises(ValueError):
        model.power_dbm(0.0)


def test_transconductance_at_each_frequency():
    plot = ac_plot([1e3, RF_HZ], [2.3e-3, 2.6e-3 + 0.6e-3j])
    assert model.transconductance(plot, 1e3) == pytest.approx(2.3e-3, rel=1e-9)
    assert model.transconductance(plot, RF_HZ) == pytest.approx(2.6e-3 + 0.6e-3j, rel=1e-9)
    assert model.pin_transfer(plot, RF_HZ) == pytest.approx(0.97, rel=1e-9)


def test_transconductance_sign_follows_the_outputs():
    plot = ac_plot([RF_HZ], [-2.6e-3])
    assert model.transconductance(plot, RF_HZ).real == pytest.approx(-2.6e-3, rel=1e-9)


def test_transconductance_missing_inputs():
    plot = ac_plot([RF_HZ], [2.6e-3])
    with pytest.raises(ValueError, match="points at"):
        model.transconductance(plot, 1e3)
    del plot["i(vmn)"]
    with pytest.raises(ValueError, match="no vector"):
        model.transconductance(plot, RF_HZ)
    with pytest.raises(ValueError, match="not an AC plot"):
        model.transconductance(Plot({"time": np.zeros(3)}), RF_HZ)
    silent = ac_plot([RF_HZ], [2.6e-3], pins=0.0)
    with pytest.raises(ValueError, match="no RF voltage"):
        model.transconductance(silent, RF_HZ)


def test_pin_transfer_above_one_fails():
    with pytest.raises(ValueError, match="of the source EMF"):
        model.pin_transfer(ac_plot([RF_HZ], [2.6e-3], pins=1.5), RF_HZ)


def follower_plot(gain):
    return Plot(
        {
            "frequency": np.array([IF_HZ]),
            "v(outp)": np.array([0.5 + 0.01j]),
            "v(outn)": np.array([-0.5 - 0.01j]),
            "v(bbp)": np.array([gain * (0.5 + 0.01j)]),
            "v(bbn)": np.array([-gain * (0.5 + 0.01j)]),
        },
        flags="complex",
    )


def test_follower_gain():
    assert model.follower_gain(follower_plot(0.93), IF_HZ) == pytest.approx(0.93, rel=1e-9)


def test_follower_gain_bad_input():
    with pytest.raises(ValueError, match="source follower"):
        model.follower_gain(follower_plot(1.9), IF_HZ)
    plot = follower_plot(0.93)
    del plot["v(bbn)"]
    with pytest.raises(ValueError, match="no vector"):
        model.follower_gain(plot, IF_HZ)


def operating_point(into_outp, into_outn):
    return Plot({"i(vop)": np.array([into_outp]), "i(von)": np.array([into_outn])})


def test_dac_current_step_sign():
    # one unit of 0.55 uA moves from OUTP to OUTN, twice a unit of differential current
    lower = operating_point(-20.35e-6, -14.85e-6)
    upper = operating_point(-19.80e-6, -15.40e-6)
    assert model.dac_current_step(lower, upper) == pytest.approx(1.1e-6, rel=1e-9)
    assert model.dac_current_step(upper, lower) == pytest.approx(-1.1e-6, rel=1e-9)


def test_dac_current_step_bad_input():
    with pytest.raises(ValueError, match="no vector"):
        model.dac_current_step(Plot({"i(vop)": np.array([1e-6])}), operating_point(0.0, 0.0))
    swept = Plot({"i(vop)": np.array([1e-6, 2e-6]), "i(von)": np.array([0.0, 0.0])})
    with pytest.raises(ValueError, match="one value"):
        model.dac_current_step(swept, operating_point(0.0, 0.0))


LO_VOLTS = np.linspace(0.0, 0.7, 71)


def test_switching_factor_of_a_linear_quad_is_pi_over_four():
    # G proportional to the LO voltage up to the peak turns the square wave into a sine
    gains = 2.6e-3 * LO_VOLTS / 0.6
    assert model.switching_factor(LO_VOLTS, gains, 0.6) == pytest.approx(math.pi / 4, rel=1e-4)


def test_switching_factor_of_a_hard_switch_is_one():
    volts = np.array([0.0, 1e-4, 0.3, 0.6, 0.7])
    gains = np.array([0.0, 2.6e-3, 2.6e-3, 2.6e-3, 2.6e-3])
    assert model.switching_factor(volts, gains, 0.6) == pytest.approx(1.0, abs=1e-3)


def test_switching_factor_of_a_tanh_quad():
    # tanh steering, compared with a direct Fourier sum over one LO period
    gains = 2.6e-3 * np.tanh(LO_VOLTS / 0.1) * np.exp(-0.2j)
    angle = np.linspace(0, 2 * np.pi, 200001)[:-1]
    wave = np.tanh(0.6 * np.sin(angle) / 0.1)
    fundamental = 2 * np.mean(wave * np.sin(angle))
    expected = fundamental / (4 / np.pi * np.tanh(6.0))
    assert model.switching_factor(LO_VOLTS, gains, 0.6) == pytest.approx(expected, rel=2e-3)
    # a larger LO switches harder
    assert model.switching_factor(LO_VOLTS, gains, 0.3) < expected


def test_switching_factor_bad_sweep():
    gains = 2.6e-3 * LO_VOLTS / 0.6
    with pytest.raises(ValueError, match="outside the sweep"):
        model.switching_factor(LO_VOLTS, gains, 0.8)
    with pytest.raises(ValueError, match="start at 0 V"):
        model.switching_factor(LO_VOLTS[::-1], gains[::-1], 0.6)
    with pytest.raises(ValueError, match="start at 0 V"):
        model.switching_factor(LO_VOLTS[1:], gains[1:], 0.6)
    broken = gains.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        model.switching_factor(LO_VOLTS, broken, 0.6)
    with pytest.raises(ValueError, match="three LO voltages"):
        model.switching_factor(LO_VOLTS, gains[:-1], 0.6)


def load_wave(resistance, tau, current, frequency=25e6, sign=1.0):
    time = np.linspace(0, 60e-9, 6001)
    omega = 2 * np.pi * frequency
    impedance = sign * resistance / (1 + 1j * omega * tau)
    # current sin(wt) is the real part of -j exp(jwt)
    output = np.real(-1j * current * impedance * np.exp(1j * omega * time))
    output += 2e-3 * np.cos(2 * np.pi * 4.9e9 * time)
    return time, output


@pytest.mark.parametrize("resistance, tau", [(1900.0, 2.5e-9), (2600.0, 4.1e-9)])
def test_load_resistance_from_a_single_pole(resistance, tau):
    time, output = load_wave(resistance, tau, 10e-6)
    found, found_tau = model.load_resistance(time, output, 25e6, 10e-6, 20e-9, 1)
    assert found == pytest.approx(resistance, rel=1e-4)
    assert found_tau == pytest.approx(tau, rel=1e-3)


def test_load_resistance_uses_the_current_given():
    time, output = load_wave(1900.0, 2.5e-9, 10e-6)
    found, _ = model.load_resistance(time, output, 25e6, 5e-6, 20e-9, 1)
    assert found == pytest.approx(3800.0, rel=1e-4)


def test_load_resistance_reversed_current_fails():
    time, output = load_wave(1900.0, 2.5e-9, 10e-6, sign=-1.0)
    with pytest.raises(ValueError, match="not a lagging load"):
        model.load_resistance(time, output, 25e6, 10e-6, 20e-9, 1)


def test_load_resistance_short_record_fails():
    time, output = load_wave(1900.0, 2.5e-9, 10e-6)
    keep = time < 50e-9
    with pytest.raises(ValueError, match="not inside"):
        model.load_resistance(time[keep], output[keep], 25e6, 10e-6, 20e-9, 1)


def pair_fundamentals(gm0, v3, amplitudes):
    """Fundamental current of G_m0 v (1 - (v/V_3)^2), from a sampled cosine."""
    angle = np.linspace(0, 2 * np.pi, 4001)[:-1]
    currents = []
    for amplitude in amplitudes:
        v = amplitude * np.cos(angle)
        current = gm0 * v * (1 - (v / v3) ** 2)
        currents.append(2 * np.mean(current * np.cos(angle)))
    return np.array(currents)


@pytest.mark.parametrize("v3", [0.35, 0.9])
def test_third_order_from_a_cubic_pair(v3):
    amplitudes = np.array([0.02, 0.08, 0.12, 0.16])
    gm0, found = model.third_order(amplitudes, pair_fundamentals(2.7e-3, v3, amplitudes))
    assert gm0 == pytest.approx(2.7e-3, rel=1e-6)
    assert found == pytest.approx(v3, rel=1e-6)


def test_third_order_in_either_order():
    amplitudes = np.array([0.16, 0.02, 0.12, 0.08])
    _, found = model.third_order(amplitudes, pair_fundamentals(2.7e-3, 0.5, amplitudes))
    assert found == pytest.approx(0.5, rel=1e-6)


def test_third_order_expanding_pair_fails():
    amplitudes = np.array([0.02, 0.08, 0.16])
    currents = 2.7e-3 * amplitudes * (1 + amplitudes ** 2)
    with pytest.raises(ValueError, match="does not compress"):
        model.third_order(amplitudes, currents)


def test_third_order_bad_input():
    with pytest.raises(ValueError, match="two different"):
        model.third_order([0.1, 0.1], [2e-4, 2e-4])
    with pytest.raises(ValueError, match="non-finite"):
        model.third_order([0.1, np.nan], [2e-4, 3e-4])
    with pytest.raises(ValueError, match="at least two"):
        model.third_order([0.1], [2e-4])
    with pytest.raises(ValueError, match="positive"):
        model.third_order([0.1, 0.2], [2e-4, -3e-4])


def test_output_third_order_in_either_order():
    linear = np.array([0.01, 0.3, 0.6])
    for order in (slice(None), slice(None, None, -1)):
        measured = linear * (1 - 0.75 * (linear / 3.0) ** 2)
        assert model.output_third_order(linear[order], measured[order]) == pytest.approx(3.0, rel=1e-6)


def test_output_third_order_wrong_load_fails():
    linear = np.array([0.01, 0.3, 0.6])
    measured = 2 * linear * (1 - 0.75 * (linear / 3.0) ** 2)
    with pytest.raises(ValueError, match="does not fit"):
        model.output_third_order(linear, measured)


def two_tone_output(amplitude, a1=1.0, a3=0.4):
    """Baseband tones at 5 and 6 MHz through y = a1 x - a3 x^3."""
    time = np.linspace(0, 1.2e-6, 240001)
    x = amplitude * (np.cos(2 * np.pi * 5e6 * time) + np.cos(2 * np.pi * 6e6 * time))
    return time, a1 * x - a3 * x ** 3


def test_intercept_of_a_cubic():
    # per-tone input amplitude A at an available power P; the intercept amplitude is
    # sqrt(4 a1 / (3 a3)), so the intercept is P + 20 log10(A_ip3 / A)
    amplitude, a1, a3 = 0.01, 1.0, 0.4
    time, output = two_tone_output(amplitude, a1, a3)
    tones = {f: tone_fit(time, output, f, 100e-9, int(round(f * 1e-6)))[0] for f in (4e6, 5e6, 6e6, 7e6)}
    assert tones[4e6] == pytest.approx(0.75 * a3 * amplitude ** 3, rel=1e-4)
    found = model.intercept(-25.0, [tones[5e6], tones[6e6]], [tones[4e6], tones[7e6]])
    expected = -25.0 + 20 * math.log10(math.sqrt(4 * a1 / (3 * a3)) / amplitude)
    assert found == pytest.approx(expected, abs=0.01)


def test_intercept_takes_the_worst_tones_in_either_order():
    expected = -25.0 + 20 * math.log10(1.0 / 0.002) / 2
    assert model.intercept(-25.0, [1.0, 1.2], [0.001, 0.002]) == pytest.approx(expected)
    assert model.intercept(-25.0, [1.2, 1.0], [0.002, 0.001]) == pytest.approx(expected)


def test_intercept_bad_input():
    with pytest.raises(ValueError, match="two fundamentals"):
        model.intercept(-25.0, [1.0], [0.001, 0.002])
    with pytest.raises(ValueError, match="positive"):
        model.intercept(-25.0, [1.0, 0.0], [0.001, 0.002])
    with pytest.raises(ValueError, match="above the tones"):
        model.intercept(-25.0, [1.0, 1.0], [2.0, 0.5])
    with pytest.raises(ValueError, match="non-finite"):
        model.intercept(-25.0, [1.0, np.inf], [0.001, 0.002])


def test_compression_point_interpolates():
    levels = np.arange(-40.0, -4.0, 1.0)
    gains = 8.0 - 0.5 * np.clip(levels + 20.0, 0, None)
    # 0.5 dB a dB above -20 dBm reaches 1 dB at -18 dBm
    assert model.compression_point(levels, gains) == pytest.approx(-18.0, abs=1e-9)


def test_compression_point_short_sweep_fails():
    levels = np.arange(-40.0, -20.0, 1.0)
    with pytest.raises(ValueError, match="short of"):
        model.compression_point(levels, 8.0 - 0.01 * (levels + 40))
    with pytest.raises(ValueError, match="must rise"):
        model.compression_point(levels[::-1], np.full(levels.size, 8.0))
    with pytest.raises(ValueError, match="non-finite"):
        model.compression_point(levels, np.full(levels.size, np.nan))


def test_model_gain_known_tone():
    time = np.linspace(0, 300e-9, 30001)
    rf = 8.9e-3 * np.cos(2 * np.pi * RF_HZ * time + 0.2)
    baseband = 0.6 + 2.57 * 8.9e-3 * np.cos(2 * np.pi * IF_HZ * time - 1.0)
    # linear interpolation of the 10 ps samples reads the RF tone about 0.2 % low
    assert model.model_gain(time, rf, baseband) == pytest.approx(2.57, rel=3e-3)
    with pytest.raises(ValueError, match="not inside"):
        model.model_gain(time[:15000], rf[:15000], baseband[:15000])


def test_truncated_raw_file_fails(tmp_path):
    time, output = load_wave(1900.0, 2.5e-9, 10e-6)
    path = tmp_path / "load.raw"
    write_raw(path, {"time": time, "v(outp)": output / 2, "v(outn)": -output / 2})
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 800])
    from benches import model as bench

    with pytest.raises(RawFileError, match="truncated"):
        bench.load_figures(tmp_path)


def run_model(tmp_path, mode, arguments, **params):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    overrides = [f"-Pmodel_tb.{name}={value!r}" for name, value in params.items()]
    build = tmp_path / "model.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(build), *overrides,
         str(ROOT / "model" / "lugmix_mixer.sv"), str(ROOT / "benches" / "model_tb.sv")],
        check=True, capture_output=True, text=True, timeout=60,
    )
    out = tmp_path / f"{mode}.txt"
    subprocess.run(
        ["vvp", "-n", str(build), f"+mode={mode}", f"+out={out}", *arguments],
        check=True, capture_output=True, text=True, timeout=120,
    )
    return np.loadtxt(out, ndmin=2)


def test_model_gain_follows_its_equation(tmp_path):
    params = {"GM0": 2.7e-3, "V3": 0.8, "KSW": 0.85, "RL": 1900.0, "TAU": 2.5e-9, "ABUF": 0.93}
    data = run_model(tmp_path, "tone", ["+dbm=-40"], **params)
    pole = 1 / math.hypot(1, 2 * math.pi * IF_HZ * params["TAU"])
    expected = 2 / math.pi * params["GM0"] * params["KSW"] * params["RL"] * params["ABUF"] * pole
    assert model.model_gain(data[:, 0], data[:, 1], data[:, 2]) == pytest.approx(expected, rel=2e-3)


def test_model_compression_follows_v3(tmp_path):
    # at a pin amplitude A the cubic compresses the fundamental to 1 - 0.75 (A/V_3)^2,
    # and -10 dBm (0.283 V) stays under the knee at V_3/sqrt(3)
    v3 = 0.5
    data = run_model(tmp_path, "sweep", ["+first=-40", "+last=-10", "+step=15"], V3=v3, PIN_RATIO=1.0)
    gains = []
    for level in (-40.0, -25.0, -10.0):
        rows = data[np.isclose(data[:, 0], level)]
        amplitude = tone_fit(rows[:, 1], rows[:, 2], IF_HZ, 0.0, 1)[0]
        gains.append(amplitude / model.emf_amplitude(level))
    pin = model.emf_amplitude(-10.0)
    assert gains[2] / gains[0] == pytest.approx(1 - 0.75 * (pin / v3) ** 2, rel=2e-3)


def test_model_output_compression_follows_v3_out(tmp_path):
    # a linear pair, so only the output cubic compresses the baseband tone, and at
    # -10 dBm the output (about 0.19 V) stays under the knee at V_3,out/sqrt(3)
    params = {"GM0": 2.7e-3, "V3": 1.0e3, "KSW": 1.0, "RL": 400.0, "TAU": 2.5e-9, "ABUF": 1.0,
              "V3_OUT": 0.5, "PIN_RATIO": 1.0}
    data = run_model(tmp_path, "sweep", ["+first=-40", "+last=-10", "+step=30"], **params)
    gains = []
    for level in (-40.0, -10.0):
        rows = data[np.isclose(data[:, 0], level)]
        amplitude = tone_fit(rows[:, 1], rows[:, 2], IF_HZ, 0.0, 1)[0]
        gains.append(amplitude / model.emf_amplitude(level))
    output = gains[0] * model.emf_amplitude(-10.0)
    assert gains[1] / gains[0] == pytest.approx(1 - 0.75 * (output / params["V3_OUT"]) ** 2, rel=5e-3)


def test_garbled_model_output_fails(tmp_path):
    from benches import model as bench

    path = tmp_path / "model_tone.txt"
    path.write_text("1e-11 0.001 0.002\n2e-11 0.001\n")
    with pytest.raises(bench.ModelError):
        bench.load_columns(path, 3)
    with pytest.raises(bench.ModelError):
        bench.load_columns(tmp_path / "missing.txt", 3)


def test_bench_without_its_netlist_exits_non_zero(tmp_path):
    env = {
        "PATH": os.environ["PATH"],
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_VDD": "1.8",
    }
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "model.py")],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "gain_error_db" not in result.stdout


def test_chain_runs_the_gain_bench_on_10_ps(tmp_path):
    from benches import model as bench

    deck = bench.chain_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    gain = (ROOT / "benches" / "gain.sp").read_text()
    tran = [line for line in deck.splitlines() if line.startswith("tran")]
    assert tran == ["tran 10p 80n 0 10p"]
    assert "tran 20p 80n 0 20p" in gain
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert "$ROOT" not in deck


def test_chain_without_a_20_ps_tran_fails(tmp_path, monkeypatch):
    from benches import model as bench

    fake = tmp_path / "benches"
    fake.mkdir()
    text = (ROOT / "benches" / "gain.sp").read_text().replace("tran 20p 80n 0 20p", "tran 10p 80n 0 10p")
    (fake / "gain.sp").write_text(text)
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.ModelError, match="20 ps"):
        bench.chain_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
