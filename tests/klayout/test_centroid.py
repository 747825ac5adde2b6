#!/usr/bin/env python3
# ============================================================================
# test_centroid.py: unit tests of the centroid check
# ============================================================================

import re
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from cases import CheckCases, add_cases, run_built

ROOT  = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "centroid.py"

CELL = "probe_pair"

# ----------------------------------------------------------------------------
# Probe devices
# ----------------------------------------------------------------------------

# Drawn sizes in nm. A unit's gate is GATE_LENGTH along x by GATE_WIDTH along
# y, centred on the point it is placed at, and a stack runs to the right.
GATE_LENGTH = 1000
GATE_WIDTH  = 2000
GATE_PITCH  = 4000
DIFFUSION   = 1500

LAYERS = {
    "activ":       (1, 0),
    "gatpoly":     (5, 0),
    "cont":        (6, 0),
    "metal1":      (8, 0),
    "text":        (8, 25),
    "thickgateox": (44, 0),
}

# Each device's gate, drain and source nets, units in series and oxide. S is
# a thick-oxide stack and D a dummy with every terminal on VSS. C is drawn
# like A, so the two cannot be told apart.
DEVICES = {
    "A": ("G",   "DA",  "VSS", 1, False),
    "B": ("G",   "DB",  "VSS", 1, False),
    "C": ("G",   "DA",  "VSS", 1, False),
    "E": ("G",   "DE",  "VSS", 1, False),
    "S": ("GS",  "DS",  "VSS", 3, True),
    "D": ("VSS", "VSS", "VSS", 1, False),
}


