"""Two of the kit's layout rules measured on a GDS: LU.b and the wide-metal spacing rule.

LU.b: every part of an N+ area outside an NWell lies within 20 um of a substrate tie. N+ is Activ
not covered by pSD, a substrate tie is Activ under pSD, both outside NWell. The figure is the largest
distance from any N+ point to the nearest tie.

Wide-metal spacing: the space beside a line wider than a threshold, facing it over a parallel run
longer than a threshold. The figure is the smallest such space.

Usage: layout_rules.py LAYOUT.gds [CELL]. Prints each rule's worst figure and exits 1 on a violation,
2 on a missing or unreadable file.
"""
import math
import os
import sys

import klayout.db as db

# Layers from the kit's layer map (libs.tech/klayout/tech/sg13g2.map)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LUB_LIMIT = 20.0

# Wide-metal spacing: layer, wider than (um), run above (um), least space (um)
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(m, 0.39, 1.0, 0.24) for m in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [(m, 10.0, 10.0, 0.6) for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]

# Bisection steps for LU.b (the span halves each step) and circle vertices for distances
LUB_STEPS = 40
CIRCLE_POINTS = 64


class RuleError(Exception):
    pass


def load(path, cell=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise RuleError(f"{path}: not readable as a layout ({exc})") from exc
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise RuleError(f"{path}: no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius):
    """A polygon inside the circle of this radius (dbu), so that distances come out long."""
    pts = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                    round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
           for k in range(CIRCLE_POINTS)]
    return db.Polygon(pts)


def reached(ties, radius):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(disc(radius)).merged()


def latchup(layout, top):
    """Largest distance (um) from N+ outside NWell to the nearest substrate tie; None if no N+."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    box = nplus.bbox() + ties.bbox()
    lo, hi = 0, box.width() + box.height()
    if not (nplus - reached(ties, lo)).is_empty():
        for _ in range(LUB_STEPS):
            if hi - lo <= 1:
                break
            mid = (lo + hi) // 2
            if (nplus - reached(ties, mid)).is_empty():
                hi = mid
            else:
                lo = mid
    else:
        hi = 0
    return hi * layout.dbu


def wide_space(layout, top, spec, width, run, limit):
    """Smallest space (um) beside parts wider than width, over a run above run; None if none near."""
    metal = region(layout, top, spec)
    if metal.is_empty():
        return None
    dbu = layout.dbu
    half = int(math.floor(width / dbu / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    sides = wide.edges() & metal.edges()
    search = int(round(4 * limit / dbu))
    pairs = sides.separation_check(metal.edges(), search, False, db.Metrics.Euclidian, None,
                                   int(round(run / dbu)) + 1, None)
    if pairs.is_empty():
        return None
    return min(pair.distance() for pair in pairs.each()) * dbu


def measure(path, cell=None):
    """[(rule, figure, limit, ok, text)] for the layout at path."""
    layout, top = load(path, cell)
    out = []
    worst = latchup(layout, top)
    if worst is None:
        out.append(("LU.b", None, LUB_LIMIT, True, "no N+ area outside NWell"))
    elif math.isinf(worst):
        out.append(("LU.b", worst, LUB_LIMIT, False, "N+ area outside NWell and no substrate tie"))
    else:
        ok = worst <= LUB_LIMIT
        out.append(("LU.b", worst, LUB_LIMIT, ok,
                    f"largest N+ distance to a substrate tie {worst:.3f} um (at most {LUB_LIMIT:g})"))
    for name, width, run, limit in WIDE_RULES:
        rule = f"{name} space beside width > {width:g} over run > {run:g}"
        space = wide_space(layout, top, METALS[name], width, run, limit)
        if space is None:
            out.append((rule, None, limit, True, f"none within {4 * limit:g} um"))
        else:
            ok = space >= limit - 1e-9
            out.append((rule, space, limit, ok, f"smallest space {space:.3f} um (at least {limit:g})"))
    return out


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: layout_rules.py LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    try:
        results = measure(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as exc:
        print(f"layout_rules: {exc}", file=sys.stderr)
        return 2
    failed = 0
    for rule, _, _, ok, text in results:
        print(f"{'ok  ' if ok else 'FAIL'} {rule}: {text}")
        failed += not ok
    if failed:
        print(f"layout_rules: {failed} rule(s) violated in {argv[1]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
