#!/usr/bin/env python3
# ============================================================================
# test_wide_metal.py: unit tests of the wide-metal space check
# ============================================================================

import re
import sys
import unittest
from pathlib import Path

import klayout.db as db

from cases import CheckCases, add_cases, run_built

ROOT  = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "wide_metal.py"

LAYERS = {
    "Activ":     (1, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "IND":       (27, 0),
    "Metal3":    (30, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ----------------------------------------------------------------------------
# Probe layouts
# ----------------------------------------------------------------------------

# A probe is the top cell's name, its shapes as (layer, box in nm), and an
# optional subcell with its own shapes and placement.
def probe(shapes, top="probe", child=None, placement=None):
    return {"top": top, "shapes": shapes, "child": child, "placement": placement}


def write_gds(path, drawn):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(drawn["top"])

    def insert(cell, shapes):
        for layer, box in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*box))

    insert(top, drawn["shapes"])
    if drawn["child"] is not None:
        child = layout.create_cell("probe_child")
        insert(child, drawn["child"])
        top.insert(db.CellInstArray(child.cell_index(), drawn["placement"]))
    layout.write(str(path))


LENGTH = 5000


def pair(layer, width, space, run=None, neighbour=200, length=LENGTH):
    """A line of the given width along x from 0, and a neighbour above it at
    the given space. The neighbour runs along the whole line, or from x = 1 um
    for run nm."""
    start, run = (0, length) if run is None else (1000, run)
    return [(layer, (0, 0, length, width)),
            (layer, (start, width + space, start + run, width + space + neighbour))]


def shifted(shapes, dx):
    return [(layer, (x0 + dx, y0, x1 + dx, y1)) for layer, (x0, y0, x1, y1) in shapes]


def unequal(first, second, swapped=False):
    """Two wide Metal1 lines 10 um apart with their neighbours at the first
    and second space. Swapped, the second is drawn first and on the left."""
    near, far = pair("Metal1", 500, first), pair("Metal1", 500, second)
    if swapped:
        return far + shifted(near, 10000)
    return near + shifted(far, 10000)


def step(wide_length):
    """A 0.5 um line for wide_length nm that narrows to 0.2 um with its lower
    side straight, and a neighbour 0.2 um under the whole line."""
    return [("Metal1", (0, 0, wide_length, 500)),
            ("Metal1", (0, 0, 10000, 200)),
            ("Metal1", (0, -400, 10000, -200))]


# Both arms and the base of the U are 0.5 um, with a 0.2 um notch between
# the arms.
NOTCH = [("Metal1", (0, 0, 5000, 500)),
         ("Metal1", (0, 0, 500, 1200)),
         ("Metal1", (0, 700, 5000, 1200))]

# A 0.5 um by 5 um line drawn along x in the subcell, rotated by 90 degrees
# and placed at x = 10 um. It then covers x 9.5 to 10 um, y 0 to 5 um, and
# the neighbour in the top cell stands to its right.
ROTATED = db.Trans(db.Trans.R90, db.Vector(10000, 0))


def rotated(space):
    return probe([("Metal1", (10000 + space, 0, 10200 + space, 5000))],
                 child=[("Metal1", (0, 0, 5000, 500))], placement=ROTATED)


# A 10.5 um wide Metal3 plate 12 um long and a neighbour above it
def plate(space, run=None):
    return pair("Metal3", 10500, space, run=run, length=12000)


# TopMetal2 5.5 um wide over 60 um, with a 2 um neighbour above it. The IND
# box covers the wide line only.
def top_metal(space, inductor=False):
    shapes = pair("TopMetal2", 5500, space, neighbour=2000, length=60000)
    if inductor:
        shapes.append(("IND", (-1000, -1000, 61000, 6500)))
    return shapes


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def one(shapes, **options):
    return [probe(shapes, **options)]


# Each case gives its probes (or a special input), the exit status and text
# that must appear (stdout for status 0 and 1, stderr for 2).
CASES = {
    # Limits of each rule
    "m1_space_under":      (one(pair("Metal1", 500, 215)), 1,
                            ["wide_metal: probe  M1.e wide 1 least 0.215 um (0.22) at (2.500, 0.608)"
                             "  M1.f wide 0  FAIL",
                             "worst probe Metal1 M1.e 0.215 um against 0.22 um at (2.500, 0.608)"]),
    "m1_space_over":       (one(pair("Metal1", 500, 225)), 0,
                            ["wide_metal: probe  M1.e wide 1 least 0.225 um (0.22)  M1.f wide 0  pass",
                             "wide_metal: PASS, 1 cell, 1 wide line, worst probe Metal1 M1.e "
                             "0.225 um against 0.22 um"]),
    "m1_space_at_limit":   (one(pair("Metal1", 500, 220)), 0,
                            ["M1.e wide 1 least 0.220 um (0.22)  M1.f wide 0  pass"]),
    "m2_space_under":      (one(pair("Metal2", 500, 235)), 1,
                            ["M2.e wide 1 least 0.235 um (0.24) at (", "FAIL"]),
    "m2_space_over":       (one(pair("Metal2", 500, 245)), 0,
                            ["M2.e wide 1 least 0.245 um (0.24)  M2.f wide 0  pass"]),
    "m5_space_under":      (one(pair("Metal5", 500, 235)), 1,
                            ["M5.e wide 1 least 0.235 um (0.24) at (", "FAIL"]),
    "m5_space_over":       (one(pair("Metal5", 500, 245)), 0,
                            ["M5.e wide 1 least 0.245 um (0.24)  M5.f wide 0  pass"]),
    "m3_plate_under":      (one(plate(595)), 1,
                            ["M3.e wide 1 least 0.595 um (0.24)  M3.f wide 1 least 0.595 um (0.6) "
                             "at (6.000, 10.798)  FAIL"]),
    "m3_plate_over":       (one(plate(605)), 0,
                            ["M3.e wide 1 least 0.605 um (0.24)  M3.f wide 1 least 0.605 um (0.6)  pass"]),
    "m3_plate_run_at":     (one(plate(300, run=10000)), 0,
                            ["M3.e wide 1 least 0.300 um (0.24)  M3.f wide 1 least >5.000 um (0.6)  pass"]),
    "m3_plate_run_past":   (one(plate(300, run=10005)), 1,
                            ["M3.f wide 1 least 0.300 um (0.6) at ("]),
    "tm2_space_under":     (one(top_metal(4995)), 1,
                            ["TM2.bR wide 1 least 4.995 um (5) at (", "FAIL"]),
    "tm2_space_over":      (one(top_metal(5005)), 0,
                            ["TM2.bR wide 1 least 5.005 um (5)  pass"]),
    "tm2_inside_ind":      (one(top_metal(4995, inductor=True)), 0,
                            ["no wide line on TopMetal2  pass"]),

    # Width threshold, with a space above the plain rule
    "m1_width_at":         (one(pair("Metal1", 300, 200)), 0,
                            ["wide_metal: probe  no wide line on Metal1  pass",
                             "wide_metal: PASS, 1 cell, no wide line"]),
    "m1_width_under":      (one(pair("Metal1", 295, 200)), 0,
                            ["no wide line on Metal1  pass"]),
    "m1_width_past":       (one(pair("Metal1", 305, 200)), 1,
                            ["M1.e wide 1 least 0.200 um (0.22) at (2.500, 0.405)"]),
    "m2_width_at":         (one(pair("Metal2", 390, 230)), 0,
                            ["no wide line on Metal2  pass"]),
    "m2_width_past":       (one(pair("Metal2", 395, 230)), 1,
                            ["M2.e wide 1 least 0.230 um (0.24) at ("]),

    # Run threshold and short runs
    "m1_run_at":           (one(pair("Metal1", 500, 200, run=1000)), 0,
                            ["M1.e wide 1 least >5.000 um (0.22)  M1.f wide 0  pass"]),
    "m1_run_under":        (one(pair("Metal1", 500, 200, run=995)), 0,
                            ["M1.e wide 1 least >5.000 um (0.22)  M1.f wide 0  pass"]),
    "m1_run_past":         (one(pair("Metal1", 500, 200, run=1005)), 1,
                            ["M1.e wide 1 least 0.200 um (0.22) at (1.503, 0.600)"]),
    "m1_run_offset":       (one([("Metal1", (0, 0, 5000, 500)), ("Metal1", (4500, 690, 9500, 890))]), 0,
                            ["M1.e wide 1 least >5.000 um (0.22)  M1.f wide 0  pass"]),
    "m1_wide_part_short":  (one(step(800)), 0,
                            ["wide_metal: probe  no wide line on Metal1  pass"]),
    "m1_wide_part_long":   (one(step(2000)), 1,
                            ["M1.e wide 1 least 0.200 um (0.22) at (1.000, -0.100)"]),

    # Notch and two wide lines
    "m1_notch":            (one(NOTCH), 1,
                            ["M1.e wide 1 least 0.200 um (0.22) at (2.750, 0.600)"]),
    "m1_both_wide":        (one(pair("Metal1", 500, 200, neighbour=500)), 1,
                            ["M1.e wide 2 least 0.200 um (0.22) at (2.500, 0.600)"]),

    # Unequal spaces in both orders
    "least_in_order":      (one(unequal(200, 210)), 1,
                            ["M1.e wide 2 least 0.200 um (0.22) at (2.500, 0.600)",
                             "worst probe Metal1 M1.e 0.200 um"]),
    "least_reversed":      (one(unequal(200, 210, swapped=True)), 1,
                            ["M1.e wide 2 least 0.200 um (0.22) at (12.500, 0.600)",
                             "worst probe Metal1 M1.e 0.200 um"]),
    "least_pass_in_order": (one(unequal(250, 300)), 0,
                            ["M1.e wide 2 least 0.250 um (0.22)  M1.f wide 0  pass"]),
    "least_pass_reversed": (one(unequal(250, 300, swapped=True)), 0,
                            ["M1.e wide 2 least 0.250 um (0.22)  M1.f wide 0  pass"]),

    # Hierarchy
    "rotated_under":       ([rotated(200)], 1,
                            ["M1.e wide 1 least 0.200 um (0.22) at (10.100, 2.500)"]),
    "rotated_over":        ([rotated(225)], 0,
                            ["M1.e wide 1 least 0.225 um (0.22)  M1.f wide 0  pass"]),

    # Cells without wide lines
    "narrow_only":         (one([("Metal1", (0, 0, 5000, 200)), ("Metal1", (0, 380, 5000, 580))]), 0,
                            ["wide_metal: probe  no wide line on Metal1  pass",
                             "wide_metal: PASS, 1 cell, no wide line"]),
    "no_metal":            (one([("Activ", (0, 0, 5000, 5000))]), 0,
                            ["wide_metal: probe  no wide line, no metal drawn  pass"]),

    # Several files
    "two_files":           ([probe(pair("Metal1", 500, 225), top="probe_a"),
                             probe(pair("Metal1", 200, 200), top="probe_b")], 0,
                            ["wide_metal: probe_a  M1.e wide 1 least 0.225 um (0.22)  M1.f wide 0  pass",
                             "wide_metal: probe_b  no wide line on Metal1  pass",
                             "wide_metal: PASS, 2 cells, 1 wide line, worst probe_a"]),
    "two_failing":         ([probe(pair("Metal1", 500, 210), top="probe_a"),
                             probe(pair("Metal1", 500, 200), top="probe_b")], 1,
                            ["wide_metal: FAIL, 2 of 2 cells with a wide line too close to a neighbour, "
                             "worst probe_b Metal1 M1.e 0.200 um"]),
    "two_failing_reversed": ([probe(pair("Metal1", 500, 200), top="probe_b"),
                              probe(pair("Metal1", 500, 210), top="probe_a")], 1,
                             ["wide_metal: FAIL, 2 of 2 cells with a wide line too close to a neighbour, "
                              "worst probe_b Metal1 M1.e 0.200 um"]),
    "one_of_two_failing":  ([probe(pair("Metal1", 500, 225), top="probe_a"),
                             probe(pair("Metal1", 500, 215), top="probe_b")], 1,
                            ["wide_metal: probe_a  M1.e wide 1 least 0.225 um",
                             "wide_metal: FAIL, 1 of 2 cells"]),

    # Inputs that cannot be judged
    "missing_gds":         ("absent", 2, ["wide_metal: FAIL: no GDS file"]),
    "garbled_gds":         ("garbled", 2, ["wide_metal: FAIL:", "cannot read GDS"]),
    "truncated_gds":       ("truncated", 2, ["wide_metal: FAIL:", "cannot read GDS"]),
    "no_argument":         ("none", 2, ["wide_metal: FAIL: the following arguments are required: GDS"]),
    "one_file_missing":    ("one absent", 2, ["wide_metal: FAIL: no GDS file"]),
}


def build_case(folder, drawn):
    folder.mkdir(parents=True)
    command = [sys.executable, str(CHECK)]
    if drawn == "none":
        return command
    if drawn == "absent":
        return command + [str(folder / "probe.gds")]
    if drawn == "garbled":
        (folder / "probe.gds").write_text("not a stream file\n")
        return command + [str(folder / "probe.gds")]
    if drawn == "truncated":
        write_gds(folder / "probe.gds", probe(pair("Metal1", 500, 200)))
        (folder / "probe.gds").write_bytes((folder / "probe.gds").read_bytes()[:64])
        return command + [str(folder / "probe.gds")]
    if drawn == "one absent":
        write_gds(folder / "probe.gds", probe(pair("Metal1", 500, 225)))
        return command + [str(folder / "probe.gds"), str(folder / "absent.gds")]

    paths = []
    for index, item in enumerate(drawn):
        path = folder / f"{index}_{item['top']}.gds"
        write_gds(path, item)
        paths.append(str(path))
    return command + paths


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

class WideMetalCheck(CheckCases):
    TOOL       = "wide_metal"
    CASES      = CASES
    WORKERS    = 4
    build_case = staticmethod(build_case)

    def test_several_files_one_line_each(self):
        lines = self.results["two_files"].stdout.splitlines()
        self.assertEqual(len(lines), 3, lines)

    def test_one_file_missing_keeps_the_other(self):
        result = self.results["one_file_missing"]
        self.assertIn("wide_metal: probe  M1.e wide 1 least 0.225 um", result.stdout)
        self.assertIn("1 of 2 files not judged", result.stdout.splitlines()[-1])


add_cases(WideMetalCheck, CASES)


# ----------------------------------------------------------------------------
# Built cell against the hand calculation
# ----------------------------------------------------------------------------

NMIRROR_GDS = ROOT / "build" / "gds" / "vref_nmirror.gds"

# In vref_nmirror the dummy's gate strap (x 1.230 to 5.230, y 2.245 to
# 2.545) is tied to the ring's upper strap (y 2.815 to 3.115) by Metal1 over
# y 2.545 to 2.815, which makes one piece 3.115 - 2.245 = 0.870 um wide and
# 4.000 um long. The ring straps themselves are 0.300 um, so not wide. The
# same piece is drawn at the other end of the row (x 53.010 to 57.010). The
# nearest Metal1 under its lower side over the whole 4 um is the ring's
# lower strap, whose upper edge is at y 0.350, so the least space is
# 2.245 - 0.350 = 1.895 um. The contact stubs beside the piece (x 0.910 to
# 1.170 and 5.290 to 5.550) lie outside its run.
NMIRROR_WIDE        = 2
NMIRROR_LEAST_UM    = 2.245 - 0.350
PRINT_TOLERANCE_UM  = 0.005


class BuiltNmirror(unittest.TestCase):
    def test_nmirror_least_space_against_drawing(self):
        stdout, shown = run_built(self, [NMIRROR_GDS],
                                  [sys.executable, str(CHECK), str(NMIRROR_GDS)])
        found = re.search(r"vref_nmirror +M1\.e wide (\d+) least ([0-9.]+) um \(0\.22\)",
                          stdout)
        self.assertIsNotNone(found, f"no Metal1 figure for vref_nmirror{shown}")
        self.assertEqual(int(found.group(1)), NMIRROR_WIDE, shown)
        self.assertLessEqual(abs(float(found.group(2)) - NMIRROR_LEAST_UM),
                             PRINT_TOLERANCE_UM, shown)


if __name__ == "__main__":
    unittest.main()
