"""Print a bench's figures: python3 -m measure.post BENCH, with SIGNOFF_DIR set."""

import importlib
import math
import os
import sys


def main(arguments):
    if len(arguments) != 1 or not arguments[0].isidentifier():
        raise RuntimeError("usage: python3 -m measure.post BENCH")
    bench = arguments[0]
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise RuntimeError("SIGNOFF_DIR is not set")
    if not os.path.isdir(run_dir):
        raise RuntimeError(f"SIGNOFF_DIR {run_dir} is not a folder")

    module = importlib.import_module(f"measure.bench_{bench}")
    figures = module.figures(run_dir)
    if not isinstance(figures, dict) or not figures:
        raise RuntimeError(f"measure.bench_{bench}.figures returned no figures")

    lines = []
    for name, value in figures.items():
        if not isinstance(name, str) or not name.isidentifier():
            raise RuntimeError(f"figure name {name!r} is not a plain identifier")
        value = float(value)
        if not math.isfinite(value):
            raise RuntimeError(f"figure {name} is {value}")
        lines.append(f"{name} = {value:.9g}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"measure.post: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
