#!/usr/bin/env python3
# ============================================================================
# datasheet.py: datasheet of vref from one sign-off run
# ============================================================================

import argparse
import csv
import hashlib
import json
import math
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

NAME        = "vref"
CONFIG      = "signoff/vref.toml"
RUN         = "build/signoff/vref"
SCHEMATIC   = "build/datasheet/schematic"
PENDING     = "signoff/pending"
LAYER_PROPS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
MARKER      = ".schematic-runs"

# At every tt point these benches took 133 s of CPU on the schematic, against
# 39 s for all the others together, so each runs only at its rows' worst tt
# point.
SLOW_BENCHES = ("startup_slow", "startup_brownout", "startup_events")

PIN_FUNCTIONS = {
    "VDD":  "Supply",
    "VSS":  "Ground",
    "VREF": "Reference voltage, unloaded",
}

CURVES = {
    "tc":      ("vref_temp.dat", ["temp-sweep", "v(vref)"]),
    "line":    ("vref_vdd.dat",  ["v-sweep", "v(vref)"]),
    "startup": ("startup.dat",   ["time", "v(vref)", "v(vdd)"]),
    "psrr":    ("psrr.dat",      ["frequency", "vdb(vref)"]),
    "noise":   ("noise.dat",     ["frequency", "onoise_spectrum"]),
}

DASH = "\u2014"

COUNT_WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight",
               9: "nine"}


class RunError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {what} {path}: {error.strerror}") from None


