#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_UM = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layers: tuple
    width_um: float      # a line wider than this
    run_um: float        # over a parallel run longer than this
    space_um: float


SPACING_RULES = (
    SpacingRule("M1.e", ("Metal1",), 0.3, 1.0, 0.22),
    SpacingRule("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    SpacingRule("M1.f", ("Metal1",), 10.0, 10.0, 0.6),
    SpacingRule("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    SpacingRule("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    pass


# LAYOUT

def read_layout(path):
    """The flattened top cell of a GDS file, as a layout and its top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: the top cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# LU.B

def circle(radius):
    """A polygon inside a circle of the given radius, with a vertex on each axis."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def within(ties, distance):
    """Every point within the distance of a tie, short by at most 0.01% on the diagonals."""
    reach = db.Region()
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(circle(distance), False))
    reach.merge()
    return reach


def latchup(layout, top):
    """Largest distance in um from a part of an N+ area outside a well to a substrate tie, and its N+ area.

    N+ and the ties are derived as the kit's deck derives them, without its
    digital-substrate exclusion, which no brimatch cell draws.
    """
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    pwell = db.Region(top.bbox().enlarged(1, 1)) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    n_plus = (activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK)) & pwell
    ties = activ & region(layout, top, PSD) & pwell
    if n_plus.is_empty():
        return None, n_plus
    if ties.is_empty():
        return math.inf, n_plus

    # Bisection on the reach of the ties, to 0.01 um.
    low, high = 0, round(2 * LU_B_UM / dbu)
    while (n_plus - within(ties, high)).is_empty() is False:
        low, high = high, 2 * high
        if high * dbu > 1e4:
            return math.inf, n_plus
    while high - low > round(0.01 / dbu):
        middle = (low + high) // 2
        if (n_plus - within(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, n_plus - within(ties, round(LU_B_UM / dbu))


# WIDE-METAL SPACING

def wide_space(layout, top, rule, layer):
    """Least space in um beside a line wider than the rule's width over a run longer than its run, and the pairs."""
    dbu = layout.dbu
    metal = region(layout, top, METALS[layer])
    half = round(rule.width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    wide.merge()
    if wide.is_empty():
        return None, []
    reach = round(4 * rule.space_um / dbu)
    run = round(rule.run_um / dbu) + 1
    pairs = metal.separation_check(wide, reach, False, db.Region.Projection, None, run)
    if pairs.is_empty():
        return math.inf, []
    least = min(pair.distance() for pair in pairs.each()) * dbu
    close = [pair for pair in pairs.each() if pair.distance() * dbu < rule.space_um - 1e-9]
    return least, close


# REPORT

def check(path):
    """Lines of figures and a list of violations for one GDS file."""
    layout, top = read_layout(path)
    lines = []
    violations = []
    name = Path(path).name

    worst, outside = latchup(layout, top)
    if worst is None:
        lines.append(f"{name}: LU.b no N+ area outside a well")
    else:
        lines.append(f"{name}: LU.b largest distance from N+ to a substrate tie = {worst:.2f} um (at most {LU_B_UM:g})")
        if worst > LU_B_UM:
            for polygon in list(outside.each())[:5]:
                box = polygon.bbox().to_dtype(layout.dbu)
                violations.append(f"{name}: LU.b N+ beyond {LU_B_UM:g} um of a tie near {box}")

    for rule in SPACING_RULES:
        for layer in rule.layers:
            least, close = wide_space(layout, top, rule, layer)
            if least is None:
                continue
            shown = f"none within {4 * rule.space_um:g} um" if math.isinf(least) else f"{least:.3f} um"
            lines.append(f"{name}: {rule.name} {layer} least space beside a line wider than {rule.width_um:g} um "
                         f"over a run above {rule.run_um:g} um = {shown} (at least {rule.space_um:g})")
            for pair in close[:5]:
                box = pair.bbox().to_dtype(layout.dbu)
                violations.append(f"{name}: {rule.name} {layer} space {pair.distance() * layout.dbu:.3f} um "
                                  f"beside a wide line near {box}")
    return lines, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on GDS files.")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)

    failed = False
    for path in arguments.gds:
        try:
            lines, violations = check(path)
        except RuleError as error:
            print(f"check_rules: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(lines))
        for violation in violations:
            print(f"violation: {violation}")
        failed = failed or bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
