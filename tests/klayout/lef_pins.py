#!/usr/bin/env python3
# ============================================================================
# lef_pins.py: LEF pins and obstructions checked against GDS
# ============================================================================

import re
import sys
from decimal import Decimal, InvalidOperation

import klayout.db as db

from gdsfile import DBU_UM, InputError, read_layout

TOOL         = "lef_pins"
REPORT_LIMIT = 20

# LEF layer      GDS layer  drawing  pin  text
LAYER_MAP = {
    "Metal1":   (8,         0,       2,   25),
    "Metal2":   (10,        0,       2,   25),
}

# Keywords that open or close a block. Meeting one of them while skipping an
# unknown statement means a ';' or an END is missing, so it is an error
# rather than something to skip over.
BLOCK_WORDS = {"END", "MACRO", "PIN", "PORT", "OBS"}

TOKEN = re.compile(r'"[^"]*"|"|;|#.*|[^\s;"]+')


# ----------------------------------------------------------------------------
# LEF tokens
# ----------------------------------------------------------------------------

class Tokens:
    def __init__(self, path, text):
        self.path = path
        self.items = []
        self.position = 0
        for line_number, line in enumerate(text.splitlines(), start=1):
            for match in TOKEN.finditer(line):
                word = match.group()
                if word.startswith("#"):
                    break
                if word == '"':
                    self.fail(line_number, "unterminated string")
                self.items.append((word, line_number))

    def fail(self, line_number, message):
        raise InputError(f"{self.path}:{line_number}: {message}")

    def at_end(self):
        return self.position >= len(self.items)

    def take(self, missing):
        if self.at_end():
            last = self.items[-1][1] if self.items else 0
            self.fail(last, f"file ends before {missing}")
        item = self.items[self.position]
        self.position += 1
        return item

    def statement(self, word, line_number):
        values = []
        while True:
            value, value_line = self.take(f"';' of {word} at line "
                                          f"{line_number}")
            if value == ";":
                return values
            if value in BLOCK_WORDS:
                self.fail(value_line, f"{value} inside {word} statement of "
                                      f"line {line_number}, ';' or END missing")
            values.append(value)


def to_nm(tokens, text, line_number, what):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        tokens.fail(line_number, f"{what}: '{text}' is not a number")
    if not value.is_finite() or value != value.to_integral_value():
        tokens.fail(line_number, f"{what}: {text} um is not a whole "
                                 f"number of nanometres")
    return int(value)


# ----------------------------------------------------------------------------
# LEF macro
# ----------------------------------------------------------------------------

class Macro:
    def __init__(self, name):
        self.name = name
        self.size = None
        self.origin = None
        self.pins = {}
        self.obstructions = []


def read_lef(path, cell_name):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read LEF: {error}")
    tokens = Tokens(path, text)

    macro = None
    while not tokens.at_end():
        word, line_number = tokens.take("end of file")
        if word == "MACRO":
            name, _ = tokens.take("MACRO name")
            if name != cell_name:
                skip_macro(tokens, name, line_number)
            elif macro is not None:
                tokens.fail(line_number, f"second MACRO {name}")
            else:
                macro = read_macro(tokens, name, line_number)
        elif word == "END":
            label, _ = tokens.take("name after END")
            if label == "LIBRARY":
                break
        else:
            tokens.statement(word, line_number)

    if macro is None:
        raise InputError(f"{path}: no MACRO {cell_name}")
    return macro


def skip_macro(tokens, name, line_number):
    while True:
        word, _ = tokens.take(f"END {name} of MACRO at line {line_number}")
        if word == "END" and not tokens.at_end():
            if tokens.items[tokens.position][0] == name:
                tokens.position += 1
                return


def read_macro(tokens, name, start_line):
    macro = Macro(name)
    missing = f"END {name} of MACRO at line {start_line}"

    while True:
        word, line_number = tokens.take(missing)

        if word == "END":
            label, label_line = tokens.take(missing)
            if label != name:
                tokens.fail(label_line, f"MACRO {name} of line {start_line} "
                                        f"closed by END {label}, "
                                        f"END {name} missing")
            break

        if word == "SIZE":
            values = tokens.statement(word, line_number)
            if len(values) != 3 or values[1] != "BY":
                tokens.fail(line_number, "SIZE must read 'SIZE w BY h ;'")
            macro.size = (to_nm(tokens, values[0], line_number, "SIZE"),
                          to_nm(tokens, values[2], line_number, "SIZE"))

        elif word == "ORIGIN":
            values = tokens.statement(word, line_number)
            if len(values) != 2:
                tokens.fail(line_number, "ORIGIN must read 'ORIGIN x y ;'")
            macro.origin = tuple(to_nm(tokens, value, line_number, "ORIGIN")
                                 for value in values)

        elif word == "PIN":
            pin_name, _ = tokens.take("PIN name")
            if pin_name in macro.pins:
                tokens.fail(line_number, f"second PIN {pin_name}")
            macro.pins[pin_name] = read_pin(tokens, pin_name, line_number)

        elif word == "OBS":
            macro.obstructions += read_geometry(tokens, "OBS", line_number)

        elif word in BLOCK_WORDS:
            tokens.fail(line_number, f"{word} inside MACRO {name}, "
                                     f"END {name} missing")

        else:
            tokens.statement(word, line_number)

    if macro.size is None:
        tokens.fail(start_line, f"MACRO {name} has no SIZE")
    return macro


