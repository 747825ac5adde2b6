#!/usr/bin/env python3
# ============================================================================
# centroid.py: gate centroids of matched devices from the GDS
# ============================================================================

import math
import sys
import time
import tomllib
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

import gdsin
from gdsin import CheckError, plural

TOOL       = "centroid"
LIMIT_UM   = 0.100

# Equal values compare as within the limit, with room for float noise.
TOLERANCE_UM = 1e-9

KINDS = ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos")

# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
PSD         = (14, 0)
THICKGATEOX = (44, 0)

# Each conductor with its pin and text layers, then the via to the next one
# up. The whole stack is connected, so that a cell routed above Metal2 still
# names its nets.
METALS = (
    ("metal1",    (8, 0),   (8, 2),   (8, 25),   (19, 0)),
    ("metal2",    (10, 0),  (10, 2),  (10, 25),  (29, 0)),
    ("metal3",    (30, 0),  (30, 2),  (30, 25),  (49, 0)),
    ("metal4",    (50, 0),  (50, 2),  (50, 25),  (66, 0)),
    ("metal5",    (67, 0),  (67, 2),  (67, 25),  (125, 0)),
    ("topmetal1", (126, 0), (126, 2), (126, 25), (133, 0)),
    ("topmetal2", (134, 0), (134, 2), (134, 25), None),
)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

@dataclass
class Array:
    cell: str
    devices: list
    limits: dict


@dataclass
class Distance:
    cell: str
    devices: list
    limit: float = None


ENTRY_KEYS = {
    "array":    ({"cell", "devices"}, {"residual_um"}),
    "distance": ({"cell", "devices"}, {"limit_um"}),
}


def positive_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def device_list(value, where, count=None):
    if (not isinstance(value, list) or not value
            or not all(isinstance(name, str) and name for name in value)):
        raise CheckError(f"{where}: devices must be a list of device names")
    if len(set(value)) != len(value):
        raise CheckError(f"{where}: a device is listed twice")
    if count is not None and len(value) != count:
        raise CheckError(f"{where}: devices must name exactly {count} devices")
    if count is None and len(value) < 2:
        raise CheckError(f"{where}: devices must name two devices or more")
    return list(value)


def read_entry(kind, number, table, path):
    where = f"{path}: {kind} {number}"
    if not isinstance(table, dict):
        raise CheckError(f"{where}: not a table")
    cell = table.get("cell")
    if isinstance(cell, str) and cell:
        where = f"{where} ({cell})"
    required, optional = ENTRY_KEYS[kind]
    for key in sorted(set(table) - required - optional):
        raise CheckError(f"{where}: unknown key '{key}'")
    for key in sorted(required - set(table)):
        raise CheckError(f"{where}: missing key '{key}'")
    if not isinstance(cell, str) or not cell:
        raise CheckError(f"{where}: cell must be a cell name")

    if kind == "distance":
        devices = device_list(table["devices"], where, count=2)
        limit = table.get("limit_um")
        if limit is not None and not positive_number(limit):
            raise CheckError(f"{where}: limit_um must be a positive number of um")
        return Distance(cell, devices, limit)

    devices = device_list(table["devices"], where)
    residuals = table.get("residual_um", {})
    if not isinstance(residuals, dict):
        raise CheckError(f"{where}: residual_um must be a table of device = um")
    limits = {name: LIMIT_UM for name in devices}
    for name, value in residuals.items():
        if name not in limits:
            raise CheckError(f"{where}: residual_um names {name}, which the entry does not list")
        if not positive_number(value):
            raise CheckError(f"{where}: residual_um.{name} must be a positive number of um")
        limits[name] = float(value)
    return Array(cell, devices, limits)


