#!/usr/bin/env python3
# ============================================================================
# latchup.py: LU.b distance from N+ Activ to a substrate tie
# ============================================================================

import math
import time
from dataclasses import dataclass

import klayout.db as db

import gdsin
from gdsin import plural

TOOL     = "latchup"
LIMIT_UM = 20.0

# The worst distance is found by bisection on the radius of a grown tie
# region, because N+ Activ lies within d of a tie exactly when nothing of it
# is left outside the ties grown by d. Each tie edge is swept by a rectangle
# and each corner by a many-sided polygon whose vertices are rounded into the
# circle of radius d, so the grown region is never larger than the true one
# and a cell passes only when it is proven within the limit. The polygon has
# enough sides to stay within KERNEL_SLACK of the circle, and the search runs
# on a grid SCALE times finer than the layout's to keep the rounding near
# 0.1 nm. Octagon sizing would be up to about 8 % short on diagonals.
SCALE        = 10
KERNEL_SLACK = 1.0
BRACKET      = 1.0
MIN_SIDES    = 16

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

def read_layers(layout, cell):
    """N+ Activ outside NWell and the ties that hold it, in the substrate and
    over nBuLay apart.

    The body tie of an isolated p-well holds only that well, and a substrate
    tie never reaches into one, so neither stands in for the other.
    """
    activ  = gdsin.region(layout, cell, "Activ")
    psd    = gdsin.region(layout, cell, "pSD")
    nwell  = gdsin.region(layout, cell, "NWell")
    cont   = gdsin.region(layout, cell, "Cont")
    nbulay = gdsin.region(layout, cell, "nBuLay")

    n_activ = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).overlapping(cont)
    return [(n_activ - nbulay, ties - nbulay), (n_activ & nbulay, ties & nbulay)]


# ----------------------------------------------------------------------------
# Grown ties
# ----------------------------------------------------------------------------

def disk_point(x, y, radius):
    """The grid point nearest (x, y) among those within radius of the origin.

    The point rounded toward the origin is always one of the four
    candidates, so one is found.
    """
    best = None
    for px in (math.floor(x), math.ceil(x)):
        for py in (math.floor(y), math.ceil(y)):
            if px * px + py * py > radius * radius:
                continue
            error = (px - x) ** 2 + (py - y) ** 2
            if best is None or error < best[0]:
                best = (error, px, py)
    return db.Vector(best[1], best[2])


class Ties:
    def __init__(self, region):
        self.region = region
        self.edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                      for polygon in region.each() for edge in polygon.each_edge()]

    def grown(self, radius):
        """The ties grown by at most radius in every direction."""
        if radius < 1:
            return self.region.dup()

        sides = max(MIN_SIDES,
                    math.ceil(math.pi / math.acos(1 - min(1.0, KERNEL_SLACK / radius))))
        angles = [2 * math.pi * index / sides for index in range(sides)]
        corner = db.Polygon([db.Point() + disk_point(radius * math.cos(angle),
                                                     radius * math.sin(angle), radius)
                             for angle in angles])

        shapes = db.Region()
        shapes.insert(self.region)
        for x1, y1, x2, y2 in self.edges:
            length = math.hypot(x2 - x1, y2 - y1)
            normal = disk_point(-(y2 - y1) / length * radius, (x2 - x1) / length * radius, radius)
            start, end = db.Point(x1, y1), db.Point(x2, y2)
            shapes.insert(db.Polygon([start + normal, end + normal, end - normal, start - normal]))
            shapes.insert(corner.moved(x1, y1))
        return shapes.merged()

    def distance(self, point):
        """Exact distance from a point outside the ties to the nearest one."""
        best = math.inf
        for x1, y1, x2, y2 in self.edges:
            dx, dy = x2 - x1, y2 - y1
            along = ((point.x - x1) * dx + (point.y - y1) * dy) / (dx * dx + dy * dy)
            along = min(1.0, max(0.0, along))
            best = min(best, math.hypot(point.x - x1 - along * dx, point.y - y1 - along * dy))
        return best


def vertices(region):
    for polygon in region.each():
        yield from polygon.each_point_hull()
        for hole in range(polygon.holes()):
            yield from polygon.each_point_hole(hole)


def farthest(points, ties):
    """The point farthest from the ties, equal distances settled by position."""
    return max(((ties.distance(point), point.x, point.y) for point in points), default=None)


# ----------------------------------------------------------------------------
# Worst distance
# ----------------------------------------------------------------------------

