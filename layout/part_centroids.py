"""Gate centroids of the core's drawn parts, read back from the GDS."""
import argparse
import pathlib
import sys

import klayout.db as db

GDS = "build/gds/lugmix_core.gds"

DIFF = (65, 20)
POLY = (66, 20)
INSTANCE_NAME = 61

FIXED_LOADS = {
    "XMLF1": [f"LA{i}" for i in range(1, 6)],
    "XMLF2": [f"LB{i}" for i in range(1, 6)],
}


class LayoutError(Exception):
    pass


def polygon_moments(polygon):
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    area = sx = sy = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += cross
        sx += (x0 + x1) * cross
        sy += (y0 + y1) * cross
    area /= 2
    if area == 0:
        return 0.0, 0.0, 0.0
    return abs(area), sx / (6 * area), sy / (6 * area)


def part_gates(path):
    """Gate area (um2) and gate centroid (um) of every named instance in the top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS (make layout writes it)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells")
    diff = layout.find_layer(*DIFF)
    poly = layout.find_layer(*POLY)
    if diff is None or poly is None:
        raise LayoutError(f"{path}: no diffusion or poly layer")

    dbu = layout.dbu
    parts = {}
    for instance in tops[0].each_inst():
        name = instance.property(INSTANCE_NAME)
        if name is None:
            continue
        cell = instance.cell
        gates = db.Region(cell.begin_shapes_rec(diff)) & db.Region(cell.begin_shapes_rec(poly))
        gates = gates.transformed(instance.cplx_trans).merged()
        area = sx = sy = 0.0
        for polygon in gates.each():
            a, cx, cy = polygon_moments(polygon)
            area += a
            sx += a * cx
            sy += a * cy
        if name in parts:
            raise LayoutError(f"{path}: two instances named {name}")
        if area == 0:
            parts[name] = (0.0, None, None)
        else:
            parts[name] = (area * dbu * dbu, sx / area * dbu, sy / area * dbu)
    return parts


def load_centroids(parts, groups=FIXED_LOADS):
    """Gate area and area-weighted centroid of each group of parts."""
    result = {}
    for group, names in groups.items():
        area = sx = sy = 0.0
        for name in names:
            if name not in parts:
                raise LayoutError(f"part {name} of {group} is not in the layout")
            a, cx, cy = parts[name]
            if a <= 0:
                raise LayoutError(f"part {name} of {group} has no gate")
            area += a
            sx += a * cx
            sy += a * cy
        result[group] = (area, sx / area, sy / area)
    return result


def fixed_load_difference(path):
    """Parts, the centroids of XMLF1 and XMLF2, and XMLF2's centroid minus XMLF1's in x and y (um)."""
    parts = part_gates(path)
    loads = load_centroids(parts)
    area1, x1, y1 = loads["XMLF1"]
    area2, x2, y2 = loads["XMLF2"]
    # Equal gate areas catch a part drawn with the wrong size.
    if abs(area1 - area2) > 1e-3 * max(area1, area2):
        raise LayoutError(f"fixed loads differ in gate area: {area1:.3f} and {area2:.3f} um2")
    return parts, loads, x2 - x1, y2 - y1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=GDS)
    args = parser.parse_args(argv)
    try:
        parts, loads, dx, dy = fixed_load_difference(args.gds)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for group, names in FIXED_LOADS.items():
        for name in names:
            area, cx, cy = parts[name]
            print(f"{group} {name} gate {area:.3f} um2 at x {cx:.3f} um, y {cy:.3f} um")
    for group, (area, cx, cy) in loads.items():
        print(f"{group} gate {area:.3f} um2, centroid x {cx:.3f} um, y {cy:.3f} um")
    print(f"centroid_dx_um {dx + 0.0:.4f}")
    print(f"centroid_dy_um {dy + 0.0:.4f}")
    print(f"centroid_distance_um {(dx * dx + dy * dy) ** 0.5:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
