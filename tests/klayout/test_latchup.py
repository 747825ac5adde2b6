#!/usr/bin/env python3
# ============================================================================
# test_latchup.py: unit tests of the latch-up check
# ============================================================================

import re
import sys
import unittest
from pathlib import Path

import klayout.db as db

from cases import CheckCases, add_cases, run_built

ROOT  = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "latchup.py"

CELL = "probe"

LAYERS = {
    "activ":  (1, 0),
    "cont":   (6, 0),
    "psd":    (14, 0),
    "nwell":  (31, 0),
    "nbulay": (32, 0),
}

# ----------------------------------------------------------------------------
# Probe shapes
# ----------------------------------------------------------------------------

# Boxes in nm. A tie is pSD Activ drawn to the same box, with a contact in
# it unless it is bare. N+ is Activ alone. "in_nwell" parts get an NWell
# box 500 nm larger. A cell part places its own parts by a transformation.
def tie(*box, contact=True, in_nwell=False):
    return ("tie", box, contact, in_nwell)


def nplus(*box, in_nwell=False):
    return ("nplus", box, in_nwell)


def buried(*box):
    return ("nbulay", box)


def ring(outer, inner):
    """A contacted tie around the inner box, drawn as four sides."""
    left, bottom, right, top = outer
    inner_left, inner_bottom, inner_right, inner_top = inner
    sides = [(left, bottom, inner_left, top), (inner_right, bottom, right, top),
             (inner_left, bottom, inner_right, inner_bottom),
             (inner_left, inner_top, inner_right, top)]
    return [tie(*sides[0])] + [tie(*side, contact=False) for side in sides[1:]]


def placed(name, parts, trans):
    return ("cell", name, parts, trans)


def draw(layout, cell, parts):
    layer = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}

    def box(which, left, bottom, right, top):
        cell.shapes(layer[which]).insert(db.Box(left, bottom, right, top))

    for part in parts:
        kind = part[0]
        if kind == "cell":
            _, name, inner, trans = part
            child = layout.create_cell(name)
            draw(layout, child, inner)
            cell.insert(db.CellInstArray(child.cell_index(), trans))
            continue
        if kind == "nbulay":
            box("nbulay", *part[1])
            continue

        corners, in_nwell = part[1], part[-1]
        box("activ", *corners)
        if kind == "tie":
            box("psd", *corners)
            if part[2]:
                x = (corners[0] + corners[2]) // 2
                y = (corners[1] + corners[3]) // 2
                box("cont", x - 80, y - 80, x + 80, y + 80)
        if in_nwell:
            left, bottom, right, top = corners
            box("nwell", left - 500, bottom - 500, right + 500, top + 500)


def write_gds(path, parts, top=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout, layout.create_cell(top), parts)
    layout.write(str(path))


# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

# The tie's right edge is x = 0, and it spans y from -5 to +5 um, past every
# N+ box beside it. The nearest tie point of an N+ point right of it is then
# straight to the left, and the farthest N+ point is its right edge, so an N+
# box from x = 1 um to x = reach lies reach from the tie.
TIE = tie(-2000, -5000, 0, 5000)


def beside(reach):
    return [TIE, nplus(1000, -1000, reach, 1000)]


# The tie's corner is the origin and the N+ box lies up and to the right of
# it, so every N+ point is nearest to that corner. The far corner is at
# (3k, 4k), so 5k from the tie, with k = 3.995 um and 4.005 um.
def diagonal(k):
    return [tie(-2000, -2000, 0, 0), nplus(6000, 8000, 3 * k, 4 * k)]


# The N+ strip runs from 1 um to 40 um away from the tie. The kit's own deck
# passes it, because the strip touches the tie grown by 20 um.
STRIP = [TIE, nplus(1000, -500, 40000, 500)]


# Two N+ boxes on either side of the tie, 15 um and 18 um away.
def unequal(far_side, reversed_order=False):
    near_box, far_box = (1000, -1000, 15000, 1000), (-20000, -1000, -3000, 1000)
    if far_side == "right":
        near_box, far_box = (-17000, -1000, -3000, 1000), (1000, -1000, 18000, 1000)
    parts = [TIE, nplus(*near_box), nplus(*far_box)]
    return parts[::-1] if reversed_order else parts


