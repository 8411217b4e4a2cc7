#!/usr/bin/env python3
"""Measures two of the kit's rules on a GDS: the latch-up tie distance (LU.b) and the space beside wide metal."""

import math
import sys
from dataclasses import dataclass

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64       # polygon that stands in for a circle, its points on the circle
SEARCH_UM = 200.0        # farthest tie distance that is resolved
RESOLUTION_UM = 0.05


@dataclass
class SpacingRule:
    name: str
    layers: tuple
    width_um: float       # a line wider than this
    run_um: float         # over a parallel run above this
    space_um: float       # needs at least this space


SPACING_RULES = [
    SpacingRule("Metal1 wider than 0.3 um", ("Metal1",), 0.3, 1.0, 0.22),
    SpacingRule("Metal2 to Metal5 wider than 0.39 um", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    SpacingRule("Metal1 to Metal5 wider than 10 um", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"),
                10.0, 10.0, 0.6),
    SpacingRule("TopMetal2 wider than 5 um", ("TopMetal2",), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def flat(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


# LATCH-UP TIES

def disc(radius, dbu):
    points = [db.Point(round(radius * math.cos(2 * math.pi * i / CIRCLE_POINTS) / dbu),
                       round(radius * math.sin(2 * math.pi * i / CIRCLE_POINTS) / dbu))
              for i in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def beyond(nplus, ties, reach, dbu):
    """Parts of N+ farther than reach from every tie. The circle is inscribed, so the reach is never overstated."""
    if ties.is_empty():
        return nplus.dup()
    return nplus - ties.minkowski_sum(disc(reach, dbu))


def tie_check(layout, top):
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nwell = flat(layout, top, NWELL)
    cont = flat(layout, top, CONT)

    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return 0, None

    violations = beyond(nplus, ties, TIE_REACH_UM, dbu).count()

    # worst distance by bisection
    if not beyond(nplus, ties, SEARCH_UM, dbu).is_empty():
        return violations, math.inf
    low, high = 0.0, SEARCH_UM
    while high - low > RESOLUTION_UM:
        middle = (low + high) / 2
        if beyond(nplus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return violations, high


# SPACE BESIDE WIDE LINES

def wide_parts(metal, width, dbu):
    """Parts of the merged metal wider than width: what survives an opening by just over half of it."""
    half = math.floor(width / 2 / dbu) + 1
    return metal.sized(-half).sized(half) & metal


def spacing_pairs(metal, rule, space, dbu):
    """Edge pairs closer than space, with a run above the rule's, on which one side is a wide part."""
    wide = wide_parts(metal, rule.width_um, dbu)
    if wide.is_empty():
        return []
    run = math.floor(rule.run_um / dbu) + 1
    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Euclidian, None, run)
    found = []
    for pair in pairs.each():
        gap = db.Region(pair.polygon(0))
        if not gap.interacting(wide).is_empty():
            found.append(pair)
    return found


def spacing_check(layout, top, rule):
    dbu = layout.dbu
    violations = 0
    worst = math.inf
    window = max(3 * rule.space_um, 1.0)
    for name in rule.layers:
        metal = flat(layout, top, METALS[name])
        violations += len(spacing_pairs(metal, rule, rule.space_um, dbu))
        for pair in spacing_pairs(metal, rule, window, dbu):
            worst = min(worst, pair.distance() * dbu)
    return violations, worst, window


# REPORT

def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def check(path):
    layout, top = read_top(path)
    lines = []
    failed = 0

    violations, worst = tie_check(layout, top)
    failed += violations
    if worst is None:
        shown = "no N+ area"
    elif math.isinf(worst):
        shown = f"beyond {SEARCH_UM:g} um"
    else:
        shown = f"{worst:.2f} um"
    lines.append(f"LU.b N+ outside a well within {TIE_REACH_UM:g} um of a substrate tie: "
                 f"{violations} violations, farthest {shown}")

    for rule in SPACING_RULES:
        violations, worst, window = spacing_check(layout, top, rule)
        failed += violations
        shown = f"none within {window:g} um" if math.isinf(worst) else f"{worst:.3f} um"
        lines.append(f"space {rule.space_um:g} um beside {rule.name} over a run above {rule.run_um:g} um: "
                     f"{violations} violations, closest {shown}")
    return failed, lines


def main(arguments):
    if len(arguments) != 1:
        print("usage: kit_rules.py FILE.gds", file=sys.stderr)
        return 2
    try:
        failed, lines = check(arguments[0])
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"kit_rules: {'FAIL' if failed else 'PASS'}, {failed} violations in {arguments[0]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