def read_config(path):
    try:
        data = tomllib.loads(path.read_bytes().decode("utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: cannot read configuration: {error}")

    for key in sorted(set(data) - set(ENTRY_KEYS)):
        raise CheckError(f"{path}: unknown key '{key}'")
    entries = {}
    for kind in ENTRY_KEYS:
        tables = data.get(kind, [])
        if not isinstance(tables, list):
            raise CheckError(f"{path}: {kind} must be written as [[{kind}]] tables")
        entries[kind] = [read_entry(kind, number, table, path)
                         for number, table in enumerate(tables, 1)]
    if not entries["array"] and not entries["distance"]:
        raise CheckError(f"{path}: no [[array]] or [[distance]] entry")
    return entries["array"], entries["distance"]


# ----------------------------------------------------------------------------
# SPICE view
# ----------------------------------------------------------------------------

@dataclass
class Unit:
    kind: str
    gate: object
    ends: tuple
    names: dict
    name: str = None
    dummy: bool = False
    area: int = 0
    moment: tuple = (0, 0)


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_spice(path, cell):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"no SPICE view {path}")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read SPICE view: {error}")

    ports, units, dummies, inside, closed = None, [], set(), False, False
    for number, line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if not inside:
            if keyword == ".subckt" and len(fields) >= 2 and fields[1] == cell:
                if ports is not None:
                    raise CheckError(f"{path}:{number}: second subcircuit {cell}")
                ports, inside = set(fields[2:]), True
            continue
        if keyword == ".ends":
            inside, closed = False, True
            continue
        unit = spice_unit(fields, ports, f"{path}:{number}")
        if unit.dummy:
            dummies.add(unit.name)
        else:
            units.append(unit)

    if ports is None:
        raise CheckError(f"{path}: no subcircuit {cell}")
    if not closed:
        raise CheckError(f"{path}: subcircuit {cell} has no .ends")
    return units, dummies


def spice_unit(fields, ports, where):
    nets = [value for value in fields[1:] if "=" not in value]
    if fields[0][:1] not in ("X", "x") or len(nets) != 5:
        raise CheckError(f"{where}: cannot read line, expected Xname d g s b model "
                         f"and parameters: {' '.join(fields)}")
    drain, gate, source, bulk, model = nets
    if model not in KINDS:
        raise CheckError(f"{where}: model {model} is not a MOS kind the check knows "
                         f"({', '.join(KINDS)})")

    # XM1_3 is the third unit of M1 and XMC1_2_4 a unit of MC1.
    name = fields[0][1:].split("_")[0]
    if not name:
        raise CheckError(f"{where}: no device name in instance {fields[0]}")

    labels = {net: net for net in (drain, gate, source) if net in ports}
    return Unit(model, gate, (drain, source), labels, name=name,
                dummy=len({drain, gate, source, bulk}) == 1)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_gds(path, cell):
    layout = gdsin.read_layout(path)
    if not layout.has_cell(cell):
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise CheckError(f"{path}: no cell {cell} (top cells: {names})")
    return layout, layout.cell(cell)


