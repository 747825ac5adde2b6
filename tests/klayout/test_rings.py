#!/usr/bin/env python3
# ============================================================================
# test_rings.py: unit tests of the guard ring check
# ============================================================================

import re
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from cases import CheckCases, add_cases, run_built

ROOT  = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "rings.py"
CASES_FOLDER = ROOT / "tests" / "cases"

GROUP = "probe_group"
OTHER = "probe_other"
TOP   = "probe_top"

LAYERS = {
    "activ":       (1, 0),
    "gatpoly":     (5, 0),
    "cont":        (6, 0),
    "metal1":      (8, 0),
    "psd":         (14, 0),
    "nwell":       (31, 0),
    "nbulay":      (32, 0),
    "thickgateox": (44, 0),
}

# ----------------------------------------------------------------------------
# Probe shapes (nm)
# ----------------------------------------------------------------------------

# The ring's outer edge is 20 x 10 um with a 0.3 um tie, so its hole runs
# from (0.3, 0.3) to (19.7, 9.7) um. Contacts are 0.16 um at a pitch of
# 0.34 um, inset 0.07 um.
OUTER      = (0, 0, 20000, 10000)
TIE        = 300
CONT       = 160
CONT_PITCH = 340
INSET      = 70


def sides(outer, width=TIE):
    x0, y0, x1, y1 = outer
    return {
        "bottom": (x0, y0, x1, y0 + width),
        "top":    (x0, y1 - width, x1, y1),
        "left":   (x0, y0 + width, x0 + width, y1 - width),
        "right":  (x1 - width, y0 + width, x1, y1 - width),
    }


def contact_starts(side, box):
    x0, y0, x1, y1 = box
    if side in ("bottom", "top"):
        low, high = x0 + INSET, x1 - INSET - CONT
    else:
        low, high = y0 + CONT_PITCH - CONT, y1 - (CONT_PITCH - CONT) - CONT
    return list(range(low, high + 1, CONT_PITCH))


