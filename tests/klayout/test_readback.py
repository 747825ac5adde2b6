#!/usr/bin/env python3
# ============================================================================
# test_readback.py: unit tests of the GDS read-back script
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from cases import add_cases, run_all

HERE     = Path(__file__).resolve().parent
READBACK = HERE / "gds_readback.py"

CELL = "probe_cell"

# ----------------------------------------------------------------------------
# Probe cell
# ----------------------------------------------------------------------------

BOUNDARY = (189, 4, (0, 0, 4000, 2000))
VSS_RAIL = (8, 0, (50, 50, 3950, 350))
A_STRAP  = (8, 0, (500, 1000, 1500, 1300))
B_STRAP  = (10, 0, (2000, 1000, 3500, 1300))
TOP_RAIL = (8, 0, (50, 1650, 3950, 1950))

PIN_SHAPES = [
    (8,  2, (50, 50, 3950, 350)),
    (8,  2, (500, 1000, 1500, 1300)),
    (10, 2, (2000, 1000, 3500, 1300)),
]

LABELS = [
    ("VSS", 8,  25, 2000, 200),
    ("B",   10, 25, 2750, 1150),
]

# The via pad and the A label sit in subcells, so the script must flatten.
# The pad is placed with R90, so its flat position is written out here
# rather than computed.
VIA_PAD        = (8, 0, (0, 0, 260, 260))
VIA_PLACEMENT  = db.Trans(db.Trans.R90, 2760, 500)
VIA_PAD_FLAT   = (8, 0, (2500, 500, 2760, 760))
TAG_PLACEMENT  = db.Trans(1000, 1150)
TAG_LABEL_FLAT = ("A", 8, 25, 1000, 1150)

BENT_POLYGON = [(3000, 600), (3200, 600), (3200, 900), (3100, 900),
                (3100, 700), (3000, 700)]


def probe_shapes(a_strap=A_STRAP):
    return [BOUNDARY, VSS_RAIL, a_strap, B_STRAP, TOP_RAIL] + PIN_SHAPES


# ----------------------------------------------------------------------------
# GDS and expected files
# ----------------------------------------------------------------------------

def write_gds(path, shapes, labels=LABELS, top=CELL, dbu=0.001,
              polygons=()):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)

    def layer(number, datatype):
        return layout.layer(number, datatype)

    for number, datatype, box in shapes:
        cell.shapes(layer(number, datatype)).insert(db.Box(*box))
    for text, number, datatype, x, y in labels:
        cell.shapes(layer(number, datatype)).insert(db.Text(text, x, y))

    for number, datatype, points in polygons:
        polygon = db.Polygon([db.Point(x, y) for x, y in points])
        cell.shapes(layer(number, datatype)).insert(polygon)

    via = layout.create_cell("probe_via")
    number, datatype, box = VIA_PAD
    via.shapes(layer(number, datatype)).insert(db.Box(*box))
    cell.insert(db.CellInstArray(via.cell_index(), VIA_PLACEMENT))

    tag = layout.create_cell("probe_tag")
    text, number, datatype, _, _ = TAG_LABEL_FLAT
    tag.shapes(layer(number, datatype)).insert(db.Text(text, 0, 0))
    cell.insert(db.CellInstArray(tag.cell_index(), TAG_PLACEMENT))

    layout.write(str(path))


def expected_text(bbox=(0, 0, 4000, 2000), extra_lines=()):
    lines = ["# probe cell, flattened", "", "bbox %d %d %d %d" % bbox]
    for number, datatype, box in probe_shapes() + [VIA_PAD_FLAT]:
        lines.append("shape %d %d %d %d %d %d" % (number, datatype, *box))
    for label in LABELS + [TAG_LABEL_FLAT]:
        lines.append("label %s %d %d %d %d" % label)
    return "\n".join(lines + list(extra_lines)) + "\n"


def crowd():
    return [(8, 0, (100 * index, 1400, 100 * index + 50, 1450))
            for index in range(25)]


def build_inputs(folder):
    gds = {
        "good":       dict(shapes=probe_shapes()),
        "shifted":    dict(shapes=probe_shapes(
                               a_strap=(8, 0, (505, 1000, 1505, 1300)))),
        "extra":      dict(shapes=probe_shapes()
                           + [(8, 0, (3000, 700, 3200, 900))]),
        "crowded":    dict(shapes=probe_shapes() + crowd()),
        "unlabelled": dict(shapes=probe_shapes(), labels=LABELS[:1]),
        "stray":      dict(shapes=probe_shapes(),
                           labels=LABELS + [("C", 8, 25, 3000, 1800)]),
        "bent":       dict(shapes=probe_shapes(),
                           polygons=[(8, 0, BENT_POLYGON)]),
        "fine_dbu":   dict(shapes=probe_shapes(), dbu=0.0005),
        "renamed":    dict(shapes=probe_shapes(), top="probe_other"),
    }
    for name, options in gds.items():
        write_gds(folder / f"{name}.gds", **options)
    (folder / "not_gds.gds").write_text("not a stream file\n")

    expected = {
        "good":        expected_text(),
        "doubled":     expected_text(extra_lines=[
                           "shape 8 0 500 1000 1500 1300"]),
        "bbox_off":    expected_text(bbox=(0, 0, 4000, 2005)),
        "bad_keyword": expected_text(extra_lines=["rect 8 0 0 0 10 10"]),
        "bad_count":   expected_text(extra_lines=["shape 8 0 0 0 10"]),
        "bad_number":  expected_text(extra_lines=["shape 8 0 0 0 10.5 10"]),
        "bad_label":   expected_text(extra_lines=["label A 8 25 1000"]),
        "two_bbox":    expected_text(extra_lines=["bbox 0 0 4000 2000"]),
        "no_bbox":     expected_text().replace("bbox", "# bbox"),
    }
    for name, text in expected.items():
        (folder / f"{name}.txt").write_text(text)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

