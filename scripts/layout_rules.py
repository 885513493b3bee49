#!/usr/bin/env python3
"""Measure the latch-up tie distance (LU.b) and the wide-metal spacing rules on a GDS of the kit."""
import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

# SG13G2 layers (layer, datatype), from the kit's layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH = 20.0


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer: str
    wider_than: float
    run_over: float
    space: float


SPACE_RULES = [SpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22), SpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACE_RULES += [SpaceRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                    SpaceRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACE_RULES.append(SpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


@dataclass
class Finding:
    rule: str
    text: str
    places: list


class LayoutError(Exception):
    pass


def load(path, top=None):
    """The flattened top cell of a GDS, or LayoutError."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    tops = [cell for cell in layout.top_cells()]
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path} has no cell {top}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise LayoutError(f"{path} has {len(tops)} top cells; name one with --top")
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, dbu, sides=128):
    """A polygon inside the circle of this radius, its corners on the circle."""
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius / dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def places(shapes, dbu, count=5):
    found = []
    for shape in shapes.each():
        box = shape.bbox() if hasattr(shape, "bbox") else shape.bound()
        found.append(f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})")
        if len(found) == count:
            break
    return found


def tie_distance(layout, cell):
    """LU.b: the parts of N+ active outside an n-well that lie more than 20 um from a contacted P+ tie."""
    dbu = layout.dbu
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    nwell, pwell_block = region(layout, cell, NWELL), region(layout, cell, PWELL_BLOCK)
    outside = db.Region(cell.bbox().enlarged(round(TIE_REACH / dbu) + 1)) - nwell - pwell_block
    n_active = (activ - psd - region(layout, cell, NSD_BLOCK)) & outside
    ties = (activ & psd & outside).interacting(region(layout, cell, CONT))
    if n_active.is_empty():
        return [], "no N+ active outside an n-well"
    far = n_active - ties.minkowski_sum(disc(TIE_REACH, dbu)) if not ties.is_empty() else n_active
    summary = f"{n_active.count()} N+ areas, {ties.count()} substrate ties"
    if far.is_empty():
        return [], summary
    return [Finding("LU.b", f"{far.count()} parts of N+ active lie more than {TIE_REACH:g} um from a substrate tie",
                    places(far, dbu))], summary


def wide_spacing(layout, cell, rule):
    """The spaces under rule.space beside a line wider than rule.wider_than over a run longer than rule.run_over."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[rule.layer])
    if metal.is_empty():
        return []
    half = round(rule.wider_than / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    found = metal.separation_check(wide, round(rule.space / dbu), False, db.Metrics.Projection, None,
                                   round(rule.run_over / dbu) + 1, None)
    if found.is_empty():
        return []
    return [Finding(rule.name, f"{found.count()} spaces on {rule.layer} under {rule.space:g} um beside a line wider than "
                               f"{rule.wider_than:g} um over a run above {rule.run_over:g} um", places(found, dbu))]


def check(path, top=None):
    """(findings, lines to print). Raises LayoutError on a missing or unreadable layout."""
    layout, cell = load(path, top)
    findings, summary = tie_distance(layout, cell)
    lines = [f"{cell.name}: LU.b {summary}"]
    for rule in SPACE_RULES:
        findings += wide_spacing(layout, cell, rule)
    lines.append(f"{cell.name}: {len(SPACE_RULES)} wide-metal spacing rules on "
                 f"{', '.join(sorted({rule.layer for rule in SPACE_RULES}))}")
    for finding in findings:
        lines.append(f"FAIL {finding.rule}: {finding.text}, first at {'; '.join(finding.places)}")
    lines.append(f"{cell.name}: {'clean' if not findings else f'{len(findings)} rules violated'}")
    return findings, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        findings, lines = check(args.gds, args.top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
