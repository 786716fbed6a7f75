#!/usr/bin/env python3
"""Search bench: the injection is sized to +40 mV and -40 mV at this corner, then the controller searches both."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.ngspice import print_figures, simulate  # noqa: E402
from measure import bench_search  # noqa: E402
from measure.raw import read_raw  # noqa: E402
from measure.search_step import CLK_FALL, CLK_RISE, surroundings  # noqa: E402

# the current that made 40 mV at tt, as the first trial at every corner
TRIAL_CURRENT = 24.7e-6
TARGET = 40e-3

# code 32 in normal mode with the clock idle, as the surroundings leave it, and a
# load-current imbalance as in the search deck
INJECTION = """
.param iinj=0
Iinjp vdd outp {iinj/2}
Iinjn outn 0 {iinj/2}
"""

TESTER_VVP = ROOT / "build" / "rtl" / "lugmix_tester.vvp"
TESTER_LINK = "tester.vvp"


class SearchError(RuntimeError):
    pass


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}", f".include {ROOT / 'cells' / 'lugmix.spice'}"]


def sizing_deck(currents):
    """Every current in its own transient from its own operating point, one raw file each."""

    def build(header, netlist, vdd):
        lines = includes(header, netlist) + [surroundings(CLK_FALL, CLK_RISE), INJECTION, ".control", f"save {bench_search.SIZING_SAVED}"]
        for index, current in enumerate(currents):
            lines += [
                f"alterparam iinj = {current:.9g}",
                "reset",
                f"tran {bench_search.SIZING_STEP} {bench_search.SIZING_STOP * 1e9:.6g}n 0 {bench_search.SIZING_STEP}",
                f"write {bench_search.sizing_raw(index)} {bench_search.SIZING_SAVED}",
            ]
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(["* lugmix search bench: injection sizing"] + lines)

    return build


def run_sizing(name, currents):
    run_dir, _ = simulate(name, sizing_deck(currents), SearchError)
    return [bench_search.sizing_offset(read_raw(run_dir / bench_search.sizing_raw(index))) for index in range(len(currents))]


def search_deck(positive, negative):
    """benches/search.sp with the corner, the cells, the tester and the sized injection put in."""

    def build(header, netlist, vdd):
        run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        if not TESTER_VVP.is_file():
            raise SearchError(f"{TESTER_VVP} is missing (make rtl)")
        link = run_dir / TESTER_LINK
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(TESTER_VVP)

        tester = (ROOT / "benches" / "lugmix_tester.inc").read_text()
        tester = replace_once(tester, "$ROOT/build/rtl/lugmix_tester.vvp", f"./{TESTER_LINK}", "benches/lugmix_tester.inc")

        text = (ROOT / "benches" / "search.sp").read_text()
        text = replace_once(text, ".include $ROOT/cells/lugmix.spice", "\n".join(includes(header, netlist)), "benches/search.sp")
        text = replace_once(text, ".include $ROOT/benches/lugmix_tester.inc", tester, "benches/search.sp")
        text = replace_once(
            text,
            bench_search.INJECTION_LINE,
            f".param iinj_pos={positive:.9g} iinj_neg={negative:.9g}",
            "benches/search.sp",
        )
        if "$ROOT" in text:
            raise SearchError("the search deck still names $ROOT after its includes were put in")
        return text

    return build


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise SearchError(f"{where} holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


def main():
    # offsets at no injection and at the trial current of each sign
    zero, trial_pos, trial_neg = run_sizing("search_trial", [0.0, TRIAL_CURRENT, -TRIAL_CURRENT])
    positive = bench_search.sized_current(TRIAL_CURRENT, trial_pos - zero, TARGET)
    negative = bench_search.sized_current(TRIAL_CURRENT, zero - trial_neg, TARGET)

    # the sized currents, measured again
    sized_pos, sized_neg = run_sizing("search_sized", [positive, -negative])

    run_dir, vdd = simulate("search", search_deck(positive, negative), SearchError)
    figures = bench_search.evaluate(read_raw(run_dir / "search.raw"), vdd)
    figures.update(bench_search.injection_figures(positive, negative, sized_pos - zero, sized_neg - zero, TARGET))
    print_figures(figures, SearchError)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"search: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