def moments(polygon):
    """Twice the area and six times the first moments, exact in database units."""
    def contour(points):
        area = sum_x = sum_y = 0
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            area += cross
            sum_x += (x0 + x1) * cross
            sum_y += (y0 + y1) * cross
        sign = 1 if area >= 0 else -1
        return sign * area, sign * sum_x, sign * sum_y

    def points(iterator):
        return [(point.x, point.y) for point in iterator]

    area, sum_x, sum_y = contour(points(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        hole_area, hole_x, hole_y = contour(points(polygon.each_point_hole(hole)))
        area, sum_x, sum_y = area - hole_area, sum_x - hole_x, sum_y - hole_y
    return area, (sum_x, sum_y)


def extract(layout, cell, path):
    """Every unit device of the cell, dummies left out, with its gate area."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def polygons(layer, name):
        return l2n.make_polygon_layer(layout.layer(*layer), name)

    activ       = polygons(ACTIV, "activ")
    gatpoly     = polygons(GATPOLY, "gatpoly")
    cont        = polygons(CONT, "cont")
    psd         = polygons(PSD, "psd")
    thickgateox = polygons(THICKGATEOX, "thickgateox")

    # Gates by kind
    pactiv = activ & psd
    nactiv = activ - psd
    gate_regions = {
        "sg13_lv_nmos": ((nactiv & gatpoly) - thickgateox).merged(),
        "sg13_hv_nmos": ((nactiv & gatpoly) & thickgateox).merged(),
        "sg13_lv_pmos": ((pactiv & gatpoly) - thickgateox).merged(),
        "sg13_hv_pmos": ((pactiv & gatpoly) & thickgateox).merged(),
    }
    if all(region.is_empty() for region in gate_regions.values()):
        raise CheckError(f"{path}: cell {cell.name} has no gate (GatPoly over Activ)")
    ndiff = nactiv - gatpoly
    pdiff = pactiv - gatpoly
    l2n.register(ndiff, "ndiff")
    l2n.register(pdiff, "pdiff")

    # Units are extracted one by one and never combined, so that every gate
    # keeps its own position.
    for kind, gates in gate_regions.items():
        sd = pdiff if "pmos" in kind else ndiff
        l2n.register(gates, f"gate_{kind}")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                            {"SD": sd, "G": gates, "tG": gatpoly})

    # Connectivity
    for layer in (ndiff, pdiff, gatpoly):
        l2n.connect(layer)
        l2n.connect(layer, cont)
    below = cont
    for name, drawn, pin, text, via in METALS:
        metal = polygons(drawn, name)
        l2n.connect(metal)
        l2n.connect(metal, polygons(pin, f"{name}_pin"))
        l2n.connect(metal, l2n.make_text_layer(layout.layer(*text), f"{name}_text"))
        l2n.connect(below, metal)
        if via is not None:
            below = polygons(via, f"{name}_via")
            l2n.connect(metal, below)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"{path}: no circuit {cell.name} in the extracted netlist")

    # KLayout places each device at the centre of its gate's bounding box,
    # which is how a device is tied to its own gate polygon here.
    gate_at = {}
    for kind, gates in gate_regions.items():
        for polygon in gates.each():
            centre = polygon.bbox().center()
            key = (kind, centre.x, centre.y)
            if key in gate_at:
                raise CheckError(f"{path}: two gates share the centre "
                                 f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um")
            gate_at[key] = polygon

    units = []
    for device in circuit.each_device():
        kind = device.device_class().name
        drain, gate, source = (device.net_for_terminal(index) for index in range(3))
        if None in (drain, gate, source):
            raise CheckError(f"{path}: device {device.expanded_name()} has an open terminal")
        disp = device.trans.disp
        key = (kind, round(disp.x / layout.dbu), round(disp.y / layout.dbu))
        polygon = gate_at.pop(key, None)
        if polygon is None:
            raise CheckError(f"{path}: no gate polygon of {kind} at "
                             f"({disp.x:.3f}, {disp.y:.3f}) um")

        nets = (drain, gate, source)
        if len({net.cluster_id for net in nets}) == 1:
            continue
        labels = {net.cluster_id: net.name for net in nets if net.name}
        area, moment = moments(polygon)
        units.append(Unit(kind, gate.cluster_id, (drain.cluster_id, source.cluster_id),
                          labels, area=area, moment=moment))

    if gate_at:
        raise CheckError(f"{path}: {len(gate_at)} gate polygons with no extracted device")
    return units


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass
class Group:
    units: list
    signature: tuple
    names: set = field(default_factory=set)

    @property
    def area(self):
        return sum(unit.area for unit in self.units)

    @property
    def moment(self):
        return (sum(unit.moment[0] for unit in self.units),
                sum(unit.moment[1] for unit in self.units))


def group_units(units):
    """Units joined wherever they share an unlabelled source or drain net.

    These are the inner nodes of a series stack and the one inner node that
    the parallel copies of a stack share.
    """
    parent = list(range(len(units)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    first_on = {}
    for index, unit in enumerate(units):
        for net in unit.ends:
            if net in unit.names:
                continue
            if net in first_on:
                parent[root(index)] = root(first_on[net])
            else:
                first_on[net] = index

    members = defaultdict(list)
    for index, unit in enumerate(units):
        members[root(index)].append(unit)

    groups = []
    for chain in members.values():
        kinds = frozenset(unit.kind for unit in chain)
        gates = frozenset(unit.names.get(unit.gate, "(unlabelled)") for unit in chain)
        ends = frozenset(unit.names[net] for unit in chain
                         for net in unit.ends if net in unit.names)
        signature = (kinds, gates, ends, len(chain))
        names = {unit.name for unit in chain if unit.name}
        groups.append(Group(chain, signature, names))
    return groups



def describe(signature):
    kinds, gates, ends, count = signature
    return (f"{plural(count, 'unit')} of {'/'.join(sorted(kinds))} with gate "
            f"{'/'.join(sorted(gates))} and ends {', '.join(sorted(ends)) or 'none'}")


def name_devices(spice_units, dummies, layout_units, wanted):
    """Layout groups of every device that the configuration names."""
    owners = defaultdict(set)
    expected = defaultdict(Counter)
    for group in group_units(spice_units):
        if len(group.names) != 1:
            raise CheckError(f"units of {', '.join(sorted(group.names))} share an inner net "
                             f"in the SPICE view")
        name = next(iter(group.names))
        owners[group.signature].add(name)
        expected[name][group.signature] += 1

    found = defaultdict(list)
    for group in group_units(layout_units):
        names = owners.get(group.signature)
        if not names:
            raise CheckError(f"a device of {describe(group.signature)} in the layout "
                             f"matches no device of the SPICE view")
        if len(names) > 1:
            raise CheckError(f"a device of {describe(group.signature)} in the layout "
                             f"matches {', '.join(sorted(names))} of the SPICE view alike")
        found[next(iter(names))].append(group)

    devices = {}
    for name in wanted:
        if name not in expected and name in dummies:
            raise CheckError(f"{name} has every terminal on one net in the SPICE view, "
                             f"so it is a dummy and is not judged")
        if name not in expected:
            raise CheckError(f"{name} is not a device of the SPICE view")
        have = Counter(group.signature for group in found[name])
        if not have:
            raise CheckError(f"{name} is not found in the layout")
        for signature, count in expected[name].items():
            if have[signature] != count:
                raise CheckError(f"{name} is found {plural(have[signature], 'time')} in the "
                                 f"layout as {describe(signature)}, {plural(count, 'time')} "
                                 f"in the SPICE view")
        devices[name] = found[name]
    return devices


def centroid(groups, dbu):
    area = sum(group.area for group in groups)
    sum_x = sum(group.moment[0] for group in groups)
    sum_y = sum(group.moment[1] for group in groups)
    return sum_x * dbu / (3 * area), sum_y * dbu / (3 * area)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclass
class Judged:
    cell: str
    device: str
    units: int
    x: float
    y: float
    limit: float

    @property
    def distance(self):
        return math.hypot(self.x, self.y)

    @property
    def passed(self):
        return self.limit is None or self.distance <= self.limit + TOLERANCE_UM


def cell_devices(cell, wanted, gds_folder, spice_folder):
    spice_units, dummies = read_spice(spice_folder / f"{cell}.spice", cell)
    gds = gds_folder / f"{cell}.gds"
    layout, top = read_gds(gds, cell)
    devices = name_devices(spice_units, dummies, extract(layout, top, gds), wanted)
    return devices, layout.dbu


def judge_cell(cell, arrays, distances, gds_folder, spice_folder):
    wanted = sorted({name for entry in arrays + distances for name in entry.devices})
    devices, dbu = cell_devices(cell, wanted, gds_folder, spice_folder)

    def position(name):
        return centroid(devices[name], dbu)

    offsets, spacings = [], []
    for entry in arrays:
        centre = centroid([group for name in entry.devices for group in devices[name]], dbu)
        for name in entry.devices:
            x, y = position(name)
            units = sum(len(group.units) for group in devices[name])
            offsets.append(Judged(cell, name, units, x - centre[0], y - centre[1],
                                  entry.limits[name]))
    for entry in distances:
        first, second = (position(name) for name in entry.devices)
        spacings.append(Judged(cell, " to ".join(entry.devices), 0,
                               second[0] - first[0], second[1] - first[1], entry.limit))
    return offsets, spacings


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def offset_line(item, width):
    return (f"{TOOL}: {item.cell:<{width}} {item.device:<6} units {item.units:>3}  "
            f"x {item.x:+.4f}  y {item.y:+.4f}  offset {item.distance:.4f} um  "
            f"limit {item.limit:.4f} um  {'pass' if item.passed else 'FAIL'}")


def distance_line(item, width):
    limit = "none" if item.limit is None else f"{item.limit:.4f} um"
    verdict = "reported" if item.limit is None else ("pass" if item.passed else "FAIL")
    return (f"{TOOL}: {item.cell:<{width}} {item.device}  "
            f"x {item.x:+.4f}  y {item.y:+.4f}  distance {item.distance:.4f} um  "
            f"limit {limit}  {verdict}")


def worst(items):
    """The item furthest past its limit, or nearest to it."""
    judged = [item for item in items if item.limit is not None]
    return max(judged, key=lambda item: round(item.distance - item.limit, 9), default=None)


def main():
    parser = gdsin.Parser(TOOL, description="Judge the gate centroids of the devices "
                                            "of array cells, read from their GDS.")
    parser.add_argument("config", type=Path)
    parser.add_argument("--gds", type=Path, required=True, help="folder of CELL.gds")
    parser.add_argument("--spice", type=Path, required=True, help="folder of CELL.spice")
    args = parser.parse_args()

    start = time.monotonic()
    try:
        arrays, distances = read_config(args.config)
    except CheckError as error:
        print(f"{TOOL}: FAIL: {error}", file=sys.stderr)
        print(f"{TOOL}: FAIL, configuration not read, no cell judged")
        return 2

    # One extraction per cell
    cells = list(dict.fromkeys(entry.cell for entry in arrays + distances))
    width = max(len(cell) for cell in cells)
    offsets, spacings, broken = [], [], []
    for cell in cells:
        try:
            cell_offsets, cell_spacings = judge_cell(
                cell, [entry for entry in arrays if entry.cell == cell],
                [entry for entry in distances if entry.cell == cell], args.gds, args.spice)
        except CheckError as error:
            print(f"{TOOL}: {cell}: FAIL: {error}", file=sys.stderr)
            broken.append(cell)
            continue
        for item in cell_offsets:
            print(offset_line(item, width))
        for item in cell_spacings:
            print(distance_line(item, width))
        offsets += cell_offsets
        spacings += cell_spacings

    seconds = time.monotonic() - start
    if broken:
        print(f"{TOOL}: FAIL, {len(broken)} of {plural(len(cells), 'cell')} not judged "
              f"({', '.join(broken)}) ({seconds:.1f} s)")
        return 2

    # Verdict
    judged = offsets + [item for item in spacings if item.limit is not None]
    failed = [item for item in judged if not item.passed]
    figures = f"{plural(len(judged), 'figure')} in {plural(len(cells), 'cell')}"
    notes = []
    extreme = worst(judged)
    if extreme is not None:
        notes.append(f"worst {extreme.cell} {extreme.device} {extreme.distance:.4f} um "
                     f"against {extreme.limit:.4f} um")
    reported = len(offsets) + len(spacings) - len(judged)
    if reported:
        notes.append(f"{plural(reported, 'distance')} reported without a limit")
    notes = "".join(f", {note}" for note in notes) + f" ({seconds:.1f} s)"

    if failed:
        print(f"{TOOL}: FAIL, {len(failed)} of {figures} past their limits{notes}")
        return 1
    print(f"{TOOL}: PASS, {figures} within their limits{notes}")
    return 0


if __name__ == "__main__":
    gdsin.run(TOOL, main)
