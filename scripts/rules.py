#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing of SG13G2 on a flattened GDS.

Layer numbers, rule names and values follow the kit's KLayout DRC deck (layers_def.drc and
sg13g2_tech_default.json under libs.tech/klayout/tech/drc/rule_decks).
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0
DISC_POINTS = 128

# rule, layer, line wider than, parallel run above, minimum space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one with --cell")
        top = tops[0]

    if all(db.Region(top.begin_shapes_rec(index)).is_empty() for index in layout.layer_indexes()):
        raise LayoutError(f"{top.name} in {path} holds no shapes")
    return layout, top


class Flat:
    """Merged, flattened shapes of one drawing layer under the top cell."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def __call__(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def dbu(self, microns):
        return int(round(microns / self.layout.dbu))

    def um(self, units):
        return units * self.layout.dbu


def disc(radius):
    # Vertices sit on the circle, so the polygon falls short of it by at most
    # radius * (1 - cos(pi / DISC_POINTS)), about 6 nm at 20 um. The check errs strict.
    step = 2 * math.pi / DISC_POINTS
    return db.Polygon([
        db.Point(round(radius * math.cos(step * k)), round(radius * math.sin(step * k)))
        for k in range(DISC_POINTS)
    ])


def tie_distance(flat):
    activ = flat(ACTIV)
    well = flat(NWELL)
    plus = flat(PSD)

    # N+ as the kit derives it, outside the n-well
    n_active = activ - plus - flat(NSD_BLOCK) - well

    # p+ substrate ties need a contact to count
    ties = ((activ & plus) - well).overlapping(flat(CONT))
    reach = ties.minkowski_sum(disc(flat.dbu(TIE_REACH)))

    for polygon in (n_active - reach).each():
        box = polygon.bbox()
        text = (f"N+ part of {flat.um(box.width()):.2f} x {flat.um(box.height()):.2f} um "
                f"lies beyond {TIE_REACH:g} um of a substrate tie")
        yield "LU.b", "Activ", box.center(), text


def wide_spacing(flat, rule, name, width, run, space):
    metal = flat(METALS[name])
    lines = metal - flat(IND) if name == "TopMetal2" else metal

    # opening by half the width leaves the parts wider than it
    half = flat.dbu(width / 2)
    wide = lines.sized(-half).sized(half)

    # Shielding stays off: with it on, two wide lines face only each other's wide copy and
    # the pair is lost (the kit's own sep misses it the same way). Both orders come back
    # when both lines are wide, so pairs are kept once.
    pairs = metal.separation_check(
        wide, flat.dbu(space), metrics=db.Metrics.Projection,
        min_projection=flat.dbu(run) + 1, shielded=False)

    seen = set()
    for pair in pairs.each():
        key = tuple(sorted(
            tuple(sorted([(edge.x1, edge.y1), (edge.x2, edge.y2)]))
            for edge in (pair.first, pair.second)))
        if key in seen:
            continue
        seen.add(key)
        length = min(pair.first.length(), pair.second.length())
        text = (f"space {flat.um(pair.distance()):.3f} < {space:g} um beside a line wider than "
                f"{width:g} um, run {flat.um(length):.2f} um")
        yield rule, name, pair.bbox().center(), text


def check(layout, top):
    flat = Flat(layout, top)
    yield from tie_distance(flat)
    for rule in WIDE_SPACING:
        yield from wide_spacing(flat, *rule)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="top cell (default: the single top cell)")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.cell)
    except LayoutError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    counts = {}
    for rule, name, point, text in check(layout, top):
        x, y = point.x * layout.dbu, point.y * layout.dbu
        print(f"{rule:<7} {name:<9} at ({x:.3f}, {y:.3f}) um  {text}")
        counts[rule] = counts.get(rule, 0) + 1

    if counts:
        found = ", ".join(f"{rule} {count}" for rule, count in counts.items())
        print(f"{sum(counts.values())} violations in {top.name}: {found}")
        return 1
    checked = ", ".join(["LU.b"] + [rule[0] for rule in WIDE_SPACING])
    print(f"clean: {top.name} meets {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