def draw_ring(cell, layer, outer=OUTER, tie="substrate", activ_gap=None, metal_gap=None,
              bare=None, contacts=None):
    """A rectangular tie ring. activ_gap and metal_gap cut (side, start, length)
    out of the tie or its Metal1, bare leaves one side without contacts, and
    contacts gives one side's contact starts along it."""
    def cut(gap):
        region = db.Region()
        for box in sides(outer).values():
            region.insert(db.Box(*box))
        if gap is not None:
            side, start, length = gap
            x0, y0, x1, y1 = sides(outer)[side]
            if side in ("bottom", "top"):
                region -= db.Region(db.Box(start, y0, start + length, y1))
            else:
                region -= db.Region(db.Box(x0, start, x1, start + length))
        return region.merged()

    activ, metal = cut(activ_gap), cut(metal_gap)
    cell.shapes(layer["activ"]).insert(activ)
    cell.shapes(layer["metal1"]).insert(metal)

    for side, box in sides(outer).items():
        if side == bare:
            continue
        x0, y0, x1, y1 = box
        middle = (y0 + y1) // 2 if side in ("bottom", "top") else (x0 + x1) // 2
        starts = (contacts or {}).get(side, contact_starts(side, box))
        for start in starts:
            if side in ("bottom", "top"):
                contact = db.Box(start, middle - CONT // 2, start + CONT, middle + CONT // 2)
            else:
                contact = db.Box(middle - CONT // 2, start, middle + CONT // 2, start + CONT)
            if not (db.Region(contact) - activ).is_empty():
                continue
            cell.shapes(layer["cont"]).insert(contact)

    x0, y0, x1, y1 = outer
    if tie in ("substrate", "isolated"):
        frame = db.Region(db.Box(x0 - 100, y0 - 100, x1 + 100, y1 + 100))
        frame -= db.Region(db.Box(x0 + TIE + 100, y0 + TIE + 100, x1 - TIE - 100, y1 - TIE - 100))
        cell.shapes(layer["psd"]).insert(frame)
    if tie == "isolated":
        cell.shapes(layer["nbulay"]).insert(db.Box(x0 - 1000, y0 - 1000, x1 + 1000, y1 + 1000))
    if tie == "well":
        cell.shapes(layer["nwell"]).insert(db.Box(x0 - 300, y0 - 300, x1 + 300, y1 + 300))


def draw_gate(cell, layer, x, y, thick=False):
    """A 1 x 1 um gate with its lower left corner at (x, y)."""
    cell.shapes(layer["activ"]).insert(db.Box(x - 1000, y, x + 2000, y + 1000))
    cell.shapes(layer["gatpoly"]).insert(db.Box(x, y - 200, x + 1000, y + 1200))
    if thick:
        cell.shapes(layer["thickgateox"]).insert(db.Box(x - 1500, y - 500, x + 2500, y + 1500))


def l_ring(cell, layer):
    outer = db.Region(db.Box(0, 0, 20000, 10000)) + db.Region(db.Box(0, 10000, 8000, 20000))
    ring = outer.merged() - outer.merged().sized(-TIE)
    cell.shapes(layer["activ"]).insert(ring)
    cell.shapes(layer["metal1"]).insert(ring)
    cell.shapes(layer["psd"]).insert(outer.merged())


# ----------------------------------------------------------------------------
# Probe files
# ----------------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layer = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}
    return layout, layer


def group_file(path, name=GROUP, gates=((6000, 4000),), **ring):
    """One group cell as the file's top: a ring and its gates."""
    layout, layer = new_layout()
    cell = layout.create_cell(name)
    if ring.pop("shape", None) == "L":
        l_ring(cell, layer)
    else:
        draw_ring(cell, layer, **ring)
    for x, y, *thick in gates:
        draw_gate(cell, layer, x, y, *thick)
    layout.write(str(path))


def placed_file(path, stranger=None, loose=None, rotation=0):
    """The group placed in a top cell, optionally with a cell of another
    group or a loose gate of the top cell at a point of the group's hole."""
    layout, layer = new_layout()
    top = layout.create_cell(TOP)
    group = layout.create_cell(GROUP)
    draw_ring(group, layer)
    draw_gate(group, layer, 6000, 4000)
    top.insert(db.CellInstArray(group.cell_index(), db.Trans(rotation, False, 50000, 0)))
    if stranger is not None:
        other = layout.create_cell(OTHER)
        draw_ring(other, layer, outer=(0, 0, 6000, 6000))
        draw_gate(other, layer, 2500, 2500)
        top.insert(db.CellInstArray(other.cell_index(), db.Trans(*stranger)))
    if loose is not None:
        draw_gate(top, layer, *loose)
    layout.write(str(path))


def isolated_file(path, thin_inside=False):
    """A thick gate in an isolated ring, a thin gate beside it, both in a
    substrate ring."""
    layout, layer = new_layout()
    cell = layout.create_cell(GROUP)
    draw_ring(cell, layer, outer=(0, 0, 30000, 16000))
    draw_ring(cell, layer, outer=(3000, 3000, 15000, 13000), tie="isolated")
    draw_gate(cell, layer, 8000, 7000, True)
    draw_gate(cell, layer, 11500 if thin_inside else 22000, 7000)
    layout.write(str(path))


def config(*entries):
    text = ""
    for cell, tie, gates in entries:
        text += f'[[ring]]\ncell  = "{cell}"\ntie   = "{tie}"\n'
        if gates:
            text += f'gates = "{gates}"\n'
        text += "\n"
    return text


SUBSTRATE = config((GROUP, "substrate", None))

# A side between the hole's corners with contacts that leave one stretch of
# the given length free: the left side runs from 0.3 to 9.7 um.
def contact_gap(length):
    first = list(range(300 + 180, 4000, CONT_PITCH))
    after = first[-1] + CONT + length
    return {"left": first + list(range(after, 9700 - CONT - 100, CONT_PITCH))}


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# The gate at (6, 4) um lies 5.7 um from the hole's left edge, 12.7 um from
# its right, 3.7 um from its bottom and 4.7 um from its top, so the least
# distance is 3.700 um.
PASS_LINE = "1 inside  least 3.700 um to its inner edge  pass"

# Each case gives the files (a list of (name, drawing function, keyword
# arguments)), the configuration, the exit status and the text that must
# appear (stdout for status 0 and 1, stderr for 2).
CASES = {
    "rings_closed":          ([("a", group_file, {})], SUBSTRATE, 0,
                              [f"rings: {GROUP}  substrate ring  gates all      {PASS_LINE}",
                               "rings: PASS, 1 ring closed, contacted and clear, least gate "
                               f"to ring 3.700 um in {GROUP}"]),
    "rings_activ_gap":       ([("a", group_file, {"activ_gap": ("top", 9000, CONT_PITCH)})],
                              SUBSTRATE, 1,
                              [f"{GROUP} has no closed substrate ring (1 substrate tie piece, "
                               f"none closed)"]),
    "rings_no_implant":      ([("a", group_file, {"tie": "bare"})], SUBSTRATE, 1,
                              [f"{GROUP} has no closed substrate ring (no substrate tie drawn)"]),
    "rings_wrong_tie":       ([("a", group_file, {})], config((GROUP, "well", None)), 1,
                              [f"{GROUP} has no closed well ring (no well tie drawn)"]),
    "rings_well_closed":     ([("a", group_file, {"tie": "well"})],
                              config((GROUP, "well", None)), 0, [PASS_LINE]),
    "rings_bare_side":       ([("a", group_file, {"bare": "left"})], SUBSTRATE, 1,
                              [f"{GROUP}: its substrate ring has no contact along 9.400 um of "
                               f"its left side"]),
    "rings_contact_gap_1000": ([("a", group_file, {"contacts": contact_gap(1000)})],
                               SUBSTRATE, 0, [PASS_LINE]),
    "rings_contact_gap_1005": ([("a", group_file, {"contacts": contact_gap(1005)})],
                               SUBSTRATE, 1, ["no contact along 1.005 um of its left side"]),
    "rings_metal_gap":       ([("a", group_file, {"metal_gap": ("right", 5000, CONT_PITCH)})],
                              SUBSTRATE, 1, ["no Metal1 over 0.340 um of its right side"]),
    "rings_gate_outside":    ([("a", group_file, {"gates": ((6000, 4000), (25000, 4000))})],
                              SUBSTRATE, 1,
                              [f"{GROUP} has no closed substrate ring around its 2 gates "
                               f"(the best holds 1)"]),
    "rings_least_in_order":  ([("a", group_file, {"gates": ((6000, 4000), (2800, 5000))})],
                              SUBSTRATE, 0, ["2 inside  least 2.500 um"]),
    "rings_least_reversed":  ([("a", group_file, {"gates": ((2800, 5000), (6000, 4000))})],
                              SUBSTRATE, 0, ["2 inside  least 2.500 um"]),
    "rings_placed_rotated":  ([("a", placed_file, {"rotation": 1})], SUBSTRATE, 0,
                              [f"rings: {TOP}/{GROUP}  substrate ring  gates all      {PASS_LINE}"]),
    "rings_stranger_inside": ([("a", placed_file, {"stranger": (0, False, 60000, 2000)})],
                              config((GROUP, "substrate", None), (OTHER, "substrate", None)), 1,
                              [f"{TOP}/{GROUP}: the hole of its substrate ring holds 1 gate of "
                               f"another group",
                               f"{TOP}/{OTHER}  substrate ring  gates all      1 inside"]),
    "rings_stranger_apart":  ([("a", placed_file, {"stranger": (0, False, 80000, 2000)})],
                              config((GROUP, "substrate", None), (OTHER, "substrate", None)), 0,
                              [f"rings: {TOP}/{GROUP}  substrate ring  gates all      {PASS_LINE}"]),
    "rings_loose_gate":      ([("a", placed_file, {"loose": (60000, 2000)})], SUBSTRATE, 1,
                              ["holds 1 gate of another group"]),
    "rings_isolated":        ([("a", isolated_file, {})],
                              config((GROUP, "substrate", None), (GROUP, "isolated", "thick")), 0,
                              ["isolated  ring  gates thick    1 inside  least 3.700 um",
                               "substrate ring  gates all      2 inside  least 6.700 um"]),
    "rings_thin_in_isolated": ([("a", isolated_file, {"thin_inside": True})],
                               config((GROUP, "isolated", "thick")), 1,
                               ["the hole of its isolated ring holds 1 gate outside its thick set"]),
    "rings_no_thick_gate":   ([("a", group_file, {})], config((GROUP, "substrate", "thick")), 1,
                              [f"{GROUP} has no thick gate to hold in a substrate ring"]),
    "rings_not_rectangular": ([("a", group_file, {"shape": "L", "gates": ((2000, 12000),)})],
                              SUBSTRATE, 1,
                              [f"{GROUP}: its substrate ring is not one rectangular loop"]),
    "rings_least_of_files":  ([("a", group_file, {}),
                               ("b", group_file, {"name": OTHER, "gates": ((2800, 5000),)})],
                              config((GROUP, "substrate", None), (OTHER, "substrate", None)), 0,
                              [f"least gate to ring 2.500 um in {OTHER}"]),
    "rings_least_files_rev": ([("b", group_file, {"name": OTHER, "gates": ((2800, 5000),)}),
                               ("a", group_file, {})],
                              config((GROUP, "substrate", None), (OTHER, "substrate", None)), 0,
                              [f"least gate to ring 2.500 um in {OTHER}"]),
    "rings_one_file_fails":  ([("a", group_file, {}),
                               ("b", group_file, {"name": OTHER, "bare": "top"})],
                              config((GROUP, "substrate", None), (OTHER, "substrate", None)), 1,
                              [PASS_LINE, "rings: FAIL, 1 of 2 rings not closed"]),
    "rings_group_absent":    ([("a", group_file, {})],
                              config((GROUP, "substrate", None), ("probe_absent", "substrate", None)),
                              2, ["group probe_absent is in no GDS file given"]),
    "rings_no_group":        ([("a", group_file, {"name": "probe_stranger"})], SUBSTRATE, 2,
                              ["no group cell of the configuration under probe_stranger"]),
    "rings_no_gds":          ([], SUBSTRATE, 2,
                              ["rings: FAIL: the following arguments are required: GDS"]),
    "rings_missing_gds":     ([("a", None, "absent")], SUBSTRATE, 2, ["no GDS file"]),
    "rings_garbled_gds":     ([("a", None, "garbled")], SUBSTRATE, 2, ["cannot read GDS"]),
    "rings_truncated_gds":   ([("a", None, "truncated")], SUBSTRATE, 2, ["cannot read GDS"]),
    "rings_garbled_config":  ([("a", group_file, {})], "garbled", 2, ["cannot read configuration"]),
    "rings_missing_config":  ([("a", group_file, {})], None, 2, ["cannot read configuration"]),
    "rings_empty_config":    ([("a", group_file, {})], "# nothing\n", 2, ["no [[ring]] entry"]),
    "rings_unknown_key":     ([("a", group_file, {})], SUBSTRATE.replace("tie ", "ties"), 2,
                              ["ring 1 (probe_group): unknown key 'ties'"]),
    "rings_unknown_tie":     ([("a", group_file, {})], config((GROUP, "nplus", None)), 2,
                              ["tie must be one of substrate, well, isolated"]),
    "rings_listed_twice":    ([("a", group_file, {})], SUBSTRATE + SUBSTRATE, 2,
                              ["the same ring is listed twice"]),
}


def build_case(folder, files, text):
    folder.mkdir(parents=True)
    paths = []
    for name, draw, arguments in files:
        path = folder / f"{name}.gds"
        if arguments == "garbled":
            path.write_text("not a stream file\n")
        elif arguments == "truncated":
            group_file(path)
            path.write_bytes(path.read_bytes()[:64])
        elif arguments != "absent":
            draw(path, **arguments)
        paths.append(str(path))

    path = folder / "rings.toml"
    if text == "garbled":
        path = CASES_FOLDER / "rings_garbled.toml"
    elif text is not None:
        path.write_text(text)
    return [sys.executable, str(CHECK), str(path)] + paths


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

class RingCheck(CheckCases):
    TOOL       = "rings"
    CASES      = CASES
    build_case = staticmethod(build_case)


add_cases(RingCheck, CASES)


# ----------------------------------------------------------------------------
# Built cell against the hand calculation
# ----------------------------------------------------------------------------

NMIRROR_GDS = ROOT / "build" / "gds" / "vref_nmirror.gds"
RINGS       = ROOT / "design" / "vref" / "rings.toml"

# vref_nmirror's ring has its outer edge at y = 0.05 um and a 0.3 um tie, so
# its hole starts at 0.35 um, which is 0.22 um under the VO rail in Metal2
# (0.57 um). The gates are the row's Activ, from 1.045 to 2.045 um in y, and
# the hole ends at 2.815 um. In x the first gate starts at 1.23 um against
# the hole's 0.35 um, as the last ends at 57.01 um against 57.89 um. The least
# distance is the bottom one, 1.045 - 0.35 = 0.695 um, against 0.770 um at the
# top and 0.880 um at the sides.
NMIRROR_LEAST_UM = 1.045 - 0.350


class BuiltMirror(unittest.TestCase):
    def test_mirror_least_distance_against_drawing(self):
        with tempfile.TemporaryDirectory() as folder:
            config = Path(folder) / "rings.toml"
            config.write_text('[[ring]]\ncell = "vref_nmirror"\ntie  = "substrate"\n')
            stdout, shown = run_built(self, [NMIRROR_GDS],
                                      [sys.executable, str(CHECK), str(config), str(NMIRROR_GDS)])
        found = re.search(r"vref_nmirror +substrate ring +gates all +12 inside  least ([0-9.]+) um",
                          stdout)
        self.assertIsNotNone(found, shown)
        self.assertAlmostEqual(float(found.group(1)), NMIRROR_LEAST_UM, delta=0.0005, msg=shown)

    def test_committed_list_names_every_group(self):
        text = RINGS.read_text()
        for cell in ("vref_pmirror", "vref_nmirror", "vref_loop", "vref_cascode", "vref_load",
                     "vref_start_p", "vref_start_n", "vref_start_hv"):
            self.assertIn(f'cell  = "{cell}"', text)


if __name__ == "__main__":
    unittest.main()
