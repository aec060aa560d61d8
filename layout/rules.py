"""Latch-up tie distance and wide-metal spacing on SG13G2, measured on the top cell of each GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from layers import numbers

LAYERS = numbers("Activ", "nSD.block", "pSD", "NWell", "PWell.block", "Metal1", "Metal2", "Metal3", "Metal4",
                 "Metal5", "TopMetal2")

LATCHUP_DISTANCE = 20.0
CIRCLE_SIDES = 360

# Wide-metal spacing: rule, layer, width above, parallel run above, least space (um)
WIDE_SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    WIDE_SPACING += [(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                     (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6)]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

RULES = ["LU.b"] + [rule for rule, *_ in WIDE_SPACING]

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    """The GDS cannot be read or holds nothing to check."""


def read_top_cell(path):
    """The layout and its top cell, which is named after the file (dvcc1.gds holds dvcc1)."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(4)
    if not head:
        raise LayoutError(f"{path}: the file is empty")
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS stream (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read the GDS: {error}") from None

    name = path.stem
    top = layout.cell(name)
    if top is None:
        found = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise LayoutError(f"{path}: no cell {name} in the GDS (top cells: {found})")
    if not top.is_top():
        raise LayoutError(f"{path}: cell {name} is placed inside another cell, so it is not the top cell")
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {name} holds no shapes")

    # A layout on other layer numbers would otherwise pass with nothing measured
    if all(flat_region(layout, top, layer).is_empty() for layer in LAYERS):
        numbers = ", ".join(f"{layer} {number}/{datatype}" for layer, (number, datatype) in LAYERS.items())
        raise LayoutError(f"{path}: top cell {name} has no shapes on the SG13G2 layers checked here ({numbers})")
    return layout, top


def flat_region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(value, dbu):
    units = round(value / dbu)
    if abs(units * dbu - value) > 1e-6 * dbu:
        raise LayoutError(f"{value} um is not on the GDS grid of {dbu} um")
    return units


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
            f"-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def distance_to_edges(point, edges):
    best = math.inf
    for edge in edges:
        ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        dx, dy = bx - ax, by - ay
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
        best = min(best, math.hypot(ax + t * dx - point.x, ay + t * dy - point.y))
    return best


def check_latchup(layout, top):
    """Every part of N+ active outside NWell lies within LATCHUP_DISTANCE of a P+ substrate tie."""
    dbu = layout.dbu
    activ = flat_region(layout, top, "Activ")
    psd = flat_region(layout, top, "pSD")
    nwell = flat_region(layout, top, "NWell")
    nplus = activ - psd - flat_region(layout, top, "nSD.block") - nwell

    # The kit takes a tie only inside the p-well, so P+ under PWell.block is left out
    ties = (activ & psd) - nwell - flat_region(layout, top, "PWell.block")
    nplus.merge()
    ties.merge()
    if nplus.is_empty():
        return [], "no N+ active outside NWell"

    # The circle is inscribed, so a point less than 1 nm inside the distance may still be flagged
    radius = to_dbu(LATCHUP_DISTANCE, dbu)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    reach.merge()

    tie_edges = list(ties.edges().each())
    violations = []
    for part in (nplus - reach).each():
        if tie_edges:
            farthest = max(distance_to_edges(point, tie_edges) for point in part.each_point_hull()) * dbu
            how = f"a corner {farthest:.3f} um from the nearest substrate tie"
        else:
            how = "no substrate tie in the cell"
        violations.append(("LU.b", f"N+ Activ at {place(part.bbox(), dbu)} lies beyond {LATCHUP_DISTANCE:g} um "
                                   f"of every substrate tie, {how}"))
    return violations, f"{nplus.count()} N+ areas and {ties.count()} substrate ties"


def parallel_run(pair):
    """Length over which the two edges of a pair face each other, along the first edge."""
    dx, dy = pair.first.dx(), pair.first.dy()
    length = math.hypot(dx, dy)
    spans = []
    for edge in (pair.first, pair.second):
        ends = [(point.x * dx + point.y * dy) / length for point in (edge.p1, edge.p2)]
        spans.append((min(ends), max(ends)))
    return max(0.0, min(spans[0][1], spans[1][1]) - max(spans[0][0], spans[1][0]))


def check_wide_spacing(layout, top):
    dbu = layout.dbu
    regions, violations, seen = {}, [], set()
    for rule, layer, width, run, space in WIDE_SPACING:
        if layer not in regions:
            regions[layer] = flat_region(layout, top, layer)
        metal = regions[layer]
        if metal.is_empty():
            continue

        # Parts of the metal that a square wider than the bound fits in
        half = to_dbu(width, dbu) / 2
        if half != int(half):
            raise LayoutError(f"{rule}: half of {width} um is not on the GDS grid of {dbu} um")
        wide = metal.sized(-int(half)).sized(int(half))
        wide.merge()
        if wide.is_empty():
            continue

        # Shielding stays off because the wide part's own edges, which lie on the metal's edges, would
        # shield every space between two wide lines
        pairs = metal.separation_check(wide, to_dbu(space, dbu), False, db.Region.Projection, None, None, None, False)
        least_run = to_dbu(run, dbu)
        for pair in pairs.each():
            length, distance, box = parallel_run(pair), pair.distance(), pair.bbox()
            if length <= least_run:
                continue

            # A space between two wide lines shows up from either side
            key = (rule, box.left, box.bottom, box.right, box.top, distance)
            if key in seen:
                continue
            seen.add(key)
            violations.append((rule, f"{layer} space {distance * dbu:.3f} um (at least {space:g} um) beside a line "
                                     f"wider than {width:g} um over a {length * dbu:.3f} um run "
                                     f"(above {run:g} um) at {place(box, dbu)}"))
    checked = [layer for layer, region in regions.items() if not region.is_empty()]
    return violations, ("metal on " + ", ".join(checked)) if checked else "no metal"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files, each with a top cell named after the file")
    options = parser.parse_args(arguments)

    totals = dict.fromkeys(RULES, 0)
    errors = 0
    for path in options.gds:
        try:
            layout, top = read_top_cell(path)
            latchup, latchup_summary = check_latchup(layout, top)
            spacing, spacing_summary = check_wide_spacing(layout, top)
        except LayoutError as error:
            print(f"error: {error}")
            errors += 1
            continue

        counts = dict.fromkeys(RULES, 0)
        for rule, text in latchup + spacing:
            print(f"{path}: {top.name}: {rule}: {text}")
            counts[rule] += 1
            totals[rule] += 1
        verdict = "FAIL" if any(counts.values()) else "PASS"
        print(f"{path}: {top.name}: measured {latchup_summary}, {spacing_summary}")
        print(f"{path}: {top.name}: " + ", ".join(f"{rule} {number}" for rule, number in counts.items())
              + f": {verdict}")

    total = sum(totals.values())
    failed = ", ".join(f"{rule} {number}" for rule, number in totals.items() if number)
    detail = f" ({failed})" if failed else ""
    unread = f", {errors} unreadable" if errors else ""
    verdict = "FAIL" if total or errors else "PASS"
    print(f"rules: {len(options.gds)} files{unread}, {total} violations{detail}: {verdict}")
    return 2 if errors else 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
