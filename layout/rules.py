#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of a drawn SG13G2 cell.

Rules and values from the kit's "SG13G2 Layout Rules": section 7.2 (Latch-up,
LU.b), 5.16 (Metal1, M1.e and M1.f), 5.17 (Metal(n), Mn.e and Mn.f) and 5.25
(TopMetal2, TM2.bR). Layer numbers are those of the kit's KLayout layer map.
"""

import argparse
import math
import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_DISTANCE = 20.0
PRECISION = 1e-3
ROUND_POINTS = 720

# layer, width above which, run above which, least space
WIDE_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    *[(f"M{n}.e", layer, 0.39, 1.0, 0.24) for n, layer in
      zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5))],
    *[(f"M{n}.f", layer, 10.0, 10.0, 0.6) for n, layer in
      zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5))],
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]

EPSILON = 1e-6


class RuleError(Exception):
    pass


def load(path, top=None):
    """Polygons of the flattened top cell, by (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None
    tops = library.top_level()
    if top is None:
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise RuleError(f"{path}: expected one top cell, found {names}")
        cell = tops[0]
    else:
        cells = [cell for cell in library.cells if cell.name == top]
        if not cells:
            raise RuleError(f"{path}: no cell {top}")
        cell = cells[0]
    flat = cell.copy(cell.name + "_flat", deep_copy=True).flatten()
    shapes = {}
    for polygon in flat.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for path_shape in flat.paths:
        for polygon in path_shape.to_polygons():
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return shapes


def merge(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or", precision=PRECISION)


def boolean(first, second, operation):
    if not first:
        return [] if operation in ("and", "not") else merge(second)
    if not second:
        return [] if operation == "and" else merge(first)
    return gdstk.boolean(first, second, operation, precision=PRECISION)


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def grow(polygons, distance):
    if not polygons:
        return []
    return gdstk.offset(polygons, distance, join="round", tolerance=ROUND_POINTS,
                        precision=PRECISION, use_union=True)


def n_plus_and_ties(shapes):
    """N+ active outside NWell, and substrate ties (P+ active outside NWell)."""
    activ = merge(shapes.get(ACTIV, []))
    psd = merge(shapes.get(PSD, []))
    nwell = merge(shapes.get(NWELL, []))
    outside = boolean(activ, nwell, "not")
    return boolean(outside, psd, "not"), boolean(outside, psd, "and")


def uncovered(area_polygons, ties, distance):
    return boolean(area_polygons, grow(ties, distance), "not")


def lu_b(shapes, distance=TIE_DISTANCE):
    """N+ areas with any part farther than distance from a tie, and the farthest reach in um."""
    n_plus, ties = n_plus_and_ties(shapes)
    if not n_plus:
        return 0, 0.0
    if not ties:
        return len(n_plus), math.inf
    violations = sum(1 for polygon in n_plus if area(uncovered([polygon], ties, distance)) > EPSILON)

    # farthest reach by bisection on the growth of the ties
    low, high = 0.0, distance
    while area(uncovered(n_plus, ties, high)) > EPSILON:
        low, high = high, 2 * high
    while high - low > 0.005:
        middle = (low + high) / 2
        if area(uncovered(n_plus, ties, middle)) > EPSILON:
            low = middle
        else:
            high = middle
    return violations, high


def edges(polygons):
    """Edges of each polygon as (start, end, outward normal)."""
    found = []
    for polygon in polygons:
        points = [complex(*point) for point in polygon.points]
        count = len(points)
        if count < 3:
            continue
        signed = sum((points[i].conjugate() * points[(i + 1) % count]).imag for i in range(count))
        turn = -1j if signed > 0 else 1j
        for i in range(count):
            start, end = points[i], points[(i + 1) % count]
            length = abs(end - start)
            if length > EPSILON:
                found.append((start, end, turn * (end - start) / length))
    return found


def facing(edge, other, space):
    """Gap and parallel run of two edges that face each other closer than space, else None."""
    start, end, normal = edge
    other_start, other_end, other_normal = other
    if abs(normal + other_normal) > 1e-9:
        return None
    gap = ((other_start - start) * normal.conjugate()).real
    if gap <= EPSILON or gap >= space - EPSILON:
        return None
    direction = (end - start) / abs(end - start)

    def along(point):
        return ((point - start) * direction.conjugate()).real

    low = max(0.0, min(along(other_start), along(other_end)))
    high = min(abs(end - start), max(along(other_start), along(other_end)))
    if high <= low:
        return None
    return gap, high - low, (start + direction * low, start + direction * high)


def wide_spacing(shapes, rule):
    """Violations and the least space found, for one wide-line rule."""
    name, layer, width, run, space = rule
    metal = merge(shapes.get(layer, []))
    if not metal:
        return 0, math.inf
    wide = gdstk.offset(gdstk.offset(metal, -width / 2, join="miter", precision=PRECISION),
                        width / 2, join="miter", precision=PRECISION)
    if not wide:
        return 0, math.inf
    metal_edges = edges(metal)
    count, least = 0, math.inf
    for edge in edges(wide):
        for other in metal_edges:
            found = facing(edge, other, space)
            if found is None:
                continue
            gap, length, (first, last) = found
            if length <= run + EPSILON:
                continue

            # a pair with metal between them is judged by the nearer pair
            normal = edge[2]
            inset = 2 * PRECISION
            along = (last - first) / abs(last - first)
            corners = [first + along * inset + normal * inset, last - along * inset + normal * inset,
                       last - along * inset + normal * (gap - inset),
                       first + along * inset + normal * (gap - inset)]
            between = gdstk.Polygon([(point.real, point.imag) for point in corners])
            if boolean([between], metal, "and"):
                continue
            count += 1
            least = min(least, gap)
    return count, least


def measure(shapes):
    lu_b_count, farthest = lu_b(shapes)
    metal_count, least = 0, math.inf
    worst_rule = None
    for rule in WIDE_RULES:
        count, space = wide_spacing(shapes, rule)
        metal_count += count
        if count and space < least:
            least, worst_rule = space, rule[0]
    return {
        "lu_b_violations": lu_b_count,
        "lu_b_farthest_um": farthest,
        "metal_space_violations": metal_count,
        "metal_space_worst_um": least,
        "metal_space_worst_rule": worst_rule,
    }


def report(result, prefix=""):
    print(f"{prefix}lu_b_violations = {result['lu_b_violations']}")
    print(f"{prefix}lu_b_farthest_um = {result['lu_b_farthest_um']:.3f}")
    print(f"{prefix}metal_space_violations = {result['metal_space_violations']}")
    if result["metal_space_worst_rule"]:
        print(f"{prefix}metal_space_worst_um = {result['metal_space_worst_um']:.3f}")
        print(f"rules.py: {prefix}least space under {result['metal_space_worst_rule']}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="GDS file of a drawn cell; with several, each figure is prefixed by its cell's name")
    parser.add_argument("--top", help="cell to check (default: the file's only top cell)")
    arguments = parser.parse_args(argv)
    if arguments.top and len(arguments.gds) > 1:
        print("rules.py: --top takes one GDS file", file=sys.stderr)
        return 2
    results = []
    try:
        for path in arguments.gds:
            shapes = load(path, arguments.top)
            results.append((Path(path).stem, measure(shapes)))
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    for name, result in results:
        report(result, f"{name}_" if len(results) > 1 else "")
    return 0


if __name__ == "__main__":
    sys.exit(main())
