#!/usr/bin/env python3
# ============================================================================
# wide_metal.py: space beside wide metal lines from the GDS
# ============================================================================

import time
from dataclasses import dataclass

import klayout.db as db

import gdsin
from gdsin import plural

TOOL = "wide_metal"

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

# Width and parallel run must both be exceeded for the space to apply. All
# figures in nm. Neighbours are searched out to the last column, so that a
# passing wide line still shows how close its nearest neighbour is.
# TopMetal1 has no wide-line rule in the kit, so it is not judged.
RULES = (
    # rule      layer         width   run     space   search
    ("M1.e",    "Metal1",       300,   1000,    220,   5000),
    ("M1.f",    "Metal1",     10000,  10000,    600,   5000),
    ("M2.e",    "Metal2",       390,   1000,    240,   5000),
    ("M2.f",    "Metal2",     10000,  10000,    600,   5000),
    ("M3.e",    "Metal3",       390,   1000,    240,   5000),
    ("M3.f",    "Metal3",     10000,  10000,    600,   5000),
    ("M4.e",    "Metal4",       390,   1000,    240,   5000),
    ("M4.f",    "Metal4",     10000,  10000,    600,   5000),
    ("M5.e",    "Metal5",       390,   1000,    240,   5000),
    ("M5.f",    "Metal5",     10000,  10000,    600,   5000),
    ("TM2.bR",  "TopMetal2",   5000,  50000,   5000,  20000),
)

# Reading of the rules. The wide part of a layer is its merged metal opened
# by half the width (sized down, then up), so a line exactly at the width
# drops out, and a piece of it is a wide line only when it is longer than the
# run. The space is measured from the outline edges of the wide part
# that are also outline edges of the metal, to every outline edge of the
# layer, the wide line's own shape included (a notch). The two edges must
# face each other with their outsides, the projection metric measures them
# square to the run, and a pair counts only when the projection of one edge
# on the other is longer than the run. TopMetal2 inside IND is not judged.
#
# Edge checks have no shielding, so a long neighbour is also measured behind
# a nearer piece whose own run is too short to count. The figure is then the
# long neighbour's space, which is still a true space beside the wide line.


@dataclass
class Finding:
    rule: str
    layer: str
    space: int
    window: int
    wide: int = 0
    least: int = None
    where: tuple = None

    @property
    def passed(self):
        return self.least is None or self.least >= self.space


def um(value):
    return value * gdsin.DBU_UM


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(metal, judged, rule, layer, width, run, space, search):
    finding = Finding(rule, layer, space, search)
    # A wide part no longer than the run can face nothing over the run
    opened = judged.sized(-width // 2).sized(width // 2) & judged
    wide = db.Region([polygon for polygon in opened.each()
                      if max(polygon.bbox().width(), polygon.bbox().height()) > run])
    finding.wide = wide.count()
    if not finding.wide:
        return finding

    outline = metal.edges()
    sides = wide.edges() & outline
    pairs = sides.separation_check(outline, finding.window, False, db.Edges.Projection,
                                   None, run + 1, None)

    # Place by the middle of the gap, rounded up to the nm
    closest = None
    for pair in pairs.each():
        box = pair.bbox()
        key = (pair.distance(), (box.left + box.right + 1) // 2, (box.bottom + box.top + 1) // 2)
        if closest is None or key < closest:
            closest = key
    if closest is not None:
        finding.least, finding.where = closest[0], closest[1:]
    return finding


def judge(path):
    layout, top = gdsin.read_top(path)
    ind = gdsin.region(layout, top, "IND")

    metals = {}
    for _, layer, *_ in RULES:
        if layer not in metals:
            metals[layer] = gdsin.region(layout, top, layer)
    drawn = [layer for layer, metal in metals.items() if not metal.is_empty()]

    findings = []
    for rule, layer, width, run, space, search in RULES:
        if layer not in drawn:
            continue
        metal = metals[layer]
        judged = metal - ind if layer == "TopMetal2" else metal
        findings.append(measure(metal, judged, rule, layer, width, run, space, search))
    return top.name, drawn, findings


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def finding_text(finding):
    text = f"{finding.rule} wide {finding.wide}"
    if not finding.wide:
        return text
    limit = f"({um(finding.space):g})"
    if finding.least is None:
        return f"{text} least >{um(finding.window):.3f} um {limit}"
    text = f"{text} least {um(finding.least):.3f} um {limit}"
    if not finding.passed:
        x, y = finding.where
        text += f" at ({um(x):.3f}, {um(y):.3f})"
    return text


def cell_line(cell, drawn, findings, width):
    passed = all(finding.passed for finding in findings)
    if not drawn:
        body = "no wide line, no metal drawn"
    elif not any(finding.wide for finding in findings):
        body = f"no wide line on {', '.join(drawn)}"
    else:
        body = "  ".join(finding_text(finding) for finding in findings)
    return f"{TOOL}: {cell:<{width}}  {body}  {'pass' if passed else 'FAIL'}"



def summary(cells, seconds):
    measured = [(cell, finding) for cell, _, findings in cells for finding in findings
                if finding.least is not None]
    failed = [cell for cell, _, findings in cells
              if not all(finding.passed for finding in findings)]
    wide = sum(finding.wide for _, _, findings in cells for finding in findings)
    counted = f"{plural(len(cells), 'cell')}, {plural(wide, 'wide line')}"
    timing = f" ({seconds:.1f} s)"

    if not wide:
        return f"{TOOL}: PASS, {plural(len(cells), 'cell')}, no wide line{timing}"
    if not measured:
        return f"{TOOL}: PASS, {counted}, no neighbour within the search distance{timing}"

    cell, worst = min(measured, key=lambda item: item[1].least - item[1].space)
    case = (f"{cell} {worst.layer} {worst.rule} {um(worst.least):.3f} um "
            f"against {um(worst.space):g} um")
    if failed:
        x, y = worst.where
        return (f"{TOOL}: FAIL, {len(failed)} of {plural(len(cells), 'cell')} with a wide line "
                f"too close to a neighbour, worst {case} at ({um(x):.3f}, {um(y):.3f}){timing}")
    return f"{TOOL}: PASS, {counted}, worst {case}{timing}"


def main():
    parser = gdsin.Parser(TOOL, description="Judge the space beside wide metal lines "
                                            "of each GDS file's top cell.")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    args = parser.parse_args()

    start = time.monotonic()
    cells, broken = gdsin.judge_files(TOOL, args.gds, judge)

    width = max((len(cell) for cell, _, _ in cells), default=0)
    for cell, drawn, findings in cells:
        print(cell_line(cell, drawn, findings, width))

    seconds = time.monotonic() - start
    if broken:
        print(f"{TOOL}: FAIL, {gdsin.unjudged(broken, len(args.gds))}, no verdict ({seconds:.1f} s)")
        return 2

    line = summary(cells, seconds)
    print(line)
    return 0 if line.startswith(f"{TOOL}: PASS") else 1


if __name__ == "__main__":
    gdsin.run(TOOL, main)
