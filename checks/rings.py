#!/usr/bin/env python3
# ============================================================================
# rings.py: closed guard rings around each group's gates
# ============================================================================

import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

import gdsin
from gdsin import CheckError, plural

TOOL      = "rings"
TIES      = ("substrate", "well", "isolated")
GATE_SETS = ("all", "thick", "thin")

# Longest stretch of a ring side, between the hole's corners, that may go
# without a contact. The rings are drawn at the contact pitch of 0.34 um.
CONTACT_GAP_UM = 1.0


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Wanted:
    cell: str
    tie: str
    gates: str


def read_config(path):
    try:
        data = tomllib.loads(path.read_bytes().decode("utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: cannot read configuration: {error}")

    for key in sorted(set(data) - {"ring"}):
        raise CheckError(f"{path}: unknown key '{key}'")
    tables = data.get("ring")
    if not isinstance(tables, list) or not tables:
        raise CheckError(f"{path}: no [[ring]] entry")

    wanted = []
    for number, table in enumerate(tables, 1):
        where = f"{path}: ring {number}"
        if not isinstance(table, dict):
            raise CheckError(f"{where}: not a table")
        cell = table.get("cell")
        if not isinstance(cell, str) or not cell:
            raise CheckError(f"{where}: cell must be a cell name")
        where = f"{where} ({cell})"
        for key in sorted(set(table) - {"cell", "tie", "gates"}):
            raise CheckError(f"{where}: unknown key '{key}'")
        tie = table.get("tie")
        if tie not in TIES:
            raise CheckError(f"{where}: tie must be one of {', '.join(TIES)}")
        gates = table.get("gates", "all")
        if gates not in GATE_SETS:
            raise CheckError(f"{where}: gates must be one of {', '.join(GATE_SETS)}")
        entry = Wanted(cell, tie, gates)
        if entry in wanted:
            raise CheckError(f"{where}: the same ring is listed twice")
        wanted.append(entry)
    return wanted


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def occurrences(layout, top, groups):
    """Each placement of a group cell under the top cell, with its path and
    transformation. A group is not searched for groups inside it."""
    if top.name in groups:
        return [(top.name, top, db.ICplxTrans())]

    found = []

    def walk(cell, trans, path):
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            for placement in instance.cell_inst.each_cplx_trans():
                total = trans * placement
                name = f"{path}/{child.name}"
                if child.name in groups:
                    found.append((name, child, total))
                else:
                    walk(child, total, name)

    walk(top, db.ICplxTrans(), top.name)
    return found


def layer(layout, cell, trans, name):
    return gdsin.region(layout, cell, name).transformed(trans)


def tie_region(layers, tie):
    pactiv = layers["Activ"] & layers["pSD"]
    if tie == "substrate":
        return pactiv - layers["NWell"] - layers["nBuLay"]
    if tie == "isolated":
        return (pactiv & layers["nBuLay"]) - layers["NWell"]
    return (layers["Activ"] - layers["pSD"]) & layers["NWell"]


def gate_region(layers, gates):
    region = (layers["GatPoly"] & layers["Activ"]).merged()
    if gates == "thick":
        return region & layers["ThickGateOx"]
    if gates == "thin":
        return region - layers["ThickGateOx"]
    return region



def count(region):
    return region.merged().count()


def hole_box(polygon):
    return db.Polygon(list(polygon.each_point_hole(0))).bbox()


def is_rectangular(polygon):
    return (polygon.holes() == 1 and polygon.num_points_hull() == 4
            and polygon.num_points_hole(0) == 4
            and db.Polygon(polygon.bbox()) == db.Polygon(list(polygon.each_point_hull())))


def longest_gap(intervals, start, end):
    """Longest stretch of [start, end] that no interval covers."""
    longest, reached = 0, start
    for low, high in sorted(intervals):
        if low > reached:
            longest = max(longest, min(low, end) - reached)
        reached = max(reached, high)
        if reached >= end:
            break
    return max(longest, end - reached)


def sides(outer, hole):
    """Each side of a ring as its band, the axis along it and the span
    between the hole's corners."""
    return (
        ("bottom", db.Box(outer.left, outer.bottom, outer.right, hole.bottom), "x", hole.left, hole.right),
        ("top",    db.Box(outer.left, hole.top, outer.right, outer.top),       "x", hole.left, hole.right),
        ("left",   db.Box(outer.left, hole.bottom, hole.left, hole.top),       "y", hole.bottom, hole.top),
        ("right",  db.Box(hole.right, hole.bottom, outer.right, hole.top),     "y", hole.bottom, hole.top),
    )


def projected(region, axis):
    boxes = [polygon.bbox() for polygon in region.merged().each()]
    if axis == "x":
        return [(box.left, box.right) for box in boxes]
    return [(box.bottom, box.top) for box in boxes]


def side_fault(ring, layers, dbu):
    """Why the ring's contacts or Metal1 do not run along every side, or None."""
    outer, hole = ring.bbox(), hole_box(ring)
    for side, band, axis, start, end in sides(outer, hole):
        band = db.Region(band) & db.Region(ring)
        contacts = layers["Cont"].inside(band)
        gap = longest_gap(projected(contacts, axis), start, end)
        if gap * dbu > CONTACT_GAP_UM + 1e-9:
            return f"no contact along {gap * dbu:.3f} um of its {side} side"
        gap = longest_gap(projected(layers["Metal1"] & band, axis), start, end)
        if gap > 0:
            return f"no Metal1 over {gap * dbu:.3f} um of its {side} side"
    return None


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

@dataclass
class Result:
    where: str
    tie: str
    gates: str
    inside: int = 0
    least: float = None
    fault: str = None


def judge(where, wanted, layers, own_all, file_gates, dbu):
    result = Result(where, wanted.tie, wanted.gates)
    selected = gate_region(layers, wanted.gates)
    gates = list(selected.each())
    label = f"{where} has no closed {wanted.tie} ring"
    kind = "" if wanted.gates == "all" else f"{wanted.gates} "
    if not gates:
        result.fault = f"{where} has no {kind}gate to hold in a {wanted.tie} ring"
        return result

    ties = tie_region(layers, wanted.tie).merged()
    loops = [polygon for polygon in ties.each() if polygon.holes() > 0]
    if ties.is_empty():
        result.fault = f"{label} (no {wanted.tie} tie drawn)"
        return result
    if not loops:
        result.fault = f"{label} ({plural(ties.count(), wanted.tie + ' tie piece')}, none closed)"
        return result

    # the innermost loop around every gate of the group
    def held(loop):
        hole = hole_box(loop)
        return sum(1 for gate in gates if gate.bbox().inside(hole))

    around = [loop for loop in loops if held(loop) == len(gates)]
    if not around:
        best = max(held(loop) for loop in loops)
        result.fault = f"{label} around its {plural(len(gates), kind + 'gate')} (the best holds {best})"
        return result
    ring = min(around, key=lambda loop: hole_box(loop).area())
    if not is_rectangular(ring):
        result.fault = f"{where}: its {wanted.tie} ring is not one rectangular loop"
        return result

    fault = side_fault(ring, layers, dbu)
    if fault is not None:
        result.fault = f"{where}: its {wanted.tie} ring has {fault}"
        return result

    # nothing else in the hole
    hole = db.Region(hole_box(ring))
    strangers = count((file_gates - own_all).overlapping(hole) & hole)
    if strangers:
        result.fault = (f"{where}: the hole of its {wanted.tie} ring holds "
                        f"{plural(strangers, 'gate')} of another group")
        return result
    others = count((own_all - selected).overlapping(hole) & hole)
    if others:
        result.fault = (f"{where}: the hole of its {wanted.tie} ring holds "
                        f"{plural(others, 'gate')} outside its {wanted.gates} set")
        return result

    box = hole_box(ring)
    result.inside = len(gates)
    result.least = min(min(gate.bbox().left - box.left, box.right - gate.bbox().right,
                           gate.bbox().bottom - box.bottom, box.top - gate.bbox().top)
                       for gate in gates) * dbu
    return result


LAYER_NAMES = ("Activ", "pSD", "NWell", "nBuLay", "GatPoly", "ThickGateOx", "Cont", "Metal1")


def judge_file(path, wanted):
    layout, top = gdsin.read_top(path)
    groups = {entry.cell for entry in wanted}
    found = occurrences(layout, top, groups)
    if not found:
        raise CheckError(f"{path}: no group cell of the configuration under {top.name}")

    everything = {name: gdsin.region(layout, top, name) for name in ("GatPoly", "Activ")}
    file_gates = gate_region(everything, "all")
    results = []
    for where, cell, trans in found:
        layers = {name: layer(layout, cell, trans, name) for name in LAYER_NAMES}
        own_all = gate_region(layers, "all")
        for entry in (entry for entry in wanted if entry.cell == cell.name):
            results.append(judge(where, entry, layers, own_all, file_gates, layout.dbu))
    return results, {cell.name for _, cell, _ in found}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def line(result, width):
    head = f"{TOOL}: {result.where:<{width}}  {result.tie:<9} ring  gates {result.gates:<5}"
    if result.fault is not None:
        return f"{head}  FAIL: {result.fault}"
    return f"{head}  {result.inside:>3} inside  least {result.least:.3f} um to its inner edge  pass"


def main():
    parser = gdsin.Parser(TOOL, description="Judge the guard ring of every group cell "
                                            "that the configuration names, read from GDS.")
    parser.add_argument("config", type=Path)
    parser.add_argument("gds", type=Path, nargs="+", metavar="GDS")
    args = parser.parse_args()

    start = time.monotonic()
    try:
        wanted = read_config(args.config)
    except CheckError as error:
        print(f"{TOOL}: FAIL: {error}", file=sys.stderr)
        print(f"{TOOL}: FAIL, configuration not read, no ring judged")
        return 2

    judged, broken = gdsin.judge_files(TOOL, args.gds, lambda path: judge_file(path, wanted))
    results = [result for file_results, _ in judged for result in file_results]
    seen = set().union(*(cells for _, cells in judged))

    width = max((len(result.where) for result in results), default=0)
    for result in results:
        print(line(result, width))

    absent = sorted({entry.cell for entry in wanted} - seen)
    for cell in absent:
        print(f"{TOOL}: FAIL: group {cell} is in no GDS file given", file=sys.stderr)

    seconds = time.monotonic() - start
    if broken or absent:
        parts = []
        if broken:
            parts.append(gdsin.unjudged(broken, len(args.gds)))
        if absent:
            parts.append(f"groups not found: {', '.join(absent)}")
        print(f"{TOOL}: FAIL, {'; '.join(parts)} ({seconds:.1f} s)")
        return 2

    failed = [result for result in results if result.fault is not None]
    if failed:
        print(f"{TOOL}: FAIL, {len(failed)} of {plural(len(results), 'ring')} not closed, "
              f"contacted and clear ({seconds:.1f} s)")
        return 1
    least = min(results, key=lambda result: (result.least, result.where))
    print(f"{TOOL}: PASS, {plural(len(results), 'ring')} closed, contacted and clear, least gate to ring "
          f"{least.least:.3f} um in {least.where} ({seconds:.1f} s)")
    return 0


if __name__ == "__main__":
    gdsin.run(TOOL, main)