def measure(n_activ, ties, limit):
    """Verdict at the limit, worst distance and its point, in search units.

    The verdict is taken at the limit itself. The worst distance is then
    bracketed by bisection to BRACKET, and the N+ Activ left outside the
    ties grown by the lower end is the part at about the worst distance. Its
    vertices, with every vertex of the N+ Activ, are points of the N+ Activ,
    and the farthest of them at its exact distance gives the figure and the
    place. The figure is never above the true worst and at most about two
    steps of the search grid below it.
    """
    def within(radius):
        return (n_activ - ties.grown(radius)).is_empty()

    passed = within(limit)
    low, high = (0.0, limit) if passed else (limit, math.inf)

    # Upward from just below the farthest vertex
    corner = farthest(vertices(n_activ), ties)
    seed = corner[0] - 1
    if low < seed < high:
        if within(seed):
            high = seed
        else:
            low = seed
    step = 1.0
    while low + step < high:
        if within(low + step):
            high = low + step
            break
        low, step = low + step, 2 * step

    while high - low > BRACKET:
        middle = (low + high) / 2
        if within(middle):
            high = middle
        else:
            low = middle

    rest = n_activ - ties.grown(low)
    worst = max(corner, farthest(vertices(rest), ties) or corner)
    return passed, worst[0], (worst[1], worst[2])


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclass
class Judged:
    cell: str
    passed: bool
    worst: float = None
    where: tuple = None
    untied: bool = False


def judge(path):
    layout, top = gdsin.read_top(path)
    finer = db.ICplxTrans(SCALE, 0, False, 0, 0)
    unit = layout.dbu / SCALE

    found = []
    for n_activ, ties in read_layers(layout, top):
        if n_activ.is_empty():
            continue
        if ties.is_empty():
            return Judged(top.name, False, untied=True)
        passed, worst, (x, y) = measure(n_activ.transformed(finer),
                                        Ties(ties.transformed(finer)), LIMIT_UM / unit)
        found.append(Judged(top.name, passed, worst * unit, (x * unit, y * unit)))
    if not found:
        return Judged(top.name, True)
    worst = max(found, key=lambda item: item.worst)
    worst.passed = all(item.passed for item in found)
    return worst


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def cell_line(item, width):
    verdict = "pass" if item.passed else "FAIL"
    if item.untied:
        figure = "N+ Activ outside NWell but no contacted pSD Activ tie in its p-well"
    elif item.worst is None:
        figure = "no N+ Activ outside NWell"
    else:
        figure = f"worst {item.worst:.3f} um at ({item.where[0]:.3f}, {item.where[1]:.3f})"
    return f"{TOOL}: {item.cell:<{width}}  {figure}  limit {LIMIT_UM:.3f} um  {verdict}"


def summary(judged, seconds):
    failed = [item for item in judged if not item.passed]
    measured = [item for item in judged if item.worst is not None]
    untied = [item.cell for item in judged if item.untied]
    notes = []
    if untied:
        notes.append(f"{', '.join(untied)} without a substrate tie")
    if measured:
        extreme = max(measured, key=lambda item: item.worst)
        notes.append(f"worst {extreme.cell} {extreme.worst:.3f} um")
    elif not untied:
        notes.append("no N+ Activ outside NWell")
    notes = "".join(f", {note}" for note in notes) + f" ({seconds:.1f} s)"

    cells = plural(len(judged), "cell")
    if failed:
        return f"{TOOL}: FAIL, {len(failed)} of {cells} past {LIMIT_UM:.3f} um{notes}"
    return f"{TOOL}: PASS, {cells} within {LIMIT_UM:.3f} um{notes}"


def main():
    parser = gdsin.Parser(TOOL, description="Judge rule LU.b: every point of N+ Activ outside "
                                            f"NWell within {LIMIT_UM:.0f} um of a contacted pSD "
                                            "Activ tie.")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    args = parser.parse_args()

    start = time.monotonic()
    judged, broken = gdsin.judge_files(TOOL, args.gds, judge)

    width = max((len(item.cell) for item in judged), default=0)
    for item in judged:
        print(cell_line(item, width))

    seconds = time.monotonic() - start
    if broken:
        print(f"{TOOL}: FAIL, {gdsin.unjudged(broken, len(args.gds))} ({seconds:.1f} s)")
        return 2
    print(summary(judged, seconds))
    return 0 if all(item.passed for item in judged) else 1


if __name__ == "__main__":
    gdsin.run(TOOL, main)