def read_pin(tokens, name, start_line):
    rects = []
    missing = f"END {name} of PIN at line {start_line}"

    while True:
        word, line_number = tokens.take(missing)

        if word == "END":
            label, label_line = tokens.take(missing)
            if label != name:
                tokens.fail(label_line, f"PIN {name} of line {start_line} "
                                        f"closed by END {label}")
            return rects

        if word == "PORT":
            rects += read_geometry(tokens, f"PORT of PIN {name}", line_number)
        elif word in BLOCK_WORDS:
            tokens.fail(line_number, f"{word} inside PIN {name}, "
                                     f"END {name} missing")
        else:
            tokens.statement(word, line_number)


def read_geometry(tokens, owner, start_line):
    rects = []
    layer = None
    missing = f"END of {owner} at line {start_line}"

    while True:
        word, line_number = tokens.take(missing)

        if word == "END":
            return rects

        if word == "LAYER":
            values = tokens.statement(word, line_number)
            if not values:
                tokens.fail(line_number, "LAYER without a name")
            layer = values[0]

        elif word == "RECT":
            values = tokens.statement(word, line_number)
            if len(values) >= 2 and values[0] == "MASK":
                values = values[2:]
            if len(values) != 4:
                tokens.fail(line_number, f"RECT has {len(values)} values, "
                                         f"expected 4 numbers")
            if layer is None:
                tokens.fail(line_number, f"RECT in {owner} before any LAYER")
            x0, y0, x1, y1 = (to_nm(tokens, value, line_number, "RECT")
                              for value in values)
            box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            rects.append((layer, box, line_number))

        elif word in ("POLYGON", "PATH", "VIA"):
            tokens.fail(line_number, f"{word} in {owner} is not supported "
                                     f"by this check")

        elif word in BLOCK_WORDS:
            tokens.fail(line_number, f"{word} inside {owner}, END missing")

        else:
            tokens.statement(word, line_number)


# ----------------------------------------------------------------------------
# GDS layers
# ----------------------------------------------------------------------------

