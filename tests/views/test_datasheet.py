#!/usr/bin/env python3
# ============================================================================
# test_datasheet.py: datasheet figures against the run behind them
# ============================================================================

import csv
import importlib.util
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
import unittest
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[2]
TOOL      = ROOT / "tools" / "datasheet.py"
CASES     = ROOT / "tests" / "cases"
SCRATCH   = ROOT / "build" / "datasheet" / "test"
PROJECT   = Path(os.environ.get("DATASHEET_ROOT", ROOT))
RUN       = Path(os.environ.get("DATASHEET_RUN", PROJECT / "build" / "signoff" / "vref"))
SCHEMATIC = Path(os.environ.get("DATASHEET_SCHEMATIC", PROJECT / "build" / "datasheet" / "schematic"))
COMMIT    = os.environ.get("DATASHEET_COMMIT")
CONFIG    = "signoff/vref.toml"
NAME      = "vref"
DASH      = "\u2014"

NUMBER = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?![\w.])")


def generate(run, out, schematic=SCHEMATIC):
    command = [sys.executable, str(TOOL), "--root", str(PROJECT), "--config", CONFIG, "--run", str(run),
               "--schematic", str(schematic), "write", "--out", str(out)]
    if COMMIT:
        command += ["--commit", COMMIT]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def load_tool():
    spec = importlib.util.spec_from_file_location("datasheet", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ============================================================================
# Sources, read again
# ============================================================================

class Sources:
    """Everything that the datasheet's figures come from, read without the generator."""

    def __init__(self, run, schematic=SCHEMATIC, root=PROJECT):
        self.run = Path(run)
        self.report = json.loads((self.run / "report.json").read_text())
        if "spec" not in self.report.get("checks", {}):
            raise ValueError("report.json has no spec section")
        self.values = self.read_values(self.run / "spec" / "values.csv")
        project = tomllib.loads((root / CONFIG).read_text())
        limits = tomllib.loads((root / project["include"]).read_text())
        self.corners = limits["corner"] + project.get("corner", [])
        self.rows = {row["name"]: row for row in limits["spec"] + project.get("spec", [])}
        self.benches = {bench["name"] for bench in project["bench"]}
        manifest = json.loads((Path(schematic) / "runs.json").read_text())
        self.schematic_runs = manifest["runs"]
        self.schematic = {}
        for record in self.schematic_runs:
            for row, points in self.read_values(Path(schematic) / record["folder"] / "spec" / "values.csv").items():
                self.schematic.setdefault(row, []).extend(points)
        self.lef = (root / "build" / "lef" / f"{NAME}.lef").read_text()
        self.ports = re.search(rf"(?mi)^\.subckt\s+{NAME}\s+(.*)$",
                               (root / "build" / "spice" / f"{NAME}.spice").read_text())[1].split()
        self.pending = [tuple(line.split(None, 1)) for line in (root / "signoff" / "pending").read_text().split("\n")
                        if line.strip() and not line.startswith("#")]
        self.items = {item["name"]: item for item in self.report["checks"]["spec"]["items"]}
        self.notes = {}
        for note in self.report["checks"]["spec"].get("notes", []):
            match = re.match(r"stretch row (\w+), (\w+): (.*)$", note)
            if match:
                self.notes[match[1]] = (match[2], match[3])

    @staticmethod
    def read_values(path):
        rows = {}
        with open(path, newline="") as handle:
            for line in csv.DictReader(handle):
                rows.setdefault(line["row"], []).append((point(line["where"]), float(line["value"])))
        return rows

    def nominal(self):
        corner = next(corner for corner in self.corners if corner["name"] == "tt")
        return float(corner["vdd"]), float(corner["temp"])

    def sample_logs(self, row):
        """{sample: value} of a Monte Carlo row, from each sample's log."""
        bench, name = row["figure"].split(".")
        want = {key: float(value) for key, value in row.get("at", {}).items()}
        found = {}
        for folder in (self.run / "spec" / bench).iterdir():
            match = re.fullmatch(r"tt((?:_[a-z]+_[-\d.]+)*)_sample_(\d+)", folder.name)
            if not match:
                continue
            params = dict(re.findall(r"_([a-z]+)_([-\d.]+)", match[1]))
            if {key: float(value) for key, value in params.items()} == want:
                text = (folder / "run.log").read_text()
                found[int(match[2])] = float(re.findall(rf"(?m)^{name} = (\S+)", text)[-1])
        return found


def point(where):
    """A values.csv point as (corner, sorted parameters, sample), or the text itself."""
    head = where.split(",")[0].split()
    if not head or "=" in head[0] or head[0] == "the":
        return where
    params, sample = {}, None
    words = head[1:]
    while words:
        word = words.pop(0)
        if word == "sample":
            sample = int(words.pop(0))
        elif "=" in word:
            key, value = word.split("=")
            params[key] = float(value)
        else:
            return where
    return head[0], tuple(sorted(params.items())), sample


def printed_point(text):
    """The datasheet's 'ss, -40 C, 0.9 V, sample 3' as a point."""
    words = [word.strip() for word in text.split(",")]
    params, sample = {}, None
    for word in words[1:]:
        if re.fullmatch(r"-?[\d.]+ C", word):
            params["temp"] = float(word[:-2])
        elif re.fullmatch(r"-?[\d.]+ V", word):
            params["vdd"] = float(word[:-2])
        elif re.fullmatch(r"sample \d+", word):
            sample = int(word.split()[1])
        else:
            break
    return words[0], tuple(sorted(params.items())), sample


def worst_of(points, row):
    """Index of the worst value against a one-sided limit, the first of equals."""
    values = [value for _, value in points]
    if "max" in row:
        return values.index(max(values))
    if "min" in row:
        return values.index(min(values))
    return None


def same(printed, value):
    """True when a value rounds to the printed figure at its own precision."""
    if not NUMBER.fullmatch(printed):
        return False
    decimals = len(printed.split(".")[1]) if "." in printed else 0
    expected = f"{value:.{decimals}f}"
    if re.fullmatch(r"-0\.?0*", expected):
        expected = expected[1:]
    return expected == printed


def near(printed, text):
    """True when a figure agrees with one that report.json gives as text, within both roundings."""
    decimals = len(printed.split(".")[1]) if "." in printed else 0
    digits = len(text.split(".")[1]) if "." in text else 0
    return abs(float(printed) - float(text)) <= 0.5 * 10 ** -decimals + 0.5 * 10 ** -digits + 1e-12


# ============================================================================
# Datasheet, read back
# ============================================================================

def tables(markdown):
    """[(header, rows)] of every table, cells unescaped."""
    found = []
    for block in markdown.split("\n\n"):
        lines = block.strip().split("\n")
        if not lines[0].startswith("|"):
            continue
        split = [[cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
                 for line in lines]
        found.append((tuple(split[0]), split[2:]))
    return found


def plain(value):
    return f"{float(value):g}"


def limit_problems(text, row):
    """The limit cell against the row's min, max and statistic."""
    expected = []
    if "min" in row:
        expected.append(f"at least {plain(row['min'])}")
    if "max" in row:
        expected.append(f"at most {plain(row['max'])}")
    body = " and ".join(expected) or "none"
    statistic = row.get("statistic")
    if statistic == "3sigma":
        body = f"mean {'+' if 'max' in row else '-'} 3 sigma {body}"
    elif statistic:
        body = f"{statistic} {body}"
    return [] if text == body else [f"{row['name']}: limit '{text}', configuration gives '{body}'"]


def status_expected(sources, name):
    row = sources.rows[name]
    if row.get("stretch"):
        return f"{sources.notes[name][0]}, stretch"
    status = sources.items[name]["status"]
    if status == "pass":
        return "met"
    return "missed, open" if any(item == f"{NAME}:spec:{name}" for item, _ in sources.pending) else "missed"


def report_point(sources, name):
    row = sources.rows[name]
    text = sources.notes[name][1] if row.get("stretch") else sources.items[name]["text"]
    return point(re.search(r"\) at (.*?)(?:;|$)", text)[1].strip())


def report_range(sources, name):
    row = sources.rows[name]
    text = sources.notes[name][1] if row.get("stretch") else sources.items[name]["text"]
    match = re.search(r"values from (\S+) to (\S+?)(?:,|$)", text)
    return (match[1], match[2]) if match else None


class Checker:
    """Each table of the datasheet against its sources, cell by cell."""

    def __init__(self, sources):
        self.sources = sources
        self.problems = []
        self.compared = 0
        self.seen = set()

    def figure(self, label, printed, value):
        self.compared += 1
        if not same(printed, value):
            self.problems.append(f"{label}: printed {printed}, the source gives {value!r}")

    def text(self, label, printed, expected):
        self.compared += 1
        if printed != expected:
            self.problems.append(f"{label}: printed '{printed}', the source gives '{expected}'")

    def check(self, markdown):
        handlers = {
            ("Pin", "Direction", "Use", "Function"): self.pins,
            ("Parameter", "Least", "Typical", "Greatest", "Unit"): self.conditions,
            ("Row", "Limit", "Least", "Typical", "Greatest", "Unit", "Worst at", "Typical at", "Schematic",
             "Status"): self.corner_rows,
            ("Row", "Figure", "Limit", "Samples", "Least", "Mean", "Sigma", "Greatest", "Unit", "Statistic",
             "Worst at", "Status"): self.monte_carlo,
            ("Row", "Figure", "Conditions", "Definition"): self.definitions,
            ("Folder", "Benches", "Command"): self.schematic_runs,
            ("Quantity", "Value", "Unit", "Source"): self.size,
            ("Pin", "Layer", "Use", "Direction", "Rectangle"): self.lef_pins,
            ("Check", "Status", "Seconds", "Notes"): self.checks,
            ("Check", "Item", "Status", "Result"): self.check_items,
            ("Fault", "Status", "Result"): self.faults,
            ("Row", "Limit", "Result"): self.stretch_missed,
            ("Item", "Reason"): self.pending,
        }
        for header, rows in tables(markdown):
            if header not in handlers:
                self.problems.append(f"a table with the header {header} that nothing checks")
                continue
            self.seen.add(handlers[header].__name__)
            handlers[header](rows)
        for name in set(handler.__name__ for handler in handlers.values()) - self.seen:
            self.problems.append(f"the datasheet has no table for {name}")
        self.prose(markdown)
        self.missed_rows(markdown)
        self.monte_carlo_words(markdown)
        return self.problems

    # 1 and 2
    def pins(self, rows):
        self.text("pin order", ",".join(row[0] for row in rows), ",".join(self.sources.ports))
        for pin, direction, use, function in rows:
            block = re.search(rf"(?ms)^\s*PIN {pin}\s*$(.*?)^\s*END {pin}\s*$", self.sources.lef)[1]
            self.text(f"{pin} direction", direction, re.search(r"DIRECTION (\S+) ;", block)[1].lower())
            self.text(f"{pin} use", use, re.search(r"USE (\S+) ;", block)[1].lower())
            if NUMBER.search(function):
                self.problems.append(f"{pin}: a figure in the function '{function}'")

    def conditions(self, rows):
        found = {"vdd": [], "temp": []}
        for corner in self.sources.corners:
            for key in found:
                found[key].append(float(corner[key]))
        for row in self.sources.rows.values():
            for key, values in row.get("at", {}).items():
                if key in found:
                    found[key] += [float(value) for value in (values if isinstance(values, list) else [values])]
        vdd, temp = self.sources.nominal()
        expected = {"Supply voltage VDD": (min(found["vdd"]), vdd, max(found["vdd"]), "V"),
                    "Temperature": (min(found["temp"]), temp, max(found["temp"]), "C")}
        self.text("operating conditions", ",".join(row[0] for row in rows), ",".join(expected))
        for label, least, typical, greatest, unit in rows:
            if label in expected:
                for printed, value in zip((least, typical, greatest), expected[label][:3]):
                    self.figure(label, printed, value)
                self.text(f"{label} unit", unit, expected[label][3])

    # 3
    def table_rows(self, label, rows, sampled):
        """The rows of a table with the configuration's row of each, after
        holding the table's row names to the configuration's."""
        names = [name for name, row in self.sources.rows.items() if bool(row.get("samples")) == sampled]
        self.text(label, ",".join(cells[0].strip("`") for cells in rows), ",".join(names))
        for cells in rows:
            name = cells[0].strip("`")
            if name in self.sources.rows:
                yield name, self.sources.rows[name], cells

    def corner_rows(self, rows):
        figures = self.sources.report["figures"]
        for name, row, cells in self.table_rows("corner rows", rows, sampled=False):
            _, limit, least, typical, greatest, unit, worst_at, typical_at, drawn, status = cells
            self.problems += limit_problems(limit, row)
            self.text(f"{name} unit", unit, row.get("unit", ""))
            self.text(f"{name} status", status, status_expected(self.sources, name))
            points = self.sources.values[name]
            if row["figure"].split(".")[0] not in self.sources.benches:
                self.figure(f"{name} figure", typical, figures[f"spec.{name}"])
                self.figure(f"{name} figure", typical, points[0][1])
                for label, cell in (("least", least), ("greatest", greatest), ("typical at", typical_at),
                                    ("schematic", drawn)):
                    self.text(f"{name} {label}", cell, DASH)
                self.text(f"{name} worst at", worst_at, points[0][0])
                continue
            values = [value for _, value in points]
            self.figure(f"{name} least", least, min(values))
            self.figure(f"{name} greatest", greatest, max(values))
            span = report_range(self.sources, name)
            if span:
                self.compared += 2
                if not (near(least, span[0]) and near(greatest, span[1])):
                    self.problems.append(f"{name}: {least} to {greatest} against report.json's {span}")
            index = worst_of(points, row)
            if index is None:
                self.figure(f"{name} typical against report.json", typical, figures[f"spec.{name}"])
                self.text(f"{name} worst at", worst_at, DASH)
            else:
                self.figure(f"{name} worst against report.json", greatest if "max" in row else least,
                            figures[f"spec.{name}"])
                self.text(f"{name} worst at", str(printed_point(worst_at)), str(report_point(self.sources, name)))

            # typical: the worst tt point, or the typical conditions without a limit
            tt = [(where, value) for where, value in points if where[0] == "tt"]
            index = worst_of(tt, row)
            if index is None:
                vdd, temp = self.sources.nominal()
                index = next(i for i, (where, _) in enumerate(tt)
                             if all(dict(where[1]).get(key, value) == value for key, value in
                                    (("vdd", vdd), ("temp", temp))))
            where, value = tt[index]
            self.text(f"{name} typical at", str(printed_point(typical_at)), str(where))
            self.figure(f"{name} typical", typical, value)
            schematic = [value for spot, value in self.sources.schematic.get(name, []) if spot == where]
            if len(schematic) != 1:
                self.problems.append(f"{name}: {len(schematic)} schematic figures at {where}")
            else:
                self.figure(f"{name} schematic", drawn, schematic[0])

    def monte_carlo(self, rows):
        figures = self.sources.report["figures"]
        for name, row, cells in self.table_rows("Monte Carlo rows", rows, sampled=True):
            (_, figure, limit, count, least, mean, sigma, greatest, unit, statistic, worst_at, status) = cells
            self.text(f"{name} figure", figure.strip("`"), row["figure"])
            self.problems += limit_problems(limit, row)
            self.text(f"{name} samples", count, str(row["samples"]))
            self.text(f"{name} status", status, status_expected(self.sources, name))
            if row.get("statistic"):
                samples = list(self.sources.sample_logs(row).values())
                suffix = row["figure"].rsplit("_", 1)[1]
                self.text(f"{name} unit", unit.lower(), row["unit"].lower() if "unit" in row and
                          row["statistic"] != "sigma/mean" else suffix)
            else:
                samples = [value for _, value in sorted(self.sources.values[name], key=lambda item: item[0][2])]
                self.text(f"{name} unit", unit, row["unit"])
            if len(samples) != row["samples"]:
                self.problems.append(f"{name}: {len(samples)} samples in the run")
                continue
            self.figure(f"{name} least", least, min(samples))
            self.figure(f"{name} greatest", greatest, max(samples))
            self.figure(f"{name} mean", mean, statistics.mean(samples))
            self.figure(f"{name} sigma", sigma, statistics.stdev(samples))
            if row.get("statistic"):
                label, _, printed = statistic.partition(" = ")
                self.text(f"{name} statistic", label, row["statistic"])
                self.figure(f"{name} statistic against report.json", printed, figures[f"spec.{name}"])
                worst = report_point(self.sources, name)
                self.text(f"{name} worst at", str(printed_point(worst_at.split(", " + row["statistic"])[0])),
                          str(worst))
            else:
                self.text(f"{name} statistic", statistic, "every sample")
                self.figure(f"{name} worst against report.json", greatest if "max" in row else least,
                            figures[f"spec.{name}"])
                self.text(f"{name} worst at", str(printed_point(worst_at)), str(report_point(self.sources, name)))

    def definitions(self, rows):
        self.text("defined rows", ",".join(row[0].strip("`") for row in rows), ",".join(self.sources.rows))
        vdd, temp = self.sources.nominal()
        for name, figure, conditions, definition in rows:
            row = self.sources.rows.get(name.strip("`"))
            if row is None:
                continue
            self.text(f"{name} figure", figure.strip("`"), row["figure"])
            self.text(f"{name} definition", definition, row.get("about", DASH))
            if row["figure"].split(".")[0] not in self.sources.benches:
                self.text(f"{name} conditions", conditions, "layout")
                continue
            match = re.fullmatch(r"(.*) at ([-\d., ]+) C and ([\d., ]+) V", conditions)
            if not match:
                self.problems.append(f"{name}: cannot read the conditions '{conditions}'")
                continue
            at = row.get("at", {})
            for key, printed, default in (("temp", match[2], temp), ("vdd", match[3], vdd)):
                values = at.get(key, default)
                values = values if isinstance(values, list) else [values]
                self.text(f"{name} {key}", [float(word) for word in printed.split(",")],
                          [float(value) for value in values])
            corners = row.get("corners") or [corner["name"] for corner in self.sources.corners]
            self.text(f"{name} corners", match[1],
                      f"tt, {row['samples']} samples" if row.get("samples") else ", ".join(corners))

    def schematic_runs(self, rows):
        records = self.sources.schematic_runs
        self.text("schematic runs", len(rows), len(records))
        for cells, record in zip(rows, records):
            self.text("schematic folder", cells[0], record["folder"])
            self.text("schematic benches", cells[1], ", ".join(record["benches"]))
            self.text("schematic command", cells[2].strip("`"), record["command"])

        # a bench run at one point only runs at its rows' worst tt point
        for record in records:
            if not record["at"]:
                continue
            for bench in record["benches"]:
                for name, row in self.sources.rows.items():
                    if row["figure"].split(".")[0] != bench or row.get("samples"):
                        continue
                    tt = [(where, value) for where, value in self.sources.values[name] if where[0] == "tt"]
                    where = tt[worst_of(tt, row)][0]
                    self.text(f"{bench} schematic point", tuple(sorted(record["at"].items())), where[1])

    # 5
    def size(self, rows):
        size = re.search(r"SIZE (\S+) BY (\S+) ;", self.sources.lef)
        figures = self.sources.report["figures"]
        table = {row[0]: row[1:] for row in rows}
        self.text("width", table.get("Width", [""])[0], size[1])
        self.text("height", table.get("Height", [""])[0], size[2])
        self.figure("area", table.get("Area", [""])[0], figures[f"{NAME}.area_um2"])
        self.figure("area from the LEF", table.get("Area", [""])[0], float(size[1]) * float(size[2]))
        area = next(row for row in self.sources.rows.values() if row["figure"] == f"{NAME}.area_um2")
        cells = table.get(f"Stretch row `{area['name']}`", ["", "", ""])
        self.problems += limit_problems(cells[0], area)
        self.text("area status", cells[2], self.sources.notes[area["name"]][0])
        if "Wiring capacitance" in table:
            self.figure("wiring", table["Wiring capacitance"][0], figures[f"{NAME}.wiring_fF"])
        known = {"Width", "Height", "Area", "Wiring capacitance", f"Stretch row `{area['name']}`"}
        for label in set(table) - known:
            self.problems.append(f"size table: nothing checks the line {label}")

    def lef_pins(self, rows):
        self.text("LEF pins", ",".join(row[0] for row in rows), ",".join(self.sources.ports))
        for pin, layer, use, direction, rectangle in rows:
            block = re.search(rf"(?ms)^\s*PIN {pin}\s*$(.*?)^\s*END {pin}\s*$", self.sources.lef)[1]
            self.text(f"{pin} layer", layer, ", ".join(dict.fromkeys(re.findall(r"LAYER (\S+) ;", block))))
            self.text(f"{pin} use", use, re.search(r"USE (\S+) ;", block)[1])
            self.text(f"{pin} direction", direction, re.search(r"DIRECTION (\S+) ;", block)[1])
            self.text(f"{pin} rectangle", rectangle,
                      "; ".join(" ".join(rect) for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)))

    # 6
    def checks(self, rows):
        checks = self.sources.report["checks"]
        self.text("checks", ",".join(row[0] for row in rows), ",".join(checks))
        for name, status, seconds, notes in rows:
            check = checks.get(name, {})
            self.text(f"{name} status", status, check.get("status"))
            self.figure(f"{name} seconds", seconds, check.get("seconds", math.nan))
            expected = DASH if name == "spec" else "; ".join(check.get("notes", [])) or DASH
            self.text(f"{name} notes", notes, expected)

    def check_items(self, rows):
        expected = [[name, item["name"], item["status"], item["text"]]
                    for name, check in self.sources.report["checks"].items() if name not in ("spec", "faults")
                    for item in check.get("items", [])]
        self.text("check items", len(rows), len(expected))
        for printed, source in zip(rows, expected):
            self.text(f"{source[0]} {source[1]}", printed, source)

    def faults(self, rows):
        expected = [[item["name"], item["status"], item["text"]]
                    for item in self.sources.report["checks"]["faults"]["items"]]
        self.text("faults", len(rows), len(expected))
        for printed, source in zip(rows, expected):
            self.text(f"fault {source[0]}", printed, source)

    # 7
    def stretch_missed(self, rows):
        missed = [name for name, row in self.sources.rows.items()
                  if row.get("stretch") and self.sources.notes.get(name, ("",))[0] == "missed"]
        self.text("stretch rows missed", ",".join(row[0].strip("`") for row in rows), ",".join(missed))
        for name, limit, result in rows:
            row = self.sources.rows.get(name.strip("`"))
            if row:
                self.problems += limit_problems(limit, row)
                self.text(f"{name} result", result, self.sources.notes[row["name"]][1])

    def pending(self, rows):
        expected = [(item, reason.strip()) for item, reason in self.sources.pending]
        self.text("pending rows", [row[0].strip("`") for row in rows], [item for item, _ in expected])
        for (item, reason), (source, text) in zip(rows, expected):
            self.text(f"pending {source}", reason, text)

    # prose holds no figure that a table does not tie to its source
    def prose(self, markdown):
        vdd, temp = self.sources.nominal()
        allowed = {vdd, temp}
        for row in self.sources.rows.values():
            for values in row.get("at", {}).values():
                allowed |= {float(value) for value in (values if isinstance(values, list) else [values])}
            allowed.add(float(row.get("samples", 0)))
            allowed |= {float(row[key]) for key in ("min", "max") if key in row}
            if row.get("statistic") == "sigma/mean" and "max" in row:
                allowed.add(round(100 * row["max"], 9))
        allowed |= set(map(float, range(0, 10)))
        for line in markdown.split("\n"):
            if line.startswith(("|", "#", "<!--")) or not line.strip():
                continue
            # a section number and a commit's short hash, which may be all digits, are no figures
            words = re.sub(r"Sections? [\d.]+(?: to [\d.]+)?|\bcommit [0-9a-f]{7,40}\b", "", line)
            for found in NUMBER.findall(words):
                if float(found) not in allowed:
                    self.problems.append(f"a figure {found} in the prose: '{line[:80]}'")

    # the opening names every row that the run misses
    def missed_rows(self, markdown):
        match = re.search(r"meets its rows at the (\w+) corners and in the mismatch Monte Carlo without a trim"
                          r"(?:, except (.*?), which it misses \(Section 3\))?\.", markdown)
        if not match:
            self.problems.append("the datasheet does not say which rows the block meets without a trim")
            return
        self.text("corners", match[1], COUNT_WORDS.get(len(self.sources.corners)))
        missed = [name for name, row in self.sources.rows.items()
                  if not row.get("stretch") and self.sources.items.get(name, {}).get("status") == "fail"]
        printed = re.findall(r"`(\w+)`", match[2] or "")
        self.text("rows missed", sorted(printed), sorted(missed))

    # the Monte Carlo section's limits are those of its rows
    def monte_carlo_words(self, markdown):
        match = re.search(r"judged over the fixed-seed mismatch samples at tt, drawn from the kit's mismatch models, "
                          r"with no process parameter drawn\. .*?VREF's spread fails the (\S+) % limit and some "
                          r"start-ups at (\S+) C, (\S+) V fail (\S+) (\w+), because", markdown)
        if not match:
            self.problems.append("the Monte Carlo section does not say that it draws mismatch alone")
            return
        spread = next(row for row in self.sources.rows.values() if row.get("statistic") == "sigma/mean")
        start = self.sources.rows["startup_mc"]
        self.figure("spread limit in %", match[1], 100 * spread["max"])
        self.figure("start-up temperature", match[2], start["at"]["temp"])
        self.figure("start-up supply", match[3], start["at"]["vdd"])
        self.figure("start-up limit", match[4], start["max"])
        self.text("start-up unit", match[5], start["unit"])


COUNT_WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine"}


# ============================================================================
# Tests
# ============================================================================

class Datasheet(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        if SCRATCH.exists():
            shutil.rmtree(SCRATCH)
        SCRATCH.mkdir(parents=True)
        cls.out = SCRATCH / "doc"
        cls.done = generate(RUN, cls.out)
        cls.markdown = (cls.out / f"{NAME}_datasheet.md").read_text() if cls.done.returncode == 0 else ""

    def setUp(self):
        self.assertEqual(self.done.returncode, 0, self.done.stderr)

    def copy_run(self, name, report):
        """A run folder that shares the run's benches and holds its own report.json."""
        folder = SCRATCH / name
        folder.mkdir()
        (folder / "spec").symlink_to(RUN.resolve() / "spec")
        (folder / "report.json").write_text(report)
        return folder

    def test_every_figure_matches_the_run(self):
        checker = Checker(Sources(RUN))
        problems = checker.check(self.markdown)
        self.assertEqual(problems, [])
        self.assertGreater(checker.compared, 400)

    def test_first_line_names_the_run(self):
        first = self.markdown.split("\n")[0]
        self.assertIn("Generated by tools/datasheet.py", first)
        self.assertIn(f"`signoff run {CONFIG}`", first)
        commit = COMMIT or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=PROJECT,
                                          capture_output=True, text=True).stdout.strip()
        self.assertIn(f"commit {commit} ", first)

    def test_pictures_are_small_pngs(self):
        names = re.findall(rf"\]\(({NAME}_datasheet/\w+\.png)\)", self.markdown)
        self.assertEqual(len(names), 7)
        for name in names:
            data = (self.out / name).read_bytes()
            self.assertTrue(data.startswith(b"\x89PNG\r\n\x1a\n"), name)
            self.assertLess(len(data), 100_000, name)

    def test_figure_one_digit_off_fails(self):
        printed = next(row for header, rows in tables(self.markdown) if header[:3] == ("Row", "Limit", "Least")
                       for row in rows if row[0] == "`supply_current`")[4]
        decimals = len(printed.split(".")[1]) if "." in printed else 0
        for step, must_pass in ((0, True), (1, False), (-1, False)):
            with self.subTest(step=step):
                report = json.loads((RUN / "report.json").read_text())
                report["figures"]["spec.supply_current"] = float(printed) + step * 10 ** -decimals
                folder = self.copy_run(f"run_off_{step + 1}", json.dumps(report))
                problems = Checker(Sources(folder)).check(self.markdown)
                if must_pass:
                    self.assertEqual(problems, [])
                else:
                    self.assertTrue(any("supply_current" in problem for problem in problems), problems)
                    done = generate(folder, SCRATCH / f"doc_off_{step + 1}")
                    self.assertEqual(done.returncode, 2)
                    self.assertIn("supply_current", done.stderr)

    def test_prose_figure_past_a_limit_fails(self):
        for figure, must_pass in (("100", True), ("101", False)):
            with self.subTest(figure=figure):
                markdown = self.markdown.replace("## 4 Typical curves\n",
                                                 f"## 4 Typical curves\n\nEach start-up ends within {figure} us.\n")
                problems = Checker(Sources(RUN)).check(markdown)
                if must_pass:
                    self.assertEqual(problems, [])
                else:
                    self.assertIn(f"a figure {figure} in the prose: 'Each start-up ends within {figure} us.'",
                                  problems)

    def test_commit_of_digits_is_no_figure(self):
        commit = re.search(r"at commit ([0-9a-f]+), on the netlist", self.markdown)[1]
        for text, must_pass in (("at commit 8290667, on the netlist", True),
                                ("at commit 8290667, 101 us, on the netlist", False)):
            with self.subTest(text=text):
                problems = Checker(Sources(RUN)).check(self.markdown.replace(f"at commit {commit}, on the netlist",
                                                                             text))
                if must_pass:
                    self.assertEqual(problems, [])
                else:
                    self.assertEqual([problem.split(" in the prose")[0] for problem in problems], ["a figure 101"])

    def test_missed_rows_are_named(self):
        sources = Sources(RUN)
        missed = sorted(name for name, item in sources.items.items()
                        if item["status"] == "fail" and not sources.rows.get(name, {}).get("stretch"))
        self.assertGreater(len(missed), 0, "the run misses no row, so this case tests nothing")
        opening = re.search(r"without a trim(, except (.*?), which it misses \(Section 3\))\.",
                            self.markdown)
        self.assertIsNotNone(opening)
        self.assertEqual(sorted(re.findall(r"`(\w+)`", opening[2])), missed)
        problems = Checker(Sources(RUN)).check(self.markdown.replace(opening[1], ""))
        self.assertTrue(any(problem.startswith("rows missed") for problem in problems), problems)

    def test_all_rows_met_names_none(self):
        report = json.loads((RUN / "report.json").read_text())
        for item in report["checks"]["spec"]["items"]:
            item["status"] = "pass"
        folder = self.copy_run("run_all_met", json.dumps(report))
        done = generate(folder, SCRATCH / "doc_all_met")
        self.assertEqual(done.returncode, 0, done.stderr)
        markdown = (SCRATCH / "doc_all_met" / f"{NAME}_datasheet.md").read_text()
        self.assertIn("meets its rows at the five corners and in the mismatch Monte Carlo without a trim. ", markdown)
        self.assertNotIn("which it misses", markdown)
        problems = Checker(Sources(folder)).check(markdown)
        self.assertFalse(any(problem.startswith(("rows missed", "the datasheet does not say")) for problem in problems),
                         problems)
        problems = Checker(Sources(RUN)).check(markdown)
        self.assertTrue(any(problem.startswith("rows missed") for problem in problems), problems)

    def test_monte_carlo_words_match_the_limits(self):
        self.assertIn("The rows below are judged over the fixed-seed mismatch samples at tt, drawn from the kit's "
                      "mismatch models, with no process parameter drawn.", self.markdown)
        for old, new, label in (("fails the 3 % limit", "fails the 4 % limit", "spread limit in %"),
                                ("fail 100 us", "fail 101 us", "start-up limit"),
                                ("start-ups at -40 C", "start-ups at 27 C", "start-up temperature")):
            with self.subTest(new=new):
                self.assertIn(old, self.markdown)
                problems = Checker(Sources(RUN)).check(self.markdown.replace(old, new))
                self.assertTrue(any(problem.startswith(label) for problem in problems), problems)
        problems = Checker(Sources(RUN)).check(self.markdown.replace("with no process parameter drawn",
                                                                     "with process drawn"))
        self.assertIn("the Monte Carlo section does not say that it draws mismatch alone", problems)

    def test_report_without_spec_fails(self):
        report = json.loads((RUN / "report.json").read_text())
        del report["checks"]["spec"]
        folder = self.copy_run("run_no_spec", json.dumps(report))
        done = generate(folder, SCRATCH / "doc_no_spec")
        self.assertEqual(done.returncode, 2)
        self.assertIn("no spec section", done.stderr)
        with self.assertRaises(ValueError):
            Sources(folder)

    def test_garbled_report_fails(self):
        folder = self.copy_run("run_garbled", (CASES / "datasheet_report_garbled.json").read_text())
        done = generate(folder, SCRATCH / "doc_garbled")
        self.assertEqual(done.returncode, 2)
        self.assertIn("garbled", done.stderr)
        with self.assertRaises(json.JSONDecodeError):
            Sources(folder)

    def test_missing_run_folder_fails(self):
        done = generate(SCRATCH / "no_run", SCRATCH / "doc_no_run")
        self.assertEqual(done.returncode, 2)
        self.assertIn("no run folder", done.stderr)
        self.assertFalse((SCRATCH / "doc_no_run" / f"{NAME}_datasheet.md").exists())

    def test_missing_curve_fails(self):
        folder = SCRATCH / "run_no_curve"
        (folder / "spec").mkdir(parents=True)
        shutil.copy(RUN / "report.json", folder)
        for child in (RUN / "spec").iterdir():
            if child.name != "noise":
                (folder / "spec" / child.name).symlink_to(child.resolve())
        for run in (RUN / "spec" / "noise").iterdir():
            (folder / "spec" / "noise" / run.name).mkdir(parents=True)
            for path in run.iterdir():
                if not (run.name.startswith("tt_") and path.name == "noise.dat"):
                    (folder / "spec" / "noise" / run.name / path.name).symlink_to(path.resolve())
        done = generate(folder, SCRATCH / "doc_no_curve")
        self.assertEqual(done.returncode, 2)
        self.assertIn("noise.dat", done.stderr)

    def test_missing_schematic_runs_fail(self):
        done = generate(RUN, SCRATCH / "doc_no_schematic", schematic=SCRATCH / "no_schematic")
        self.assertEqual(done.returncode, 2)
        self.assertIn("runs.json", done.stderr)


class Worst(unittest.TestCase):
    """The worst-point pickers of the generator and of this test, in both orders."""

    def test_generator_picks_the_worst_in_both_orders(self):
        tool = load_tool()
        low, high = ("a", 1.0), ("b", 2.0)
        for points in ([low, high], [high, low]):
            with self.subTest(points=points):
                self.assertEqual(tool.pick_worst(points, None, 5.0), high)
                self.assertEqual(tool.pick_worst(points, 0.5, None), low)
                self.assertEqual(tool.pick_worst(points, 0.0, 2.5), high)
                self.assertIsNone(tool.pick_worst(points, None, None))

    def test_generator_keeps_the_first_of_equals(self):
        tool = load_tool()
        self.assertEqual(tool.pick_worst([("a", 0.0), ("b", 0.0)], None, 100.0), ("a", 0.0))

    def test_checker_picks_the_worst_in_both_orders(self):
        for values, maximum, minimum in (([1.0, 2.0], 1, 0), ([2.0, 1.0], 0, 1)):
            points = [(None, value) for value in values]
            self.assertEqual(worst_of(points, {"max": 5}), maximum)
            self.assertEqual(worst_of(points, {"min": 0}), minimum)

    def test_printed_precision(self):
        self.assertTrue(same("151.3", 151.28))
        self.assertFalse(same("151.3", 151.36))
        self.assertFalse(same("151.3", 151.24))
        self.assertTrue(same("0", -0.0001))
        tool = load_tool()
        self.assertEqual(tool.decimals_for(151.28, 500), 1)
        self.assertEqual(tool.decimals_for(0.63, 0.7), 2)
        self.assertEqual(tool.decimals_for(0.0, 100), 0)


class Words(unittest.TestCase):
    """The generator's sentences that depend on the configuration and the run."""

    CORNERS = [{"name": name} for name in ("tt", "ff", "ss", "fs", "sf")]
    SPREAD  = {"name": "spread", "figure": "dc.vref_mv", "statistic": "sigma/mean", "max": 0.03, "samples": 40}
    START   = {"name": "start", "figure": "startup.settle_us", "samples": 40, "max": 100, "unit": "us",
               "at": {"temp": -40, "vdd": 0.9}}

    def test_mismatch_sentence_gives_the_limits(self):
        text = load_tool().mismatch_sentence({"corner": self.CORNERS, "spec": [self.SPREAD, self.START]})
        self.assertIn("covered by the five corners", text)
        self.assertIn("fails the 3 % limit and some start-ups at -40 C, 0.9 V fail 100 us,", text)

    def test_mismatch_sentence_without_its_rows_fails(self):
        tool = load_tool()
        for spec in ([self.SPREAD], [self.START], [dict(self.SPREAD, max="3 %"), self.START],
                     [self.SPREAD, {key: value for key, value in self.START.items() if key != "max"}],
                     [self.SPREAD, dict(self.START, at={"temp": [-40, 27], "vdd": 0.9})]):
            with self.subTest(spec=spec):
                with self.assertRaises(tool.RunError):
                    tool.mismatch_sentence({"corner": self.CORNERS, "spec": spec})

    def test_trim_sentence_names_missed_rows_and_no_stretch_row(self):
        tool = load_tool()
        config = {"corner": self.CORNERS}
        met, open_, stretch, missed = (["`a`", "met"], ["`b`", "missed, open"], ["`c`", "missed, stretch"],
                                       ["`d`", "missed"])
        for lines, words in (([met, stretch], "without a trim."),
                             ([open_, met, stretch], "without a trim, except `b`, which it misses (Section 3)."),
                             ([missed, open_], "without a trim, except `d` and `b`, which it misses (Section 3)."),
                             ([open_, missed], "without a trim, except `b` and `d`, which it misses (Section 3).")):
            with self.subTest(lines=lines):
                self.assertTrue(tool.trim_sentence(config, lines).endswith(words), tool.trim_sentence(config, lines))


if __name__ == "__main__":
    unittest.main()
