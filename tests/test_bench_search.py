import pathlib
import re

import numpy as np
import pytest

from benches import search as search_command
from measure import bench_search
from measure.raw import RawFileError, read_raw
from logic_waves import VDD, bus, edge, pulse
from rawfiles import write_raw

STEP = 10e-12
LO_PERIOD = 1 / 2.45e9

# search deck timing, as in benches/search.sp
T_TEST = (25.2e-9, 475.2e-9)
T_BACK = (410e-9, 860e-9)
T_NEXT = (440e-9, 890e-9)
T_FLIP = 470e-9
T_STOP = 921e-9


# best code

@pytest.mark.parametrize("offset, above, best", [(-1.0e-3, 1.2e-3, 15), (-1.5e-3, 0.5e-3, 16), (1.0e-3, 3.0e-3, 14)])
def test_best_code(offset, above, best):
    assert bench_search.best_code(15, offset, above) == best


def test_best_code_wrong_sign_fails():
    with pytest.raises(ValueError, match="falls"):
        bench_search.best_code(15, 1e-3, -1e-3)


# the search run

def search_waves(done_first, done_second, codes=(15, 47), offsets=((-1e-3, 1.1e-3), (-0.4e-3, 1.7e-3))):
    t = np.arange(0, T_STOP, STEP)
    first, second = codes
    # LO ripple rides on every level, and whole periods remove it
    ripple = 3e-3 * np.sin(2 * np.pi * t / LO_PERIOD)
    differential = ripple + np.select(
        [t < T_NEXT[0], t < T_FLIP, t < T_NEXT[1]],
        [offsets[0][0], offsets[0][1], offsets[1][0]],
        offsets[1][1],
    )
    waves = {
        "time": t,
        "v(bbp)": 0.55 + differential / 2,
        "v(bbn)": 0.55 - differential / 2,
        "v(test_en)": pulse(t, T_TEST[0], T_BACK[0]) + pulse(t, T_TEST[1], T_BACK[1]),
        "v(done)": pulse(t, done_first, T_BACK[0]) + pulse(t, done_second, T_BACK[1]),
        "v(trim_step)": pulse(t, T_NEXT[0], T_FLIP) + edge(t, T_NEXT[1]),
    }
    code_changes = [(0, 32), (done_first - 1e-9, first), (T_BACK[0], 32), (done_second - 1e-9, second), (T_BACK[1], 32)]
    trim_changes = [(0, 32), (done_first + 1e-9, first), (T_NEXT[0], first + 1), (T_FLIP, first),
                    (done_second + 1e-9, second), (T_NEXT[1], second + 1)]
    for name, wave in zip([f"v(code{b})" for b in range(5, -1, -1)], bus(t, code_changes)):
        waves[name] = wave
    for name, wave in zip([f"v(trim{b})" for b in range(5, -1, -1)], bus(t, trim_changes)):
        waves[name] = wave
    return waves


@pytest.mark.parametrize("done_first, done_second, cycles", [
    (400.2e-9, 850.2e-9, 7.5), (350.2e-9, 850.2e-9, 7.5), (400.2e-9, 800.2e-9, 7.5), (375.2e-9, 800.2e-9, 7.0),
])
def test_search_worst_cycles_both_orders(done_first, done_second, cycles):
    figures = bench_search.evaluate(search_waves(done_first, done_second), VDD)
    assert figures["done_cycles"] == pytest.approx(cycles, abs=0.002)


def test_search_code_error_both_orders():
    first_worse = bench_search.evaluate(search_waves(400.2e-9, 850.2e-9, offsets=((2.5e-3, 4.6e-3), (-1e-3, 1.1e-3))), VDD)
    second_worse = bench_search.evaluate(search_waves(400.2e-9, 850.2e-9, offsets=((-1e-3, 1.1e-3), (2.5e-3, 4.6e-3))), VDD)
    assert first_worse["best_pos"] == 14 and first_worse["code_error"] == 1
    assert second_worse["best_neg"] == 46 and second_worse["code_error"] == 1
    assert first_worse["best_neg"] == 47 and second_worse["best_pos"] == 15