def flat_shapes(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        yield iterator.shape(), iterator.trans()
        iterator.next()


def flat_polygons(layout, cell, layer, datatype):
    polygons = []
    for shape, transform in flat_shapes(layout, cell, layer, datatype):
        polygon = None if shape.is_text() else shape.polygon
        if polygon is not None:
            polygons.append(polygon.transformed(transform))
    return polygons


def flat_texts(layout, cell, layer, datatype):
    texts = []
    for shape, transform in flat_shapes(layout, cell, layer, datatype):
        if shape.is_text():
            text = shape.text.transformed(transform)
            texts.append((text.string, text.trans.disp))
    return texts


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def microns(nm):
    sign = "-" if nm < 0 else ""
    whole, fraction = divmod(abs(nm), 1000)
    return f"{sign}{whole}.{fraction:03d}".rstrip("0").rstrip(".")


def show_box(box):
    return (f"({microns(box.left)} {microns(box.bottom)} "
            f"{microns(box.right)} {microns(box.top)})")


def region_of(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box)
    return region.merged()


def check_size(macro, cell):
    problems = []
    if macro.origin is not None and macro.origin != (0, 0):
        problems.append(f"ORIGIN is {microns(macro.origin[0])} "
                        f"{microns(macro.origin[1])}, expected 0 0")

    box = cell.bbox()
    if box.empty():
        return problems + ["GDS cell is empty"]
    if box.left != 0 or box.bottom != 0:
        problems.append(f"GDS bounding box {show_box(box)} does not start "
                        f"at (0, 0)")

    width, height = macro.size
    if (width, height) != (box.width(), box.height()):
        problems.append(f"SIZE {microns(width)} BY {microns(height)} differs "
                        f"from the GDS bounding box {microns(box.width())} "
                        f"BY {microns(box.height())}")
    return problems


def check_pins(macro, layout, cell):
    problems = []
    if not macro.pins:
        problems.append(f"MACRO {macro.name} has no PIN")

    metals = {}
    labels = {}
    for layer, (number, drawing, _, text_type) in LAYER_MAP.items():
        metals[layer] = region_of(flat_polygons(layout, cell, number, drawing))
        labels[layer] = flat_texts(layout, cell, number, text_type)

    for pin_name, rects in macro.pins.items():
        if not rects:
            problems.append(f"PIN {pin_name} has no RECT")

        for layer, box, line_number in rects:
            where = f"PIN {pin_name} RECT {show_box(box)} (line {line_number})"
            if layer not in LAYER_MAP:
                problems.append(f"{where}: layer {layer} is not in the "
                                f"layer map")
                continue
            number, drawing, _, text_type = LAYER_MAP[layer]

            if box.empty() or box.area() == 0:
                problems.append(f"{where}: RECT has no area")

            uncovered = db.Region(box) - metals[layer]
            if not uncovered.is_empty():
                problems.append(f"{where}: {show_box(uncovered.bbox())} is "
                                f"not covered by {layer} "
                                f"({number}/{drawing})")

            inside = [text for text, point in labels[layer]
                      if box.contains(point)]
            if pin_name not in inside:
                problems.append(f"{where}: no label {pin_name} on "
                                f"{number}/{text_type} inside the RECT")
            for other in sorted(set(inside) - {pin_name}):
                problems.append(f"{where}: holds the label {other} of "
                                f"another net")
    return problems


def check_labels(macro, layout, cell):
    problems = []
    for layer, (number, _, _, text_type) in LAYER_MAP.items():
        for text, point in flat_texts(layout, cell, number, text_type):
            where = f"label {text} on {number}/{text_type} at " \
                    f"({microns(point.x)} {microns(point.y)})"
            if text not in macro.pins:
                problems.append(f"{where} names no PIN")
                continue
            rects = [box for rect_layer, box, _ in macro.pins[text]
                     if rect_layer == layer]
            if not any(box.contains(point) for box in rects):
                problems.append(f"{where} lies in no {layer} RECT of PIN "
                                f"{text}")
    return problems


def check_pin_shapes(macro, layout, cell):
    problems = []
    for layer, (number, _, pin_type, _) in LAYER_MAP.items():
        rects = [box for rects in macro.pins.values()
                 for rect_layer, box, _ in rects if rect_layer == layer]
        pin_shapes = region_of(flat_polygons(layout, cell, number, pin_type))
        for polygon in (region_of(rects) ^ pin_shapes).each():
            problems.append(f"pin shapes on {number}/{pin_type} and {layer} "
                            f"PIN RECTs differ in {show_box(polygon.bbox())}")
    return problems


def check_coverage(macro, layout, cell):
    problems = []
    for layer, _, line_number in macro.obstructions:
        if layer not in LAYER_MAP:
            problems.append(f"OBS layer {layer} (line {line_number}) is not "
                            f"in the layer map")

    for layer, (number, drawing, _, _) in LAYER_MAP.items():
        rects = [box for rects in macro.pins.values()
                 for rect_layer, box, _ in rects if rect_layer == layer]
        rects += [box for rect_layer, box, _ in macro.obstructions
                  if rect_layer == layer]
        cover = region_of(rects)

        for polygon in flat_polygons(layout, cell, number, drawing):
            if not (db.Region(polygon) - cover).is_empty():
                problems.append(f"metal {number}/{drawing} "
                                f"{show_box(polygon.bbox())} lies under no "
                                f"{layer} PIN or OBS RECT")
    return problems


def limited(problems):
    lines = problems[:REPORT_LIMIT]
    if len(problems) > REPORT_LIMIT:
        lines.append(f"{len(problems) - REPORT_LIMIT} more "
                     f"({len(problems)} in all)")
    return lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 3:
        print(f"usage: {TOOL}.py LEF GDS CELL", file=sys.stderr)
        return 2
    lef_path, gds_path, cell_name = arguments

    try:
        macro = read_lef(lef_path, cell_name)
        layout, cell = read_layout(gds_path, cell_name)
    except InputError as error:
        print(error, file=sys.stderr)
        return 2

    lines = []
    lines += limited(check_size(macro, cell))
    lines += limited(check_pins(macro, layout, cell))
    lines += limited(check_labels(macro, layout, cell))
    lines += limited(check_pin_shapes(macro, layout, cell))
    lines += limited(check_coverage(macro, layout, cell))

    if lines:
        for line in lines:
            print(f"{TOOL}: {cell_name}: {line}")
        print(f"{TOOL}: {cell_name}: FAIL, LEF and GDS disagree")
        return 1

    width, height = macro.size
    print(f"{TOOL}: {cell_name}: size {microns(width)} x {microns(height)} um "
          f"and {len(macro.pins)} pins match the GDS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
