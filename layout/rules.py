#!/usr/bin/env python3
"""Our own measure of LU.b and the wide-line spacing of SG13G2 on a drawn cell."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# layer numbers from the kit's sg13g2.lyp
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_REACH = 20.0

# A 512-gon drawn inside the 20 um circle falls short of it by 0.4 nm at most, under one
# database unit, so the covered area is never larger than the true one.
DISC_POINTS = 512

GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class Tier:
    width: float
    run: float
    space: float


WIDE_SPACE = [
    ("Metal1", (8, 0), (Tier(0.3, 1.0, 0.22), Tier(10.0, 10.0, 0.6))),
    ("Metal2", (10, 0), (Tier(0.39, 1.0, 0.24), Tier(10.0, 10.0, 0.6))),
    ("Metal3", (30, 0), (Tier(0.39, 1.0, 0.24), Tier(10.0, 10.0, 0.6))),
    ("Metal4", (50, 0), (Tier(0.39, 1.0, 0.24), Tier(10.0, 10.0, 0.6))),
    ("Metal5", (67, 0), (Tier(0.39, 1.0, 0.24), Tier(10.0, 10.0, 0.6))),
    ("TopMetal2", (134, 0), (Tier(5.0, 50.0, 5.0),)),
]


class RuleError(Exception):
    pass


@dataclass
class LatchupViolation:
    box: tuple
    area: float
    tied: bool

    def line(self):
        x1, y1, x2, y2 = self.box
        reason = (f"farther than {LATCHUP_REACH:g} um from a substrate tie" if self.tied
                  else "no substrate tie in the cell")
        return (f"  LU.b: N+ from ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um, "
                f"{self.area:.3f} um2, {reason}")


@dataclass
class SpaceViolation:
    layer: str
    tier: Tier
    space: float
    run: float
    box: tuple

    def line(self):
        x1, y1, x2, y2 = self.box
        return (f"  {self.layer}: space {self.space:.3f} um over a {self.run:.3f} um run "
                f"beside a line wider than {self.tier.width:g} um, needs {self.tier.space:g} um, "
                f"from ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um")


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: can't be read ({error})") from error

    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path}: no cell {cell_name}")
    return layout, cell


def to_dbu(layout, value):
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise RuleError(f"{value} um is off the {layout.dbu} um grid")
    return round(units)


def region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def box_um(layout, box):
    dbox = box.to_dtype(layout.dbu)
    return (dbox.left, dbox.bottom, dbox.right, dbox.top)


def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
              for k in range(DISC_POINTS)]
    return db.Polygon(points)


def lu_b(layout, cell):
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError(f"no Activ {ACTIV[0]}/{ACTIV[1]} in {cell.name}, LU.b can't be measured")
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)

    # N+ outside a well and the substrate tie
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell
    tie = (activ & psd) - nwell - region(layout, cell, PWELL_BLOCK)

    # N+ never overlaps a tie, so the reach of the tie outline is all we need. The disc
    # is dragged along each outline edge because KLayout takes seconds for a Minkowski
    # sum of whole ring-shaped ties such as those around the npn array.
    reach = db.Region(disc(to_dbu(layout, LATCHUP_REACH)))
    covered = db.Region()
    for edge in tie.edges().each():
        covered += reach.minkowski_sum(edge)
    covered.merge()

    far = (nplus - covered).merged()
    violations = []
    for polygon in far.each():
        area = polygon.area() * layout.dbu ** 2
        violations.append(LatchupViolation(box_um(layout, polygon.bbox()), area,
                                           not tie.is_empty()))
    violations.sort(key=lambda item: (item.box[1], item.box[0]))
    return violations


def edge_key(edge):
    ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return tuple(ends)


def wide_space(layout, cell):
    violations = []
    for name, layer, tiers in WIDE_SPACE:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            if name == "Metal1":
                raise RuleError(f"no Metal1 {layer[0]}/{layer[1]} in {cell.name}, "
                                "wide-line spacing can't be measured")
            continue
        outline = metal.edges()

        for tier in tiers:
            # an opening by half the width keeps the parts wider than it
            half = to_dbu(layout, tier.width / 2)
            wide = metal.sized(-half).sized(half)

            space = to_dbu(layout, tier.space)
            run_above = to_dbu(layout, tier.run) + 1
            pairs = wide.edges().separation_check(outline, space, False, db.Metrics.Projection,
                                                  None, run_above, None)

            # two wide lines facing each other give the gap twice
            seen = set()
            for pair in pairs.each():
                key = frozenset((edge_key(pair.first), edge_key(pair.second)))
                if key in seen:
                    continue
                seen.add(key)
                run = min(pair.first.length(), pair.second.length()) * layout.dbu
                violations.append(SpaceViolation(name, tier, pair.distance() * layout.dbu,
                                                 run, box_um(layout, pair.bbox())))

    violations.sort(key=lambda item: (item.layer, item.tier.space, item.box[1], item.box[0]))
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-line spacing.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="top cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        latchup = lu_b(layout, cell)
        spacing = wide_space(layout, cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    print(f"lu_b_violations = {len(latchup)}")
    for violation in latchup:
        print(violation.line())
    print(f"wide_space_violations = {len(spacing)}")
    for violation in spacing:
        print(violation.line())
    return 1 if latchup or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