# Ties left and right of an N+ strip, their inner edges gap apart. The
# farthest N+ points lie on the strip's midline, gap / 2 from both ties.
def between(gap):
    return [TIE, tie(gap, -5000, gap + 2000, 5000), nplus(1000, -1000, gap - 1000, 1000)]


# A square ring of inner side "side" around N+ that fills it but for 1 um.
# The one farthest point is the centre, side / 2 from all four inner edges,
# and no vertex of the N+ lies there.
def enclosed(side):
    return (ring((-2000, -2000, side + 2000, side + 2000), (0, 0, side, side))
            + [nplus(1000, 1000, side - 1000, side - 1000)])


# The N+ ends 25 um from the real tie. A second piece of pSD Activ lies
# 1 um past the N+, which would make it pass if that piece counted.
def false_tie(contact, in_nwell):
    return beside(25000) + [tie(26000, -5000, 28000, 5000, contact=contact, in_nwell=in_nwell)]


# An isolated p-well over nBuLay from x = 25.5 to 40 um with a contacted
# body tie in it. Its tie lies 1 um past the substrate N+ that ends 25 um
# from the substrate tie, and must not stand in for a substrate tie. The
# well's own N+ lies 2 um from its body tie and 26 um from the substrate
# tie.
WELL_BOX = buried(25500, -6000, 40000, 6000)
ISOLATED = beside(25000) + [WELL_BOX, tie(26000, -5000, 28000, 5000)]
WELL_NPLUS_ISOLATED = [TIE, WELL_BOX, tie(36000, -5000, 38000, 5000),
                       nplus(28000, -1000, 34000, 1000)]
WELL_WITHOUT_TIE = [TIE, WELL_BOX, nplus(28000, -1000, 34000, 1000)]


# The subcell's N+ box is 1 by 4 um at its origin. Placed with R90 and moved
# by (26, -0.5) um it covers x from 22 to 26 um and y from -0.5 to +0.5 um,
# so its far edge is 26 um from the tie. At its own origin it would reach
# only 1 um. Moved by (3, -2) um without rotation it is 4 um away.
SUBCELL = [nplus(0, 0, 1000, 4000)]
PLACED  = [TIE,
           placed("probe_far", SUBCELL, db.Trans(db.Trans.R90, 26000, -500)),
           placed("probe_near", SUBCELL, db.Trans(3000, -2000))]

NO_TIE  = [nplus(1000, -1000, 5000, 1000), tie(-2000, -5000, 0, 5000, contact=False)]

# A PMOS and its N-tap in one NWell, beside a substrate tie
NWELL_ONLY = [TIE, tie(5000, -1000, 9000, 1000, contact=False, in_nwell=True),
              nplus(10000, -1000, 11000, 1000, in_nwell=True)]

# N+ in NWell 30 um away is not judged
WELL_NPLUS = beside(5000) + [nplus(30000, -1000, 35000, 1000, in_nwell=True)]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def line(worst, x, y="", verdict=""):
    """The cell's line, whole when y and the verdict are given."""
    text = f"latchup: {CELL}  worst {worst} um at ({x}, "
    return f"{text}{y})  limit 20.000 um  {verdict}" if verdict else text


ONE_PASS = "latchup: PASS, 1 cell within 20.000 um, "
ONE_FAIL = "latchup: FAIL, 1 of 1 cell past 20.000 um, "