def draw_device(cell, layer, name, x, y):
    gate, drain, source, series, thick = DEVICES[name]
    gates = [x + index * GATE_PITCH for index in range(series)]
    half_length, half_width = GATE_LENGTH // 2, GATE_WIDTH // 2
    left = gates[0] - half_length - DIFFUSION
    right = gates[-1] + half_length + DIFFUSION
    bar = y + half_width + 1250

    def box(which, x0, y0, x1, y1):
        cell.shapes(layer[which]).insert(db.Box(x0, y0, x1, y1))

    def contact(cx, cy, net):
        box("cont", cx - 80, cy - 80, cx + 80, cy + 80)
        box("metal1", cx - 200, cy - 200, cx + 200, cy + 200)
        cell.shapes(layer["text"]).insert(db.Text(net, cx, cy))

    box("activ", left, y - half_width, right, y + half_width)
    for gx in gates:
        box("gatpoly", gx - half_length, y - half_width - 500, gx + half_length, bar + 250)
    box("gatpoly", gates[0] - half_length, bar - 250, gates[-1] + half_length, bar + 250)
    contact(gates[0], bar, gate)
    contact(left + DIFFUSION // 2, y, drain)
    contact(right - DIFFUSION // 2, y, source)
    if thick:
        box("thickgateox", left - 500, y - half_width - 1000, right + 500, bar + 750)
    if len({gate, drain, source}) == 1:
        box("metal1", left, y - 200, right, bar + 200)


def write_gds(path, placements, top=CELL, gates=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    layer = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}
    for name, x, y in placements:
        draw_device(cell, layer, name, x, y)
    if not gates:
        cell.clear(layer["gatpoly"])
    layout.write(str(path))


def spice_text(placements, top=CELL):
    """Each placement is a copy of its device, so copies of one device are
    parallel and a stack's inner nets are its copy's own."""
    copies = {}
    for name, _, _ in placements:
        copies[name] = copies.get(name, 0) + 1

    ports, lines = set(), []
    for name, count in copies.items():
        gate, drain, source, series, thick = DEVICES[name]
        ports |= {gate, drain, source}
        for copy in range(1, count + 1):
            stem = f"{name}_{copy}" if count > 1 else name
            nets = [drain] + [f"{stem}_N{index}" for index in range(1, series)] + [source]
            for index in range(series):
                instance = f"X{stem}_{index + 1}" if series > 1 else f"X{name}_{copy}"
                kind = "sg13_hv_nmos" if thick else "sg13_lv_nmos"
                lines.append(f"{instance} {nets[index]} {gate} {nets[index + 1]} VSS "
                             f"{kind} w=2u l=1u ng=1")
    return (f"* {top}: probe cell\n\n.subckt {top} {' '.join(sorted(ports))}\n"
            + "\n".join(lines) + f"\n.ends {top}\n")


# ----------------------------------------------------------------------------
# Placements
# ----------------------------------------------------------------------------

def pair(offset):
    """A and B, two units each, both centred on x = 0 and offset in y by
    +offset and -offset from their common centre, with a dummy beside them."""
    return [("A", -6000, offset), ("A", 6000, offset),
            ("B", -18000, -offset), ("B", 18000, -offset), ("D", 30000, 0)]


def unequal(offset, swapped=False):
    """A at +2 offset and B at -offset: B has two units to A's one, so the
    common centre stays at y = 0."""
    units = [("A", 0, 2 * offset), ("B", -12000, -offset), ("B", 12000, -offset)]
    return units[::-1] if swapped else units


# A at the origin and the stack S with its gates at x = 2, 6 and 10 um,
# y = 8 um. S's centroid is (2 + 6 + 10) / 3 = 6 um in x and 8 um in y, so
# the distance is sqrt(6^2 + 8^2) = 10 um.
SPACED = [("A", 0, 0), ("S", 2000, 8000)]


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

def array(devices, extra=""):
    names = ", ".join(f'"{name}"' for name in devices)
    return f'[[array]]\ncell    = "{CELL}"\ndevices = [{names}]\n{extra}\n'


def distance(extra=""):
    return f'[[distance]]\ncell    = "{CELL}"\ndevices = ["A", "S"]\n{extra}\n'


PAIR        = array(["A", "B"])
RESIDUAL    = array(["A", "B"], "residual_um = { A = 0.2, B = 0.2 }")


def line(device, units, x, y, offset, limit, verdict):
    return (f"centroid: {CELL} {device:<6} units {units:>3}  x {x}  y {y}  "
            f"offset {offset} um  limit {limit} um  {verdict}")


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Each case gives the layout (placements or a special file), the SPICE view
# (None for the layout's own), the configuration, the exit status and text
# that must appear (stdout for status 0 and 1, stderr for 2).
CASES = {
    "centroid_inside_limit":   (pair(95), None, PAIR, 0,
                                [line("A", 2, "+0.0000", "+0.0950", "0.0950", "0.1000", "pass"),
                                 line("B", 2, "+0.0000", "-0.0950", "0.0950", "0.1000", "pass"),
                                 "centroid: PASS, 2 figures in 1 cell within their limits"]),
    "centroid_past_limit":     (pair(105), None, PAIR, 1,
                                [line("A", 2, "+0.0000", "+0.1050", "0.1050", "0.1000", "FAIL"),
                                 line("B", 2, "+0.0000", "-0.1050", "0.1050", "0.1000", "FAIL"),
                                 "centroid: FAIL, 2 of 2 figures in 1 cell past their limits"]),
    "centroid_worst_in_order": (unequal(150), None, array(["A", "B"]), 1,
                                ["worst probe_pair A 0.3000 um"]),
    "centroid_worst_reversed": (unequal(150, swapped=True), None, array(["B", "A"]), 1,
                                ["worst probe_pair A 0.3000 um"]),
    "centroid_worst_passing":  (unequal(45), None, array(["A", "B"]), 0,
                                ["worst probe_pair A 0.0900 um against 0.1000 um"]),
    "centroid_worst_pass_rev": (unequal(45, swapped=True), None, array(["B", "A"]), 0,
                                ["worst probe_pair A 0.0900 um against 0.1000 um"]),
    "centroid_residual_inside": (pair(195), None, RESIDUAL, 0,
                                 [line("A", 2, "+0.0000", "+0.1950", "0.1950", "0.2000", "pass")]),
    "centroid_residual_past":  (pair(205), None, RESIDUAL, 1,
                                [line("A", 2, "+0.0000", "+0.2050", "0.2050", "0.2000", "FAIL")]),
    "centroid_distance":       (SPACED, None, distance(), 0,
                                [f"centroid: {CELL} A to S  x +6.0000  y +8.0000  "
                                 f"distance 10.0000 um  limit none  reported",
                                 "1 distance reported without a limit"]),
    "centroid_distance_inside": (SPACED, None, distance("limit_um = 10.005"), 0,
                                 ["distance 10.0000 um  limit 10.0050 um  pass"]),
    "centroid_distance_past":  (SPACED, None, distance("limit_um = 9.995"), 1,
                                ["distance 10.0000 um  limit 9.9950 um  FAIL"]),
    "centroid_missing_gds":    ("absent", None, PAIR, 2, ["no GDS file"]),
    "centroid_garbled_gds":    ("garbled", None, PAIR, 2, ["cannot read GDS"]),
    "centroid_truncated_gds":  ("truncated", None, PAIR, 2, ["cannot read GDS"]),
    "centroid_wrong_cell":     ("renamed", None, PAIR, 2, [f"no cell {CELL}"]),
    "centroid_no_gates":       ("gateless", None, PAIR, 2, ["has no gate"]),
    "centroid_garbled_config": (pair(0), None, '[[array]\ncell = "probe_pair"\n', 2,
                                ["cannot read configuration"]),
    "centroid_missing_config": (pair(0), None, None, 2, ["cannot read configuration"]),
    "centroid_unknown_key":    (pair(0), None, array(["A", "B"], "residual = 0.2"), 2,
                                ["array 1 (probe_pair): unknown key 'residual'"]),
    "centroid_missing_key":    (pair(0), None, f'[[array]]\ncell = "{CELL}"\n', 2,
                                ["array 1 (probe_pair): missing key 'devices'"]),
    "centroid_bad_residual":   (pair(0), None, array(["A", "B"], "residual_um = { A = -0.2 }"), 2,
                                ["residual_um.A must be a positive number"]),
    "centroid_one_cell_absent": (pair(0), None, PAIR + PAIR.replace(CELL, "probe_absent"), 2,
                                 ["probe_absent: FAIL: no SPICE view"]),
    "centroid_missing_spice":  (pair(0), "absent", PAIR, 2, ["no SPICE view"]),
    "centroid_garbled_spice":  (pair(0), "garbled", PAIR, 2, ["cannot read line"]),
    "centroid_absent_device":  (pair(0)[:2], pair(0), PAIR, 2,
                                ["B is not found in the layout"]),
    "centroid_found_twice":    (pair(0), pair(0)[:1] + pair(0)[2:], PAIR, 2,
                                ["A is found 2 times in the layout"]),
    "centroid_ambiguous":      ([("A", 0, 0), ("C", 12000, 0)], None, array(["A", "C"]), 2,
                                ["matches A, C of the SPICE view alike"]),
    "centroid_unknown_device": (pair(0), None, array(["A", "Z"]), 2,
                                ["Z is not a device of the SPICE view"]),
    "centroid_dummy_named":    (pair(0), None, array(["A", "D"]), 2,
                                ["D has every terminal on one net"]),
    "centroid_unmatched":      (pair(0) + [("E", 42000, 0)], pair(0), PAIR, 2,
                                ["matches no device of the SPICE view"]),
}


def build_case(folder, layout, spice, config):
    gds, views = folder / "gds", folder / "spice"
    gds.mkdir(parents=True)
    views.mkdir()
    target = gds / f"{CELL}.gds"

    if layout == "garbled":
        target.write_text("not a stream file\n")
    elif layout == "truncated":
        write_gds(target, pair(0))
        target.write_bytes(target.read_bytes()[:64])
    elif layout == "renamed":
        write_gds(target, pair(0), top="probe_other")
    elif layout == "gateless":
        write_gds(target, pair(0), gates=False)
    elif layout != "absent":
        write_gds(target, layout)

    netlist = views / f"{CELL}.spice"
    if spice == "garbled":
        netlist.write_text(spice_text(pair(0)).replace("XB_2 DB G VSS VSS", "XB_2 DB G"))
    elif spice != "absent":
        drawn = layout if isinstance(layout, list) else pair(0)
        netlist.write_text(spice_text(drawn if spice is None else spice))

    path = folder / "centroid.toml"
    if config is not None:
        path.write_text(config)
    return [sys.executable, str(CHECK), str(path), "--gds", str(gds), "--spice", str(views)]


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

class CentroidCheck(CheckCases):
    TOOL       = "centroid"
    CASES      = CASES
    build_case = staticmethod(build_case)

    def test_probe_spice_names_stack_units(self):
        text = spice_text(SPACED)
        self.assertIn("XS_1 DS GS S_N1 VSS sg13_hv_nmos", text)
        self.assertIn("XS_3 S_N2 GS VSS VSS sg13_hv_nmos", text)


add_cases(CentroidCheck, CASES)


# ----------------------------------------------------------------------------
# Built cell against the hand calculation
# ----------------------------------------------------------------------------

LOOP_GDS   = ROOT / "build" / "gds" / "vref_loop.gds"
LOOP_SPICE = ROOT / "build" / "spice" / "vref_loop.spice"

# M1 and M2 are 11-unit stacks cross-coupled in two rows 1.62 um apart. M1
# has 6 units in the upper row and 5 in the lower, so its centroid lies
# (6 - 5) / 11 of half the row pitch above the pair's centre:
# 1.62 / 2 / 11 = 1.62 / 22 = 0.07364 um. M2 lies as far below, and both
# rows have the same runs, so x is 0.
ROW_PITCH_UM = 1.62
M1_OFFSET_UM = ROW_PITCH_UM / 22

# The check prints four decimals.
PRINT_STEP_UM = 0.00005


class BuiltLoop(unittest.TestCase):
    def test_loop_offset_against_row_pitch(self):
        with tempfile.TemporaryDirectory() as folder:
            config = Path(folder) / "centroid.toml"
            config.write_text('[[array]]\ncell    = "vref_loop"\ndevices = ["M1", "M2"]\n')
            stdout, shown = run_built(self, [LOOP_GDS, LOOP_SPICE],
                                      [sys.executable, str(CHECK), str(config),
                                       "--gds", str(LOOP_GDS.parent),
                                       "--spice", str(LOOP_SPICE.parent)])

        offsets = {}
        for device in ("M1", "M2"):
            found = re.search(rf"vref_loop +{device} +units +11  x ([-+0-9.]+)  y ([-+0-9.]+)",
                              stdout)
            self.assertIsNotNone(found, f"no line for {device}{shown}")
            offsets[device] = (float(found.group(1)), float(found.group(2)))

        self.assertLessEqual(abs(offsets["M1"][1] - M1_OFFSET_UM), PRINT_STEP_UM, shown)
        self.assertLessEqual(abs(offsets["M2"][1] + M1_OFFSET_UM), PRINT_STEP_UM, shown)
        for device in ("M1", "M2"):
            self.assertLessEqual(abs(offsets[device][0]), PRINT_STEP_UM, shown)


if __name__ == "__main__":
    unittest.main()