def test_search_prints_offset_and_step_at_the_code():
    figures = bench_search.evaluate(search_waves(400.2e-9, 850.2e-9, offsets=((-1e-3, 1.1e-3), (-0.4e-3, 1.7e-3))), VDD)
    assert figures["residual_pos_mv"] == pytest.approx(-1.0, abs=0.01)
    assert figures["step_pos_mv"] == pytest.approx(2.1, abs=0.01)
    assert figures["residual_neg_mv"] == pytest.approx(-0.4, abs=0.01)
    assert figures["step_neg_mv"] == pytest.approx(2.1, abs=0.01)


def test_search_wrong_write_back_fails():
    waves = search_waves(400.2e-9, 850.2e-9)
    for name, wave in zip([f"v(trim{b})" for b in range(5, -1, -1)], bus(waves["time"], [(0, 32)])):
        waves[name] = wave
    with pytest.raises(ValueError, match="tester wrote"):
        bench_search.evaluate(waves, VDD)


def test_search_missing_done_fails():
    waves = search_waves(400.2e-9, 850.2e-9)
    waves["v(done)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="no rising crossing"):
        bench_search.evaluate(waves, VDD)


# injection sizing

def sizing_waves(offset, stop=bench_search.SIZING_STOP):
    t = np.arange(0, stop, STEP)
    # settles from the operating point, then holds the offset under LO ripple
    differential = offset * (1 - 0.4 * np.exp(-t / 3e-9)) + 3e-3 * np.sin(2 * np.pi * t / LO_PERIOD)
    return {"time": t, "v(bbp)": 0.55 + differential / 2, "v(bbn)": 0.55 - differential / 2}


def test_sizing_offset_of_a_known_level():
    assert bench_search.sizing_offset(sizing_waves(33.6e-3)) == pytest.approx(33.6e-3, abs=2e-6)


def test_sizing_offset_of_a_short_run_fails():
    with pytest.raises(ValueError, match="window"):
        bench_search.sizing_offset(sizing_waves(33.6e-3, stop=30e-9))


def test_sizing_offset_from_a_raw_file(tmp_path):
    write_raw(tmp_path / "sizing.raw", sizing_waves(-42.9e-3))
    assert bench_search.sizing_offset(read_raw(tmp_path / "sizing.raw")) == pytest.approx(-42.9e-3, abs=2e-6)
    data = (tmp_path / "sizing.raw").read_bytes()
    (tmp_path / "sizing.raw").write_bytes(data[: len(data) - 1000])
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "sizing.raw")


@pytest.mark.parametrize("made, current", [(34.6e-3, 28.555e-6), (45.1e-3, 21.907e-6), (40e-3, 24.7e-6)])
def test_sized_current_scales_the_trial(made, current):
    assert bench_search.sized_current(24.7e-6, made, 40e-3) == pytest.approx(current, rel=1e-4)


@pytest.mark.parametrize("made", [-34.6e-3, 0.0, 5e-3, float("nan")])
def test_sized_current_of_a_wrong_or_missing_offset_fails(made):
    with pytest.raises(ValueError, match="not an offset"):
        bench_search.sized_current(24.7e-6, made, 40e-3)


@pytest.mark.parametrize("made_pos, made_neg, error", [
    (40.3e-3, -39.9e-3, 0.3), (39.9e-3, -40.3e-3, 0.3), (39.6e-3, -40.1e-3, 0.4), (40.1e-3, -39.6e-3, 0.4),
])
def test_injection_error_is_the_worse_sign(made_pos, made_neg, error):
    figures = bench_search.injection_figures(28.5e-6, 29.9e-6, made_pos, made_neg, 40e-3)
    assert figures["injection_error_mv"] == pytest.approx(error, abs=1e-9)
    assert figures["injected_pos_mv"] == pytest.approx(1e3 * made_pos)
    assert figures["injected_neg_mv"] == pytest.approx(1e3 * made_neg)
    assert figures["iinj_pos_ua"] == pytest.approx(28.5) and figures["iinj_neg_ua"] == pytest.approx(29.9)