# Each case gives its files (a list of (top cell, parts), or a special
# name), the exit status and text that must appear (stdout for status 0 and
# 1, stderr for 2).
CASES = {
    "latchup_inside":          ([(CELL, beside(19900))], 0,
                                [line("19.900", "19.900", "1.000", "pass"),
                                 ONE_PASS + "worst probe 19.900 um"]),
    "latchup_past":            ([(CELL, beside(20100))], 1,
                                [line("20.100", "20.100", "1.000", "FAIL"),
                                 ONE_FAIL + "worst probe 20.100 um"]),
    "latchup_just_inside":     ([(CELL, beside(19995))], 0,
                                [line("19.995", "19.995", "1.000", "pass")]),
    "latchup_just_past":       ([(CELL, beside(20005))], 1,
                                [line("20.005", "20.005", "1.000", "FAIL")]),
    "latchup_diagonal_inside": ([(CELL, diagonal(3995))], 0,
                                [line("19.975", "11.985", "15.980", "pass")]),
    "latchup_diagonal_past":   ([(CELL, diagonal(4005))], 1,
                                [line("20.025", "12.015", "16.020", "FAIL")]),
    "latchup_long_strip":      ([(CELL, STRIP)], 1, [line("40.000", "40.000", "0.500", "FAIL")]),
    "latchup_far_left":        ([(CELL, unequal("left"))], 0, [line("18.000", "-20.000")]),
    "latchup_far_left_rev":    ([(CELL, unequal("left", True))], 0,
                                [line("18.000", "-20.000")]),
    "latchup_far_right":       ([(CELL, unequal("right"))], 0, [line("18.000", "18.000")]),
    "latchup_far_right_rev":   ([(CELL, unequal("right", True))], 0,
                                [line("18.000", "18.000")]),
    "latchup_between_inside":  ([(CELL, between(39800))], 0, [line("19.900", "19.900")]),
    "latchup_between_past":    ([(CELL, between(40200))], 1, [line("20.100", "20.100")]),
    "latchup_ring_inside":     ([(CELL, enclosed(39800))], 0,
                                [line("19.900", "19.900", "19.900", "pass")]),
    "latchup_ring_past":       ([(CELL, enclosed(40200))], 1,
                                [line("20.100", "20.100", "20.100", "FAIL")]),
    "latchup_nwell_nplus":     ([(CELL, WELL_NPLUS)], 0, [line("5.000", "5.000")]),
    "latchup_tie_in_nwell":    ([(CELL, false_tie(True, True))], 1,
                                [line("25.000", "25.000")]),
    "latchup_tie_uncontacted": ([(CELL, false_tie(False, False))], 1,
                                [line("25.000", "25.000")]),
    "latchup_no_tie":          ([(CELL, NO_TIE)], 1,
                                ["latchup: probe  N+ Activ outside NWell but no contacted pSD "
                                 "Activ tie in its p-well  limit 20.000 um  FAIL",
                                 ONE_FAIL + "probe without a substrate tie"]),
    "latchup_isolated_tie":    ([(CELL, ISOLATED)], 1, [line("25.000", "25.000", "1.000", "FAIL")]),
    "latchup_isolated_nplus":  ([(CELL, WELL_NPLUS_ISOLATED)], 0,
                                [line("8.000", "28.000", "1.000", "pass")]),
    "latchup_isolated_untied": ([(CELL, WELL_WITHOUT_TIE)], 1,
                                ["no contacted pSD Activ tie in its p-well  limit 20.000 um  FAIL"]),
    "latchup_no_nplus":        ([(CELL, NWELL_ONLY)], 0,
                                ["latchup: probe  no N+ Activ outside NWell  limit 20.000 um  pass",
                                 ONE_PASS + "no N+ Activ outside NWell"]),
    "latchup_placed":          ([(CELL, PLACED)], 1, [line("26.000", "26.000", "0.500", "FAIL")]),
    "latchup_several_pass":    ([("probe_a", beside(19900)), ("probe_b", unequal("left")),
                                 ("probe_c", NWELL_ONLY)], 0,
                                ["latchup: probe_a  worst 19.900 um",
                                 "latchup: probe_b  worst 18.000 um",
                                 "latchup: probe_c  no N+ Activ outside NWell",
                                 "latchup: PASS, 3 cells within 20.000 um, "
                                 "worst probe_a 19.900 um"]),
    "latchup_several_fail":    ([("probe_a", beside(19900)), ("probe_b", beside(20100))], 1,
                                ["latchup: probe_a  worst 19.900 um",
                                 "latchup: probe_b  worst 20.100 um",
                                 "latchup: FAIL, 1 of 2 cells past 20.000 um, "
                                 "worst probe_b 20.100 um"]),
    "latchup_worst_file_last": ([("probe_a", beside(15000)), ("probe_b", beside(18000))], 0,
                                ["latchup: PASS, 2 cells within 20.000 um, "
                                 "worst probe_b 18.000 um"]),
    "latchup_worst_file_first": ([("probe_b", beside(18000)), ("probe_a", beside(15000))], 0,
                                 ["latchup: PASS, 2 cells within 20.000 um, "
                                  "worst probe_b 18.000 um"]),
    "latchup_several_missing": ([(CELL, beside(5000)), "absent"], 2, ["no GDS file"]),
    "latchup_missing_gds":     (["absent"], 2, ["no GDS file"]),
    "latchup_garbled_gds":     (["garbled"], 2, ["cannot read GDS"]),
    "latchup_truncated_gds":   (["truncated"], 2, ["cannot read GDS"]),
    "latchup_no_argument":     ([], 2, ["latchup: FAIL: the following arguments are required: GDS"]),
}