def sha256(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None


def load_config(root, config):
    """The configuration with its included limits, corners and rows in file order."""
    def load(path):
        try:
            return tomllib.loads(read_text(root / path, "configuration"))
        except tomllib.TOMLDecodeError as error:
            raise RunError(f"{path} does not parse: {error}") from None

    project = load(config)
    parts = [load(project["include"]), project] if "include" in project else [project]
    merged = {"corner": [], "spec": [], "bench": [], "fault": []}
    for part in parts:
        for key in merged:
            merged[key] += part.get(key, [])
    if not merged["corner"] or not merged["spec"]:
        raise RunError(f"{config} names no corner or no row")
    return merged


def load_report(run):
    path = run / "report.json"
    if not run.is_dir():
        raise RunError(f"no run folder {run}")
    try:
        report = json.loads(read_text(path, "report"))
    except json.JSONDecodeError as error:
        raise RunError(f"{path} is garbled: {error}") from None
    if not isinstance(report, dict):
        raise RunError(f"{path} is garbled: not an object")
    for key in ("name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise RunError(f"{path} has no {key}")
    if not isinstance(report["checks"], dict) or "spec" not in report["checks"]:
        raise RunError(f"{path} has no spec section")
    if report["name"] != NAME:
        raise RunError(f"{path} is the run of {report['name']}, not {NAME}")
    return report


def parse_where(text):
    """(corner, {parameter: value}, sample) of a values.csv point, None for a statistic or layout row."""
    match = re.fullmatch(r"(\w+)((?: [A-Za-z_]\w*=[-+.\deE]+)*)(?: sample (\d+))?", text.strip())
    if not match:
        return None
    params = {key: float(value) for key, value in re.findall(r"([A-Za-z_]\w*)=(\S+)", match[2])}
    return match[1], params, int(match[3]) if match[3] else None


def load_values(path, netlist):
    """{row: [(where, value)]} of a values.csv, in file order."""
    rows = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise RunError(f"{path} has the columns {reader.fieldnames}")
            for line in reader:
                if line["netlist"] != netlist:
                    raise RunError(f"{path} holds a {line['netlist']} figure of {line['row']}, not a {netlist} one")
                try:
                    value = float(line["value"])
                except ValueError:
                    raise RunError(f"{path}: {line['row']} at {line['where']} is not a number") from None
                rows.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise RunError(f"cannot read {path}: {error.strerror}") from None
    return rows


def log_value(path, name):
    """The last value that a run's log printed under a name, as signoff reads it."""
    text = read_text(path, "log")
    found = re.findall(rf"(?mi)^\s*(?:(?:const|[a-z]+\d+)\.)?{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise RunError(f"{path} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise RunError(f"{path} prints {name} = {found[-1]}") from None


def point_folders(run, bench):
    """{(corner, parameters, sample): folder} of one bench's runs."""
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"the run has no folder {folder}")
    points = {}
    for child in sorted(folder.iterdir()):
        words = child.name.split("_")
        sample = None
        if len(words) >= 2 and words[-2] == "sample":
            sample = int(words[-1])
            words = words[:-2]
        if len(words) % 2 != 1:
            raise RunError(f"cannot read the point of {child}")
        params = {words[i]: float(words[i + 1]) for i in range(1, len(words), 2)}
        points[(words[0], frozenset(params.items()), sample)] = child
    return points


def find_point(run, bench, corner, params, sample=None):
    for (name, found, number), folder in point_folders(run, bench).items():
        if name == corner and number == sample and dict(found) == params:
            return folder
    text = " ".join(f"{key}={value:g}" for key, value in params.items())
    raise RunError(f"the run has no {bench} run at {corner} {text}" + (f" sample {sample}" if sample else ""))


def read_curve(folder, bench):
    name, columns = CURVES[bench]
    path = folder / name
    lines = read_text(path, "curve").split("\n")
    if lines[0].split() != columns:
        raise RunError(f"{path} has the columns {lines[0].split()}, not {columns}")
    data = []
    for line in filter(str.strip, lines[1:]):
        try:
            data.append([float(word) for word in line.split()])
        except ValueError:
            raise RunError(f"{path}: cannot read '{line.strip()}'") from None
    if len(data) < 2 or any(len(row) != len(columns) for row in data):
        raise RunError(f"{path} holds no curve")
    return [list(column) for column in zip(*data)]


def read_lef(path):
    """Size, pins (layer, use, direction, rectangles) and the pin order of a one-macro LEF."""
    text = read_text(path, "LEF")
    macro = re.search(rf"(?ms)^MACRO {NAME}\s*$(.*?)^END {NAME}\s*$", text)
    if not macro:
        raise RunError(f"{path} has no MACRO {NAME}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if not size:
        raise RunError(f"{path} gives no SIZE")
    pins = {}
    for pin in re.finditer(r"(?ms)^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", macro[1]):
        body = pin[2]
        fields = {key: re.search(rf"^\s*{key}\s+(\S+)\s*;", body, re.M) for key in ("DIRECTION", "USE")}
        layers = re.findall(r"^\s*LAYER\s+(\S+)\s*;", body, re.M)
        rects = re.findall(r"^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body, re.M)
        if not all(fields.values()) or not layers or not rects:
            raise RunError(f"{path}: pin {pin[1]} lacks its direction, use, layer or rectangle")
        pins[pin[1]] = {"direction": fields["DIRECTION"][1], "use": fields["USE"][1],
                        "layer": ", ".join(dict.fromkeys(layers)), "rects": rects}
    return size[1], size[2], pins


def subckt_ports(path):
    found = re.findall(rf"(?mi)^\.subckt\s+{NAME}\s+(.*)$", read_text(path, "netlist"))
    if len(found) != 1:
        raise RunError(f"{path} has {len(found)} .subckt lines of {NAME}")
    return found[0].split()


def load_pending(path):
    """[(item, reason)] of the pending list, in file order."""
    rows = []
    for line in read_text(path, "pending list").split("\n"):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise RunError(f"{path}: '{line}' has no reason")
        rows.append((words[0], words[1].strip()))
    return rows


# ============================================================================
# Rows
# ============================================================================

def limit_of(row):
    return row.get("min"), row.get("max")


def pick_worst(points, low, high):
    """The (where, value) that lies worst against the row's limits, the first of equals.

    A row with both limits takes the point with the least margin, and a row
    without one has no worst.
    """
    if not points or (low is None and high is None):
        return None
    def margin(point):
        value = point[1]
        return min(value - low if low is not None else math.inf,
                   high - value if high is not None else math.inf)
    best = points[0]
    for point in points[1:]:
        if margin(point) < margin(best):
            best = point
    return best


def nominal(config):
    """Supply and temperature of the typical corner."""
    for corner in config["corner"]:
        if corner["name"] == "tt":
            return {"vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
    raise RunError("the configuration has no tt corner")


def operating_range(config):
    """Least and greatest supply and temperature that any row or corner runs at."""
    found = {"vdd": [], "temp": []}
    for corner in config["corner"]:
        for key in found:
            found[key].append(float(corner[key]))
    for row in config["spec"]:
        for key, values in row.get("at", {}).items():
            if key in found:
                found[key] += [float(value) for value in (values if isinstance(values, list) else [values])]
    return {key: (min(values), max(values)) for key, values in found.items()}


def mc_samples(run, row):
    """{sample: value} of a Monte Carlo row, read from each sample's own log."""
    bench, name = row["figure"].split(".", 1)
    params = {key: float(value) for key, value in row.get("at", {}).items()}
    found = {}
    for (corner, point, sample), folder in point_folders(run, bench).items():
        if corner == "tt" and sample is not None and dict(point) == params:
            found[sample] = log_value(folder / "run.log", name)
    if len(found) != row["samples"]:
        raise RunError(f"{row['name']}: the run holds {len(found)} samples, not {row['samples']}")
    return dict(sorted(found.items()))


def statistic_of(values, statistic, low, high):
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    if statistic == "sigma/mean":
        return sigma / mean
    if statistic == "3sigma":
        return mean + 3 * sigma if high is not None else mean - 3 * sigma
    if statistic == "mean":
        return mean
    if statistic == "sigma":
        return sigma
    raise RunError(f"unknown statistic {statistic}")


def report_items(report):
    items = report["checks"]["spec"].get("items")
    if not isinstance(items, list):
        raise RunError("report.json: the spec section has no items")
    return {item["name"]: item for item in items if isinstance(item, dict) and "name" in item}


def stretch_notes(report):
    """{row: (status, text)} of the stretch rows, from the spec section's notes."""
    notes = {}
    for note in report["checks"]["spec"].get("notes", []):
        match = re.match(r"stretch row (\w+), (\w+): (.*)$", note)
        if match:
            notes[match[1]] = (match[2], match[3])
    return notes


def status_of(row, items, notes, pending):
    name = row["name"]
    if row.get("stretch"):
        if name not in notes:
            raise RunError(f"report.json gives no result for the stretch row {name}")
        return f"{notes[name][0]}, stretch"
    if name not in items:
        raise RunError(f"report.json gives no result for the row {name}")
    status = items[name]["status"]
    if status == "pass":
        return "met"
    if status == "fail":
        return "missed, open" if f"{NAME}:spec:{name}" in pending else "missed"
    raise RunError(f"report.json: the row {name} has the status {status}")


def report_where(report, row):
    """The point that report.json gives for a row's worst figure."""
    items, notes = report_items(report), stretch_notes(report)
    text = notes[row["name"]][1] if row.get("stretch") else items[row["name"]]["text"]
    match = re.search(r"\) at (.*?)(?:;|$)", text)
    return match[1].strip() if match else None


# ============================================================================
# Formats
# ============================================================================

def decimals_for(*values, digits=4):
    """Decimals that give the largest magnitude four significant digits, or fewer where every value needs fewer."""
    present = [value for value in values if value is not None]
    largest = max((abs(value) for value in present if value != 0), default=1)
    most = max(0, min(6, digits - 1 - math.floor(math.log10(largest))))
    needed = [next(k for k in range(most + 1) if round(value, k) == round(value, most)) for value in present]
    return max(needed, default=most)


def number(value, decimals):
    text = f"{value:.{decimals}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def plain(value):
    return f"{value:g}"


def where_text(where):
    """'ff temp=27 vdd=1.2 sample 3' as 'ff, 27 C, 1.2 V, sample 3'."""
    point, comma, rest = where.partition(", ")
    parsed = parse_where(point)
    if parsed is None:
        return where
    if comma:
        return where_text(point) + ", " + rest
    corner, params, sample = parsed
    words = [corner]
    for key, value in params.items():
        words.append({"temp": f"{plain(value)} C", "vdd": f"{plain(value)} V"}.get(key, f"{key} = {plain(value)}"))
    if sample is not None:
        words.append(f"sample {sample}")
    return ", ".join(words)


def limit_text(row):
    low, high = limit_of(row)
    words = []
    if low is not None:
        words.append(f"at least {plain(low)}")
    if high is not None:
        words.append(f"at most {plain(high)}")
    text = " and ".join(words) or "none"
    statistic = row.get("statistic")
    if statistic == "3sigma":
        return f"mean {'+' if high is not None else '-'} 3 sigma {text}"
    return f"{statistic} {text}" if statistic else text


def conditions_text(row, config, nominal_point):
    at = row.get("at", {})
    corners = row.get("corners") or [corner["name"] for corner in config["corner"]]
    words = []
    for key, unit in (("temp", "C"), ("vdd", "V")):
        values = at.get(key, nominal_point[key])
        values = values if isinstance(values, list) else [values]
        words.append(", ".join(plain(float(value)) for value in values) + f" {unit}")
    where = ", ".join(corners) if not row.get("samples") else f"tt, {row['samples']} samples"
    return f"{where} at {' and '.join(words)}"


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return "\n".join(lines)


def figure_unit(row):
    """The unit of a row's samples: its own, else the one its figure's name ends with."""
    if row.get("unit") and row.get("statistic") != "sigma/mean":
        return row["unit"]
    suffix = row["figure"].rsplit("_", 1)[-1]
    units = {"mv": "mV", "na": "nA", "us": "us", "db": "dB", "v": "V"}
    if suffix not in units:
        raise RunError(f"cannot tell the unit of {row['figure']}")
    return units[suffix]


# ============================================================================
# Schematic runs
# ============================================================================

def bench_of(row):
    return row["figure"].split(".", 1)[0]


def schematic_runs(args):
    """Run the benches on the schematic at tt into their own folders and record what they cost."""
    root, run, out = Path(args.root), Path(args.run), Path(args.out)
    config = load_config(root, args.config)
    report = load_report(run)
    values = load_values(run / "spec" / "values.csv", "layout")
    decks = {bench["deck"]: sha256(root / bench["deck"]) for bench in config["bench"]}
    netlist = {f"build/spice/{NAME}.spice": sha256(root / "build" / "spice" / f"{NAME}.spice")}
    for path, digest in {**netlist, **decks}.items():
        if report["inputs"].get(path) != digest:
            raise RunError(f"{path} is not the one that the run used")

    # The folder is emptied only when this tool made it, so a wrong --out
    # cannot clear a folder of the project.
    if out.exists():
        if not (out / MARKER).is_file():
            raise RunError(f"{out} exists and is not a folder of schematic runs")
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / MARKER).write_text("made by tools/datasheet.py schematic\n")

    benches = [bench["name"] for bench in config["bench"]]
    for bench in SLOW_BENCHES:
        if bench not in benches:
            raise RunError(f"{args.config} has no bench {bench}")
    plans = [("tt", [bench for bench in benches if bench not in SLOW_BENCHES], {})]

    # each slow bench at its rows' worst tt point
    for bench in SLOW_BENCHES:
        points = []
        for row in config["spec"]:
            if bench_of(row) != bench or row.get("samples"):
                continue
            tt = [(where, value) for where, value in values.get(row["name"], []) if where.split()[0] == "tt"]
            worst = pick_worst(tt, *limit_of(row))
            if worst is None:
                raise RunError(f"the run gives no tt figure of {row['name']}")
            point = parse_where(worst[0])[1]
            if point not in points:
                points.append(point)
        for index, point in enumerate(points):
            plans.append((bench if len(points) == 1 else f"{bench}_{index + 1}", [bench], point))

    records = []
    for folder, names, point in plans:
        command = ["signoff", "sim", args.config, *names, "--schematic", "--corner", "tt", "--samples", "0",
                   "-j", str(args.jobs)]
        for key, value in point.items():
            command += ["--at", f"{key}={plain(value)}"]
        command += ["--out", str(out.resolve() / folder)]
        before, start = resource.getrusage(resource.RUSAGE_CHILDREN), time.time()
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        (out / f"{folder}.log").write_text(done.stdout + done.stderr)
        if done.returncode not in (0, 1) or not (out / folder / "spec" / "values.csv").is_file():
            raise RunError(f"'{' '.join(command)}' exited with {done.returncode}; see {out / folder}.log")
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        records.append({"folder": folder, "benches": names, "at": point,
                        "command": " ".join(command[:-2] + ["--out", str(Path(args.out) / folder)]),
                        "cpu_seconds": round(cpu, 1), "wall_seconds": round(time.time() - start, 1)})
        print(f"{folder}: {', '.join(names)}, {cpu:.1f} s of CPU")

    manifest = {"generator": "tools/datasheet.py schematic", "netlist": netlist, "decks": decks, "runs": records}
    (out / "runs.json").write_text(json.dumps(manifest, indent=1) + "\n")
    print(f"schematic runs: {sum(record['cpu_seconds'] for record in records):.1f} s of CPU in {out}")


def load_schematic(folder, report):
    """{row: [(where, value)]} of every schematic run, and the runs' records."""
    folder = Path(folder)
    try:
        manifest = json.loads(read_text(folder / "runs.json", "record of the schematic runs"))
    except json.JSONDecodeError as error:
        raise RunError(f"{folder / 'runs.json'} is garbled: {error}") from None
    for path, digest in {**manifest["netlist"], **manifest["decks"]}.items():
        if report["inputs"].get(path) != digest:
            raise RunError(f"the schematic runs in {folder} used another {path} than the run")
    merged = {}
    for record in manifest["runs"]:
        for row, points in load_values(folder / record["folder"] / "spec" / "values.csv", "schematic").items():
            merged.setdefault(row, []).extend(points)
    return merged, manifest["runs"]


def find_value(points, corner, params):
    for where, value in points:
        parsed = parse_where(where)
        if parsed and parsed[0] == corner and parsed[1] == params and parsed[2] is None:
            return value
    return None


# ============================================================================
# Plots
# ============================================================================

COLOURS = {"tt": "#000000", "ff": "#d62728", "ss": "#1f77b4", "fs": "#2ca02c", "sf": "#9467bd"}
TEMPERATURE_COLOURS = ("#1f77b4", "#000000", "#d62728")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 10, "legend.fontsize": 8,
                         "legend.title_fontsize": 8, "axes.grid": True, "grid.color": "#d0d0d0",
                         "grid.linewidth": 0.6})
    return plt


def new_figure(plt, width=7.0, height=3.4):
    figure, axes = plt.subplots(figsize=(width, height), dpi=100)
    return figure, axes


def legend_outside(axes, title):
    axes.legend(title=title, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)


def save(figure, path, colours=96):
    """Write a figure as a palette PNG, which keeps a plot to a few tens of kB."""
    import io
    from PIL import Image, PngImagePlugin
    plt = pyplot()
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=colours, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", "generated by tools/datasheet.py")
    image.save(path, optimize=True, pnginfo=info)
    if path.stat().st_size > 100_000:
        raise RunError(f"{path} is {path.stat().st_size} bytes, over 100 kB")


def in_span(x, y, low, high, scale=1.0):
    """The points of a curve inside the operating range, y scaled."""
    keep = [i for i, value in enumerate(x) if low - 1e-9 <= value <= high + 1e-9]
    return [x[i] for i in keep], [y[i] * scale for i in keep]


def plot_curves(run, config, nominal_point, span, samples_vref, out):
    plt = pyplot()
    rows = {row["name"]: row for row in config["spec"]}
    corners = [corner["name"] for corner in config["corner"]]
    vdd, temp = nominal_point["vdd"], nominal_point["temp"]
    pictures = {}

    # VREF against temperature
    figure, axes = new_figure(plt)
    for corner in corners:
        x, y = read_curve(find_point(run, "tc", corner, {"vdd": vdd}), "tc")
        axes.plot(*in_span(x, y, *span["temp"], 1e3), color=COLOURS.get(corner), label=corner)
    axes.set(xlabel="Temperature (C)", ylabel="VREF (mV)", xlim=span["temp"],
             title=f"VREF against temperature, VDD = {plain(vdd)} V")
    legend_outside(axes, "Corner")
    save(figure, out / "vref_temp.png")
    pictures["vref_temp"] = f"VREF against temperature at the five corners, VDD = {plain(vdd)} V"

    # VREF against VDD
    figure, axes = new_figure(plt)
    for value, colour in zip(rows["line_regulation"]["at"]["temp"], TEMPERATURE_COLOURS):
        x, y = read_curve(find_point(run, "line", "tt", {"temp": float(value)}), "line")
        axes.plot(*in_span(x, y, *span["vdd"], 1e3), color=colour, label=f"{plain(value)} C")
    axes.set(xlabel="VDD (V)", ylabel="VREF (mV)", xlim=span["vdd"], title="VREF against VDD at tt")
    legend_outside(axes, "Temperature")
    save(figure, out / "vref_vdd.png")
    pictures["vref_vdd"] = "VREF against VDD at tt at three temperatures"

    # start-up transient, cut after twice the slower settling
    cold = min(float(value) for value in rows["startup"]["at"]["temp"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.0, 4.4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [1, 3]})
    slowest, end = 0.0, 0.0
    for corner, params, colour in (("tt", {"temp": temp, "vdd": vdd}, "#000000"),
                                   ("ss", {"temp": cold, "vdd": vdd}, "#1f77b4")):
        folder = find_point(run, "startup", corner, params)
        time_s, vref, supply = read_curve(folder, "startup")
        settle = log_value(folder / "run.log", "settle_us")
        slowest, end = max(slowest, settle), time_s[-1] * 1e6
        label = f"{corner}, {plain(params['temp'])} C, settles in {settle:.1f} us"
        top.plot([t * 1e6 for t in time_s], supply, color=colour)
        bottom.plot([t * 1e6 for t in time_s], [v * 1e3 for v in vref], color=colour, label=label)
        bottom.axvline(settle, color=colour, linestyle=":", linewidth=1.0)
    top.set(ylabel="VDD (V)", title=f"Start-up on a 1 us ramp of VDD from 0 V to {plain(vdd)} V")
    bottom.set(xlabel="Time (us)", ylabel="VREF (mV)", xlim=(0, min(end, 50 * math.ceil(2 * slowest / 50))))
    bottom.legend(loc="upper right")
    save(figure, out / "startup.png")
    pictures["startup"] = (f"Start-up at tt, {plain(temp)} C and at ss, {plain(cold)} C, VDD = {plain(vdd)} V, "
                           "settling marked by dotted lines")

    # PSRR against frequency, with the row's limit
    psrr = rows["psrr_100hz"]
    at_hz = float(re.search(r"(\d+)hz", psrr["figure"])[1])
    figure, axes = new_figure(plt)
    for corner in corners:
        x, y = read_curve(find_point(run, "psrr", corner, {"temp": temp, "vdd": vdd}), "psrr")
        axes.semilogx(x, y, color=COLOURS.get(corner), label=corner)
    axes.plot([at_hz], [psrr["max"]], marker="v", color="#808080", linestyle="none",
              label=f"limit at {plain(at_hz)} Hz")
    axes.set(xlabel="Frequency (Hz)", ylabel="PSRR (dB)", title=f"Supply rejection, VDD = {plain(vdd)} V, "
             f"{plain(temp)} C, VREF unloaded")
    axes.grid(True, which="minor", color="#ececec", linewidth=0.4)
    legend_outside(axes, "Corner")
    save(figure, out / "psrr.png")
    pictures["psrr"] = "PSRR against frequency at the five corners, VREF unloaded"

    # output noise
    figure, axes = new_figure(plt)
    for corner in corners:
        x, y = read_curve(find_point(run, "noise", corner, {"temp": temp, "vdd": vdd}), "noise")
        axes.loglog(x, [value * 1e6 for value in y], color=COLOURS.get(corner), label=corner)
    axes.set(xlabel="Frequency (Hz)", ylabel="Noise density (uV/rtHz)",
             title=f"Output noise of VREF, VDD = {plain(vdd)} V, {plain(temp)} C")
    axes.grid(True, which="minor", color="#ececec", linewidth=0.4)
    legend_outside(axes, "Corner")
    save(figure, out / "noise.png")
    pictures["noise"] = "Output noise spectrum of VREF at the five corners, no filter capacitor"

    # Monte Carlo VREF
    values = list(samples_vref.values())
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    figure, axes = new_figure(plt)
    axes.hist(values, bins=12, color="#9ab8d8", edgecolor="#2f4f6f", zorder=2)
    axes.axvline(mean, color="#000000", linewidth=1.0, label=f"mean {mean:.1f} mV", zorder=3)
    for offset in (-1, 1):
        axes.axvline(mean + offset * sigma, color="#000000", linestyle="--", linewidth=0.9, zorder=3,
                     label=f"mean \u00b1 sigma, sigma {sigma:.2f} mV" if offset > 0 else None)
    axes.set(xlabel="VREF (mV)", ylabel="Samples",
             title=f"VREF over {len(values)} Monte Carlo mismatch samples at tt, {plain(vdd)} V, {plain(temp)} C")
    axes.grid(False, axis="x")
    legend_outside(axes, None)
    save(figure, out / "vref_mc.png")
    pictures["vref_mc"] = "Histogram of VREF over the Monte Carlo mismatch samples"
    return pictures


def plot_layout(gds, size, out):
    """The layout through KLayout with the kit's layer properties, drawn on axes in um."""
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        raise RunError("the Python module klayout (with klayout.lay) is missing") from None
    if not os.environ.get("PDK_ROOT"):
        raise RunError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    props = Path(os.environ["PDK_ROOT"]) / LAYER_PROPS
    if not props.is_file():
        raise RunError(f"no layer properties {props}")
    width, height = (float(value) for value in size)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(props))
    view.max_hier()
    pixels = (1800, max(1, round(1800 * height / width)))
    plt = pyplot()
    with tempfile.TemporaryDirectory() as scratch:
        raw = Path(scratch) / "layout.png"
        view.save_image_with_options(str(raw), pixels[0], pixels[1], 0, 1, 0, db.DBox(0, 0, width, height), False)
        image = plt.imread(raw)
    figure, axes = plt.subplots(figsize=(9.0, 9.0 * height / width + 1.0), dpi=100)
    axes.imshow(image, extent=(0, width, 0, height), interpolation="antialiased")
    axes.grid(False)
    axes.set(xlabel="x (um)", ylabel="y (um)", title=f"{NAME}, {size[0]} um by {size[1]} um")
    save(figure, out / "layout.png", colours=64)


# ============================================================================
# Datasheet
# ============================================================================

def write_datasheet(args):
    started = time.time()
    root, run, out = Path(args.root), Path(args.run), Path(args.out)
    report = load_report(run)
    config = load_config(root, args.config)
    values = load_values(run / "spec" / "values.csv", "layout")
    schematic, schematic_records = load_schematic(args.schematic, report)
    pending = load_pending(root / PENDING)
    pending_items = {item for item, _ in pending}
    commit = args.commit or git_commit(root)
    nominal_point = nominal(config)
    span = operating_range(config)
    items, notes = report_items(report), stretch_notes(report)

    # views of the run
    views = {kind: f"build/{kind}/{NAME}.{kind}" for kind in ("gds", "lef")}
    views["spice"] = f"build/spice/{NAME}.spice"
    for path in views.values():
        if report["inputs"].get(path) != sha256(root / path):
            raise RunError(f"{path} is not the one that the run judged")
    width, height, pins = read_lef(root / views["lef"])
    ports = subckt_ports(root / views["spice"])
    if sorted(ports) != sorted(pins):
        raise RunError(f"the netlist's ports {ports} differ from the LEF's pins {sorted(pins)}")
    area = report["figures"].get(f"{NAME}.area_um2")
    if area is None or abs(area - float(width) * float(height)) > 1e-3:
        raise RunError(f"report.json's area {area} is not the LEF's {width} by {height} um")

    slow_points = {}
    for record in schematic_records:
        if record["at"]:
            for bench in record["benches"]:
                slow_points.setdefault(bench, []).append(record["at"])

    # every row's figures
    corner_rows, mc_rows = [], []
    for row in config["spec"]:
        name = row["name"]
        low, high = limit_of(row)
        status = status_of(row, items, notes, pending_items)
        figure = report["figures"].get(f"spec.{name}")
        if figure is None:
            raise RunError(f"report.json has no figure of {name}")
        if row.get("samples"):
            samples = mc_samples(run, row)
            if not row.get("statistic"):
                listed = {parse_where(where)[2]: value for where, value in values.get(name, [])}
                if listed != samples:
                    raise RunError(f"the samples of {name} in values.csv differ from their logs")
            sample_values = list(samples.values())
            statistic = statistic_of(sample_values, row["statistic"], low, high) if row.get("statistic") else None
            worst = statistic if statistic is not None else pick_worst(
                [(number_, value) for number_, value in samples.items()], low, high)[1]
            if not math.isclose(worst, figure, rel_tol=1e-6, abs_tol=1e-12):
                raise RunError(f"{name}: the run's samples give {worst}, report.json {figure}")
            mc_rows.append((row, sample_values, statistic, status))
            continue
        points = values.get(name)
        if not points:
            raise RunError(f"values.csv has no figure of {name}")
        worst = pick_worst(points, low, high)
        if worst is not None and not math.isclose(worst[1], figure, rel_tol=1e-6):
            raise RunError(f"{name}: values.csv gives {worst[1]} at its worst, report.json {figure}")
        corner_rows.append((row, points, worst, status))

    # the typical column and the schematic beside it
    benches = {bench["name"] for bench in config["bench"]}
    lines_corner = []
    schematic_notes = []
    for row, points, worst, status in corner_rows:
        low, high = limit_of(row)
        if bench_of(row) not in benches:
            if len(points) != 1:
                raise RunError(f"values.csv gives {len(points)} figures of the layout row {row['name']}")
            (only, value), = points
            decimals = decimals_for(value, low, high)
            lines_corner.append([f"`{row['name']}`", limit_text(row), DASH, number(value, decimals), DASH,
                                 row.get("unit", ""), where_text(only), DASH, DASH, status])
            continue
        if any(parse_where(where) is None for where, _ in points):
            raise RunError(f"values.csv: cannot read the points of {row['name']}")
        tt = [point for point in points if parse_where(point[0])[0] == "tt"]
        typical = pick_worst(tt, low, high)
        if typical is None:
            typical = next((point for point in tt if at_nominal(parse_where(point[0])[1], nominal_point)), None)
        if typical is None:
            raise RunError(f"{row['name']} has no tt figure")
        corner, params, _ = parse_where(typical[0])
        drawn = find_value(schematic.get(row["name"], []), "tt", params)
        if drawn is None:
            raise RunError(f"the schematic runs give no {row['name']} at {typical[0]}")
        if bench_of(row) in slow_points:
            schematic_notes.append(row["name"])
        all_values = [value for _, value in points]
        decimals = decimals_for(*all_values, drawn, low, high)
        lines_corner.append([
            f"`{row['name']}`", limit_text(row), number(min(all_values), decimals), number(typical[1], decimals),
            number(max(all_values), decimals), row.get("unit", ""),
            where_text(worst[0]) if worst else DASH, where_text(typical[0]), number(drawn, decimals), status])

    lines_mc = []
    for row, sample_values, statistic, status in mc_rows:
        low, high = limit_of(row)
        mean, sigma = statistics.mean(sample_values), statistics.stdev(sample_values)
        decimals = decimals_for(*sample_values, *(() if row.get("statistic") == "sigma/mean" else (low, high)))
        spread = max(decimals, decimals_for(sigma, digits=3))
        if statistic is not None:
            statistic_cell = f"{row['statistic']} = {number(statistic, decimals_for(statistic, low, high))}"
        else:
            statistic_cell = "every sample"
        lines_mc.append([
            f"`{row['name']}`", f"`{row['figure']}`", limit_text(row), str(len(sample_values)),
            number(min(sample_values), decimals), number(mean, decimals), number(sigma, spread),
            number(max(sample_values), decimals), figure_unit(row), statistic_cell,
            where_text(report_where(report, row) or DASH), status])

    # curves and the layout
    pictures_folder = out / f"{NAME}_datasheet"
    pictures_folder.mkdir(parents=True, exist_ok=True)
    spread = next(row for row in config["spec"] if row.get("statistic") == "sigma/mean")
    pictures = plot_curves(run, config, nominal_point, span, mc_samples(run, spread), pictures_folder)
    plot_layout(root / views["gds"], (width, height), pictures_folder)

    text = compose(args, report, config, commit, nominal_point, span, ports, pins, width, height, area,
                   lines_corner, lines_mc, schematic_records, schematic_notes, pictures, pending, notes, items)
    (out / f"{NAME}_datasheet.md").write_text(text)
    print(f"wrote {out / (NAME + '_datasheet.md')} and {len(pictures) + 1} pictures in {time.time() - started:.1f} s")


def at_nominal(params, nominal_point):
    """True when every condition of a point is the typical one."""
    return all(nominal_point.get(key) == value for key, value in params.items())


def git_commit(root):
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError("git rev-parse failed; give the commit with --commit")
    return done.stdout.strip()


def compose(args, report, config, commit, nominal_point, span, ports, pins, width, height, area,
            lines_corner, lines_mc, schematic_records, schematic_notes, pictures, pending, notes, items):
    folder = f"{NAME}_datasheet"
    run_name, schematic_name = args.run, args.schematic
    corners = ", ".join(corner["name"] for corner in config["corner"])
    parts = []
    add = parts.append

    add(f"<!-- Generated by tools/datasheet.py from the run of `signoff run {args.config}` at commit {commit} "
        f"({run_name}). Do not edit. -->")
    add(f"# {NAME}: nanowatt MOS-only voltage reference, datasheet")
    add(f"`{NAME}` is a voltage reference for IHP SG13G2 built from MOS devices alone. It ports the looped "
        "current mirror reference of Pal and Nagaria (\"A Low-Power Low-Supply MOS-Only Subthreshold Voltage "
        "Reference for Wide Temperature Range\", Sections 3.1 to 3.3). A current generator sets a bias current "
        "that does not depend on VDD, and an active load turns it into VREF, the difference of the gate-source "
        "voltages of two NMOS devices of unequal threshold. A start-up circuit kicks every branch of the loop "
        f"while VDD rises. {trim_sentence(config, lines_corner + lines_mc)} It is delivered as a hard macro with "
        "its SPICE, CDL, GDS, LEF and xschem symbol views.")
    add(f"Every figure below comes from one `signoff run {args.config}` at commit {commit}, on the netlist that "
        "signoff extracts from the layout, unless it is marked as a schematic figure. The run's verdict is "
        f"{report['verdict']}.")

    # 1 description and pins
    add("## 1 Description and pins")
    add("The reference draws a supply current of nanoamperes, holds VREF against supply and temperature "
        "without a trim, and is specified without a load on VREF. Its pins are given below, in the order of the "
        "netlist's subcircuit.")
    add(table(["Pin", "Direction", "Use", "Function"],
              [[port, pins[port]["direction"].lower(), pins[port]["use"].lower(), pin_function(port)]
               for port in ports]))

    # 2 operating conditions
    add("## 2 Operating conditions")
    add("The block is specified over the range below, which is the range of the rows of its specification. "
        f"Every corner row is judged at the process corners {corners}.")
    add(table(["Parameter", "Least", "Typical", "Greatest", "Unit"],
              [["Supply voltage VDD", plain(span["vdd"][0]), plain(nominal_point["vdd"]), plain(span["vdd"][1]), "V"],
               ["Temperature", plain(span["temp"][0]), plain(nominal_point["temp"]), plain(span["temp"][1]), "C"]]))

    # 3 electrical characteristics
    add("## 3 Electrical characteristics")
    add("### 3.1 Over the corners")
    add("The table below gives every corner row of the specification on the extracted netlist. Least and greatest "
        "are taken over every corner and every condition of the row. The typical figure is the one at tt at the "
        "row's worst condition there, and the schematic figure beside it comes from the schematic at the same "
        "point. Stretch rows gate nothing, and open rows are listed in Section 7.")
    add(table(["Row", "Limit", "Least", "Typical", "Greatest", "Unit", "Worst at", "Typical at", "Schematic",
               "Status"], lines_corner))
    if schematic_notes:
        add("The slow start-up benches ran on the schematic only at their rows' worst point at tt, because at every "
            "tt point they take more than a minute of CPU time, which the CI machine does not have to spare. This "
            "holds for the rows " + ", ".join(f"`{name}`" for name in schematic_notes) + ".")

    add("### 3.2 Monte Carlo")
    add(f"{mismatch_sentence(config)} Every sample must meet the limit, except in a row with a statistic, where "
        "the statistic is judged instead. Least, mean, sigma and greatest are those of the figure over the samples, "
        "with sigma taken with n - 1.")
    add(table(["Row", "Figure", "Limit", "Samples", "Least", "Mean", "Sigma", "Greatest", "Unit", "Statistic",
               "Worst at", "Status"], lines_mc))

    add("### 3.3 Definitions")
    add("Each row is defined below, with the conditions at which it is judged.")
    add(table(["Row", "Figure", "Conditions", "Definition"],
              [[f"`{row['name']}`", f"`{row['figure']}`", conditions_text(row, config, nominal_point)
                if "." in row["figure"] and not row["figure"].startswith(NAME + ".") else "layout",
                row.get("about", DASH)] for row in config["spec"]]))

    add("### 3.4 Schematic runs")
    add(f"The schematic figures come from the `signoff sim` runs below, kept in {schematic_name}, on the "
        "schematic netlist and the benches that the run used.")
    add(table(["Folder", "Benches", "Command"],
              [[record["folder"], ", ".join(record["benches"]), f"`{record['command']}`"]
               for record in schematic_records]))

    # 4 curves
    add("## 4 Typical curves")
    add("The curves are read from the runs of the benches at their corners, on the extracted netlist.")
    for number_, (key, caption) in enumerate(pictures.items(), 1):
        add(f"![{caption}]({folder}/{key}.png)\n\n*Figure {number_}: {caption}.*")

    # 5 layout
    add("## 5 Layout")
    add(f"The layout is drawn from the kit's layout rules by the project's own primitives, in group cells each in "
        f"its own guard ring, joined in Metal3 and Metal4, with VDD and VSS on Metal5 straps across the whole "
        f"width and VREF on a Metal5 pin at the left edge. The picture is `build/gds/{NAME}.gds` through KLayout "
        "with the kit's layer properties.")
    add(f"![Layout of {NAME}]({folder}/layout.png)\n\n*Figure {len(pictures) + 1}: layout of {NAME}.*")
    area_row = next(row for row in config["spec"] if row["figure"] == f"{NAME}.area_um2")
    wiring = report["figures"].get(f"{NAME}.wiring_fF")
    add("The size of the block is given below, from the LEF abstract and the run.")
    size_rows = [["Width", width, "um", "LEF SIZE"], ["Height", height, "um", "LEF SIZE"],
                 ["Area", number(area, 1), "um2", f"report, {NAME}.area_um2"],
                 [f"Stretch row `{area_row['name']}`", limit_text(area_row), "um2",
                  notes.get(area_row["name"], ("not run",))[0]]]
    if wiring is not None:
        size_rows.append(["Wiring capacitance", number(wiring, 1), "fF", f"report, {NAME}.wiring_fF"])
    add(table(["Quantity", "Value", "Unit", "Source"], size_rows))
    add("The pins of the abstract are given below. Rectangles are in um from the cell origin.")
    add(table(["Pin", "Layer", "Use", "Direction", "Rectangle"],
              [[port, pins[port]["layer"], pins[port]["use"], pins[port]["direction"],
                "; ".join(" ".join(rect) for rect in pins[port]["rects"])] for port in ports]))

    # 6 verification
    add("## 6 Verification")
    left_out = report.get("not_run") or []
    left_out = f"these checks were not run: {', '.join(left_out)}" if left_out else "no check was left out"
    add(f"The run made the checks below on every cell of the block. Its verdict is {report['verdict']}, and "
        f"{left_out}.")
    add(table(["Check", "Status", "Seconds", "Notes"],
              [[name, check.get("status", DASH), plain(check.get("seconds", 0.0)),
                DASH if name == "spec" else "; ".join(check.get("notes", [])) or DASH]
               for name, check in report["checks"].items()]))
    add("The items of the layout checks are given below.")
    add(table(["Check", "Item", "Status", "Result"],
              [[name, item["name"], item["status"], item["text"]]
               for name, check in report["checks"].items() if name not in ("spec", "faults")
               for item in check.get("items", [])]))
    faults = report["checks"].get("faults", {}).get("items", [])
    if not faults:
        raise RunError("report.json holds no fault")
    add("Each fault below is a deliberate test bug that the run plants in a copy of the project, and the run "
        "passes only when a check catches it.")
    add(table(["Fault", "Status", "Result"], [[item["name"], item["status"], item["text"]] for item in faults]))

    # 7 open items
    add("## 7 Open items")
    missed = [row for row in config["spec"] if row.get("stretch") and notes.get(row["name"], ("",))[0] == "missed"]
    add("The stretch rows below are missed. They gate nothing.")
    add(table(["Row", "Limit", "Result"], [[f"`{row['name']}`", limit_text(row), notes[row["name"]][1]]
                                           for row in missed]) if missed else "No stretch row is missed.")
    add("Every row of the pending list is given below as it stands. A row under the block's name is a check that "
        "failed in the run, or that is not built yet.")
    add(table(["Item", "Reason"], [[f"`{item}`", reason] for item, reason in pending]))
    return "\n\n".join(parts) + "\n"


def corner_count(config):
    """The number of process corners, in words up to nine."""
    count = len(config["corner"])
    return COUNT_WORDS.get(count, str(count))


def trim_sentence(config, lines):
    """What the block meets without a trim, naming every row that it misses."""
    corners = corner_count(config)
    missed = [line[0] for line in lines if line[-1].startswith("missed") and not line[-1].endswith("stretch")]
    text = (f"The block needs no resistor and no bipolar device, and meets its rows at the {corners} corners and in "
            "the mismatch Monte Carlo without a trim")
    if missed:
        names = missed[0] if len(missed) == 1 else ", ".join(missed[:-1]) + " and " + missed[-1]
        text += f", except {names}, which it misses (Section 3)"
    return text + "."


def mismatch_sentence(config):
    """What the Monte Carlo draws, and what it leaves out."""
    corners = corner_count(config)
    spread = next((row for row in config["spec"] if row.get("statistic") == "sigma/mean"), None)
    start = next((row for row in config["spec"] if row["figure"] == "startup.settle_us" and row.get("samples")
                  and not row.get("statistic")), None)
    if None in (spread, start) or not all(isinstance(row.get("max"), (int, float)) for row in (spread, start)):
        raise RunError("the configuration has no spread row or no Monte Carlo start-up row, or no limit on one")
    at = start.get("at", {})
    if not isinstance(at.get("temp"), (int, float)) or not isinstance(at.get("vdd"), (int, float)):
        raise RunError(f"the row {start['name']} is not judged at one temperature and one supply")
    return ("The rows below are judged over the fixed-seed mismatch samples at tt, drawn from the kit's mismatch "
            f"models, with no process parameter drawn. Process is covered by the {corners} corners, at which the kit "
            "moves thin and thick oxide together. If the kit's statistical process parameters are drawn as well, "
            "which vary the two oxides apart, VREF's spread fails the "
            f"{plain(round(100 * spread['max'], 9))} % limit and some start-ups at {plain(at['temp'])} C, "
            f"{plain(at['vdd'])} V fail {plain(start['max'])} {start.get('unit', 'us')}, because VREF is the "
            "untrimmed difference of the two thresholds.")


def pin_function(port):
    if port not in PIN_FUNCTIONS:
        raise RunError(f"no function is known for the pin {port}")
    return PIN_FUNCTIONS[port]


# ============================================================================
# Command line
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description=f"Datasheet of {NAME} from one sign-off run")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--run", default=RUN, help="run folder of signoff run")
    parser.add_argument("--schematic", default=SCHEMATIC, help="folder of the schematic runs")
    commands = parser.add_subparsers(dest="command", required=True)
    sim = commands.add_parser("schematic", help="run the benches on the schematic at tt")
    sim.add_argument("--out", default=SCHEMATIC)
    sim.add_argument("-j", "--jobs", type=int, default=2)
    write = commands.add_parser("write", help="write the datasheet and its pictures")
    write.add_argument("--out", required=True, help="folder for the datasheet and its pictures")
    write.add_argument("--commit", help="commit of the run, else git rev-parse --short HEAD")
    args = parser.parse_args()
    try:
        if args.command == "schematic":
            schematic_runs(args)
        else:
            write_datasheet(args)
    except RunError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(2)
    except (KeyError, TypeError, ValueError, AttributeError, StopIteration) as error:
        print(f"datasheet: the run or the configuration is not as expected: {type(error).__name__} {error}",
              file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