def test_injection_of_the_wrong_sign_counts_in_full():
    figures = bench_search.injection_figures(28.5e-6, 29.9e-6, 40e-3, 40e-3, 40e-3)
    assert figures["injection_error_mv"] == pytest.approx(80.0)


# the command's decks

@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    """A run folder, and a stand-in for the controller's compiled image."""
    image = tmp_path / "image.vvp"
    image.write_text("#! vvp\n")
    monkeypatch.setattr(search_command, "TESTER_VVP", image)
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def test_search_deck_takes_the_sized_currents(run_dir):
    text = search_command.search_deck(28.5e-6, 21.9e-6)(pathlib.Path("/h.spice"), pathlib.Path("/n.spice"), VDD)
    assert ".param iinj_pos=2.85e-05 iinj_neg=2.19e-05" in text
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert "$ROOT" not in text and 'sim_args=["./tester.vvp"]' in text
    assert "tran 40p 921n 0 40p" in text and "pre_set xtrtol=7" in text
    assert (run_dir / "tester.vvp").resolve() == search_command.TESTER_VVP.resolve()


def test_search_deck_without_its_injection_line_fails(run_dir, monkeypatch):
    monkeypatch.setattr(bench_search, "INJECTION_LINE", ".param iinj=24.7u")
    with pytest.raises(search_command.SearchError, match="not one"):
        search_command.search_deck(28.5e-6, 21.9e-6)(pathlib.Path("/h.spice"), pathlib.Path("/n.spice"), VDD)


def test_search_deck_without_the_controller_image_fails(run_dir, monkeypatch):
    monkeypatch.setattr(search_command, "TESTER_VVP", run_dir / "missing.vvp")
    with pytest.raises(search_command.SearchError, match="make rtl"):
        search_command.search_deck(28.5e-6, 21.9e-6)(pathlib.Path("/h.spice"), pathlib.Path("/n.spice"), VDD)


def test_sizing_deck_runs_each_current_from_its_own_operating_point():
    text = search_command.sizing_deck([0.0, 24.7e-6, -24.7e-6])(pathlib.Path("/h.spice"), pathlib.Path("/n.spice"), VDD)
    assert text.count("reset") == 3 and text.count("tran 40p 40n 0 40p") == 3
    assert "alterparam iinj = -2.47e-05" in text
    assert [line for line in text.splitlines() if line.startswith("write ")] == [
        f"write sizing_{index:02d}.raw v(bbp) v(bbn)" for index in range(3)
    ]


def test_search_deck_timing_matches_the_waves():
    deck = (pathlib.Path(__file__).resolve().parents[1] / "benches" / "search.sp").read_text()
    times = {name: float(value) * 1e-9 for name, value in re.findall(r"^\.param (t_\w+)=([\d.]+)n$", deck, re.M)}
    assert (times["t_test1"], times["t_test2"]) == pytest.approx(T_TEST, abs=1e-12)
    assert (times["t_back1"], times["t_back2"]) == pytest.approx(T_BACK, abs=1e-12)
    assert (times["t_next1"], times["t_next2"]) == pytest.approx(T_NEXT, abs=1e-12)
    assert times["t_flip"] == pytest.approx(T_FLIP, abs=1e-12)
    assert float(re.search(r"^tran \S+ ([\d.]+)n ", deck, re.M).group(1)) * 1e-9 == pytest.approx(T_STOP, abs=1e-12)

    # TEST_EN must outlast a DONE at 7.5 cycles, and each slot must hold its offset window
    for test, back in zip(T_TEST, T_BACK):
        assert back - test > 7.5 * 50e-9 + 5e-9
    for start, stop in [(T_BACK[0], T_NEXT[0]), (T_NEXT[0], T_FLIP), (T_BACK[1], T_NEXT[1]), (T_NEXT[1], T_STOP)]:
        assert stop - start >= 30e-9 - 1e-12