def build_case(folder, files):
    folder.mkdir(parents=True)
    paths = []
    for number, entry in enumerate(files):
        path = folder / f"layout_{number}.gds"
        if entry == "garbled":
            path.write_text("not a stream file\n")
        elif entry == "truncated":
            write_gds(path, beside(5000))
            path.write_bytes(path.read_bytes()[:64])
        elif entry != "absent":
            write_gds(path, entry[1], top=entry[0])
        paths.append(str(path))
    return [sys.executable, str(CHECK)] + paths


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

class LatchupCheck(CheckCases):
    TOOL       = "latchup"
    CASES      = CASES
    build_case = staticmethod(build_case)

    def test_one_line_per_file(self):
        for name in ("latchup_several_pass", "latchup_several_fail"):
            lines = self.results[name].stdout.splitlines()
            self.assertEqual(len(lines), len(CASES[name][0]) + 1, "\n".join(lines))

    def test_missing_file_still_judges_the_others(self):
        stdout = self.results["latchup_several_missing"].stdout
        self.assertIn("latchup: probe  worst 5.000 um", stdout)
        self.assertIn("latchup: FAIL, 1 of 2 files not judged", stdout)


add_cases(LatchupCheck, CASES)


# ----------------------------------------------------------------------------
# Built cell against the hand calculation
# ----------------------------------------------------------------------------

NMIRROR_GDS = ROOT / "build" / "gds" / "vref_nmirror.gds"

# The substrate ring of vref_nmirror is its only tie. Its Activ has the
# inner edge (0.35, 0.35) to (57.89, 2.815) um, and pSD overlaps the ring by
# 0.05 um on both sides, so that edge bounds the tie. The seven device Activ
# boxes span y from 1.045 to 2.045 um and x from 0.89 to 57.35 um, across
# the ring's mid-height y = (0.35 + 2.815) / 2 = 1.5825 um. The farthest N+
# points lie on that line, (2.815 - 0.35) / 2 = 1.2325 um from both long
# sides and at least as far from both short sides, which holds for x from
# 0.35 + 1.2325 = 1.5825 to 57.89 - 1.2325 = 56.6575 um.
RING_INNER   = (0.35, 0.35, 57.89, 2.815)
WORST_UM     = (RING_INNER[3] - RING_INNER[1]) / 2
MIDLINE_UM   = (RING_INNER[1] + RING_INNER[3]) / 2
TOLERANCE_UM = 0.005


class BuiltNmirror(unittest.TestCase):
    def test_nmirror_worst_against_ring(self):
        stdout, shown = run_built(self, [NMIRROR_GDS],
                                  [sys.executable, str(CHECK), str(NMIRROR_GDS)])
        found = re.search(r"latchup: vref_nmirror +worst ([0-9.]+) um at "
                          r"\(([-0-9.]+), ([-0-9.]+)\)", stdout)
        self.assertIsNotNone(found, f"no line for vref_nmirror{shown}")
        worst, x, y = (float(value) for value in found.groups())

        self.assertLessEqual(abs(worst - WORST_UM), TOLERANCE_UM, shown)
        self.assertLessEqual(abs(y - MIDLINE_UM), TOLERANCE_UM, shown)
        self.assertGreaterEqual(x, RING_INNER[0] + WORST_UM - TOLERANCE_UM, shown)
        self.assertLessEqual(x, RING_INNER[2] - WORST_UM + TOLERANCE_UM, shown)


if __name__ == "__main__":
    unittest.main()
