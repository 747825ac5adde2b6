# ============================================================================
# gdsin.py: built GDS and kit layers for the own checks
# ============================================================================

import argparse
import sys
import traceback

import klayout.db as db

DBU_UM     = 0.001
GDS_HEADER = b"\x00\x06\x00\x02"

# Drawing layers of the kit (layer, datatype)
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "IND":         (27, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "nBuLay":      (32, 0),
    "ThickGateOx": (44, 0),
    "PWell":       (46, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}


class CheckError(Exception):
    pass


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def layer_numbers(name):
    if name not in LAYERS:
        raise CheckError(f"unknown layer name '{name}' (known: {', '.join(LAYERS)})")
    return LAYERS[name]


def read_layout(path):
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except FileNotFoundError:
        raise CheckError(f"no GDS file {path}")
    except OSError as error:
        raise CheckError(f"{path}: cannot read GDS: {error}")
    if header != GDS_HEADER:
        raise CheckError(f"{path}: cannot read GDS: no GDS header record")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"{path}: cannot read GDS: {error}")
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise CheckError(f"{path}: database unit is {layout.dbu} um, not {DBU_UM} um")
    return layout


def read_top(path):
    """The layout of a GDS file and its one top cell."""
    layout = read_layout(path)
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}), "
                         f"expected one")
    return layout, layout.top_cell()


def region(layout, cell, name):
    """Every shape of one layer in the cell and below it, merged."""
    index = layout.find_layer(*layer_numbers(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


class Parser(argparse.ArgumentParser):
    """Arguments of a check, whose errors end in the check's own FAIL line
    and status 2, so that a bad call never reads as a verdict."""

    def __init__(self, tool, **options):
        super().__init__(**options)
        self.tool = tool

    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.tool}: FAIL: {message}", file=sys.stderr)
        print(f"{self.tool}: FAIL, arguments not read, no verdict")
        sys.exit(2)


def judge_files(tool, paths, judge):
    """judge(path) of every file that can be read, and the paths of those
    that cannot, each named on stderr."""
    results, broken = [], []
    for path in paths:
        try:
            results.append(judge(path))
        except CheckError as error:
            print(f"{tool}: FAIL: {error}", file=sys.stderr)
            broken.append(str(path))
    return results, broken


def unjudged(broken, total):
    return f"{len(broken)} of {plural(total, 'file')} not judged ({', '.join(broken)})"


def run(tool, main):
    """Exit status of main, with a crash turned into a failure of its own.

    A crash would otherwise leave Python's status 1, which reads as a rule
    violation.
    """
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        print(f"{tool}: FAIL, the check crashed, no verdict")
        sys.exit(2)
