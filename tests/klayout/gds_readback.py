#!/usr/bin/env python3
# ============================================================================
# gds_readback.py: GDS read back against the cell description
# ============================================================================

import sys
from collections import Counter

import klayout.db as db

from gdsfile import InputError, read_layout

TOOL         = "gds_readback"
REPORT_LIMIT = 20


# ----------------------------------------------------------------------------
# Expected description
# ----------------------------------------------------------------------------

def parse_int(text, path, line_number, what):
    try:
        return int(text)
    except ValueError:
        raise InputError(f"{path}:{line_number}: cannot read {what}: "
                         f"'{text}' is not an integer")


def read_expected(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read expected shapes: {error}")

    bbox = None
    shapes = Counter()
    labels = Counter()

    for line_number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        keyword = fields[0]

        if keyword == "bbox":
            if len(fields) != 5:
                raise InputError(f"{path}:{line_number}: cannot read bbox: "
                                 f"expected 4 numbers, found {len(fields) - 1}")
            if bbox is not None:
                raise InputError(f"{path}:{line_number}: cannot read bbox: "
                                 f"second bbox line")
            bbox = tuple(parse_int(value, path, line_number, "bbox")
                         for value in fields[1:])

        elif keyword == "shape":
            if len(fields) != 7:
                raise InputError(f"{path}:{line_number}: cannot read shape: "
                                 f"expected 6 numbers, found {len(fields) - 1}")
            values = [parse_int(value, path, line_number, "shape")
                      for value in fields[1:]]
            shapes[(values[0], values[1], normal_box(*values[2:]))] += 1

        elif keyword == "label":
            if len(fields) != 6:
                raise InputError(f"{path}:{line_number}: cannot read label: "
                                 f"expected text and 4 numbers, "
                                 f"found {len(fields) - 1} fields")
            values = [parse_int(value, path, line_number, "label")
                      for value in fields[2:]]
            labels[(fields[1], values[0], values[1], values[2], values[3])] += 1

        else:
            raise InputError(f"{path}:{line_number}: cannot read line: "
                             f"unknown keyword '{keyword}'")

    if bbox is None:
        raise InputError(f"{path}: cannot read bbox: no bbox line")
    if not shapes:
        raise InputError(f"{path}: cannot read shapes: no shape lines")
    return normal_box(*bbox), shapes, labels


def normal_box(x0, y0, x1, y1):
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


# ----------------------------------------------------------------------------
# GDS contents
# ----------------------------------------------------------------------------

def collect(layout, cell):
    shapes = Counter()
    labels = Counter()
    problems = []

    layers = list(layout.layer_indexes())
    if not layers:
        return shapes, labels, problems

    iterator = db.RecursiveShapeIterator(layout, cell, layers)
    while not iterator.at_end():
        shape = iterator.shape()
        info = layout.get_info(iterator.layer())
        where = f"{info.layer}/{info.datatype}"
        transform = iterator.trans()

        if shape.is_text():
            text = shape.text.transformed(transform)
            position = text.trans.disp
            labels[(text.string, info.layer, info.datatype,
                    position.x, position.y)] += 1
        elif shape.is_box() or shape.is_polygon():
            polygon = shape.polygon.transformed(transform)
            if polygon.is_box():
                box = polygon.bbox()
                shapes[(info.layer, info.datatype,
                        (box.left, box.bottom, box.right, box.top))] += 1
            else:
                problems.append(f"polygon on {where} is not a rectangle: "
                                f"{polygon}")
        else:
            problems.append(f"unexpected element on {where}: {shape}")
        iterator.next()

    return shapes, labels, problems


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def show_box(box):
    x0, y0, x1, y1 = box
    return f"({x0},{y0};{x1},{y1})"


def format_shape(item):
    layer, datatype, box = item
    return f"shape {layer}/{datatype} {show_box(box)}"


def format_label(item):
    text, layer, datatype, x, y = item
    return f"label '{text}' {layer}/{datatype} at ({x},{y})"


def listed(kind, items, formatter):
    lines = []
    ordered = sorted(items.elements())
    for item in ordered[:REPORT_LIMIT]:
        lines.append(f"{kind} {formatter(item)}")
    if len(ordered) > REPORT_LIMIT:
        lines.append(f"{kind}: {len(ordered) - REPORT_LIMIT} more "
                     f"({len(ordered)} in all)")
    return lines


def compare(expected, found, cell):
    expected_bbox, expected_shapes, expected_labels = expected
    found_shapes, found_labels, problems = found
    lines = []

    lines += listed("missing", expected_shapes - found_shapes, format_shape)
    lines += listed("extra", found_shapes - expected_shapes, format_shape)
    lines += listed("missing", expected_labels - found_labels, format_label)
    lines += listed("extra", found_labels - expected_labels, format_label)

    for problem in problems[:REPORT_LIMIT]:
        lines.append(problem)
    if len(problems) > REPORT_LIMIT:
        lines.append(f"{len(problems) - REPORT_LIMIT} more shape problems "
                     f"({len(problems)} in all)")

    box = cell.bbox()
    found_bbox = None if box.empty() else (box.left, box.bottom,
                                           box.right, box.top)
    if found_bbox != expected_bbox:
        found_text = "empty" if found_bbox is None else show_box(found_bbox)
        lines.append(f"bounding box is {found_text}, "
                     f"expected {show_box(expected_bbox)}")

    return lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 3:
        print(f"usage: {TOOL}.py EXPECTED GDS CELL", file=sys.stderr)
        return 2
    expected_path, gds_path, cell_name = arguments

    try:
        expected = read_expected(expected_path)
        layout, cell = read_layout(gds_path, cell_name)
    except InputError as error:
        print(error, file=sys.stderr)
        return 2

    found = collect(layout, cell)
    lines = compare(expected, found, cell)

    if lines:
        for line in lines:
            print(f"{TOOL}: {cell_name}: {line}")
        print(f"{TOOL}: {cell_name}: FAIL, GDS differs from the description")
        return 1

    shapes = expected[1]
    layer_count = len({(layer, datatype) for layer, datatype, _ in shapes})
    print(f"{TOOL}: {cell_name}: {sum(shapes.values())} shapes on "
          f"{layer_count} layers, {sum(expected[2].values())} labels "
          f"and the bounding box match")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
