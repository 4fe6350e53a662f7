import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_GDS = ROOT / "build" / "gds" / "tia_core.gds"

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LATCH-UP
LATCHUP_LIMIT = 20.0  # um, LU.b
DISC_SIDES = 360  # inscribed, so the distance reads at most 1 nm long at 25 um
TOLERANCE = 0.002  # um


class RuleError(Exception):
    pass


@dataclass
class SpacingRule:
    name: str
    layer: tuple
    layer_name: str
    width: float  # lines wider than this
    run: float  # parallel run longer than this
    space: float
    excluded: tuple = None  # wide lines here are not judged


@dataclass
class Figure:
    name: str
    limit: float
    value: float = None  # um, None where nothing was found
    margin: float = None
    place: tuple = None
    passed: bool = True
    line: str = ""


SPACING_RULES = [
    SpacingRule("M1.e", METAL1, "Metal1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", METAL1, "Metal1", 10.0, 10.0, 0.6),
]
for number, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)):
    SPACING_RULES += [
        SpacingRule(f"M{number}.e", layer, f"Metal{number}", 0.39, 1.0, 0.24),
        SpacingRule(f"M{number}.f", layer, f"Metal{number}", 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(SpacingRule("TM2.bR", TOPMETAL2, "TopMetal2", 5.0, 50.0, 5.0, excluded=IND))


# LAYOUT
def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {path}")
    else:
        tops = list(layout.top_cells())
        named = [top for top in tops if top.name == path.stem]
        if len(tops) == 1:
            cell = tops[0]
        elif named:
            cell = named[0]
        else:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"cannot choose a top cell in {path} (top cells: {names}); "
                            "give one with --cell")

    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} in {path} has no shapes")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_um(layout, value):
    return value * layout.dbu


def to_dbu(layout, value):
    return int(round(value / layout.dbu))


def point_um(layout, point):
    return (to_um(layout, point.x), to_um(layout, point.y))


def where(place):
    return f"({place[0]:.3f}, {place[1]:.3f})"


# DISTANCE TO SUBSTRATE TIES
def latchup(layout, cell, pmos_only=False):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)

    # PWell is wherever the cell is not NWell or PWell:block.
    pwell = db.Region(cell.bbox()) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)
    nplus = ((activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell).merged()

    # A tie counts only where it carries a contact, because uncontacted P+ Activ ties nothing to
    # VSS; the kit's deck takes any P+ Activ in PWell.
    ties = ((activ & psd) & pwell).merged().overlapping(shapes(layout, cell, CONT))

    # A block of PMOS alone has no N+ area to tie; that must be said, so that a layout that has
    # lost its NMOS does not pass unseen, and is then held to it.
    if pmos_only:
        if nplus.is_empty():
            return Figure("LU.b", LATCHUP_LIMIT,
                          line=f"LU.b    no N+ area outside a well, as in a block of PMOS alone  "
                               f"limit {LATCHUP_LIMIT:g} um")
        place = point_um(layout, nplus.bbox().center())
        return Figure("LU.b", LATCHUP_LIMIT, place=place, passed=False,
                      line=f"LU.b    N+ area outside a well in a block of PMOS alone  at {where(place)}")
    if nplus.is_empty():
        raise RuleError(f"no N+ area outside a well in {cell.name}, so LU.b has nothing to measure "
                        "(give --pmos-only for a block of PMOS alone)")
    if ties.is_empty():
        place = point_um(layout, nplus.bbox().center())
        return Figure("LU.b", LATCHUP_LIMIT, place=place, passed=False,
                      line=f"LU.b    no substrate tie  limit {LATCHUP_LIMIT:g} um  "
                           f"N+ at {where(place)}")

    pieces = []
    for polygon in ties.each():
        pieces += [db.Polygon(piece) for piece in polygon.decompose_convex()]

    def uncovered(distance):
        radius = distance / layout.dbu
        disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_SIDES)),
                                    round(radius * math.sin(2 * math.pi * k / DISC_SIDES)))
                           for k in range(DISC_SIDES)])
        grown = db.Region()
        for piece in pieces:
            grown.insert(piece.minkowski_sum(disc, False))
        return nplus - grown

    # Bisect on the radius at which the grown ties first cover every N+ area.
    span = nplus.bbox() + ties.bbox()
    low, high = 0.0, to_um(layout, math.hypot(span.width(), span.height())) + 1.0
    while high - low > TOLERANCE:
        middle = (low + high) / 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    rest = uncovered(low) if low > 0 else nplus
    farthest = min(rest.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    place = point_um(layout, farthest.bbox().center())
    worst = round(high, 3)
    margin = round(LATCHUP_LIMIT - worst, 3)
    return Figure("LU.b", LATCHUP_LIMIT, worst, margin, place, margin >= 0,
                  f"LU.b    worst {worst:.3f} um  limit {LATCHUP_LIMIT:g} um  "
                  f"margin {margin:.3f} um  at {where(place)}")


# SPACING BESIDE WIDE LINES
def wide_spacing(layout, cell, rule):
    metal = shapes(layout, cell, rule.layer)
    lines = metal - shapes(layout, cell, rule.excluded) if rule.excluded else metal

    # Opening by half the width keeps exactly the parts wider than it.
    half = to_dbu(layout, rule.width / 2)
    wide = lines.sized(-half).sized(half) & lines
    name = f"{rule.name:<8}"
    limit = f"limit {rule.space:g} um"
    if wide.is_empty():
        return Figure(rule.name, rule.space,
                      line=f"{name}no {rule.layer_name} line wider than {rule.width:g} um  {limit}")

    # Search three times the limit so that a passing spacing is still reported with its margin.
    # Shielding stays off because the wide lines lie on the metal itself, which then shields every
    # gap between two wide lines; the nearest neighbour still gives the least spacing.
    window = 3 * rule.space
    pairs = metal.separation_check(wide, to_dbu(layout, window), False, db.Region.Projection,
                                   None, to_dbu(layout, rule.run) + 1, None, False)
    found = [(pair.distance(), pair.bbox().center()) for pair in pairs.each()]
    if not found:
        return Figure(rule.name, rule.space,
                      line=f"{name}least > {window:.3f} um  {limit}  "
                           f"margin > {window - rule.space:.3f} um")

    distance, centre = min(found, key=lambda item: (item[0], item[1].x, item[1].y))
    least = round(to_um(layout, distance), 3)
    margin = round(least - rule.space, 3)
    place = point_um(layout, centre)
    return Figure(rule.name, rule.space, least, margin, place, margin >= 0,
                  f"{name}least {least:.3f} um  {limit}  margin {margin:.3f} um  at {where(place)}")


def measure(path, cell_name=None, pmos_only=False):
    layout, cell = load(path, cell_name)
    return [latchup(layout, cell, pmos_only)] + [wide_spacing(layout, cell, rule) for rule in SPACING_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the spacing beside wide metal.")
    parser.add_argument("gds", nargs="?", default=str(DEFAULT_GDS))
    parser.add_argument("--cell", help="top cell (found automatically when there is one)")
    parser.add_argument("--pmos-only", action="store_true", help="a block of PMOS alone, with no N+ area to tie")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(arguments.gds, arguments.cell, arguments.pmos_only)
    except RuleError as error:
        print(f"rules: cannot run: {error}", file=sys.stderr)
        return 2

    for figure in figures:
        print(figure.line)
    failed = [figure.name for figure in figures if not figure.passed]
    print(f"rules fail: {', '.join(failed)}" if failed else "rules pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