READBACK_PASS = (f"gds_readback: {CELL}: 9 shapes on 5 layers, 3 labels "
                 f"and the bounding box match")

# Each case names the script's inputs and the exit status it must give,
# then text that must appear (stdout for status 0 and 1, stderr for 2).
# Inputs are written kind:name. Kinds txt and gds are built in the temporary
# folder, and kind absent is a file never made.
CASES = {
    "readback_match":          (["txt:good", "gds:good"], 0,
                                [READBACK_PASS]),
    "readback_shifted_shape":  (["txt:good", "gds:shifted"], 1,
                                ["missing shape 8/0 (500,1000;1500,1300)",
                                 "extra shape 8/0 (505,1000;1505,1300)"]),
    "readback_extra_shape":    (["txt:good", "gds:extra"], 1,
                                ["extra shape 8/0 (3000,700;3200,900)"]),
    "readback_extra_limited":  (["txt:good", "gds:crowded"], 1,
                                ["extra shape 8/0 (0,1400;50,1450)",
                                 "extra: 5 more (25 in all)"]),
    "readback_missing_label":  (["txt:good", "gds:unlabelled"], 1,
                                ["missing label 'B' 10/25 at (2750,1150)"]),
    "readback_extra_label":    (["txt:good", "gds:stray"], 1,
                                ["extra label 'C' 8/25 at (3000,1800)"]),
    "readback_bent_polygon":   (["txt:good", "gds:bent"], 1,
                                ["polygon on 8/0 is not a rectangle"]),
    "readback_duplicate":      (["txt:doubled", "gds:good"], 1,
                                ["missing shape 8/0 (500,1000;1500,1300)"]),
    "readback_bbox":           (["txt:bbox_off", "gds:good"], 1,
                                ["bounding box is (0,0;4000,2000), "
                                 "expected (0,0;4000,2005)"]),
    "readback_bad_keyword":    (["txt:bad_keyword", "gds:good"], 2,
                                ["bad_keyword.txt:16: cannot read"]),
    "readback_bad_count":      (["txt:bad_count", "gds:good"], 2,
                                ["bad_count.txt:16: cannot read"]),
    "readback_bad_number":     (["txt:bad_number", "gds:good"], 2,
                                ["bad_number.txt:16: cannot read"]),
    "readback_bad_label":      (["txt:bad_label", "gds:good"], 2,
                                ["bad_label.txt:16: cannot read"]),
    "readback_two_bbox":       (["txt:two_bbox", "gds:good"], 2,
                                ["two_bbox.txt:16: cannot read"]),
    "readback_no_bbox":        (["txt:no_bbox", "gds:good"], 2,
                                ["cannot read bbox"]),
    "readback_missing_txt":    (["absent:expected.txt", "gds:good"], 2,
                                ["cannot read expected shapes"]),
    "readback_missing_gds":    (["txt:good", "absent:cell.gds"], 2,
                                ["cannot read GDS"]),
    "readback_not_gds":        (["txt:good", "gds:not_gds"], 2,
                                ["cannot read GDS"]),
    "readback_wrong_top":      (["txt:good", "gds:renamed"], 2,
                                [f"no top cell {CELL}"]),
    "readback_fine_dbu":       (["txt:good", "gds:fine_dbu"], 2,
                                ["database unit"]),
}


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

class ReadbackScript(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        build_inputs(folder)

        def resolve(argument):
            kind, name = argument.split(":")
            if kind == "absent":
                return str(folder / "absent" / name)
            return str(folder / f"{name}.{kind}")

        def command(case):
            inputs, _, _ = case
            return [sys.executable, str(READBACK)] + [resolve(argument) for argument in inputs] + [CELL]

        cls.results = run_all({name: command(case) for name, case in CASES.items()}, workers=8, seconds=60)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def check_case(self, name):
        _, status, fragments = CASES[name]
        result = self.results[name]
        shown = f"\nstdout:\n{result.stdout}\nstderr:\n{result.stderr}"

        self.assertEqual(result.returncode, status, shown)
        stream = result.stderr if status == 2 else result.stdout
        for fragment in fragments:
            self.assertIn(fragment, stream, shown)

        if status == 0:
            self.assertEqual(result.stdout.strip(), fragments[0], shown)
        else:
            self.assertNotIn(READBACK_PASS, result.stdout, shown)


add_cases(ReadbackScript, CASES)


if __name__ == "__main__":
    unittest.main()
