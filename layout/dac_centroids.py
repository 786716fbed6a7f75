"""Gate centroids of the DAC's unit groups, read back from the GDS, against the array's centre."""
import argparse
import re
import sys

from layout.part_centroids import LayoutError, load_centroids, part_gates

GDS = "build/gds/lugmix_dac.gds"

# group, pattern of its part names, number of units
GROUPS = [
    ("REF", r"MREF\d+[AB]?", 38),
    ("S0", r"MS0_\d+", 1),
    ("S1", r"MS1_\d+", 2),
    ("S2", r"MS2_\d+", 4),
    ("S3", r"MS3_\d+", 8),
    ("S4", r"MS4_\d+", 16),
    ("S5", r"MS5_\d+", 32),
]
# every site of the array: the groups, the fixed and test-mode units, the spares and the dummy ring
SITE = re.compile(r"MREF\d+[AB]?|MS[0-5]_\d+|MSF|MST|SPARE\d+|DU_-?\d+_-?\d+")
SITES = 7 * 23


def centroid(parts, names):
    return load_centroids(parts, {"group": names})["group"]


def group_offsets(parts):
    """Each group's unit count, gate area and centroid offset (um) from the centroid of every site."""
    sites = sorted(name for name in parts if SITE.fullmatch(name))
    if len(sites) != SITES:
        raise LayoutError(f"{len(sites)} array sites in the layout, expected {SITES}")
    unit_area = parts[sites[0]][0]
    for name in sites:
        if parts[name][0] <= 0 or abs(parts[name][0] - unit_area) > 1e-3 * unit_area:
            raise LayoutError(f"site {name} has {parts[name][0]:.3f} um2 of gate, not {unit_area:.3f}")
    _, x0, y0 = centroid(parts, sites)

    offsets = {}
    for group, pattern, count in GROUPS:
        names = [name for name in sites if re.fullmatch(pattern, name)]
        if len(names) != count:
            raise LayoutError(f"group {group} has {len(names)} units, expected {count}")
        area, cx, cy = centroid(parts, names)
        offsets[group] = (count, area, cx - x0, cy - y0)
    return (x0, y0), offsets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=GDS)
    args = parser.parse_args(argv)
    try:
        centre, offsets = group_offsets(part_gates(args.gds))
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"array centre x {round(centre[0], 3) + 0.0:.3f} um, y {round(centre[1], 3) + 0.0:.3f} um")
    for group, (count, area, dx, dy) in offsets.items():
        print(f"{group} {count} units, gate {area:.3f} um2, offset x {round(dx, 4) + 0.0:.4f} um, y {round(dy, 4) + 0.0:.4f} um")
    largest = max(max(abs(dx), abs(dy)) for _, _, dx, dy in offsets.values())
    print(f"largest_offset_um {largest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
