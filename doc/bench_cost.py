#!/usr/bin/env python3
"""Time each bench took in a finished signoff run, summed over its run folders.

Every run folder holds one simulation on one core, so the time from its first file
to its last is that run's CPU time, give or take the load of the machine. Runs that
start tools of their own on several cores (the OpenROAD flow) read low. Units are
those seconds over the CPU seconds of the cost reference that .ci/run prints.
"""

import argparse
import collections
import pathlib
import sys


def run_folders(root):
    """Folders under root that hold a tool's log, with the span of their files in seconds."""
    root = pathlib.Path(root)
    if not root.is_dir():
        raise FileNotFoundError(f"{root} is not a folder")
    spans = {}
    for log in sorted(root.rglob("*.log")):
        folder = log.parent
        if folder in spans:
            continue
        times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
        spans[folder] = max(times) - min(times)
    if not spans:
        raise ValueError(f"no run folder under {root}")

    # A planted fault's own folder logs the whole fault run, whose simulations have
    # folders of their own, so it would be counted twice.
    return {folder: span for folder, span in spans.items() if not any(folder in other.parents for other in spans)}


def group(root, folder):
    """The bench, or the planted fault, that a run folder belongs to."""
    parts = folder.relative_to(root).parts
    if "faults" in parts and len(parts) > parts.index("faults") + 1:
        prefix = f"fault {parts[parts.index('faults') + 1]}"
    else:
        prefix = ""
    if "spec" in parts and len(parts) > parts.index("spec") + 1:
        name = parts[parts.index("spec") + 1]
    elif "cells" in parts:
        name = "extraction"
    else:
        name = parts[-1] if parts else "top"
    return f"{prefix}: {name}" if prefix else name


def costs(root):
    """Minutes and run count of each group, costliest first."""
    root = pathlib.Path(root)
    minutes, runs = collections.Counter(), collections.Counter()
    for folder, seconds in run_folders(root).items():
        key = group(root, folder)
        minutes[key] += seconds / 60
        runs[key] += 1
    return [(key, runs[key], minutes[key]) for key, _ in minutes.most_common()]


def units(minutes, reference):
    """Minutes of run time in reference units: seconds over the reference's CPU seconds."""
    return 60.0 * minutes / reference


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="signoff output folders, such as build/signoff/lugmix")
    parser.add_argument("--reference-cpu", type=float, required=True, metavar="SECONDS",
                        help="CPU seconds of the cost reference (.ci/cost_reference.sp) on this machine")
    options = parser.parse_args(arguments)
    reference = options.reference_cpu
    if not (reference >= 1.0 and reference < 1e5):
        raise ValueError(f"a reference of {reference} CPU seconds is not a run of the cost reference")
    total = 0.0
    print("| Configuration | Bench | Runs | Minutes | Units |")
    print("|---|---|---|---|---|")
    for folder in options.folders:
        for key, count, minutes in costs(folder):
            print(f"| {pathlib.Path(folder).name} | {key} | {count} | {minutes:.1f} | {units(minutes, reference):.1f} |")
            total += minutes
    print(f"| all | all | | {total:.1f} | {units(total, reference):.1f} |")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"bench_cost: {error}", file=sys.stderr)
        sys.exit(1)
