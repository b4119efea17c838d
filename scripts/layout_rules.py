#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LUB_LIMIT_UM = 20.0
CIRCLE_POINTS = 256  # reach falls short of the radius by at most 0.008 %

# The 0.6 um rule is applied where the kit's deck applies it (M1.f on Metal1 and
# Mn.f on Metal2 to Metal5), so TopMetal1 and TopMetal2 have none. TopMetal2 has
# only the 5 um rule, which the deck checks as TM2.bR outside IND.
SPACING_RULES = [
    # name, deck rule, layer, space, width above, run above
    ("m1_wide_space_min_um", "M1.e", METAL1, 0.22, 0.3, 1.0),
    ("m1_wide10_space_min_um", "M1.f", METAL1, 0.6, 10.0, 10.0),
]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    SPACING_RULES += [
        (f"m{number}_wide_space_min_um", f"M{number}.e", layer, 0.24, 0.39, 1.0),
        (f"m{number}_wide10_space_min_um", f"M{number}.f", layer, 0.6, 10.0, 10.0),
    ]
SPACING_RULES.append(("tm2_wide_space_min_um", "TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0))

# Spaces are searched up to this multiple of the limit, so a clean layout still
# gets a figure instead of a bare pass.
SEARCH_FACTOR = 2.0


class MeasureError(Exception):
    pass


def load(path, top_name):
    if not Path(path).is_file():
        raise MeasureError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise MeasureError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise MeasureError(f"{path} has top cells {names}, pick one with --top")
        top = tops[0]

    if top.bbox().empty():
        raise MeasureError(f"cell {top.name} in {path} has no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def point_text(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


def box_center(box):
    return db.Point((box.left + box.right) // 2, (box.bottom + box.top) // 2)


# LU.B
def measure_lub(layout, top):
    def layer(spec):
        return region(layout, top, spec)

    # Derivation as in the kit's deck (ihp-sg13g2.drc, common derivations)
    activ = layer(ACTIV)
    digisub = layer(DIGISUB)
    digisub_gap = digisub - digisub.sized(-1)
    pwell = db.Region(top.bbox()) - layer(PWELL_BLOCK) - layer(NWELL) - digisub_gap
    nactiv = activ - (layer(PSD) + layer(NSD_BLOCK))
    nact_fet = nactiv & pwell
    ptap = activ & layer(PSD) & pwell

    name = "lub_max_distance_um"
    if nact_fet.is_empty():
        return name, "nothing to measure (no N+ active outside N-well)", True
    if ptap.is_empty():
        where = point_text(layout, box_center(nact_fet.bbox()))
        return name, f"no substrate tie for the N+ active at {where}  [LU.b, limit {LUB_LIMIT_UM:g}, VIOLATION]", False

    # The deck passes a whole N+ polygon once any part of it is in reach, but
    # every point must be in reach, so the distance is found by bisection on
    # the N+ area left uncovered by the ties grown by a disk.
    dbu = layout.dbu
    span = nact_fet.bbox() + ptap.bbox()
    low = 0
    high = int(math.hypot(span.width(), span.height())) + 2
    uncovered_low = nact_fet
    while high - low > 1:
        middle = (low + high) // 2
        disk = db.Polygon.ellipse(db.Box(-middle, -middle, middle, middle), CIRCLE_POINTS)
        uncovered = nact_fet - ptap.minkowski_sum(disk)
        if uncovered.is_empty():
            high = middle
        else:
            low = middle
            uncovered_low = uncovered

    distance = high * dbu
    farthest = next(iter(uncovered_low.each()))
    center = box_center(farthest.bbox())
    where = point_text(layout, min(farthest.each_point_hull(), key=center.distance))
    passed = distance <= LUB_LIMIT_UM
    verdict = "ok" if passed else "VIOLATION"
    line = f"{distance:.3f} at {where}  [LU.b, limit {LUB_LIMIT_UM:g}, {verdict}]"
    return name, line, passed


# WIDE-METAL SPACING
def measure_spacing(layout, top, rule):
    name, deck_rule, layer, space, width, run = rule
    dbu = layout.dbu
    metal = region(layout, top, layer)
    if deck_rule == "TM2.bR":
        metal_checked = metal - region(layout, top, IND)
    else:
        metal_checked = metal

    # Opening by half the width keeps exactly the parts wider than the width,
    # as the deck does it.
    half = round(width / 2 / dbu)
    wide = metal_checked.sized(-half).sized(half)
    label = f"[{deck_rule}, limit {space:g}"
    if wide.is_empty():
        return name, f"nothing to measure, no line wider than {width:g} um  {label}]", True

    search = round(space * SEARCH_FACTOR / dbu)
    min_run = round(run / dbu) + 1
    pairs = metal.separation_check(wide, search, False, db.Metrics.Projection, None, min_run, None)
    if pairs.is_empty():
        text = f"none under {space * SEARCH_FACTOR:g} um beside the {wide.count()} lines wider than {width:g} um"
        return name, f"{text}  {label}, ok]", True

    closest = min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
    found = closest.distance() * dbu
    passed = found >= space - dbu / 2
    verdict = "ok" if passed else "VIOLATION"
    where = point_text(layout, box_center(closest.bbox()))
    return name, f"{found:.3f} at {where}  {label}, {verdict}]", passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
        results = [measure_lub(layout, top)]
        results += [measure_spacing(layout, top, rule) for rule in SPACING_RULES]
    except MeasureError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    for name, text, _ in results:
        print(f"{name} = {text}")
    failed = [name for name, _, passed in results if not passed]
    if failed:
        print(f"layout_rules: violation in {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
