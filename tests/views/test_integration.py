#!/usr/bin/env python3
# ============================================================================
# test_integration.py: vref's LEF placed and routed in OpenROAD
# ============================================================================

import os
import re
import shutil
import subprocess
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
SCRIPT  = ROOT / "tests" / "openroad" / "integrate.tcl"
LEF     = ROOT / "build" / "lef" / "vref.lef"
SCRATCH = ROOT / "build" / "integration"

WORKERS = 2
SECONDS = 900

# ----------------------------------------------------------------------------
# Copies of the LEF
# ----------------------------------------------------------------------------


def drop_pins(text, names):
    for name in names:
        text, count = re.subn(rf"^\s*PIN {name}\s*\n.*?^\s*END {name}\s*\n", "",
                              text, flags=re.S | re.M)
        if count != 1:
            raise ValueError(f"the LEF has no single pin {name}")
    return text


def obstruction_span(lines):
    """Indices of the OBS line and of the END that closes it."""
    start = next((i for i, line in enumerate(lines) if line.split()[:1] == ["OBS"]), None)
    if start is None:
        raise ValueError("the LEF has no OBS section")
    end = next(i for i in range(start + 1, len(lines)) if lines[i].split()[:1] == ["END"])
    return start, end


def drop_obstruction_layer(text, layer):
    lines = text.splitlines(keepends=True)
    start, end = obstruction_span(lines)
    kept, skip, dropped = [], False, 0
    for i, line in enumerate(lines):
        words = line.split()
        if start < i < end and words[:1] == ["LAYER"]:
            skip = words[1] == layer
        if skip and start < i < end:
            dropped += 1
            continue
        kept.append(line)
    if dropped == 0:
        raise ValueError(f"the LEF has no obstruction on {layer}")
    return "".join(kept)


def garble(text):
    """The first RECT of the first pin with a word in place of a number."""
    match = re.search(r"^(\s*RECT\s+\S+\s+\S+\s+)(\S+)", text, flags=re.M)
    if match is None:
        raise ValueError("the LEF has no RECT")
    return text[:match.start(2)] + "garbled" + text[match.end(2):]


def size_of(text):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, flags=re.M)
    if match is None:
        raise ValueError("the LEF has no SIZE")
    return float(match.group(1)), float(match.group(2))


def widen_cutback(text, layer, extra):
    """Every obstruction edge on the layer inside the block moved back by extra."""
    width, height = size_of(text)
    lines = text.splitlines(keepends=True)
    start, end = obstruction_span(lines)
    current, moved = None, 0
    for i in range(start + 1, end):
        words = lines[i].split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            xl, yl, xh, yh = (float(value) for value in words[1:5])
            box = [xl + extra if xl > 0 else xl, yl + extra if yl > 0 else yl,
                   xh - extra if xh < width else xh, yh - extra if yh < height else yh]
            moved += box != [xl, yl, xh, yh]
            indent = lines[i][:len(lines[i]) - len(lines[i].lstrip())]
            lines[i] = f"{indent}RECT {' '.join(f'{value:.3f}' for value in box)} ;\n"
    if moved == 0:
        raise ValueError(f"no obstruction edge on {layer} lies inside the block")
    return "".join(lines)


def shorten_straps(text, names, length, cutback=0.3):
    """The supply straps cut to length from their left end, and the Metal5
    obstruction closed over the part taken away."""
    lines = text.splitlines(keepends=True)
    pin, covers = None, []
    for i, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] == ["END"] and words[1:2] == [pin]:
            pin = None
        elif words[:1] == ["RECT"] and pin in names:
            xl, yl, xh, yh = (float(value) for value in words[1:5])
            indent = line[:len(line) - len(line.lstrip())]
            lines[i] = f"{indent}RECT {xl:.3f} {yl:.3f} {xl + length:.3f} {yh:.3f} ;\n"
            covers.append(f"            RECT {xl + length + cutback:.3f} {yl - cutback:.3f} "
                          f"{xh:.3f} {yh + cutback:.3f} ;\n")
    if len(covers) != len(names):
        raise ValueError(f"the LEF has not one strap each for {', '.join(names)}")
    start, end = obstruction_span(lines)
    layer = next((i for i in range(start, end) if lines[i].split() == ["LAYER", "Metal5", ";"]), None)
    if layer is None:
        raise ValueError("the LEF has no obstruction on Metal5")
    return "".join(lines[:layer + 1] + covers + lines[layer + 1:])


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# name: (copy of the LEF or None for the built one, offsets or None for all
# eight, exit status, patterns that must be printed). A failing copy runs at
# few offsets, because its fault lies in the LEF and not in the placement.
CASES = {
    "built": (None, None, 0, [
        r"^integrate: 8 of 8 offsets passed: pass$",
    ]),
    "no_power_pins": (lambda text: drop_pins(text, ["VDD", "VSS"]), "0 7", 1, [
        r"^integrate: offset 0: vref has no pin VDD$",
        r"^integrate: offset 0: vref has no pin VSS$",
        r"^integrate: offset 7: no via of the grid lands on the VDD strap of vref$",
        r"^integrate: 2 of 2 offsets failed: FAIL$",
    ]),
    "no_metal5_obstruction": (lambda text: drop_obstruction_layer(text, "Metal5"), "0 7", 1, [
        r"^integrate: offset 0: Metal5 leaves [\d.]+ um2 of vref open to routing",
        r"^integrate: offset 7: Metal5 leaves [\d.]+ um2 of vref open to routing",
        r"^integrate: 2 of 2 offsets failed: FAIL$",
    ]),
    "garbled": (garble, "0 7", 1, [
        r"LEFPARS.*on token garbled",
        r"^integrate: offset 0: the LEF .* cannot be read",
        r"^integrate: 2 of 2 offsets failed: FAIL$",
    ]),
    "cutback_past_limit": (lambda text: widen_cutback(text, "Metal5", 0.05), "0", 1, [
        r"^integrate: offset 0: Metal5 leaves [\d.]+ um2 of vref open to routing, farther than 0.30 um",
        r"^integrate: 1 of 1 offsets failed: FAIL$",
    ]),
    # straps narrower than one stripe pitch, which only some offsets connect
    "straps_55um": (lambda text: shorten_straps(text, ["VDD", "VSS"], 55.0), "3 4", 1, [
        r"^integrate: offset 3 x=68\.35 um: TopVia1 on VDD 1, VSS 1, .*: pass$",
        r"^integrate: offset 4: no via of the grid lands on the VDD strap of vref$",
        r"^\[ERROR PSM-0069\] Check connectivity failed on VDD\.$",
        r"^integrate: 1 of 2 offsets failed: FAIL$",
    ]),
}

# name: (LEF path relative to the case folder, offsets, patterns)
REFUSED = {
    "missing_lef": ("absent.lef", "0", [r"^integrate: cannot run: .*absent\.lef cannot be read$"]),
    "offset_past_range": (None, "8", [r"^integrate: cannot run: offset '8' is not one of 0 to 7$"]),
    "no_offsets": (None, "", [r"^integrate: cannot run: INTEGRATE_OFFSETS names no offset$"]),
}


def run_case(lef, offsets, folder):
    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment.update(VREF_LEF=str(lef), INTEGRATE_WORK=str(folder))
    environment.pop("INTEGRATE_OFFSETS", None)
    environment.pop("INTEGRATE_OFFSET", None)
    if offsets is not None:
        environment["INTEGRATE_OFFSETS"] = offsets
    command = ["openroad", "-exit", "-no_init", "-no_splash", str(SCRIPT)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=SECONDS)
    (folder / "integrate.out").write_text(result.stdout + result.stderr)
    return result


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------


class Integration(unittest.TestCase):
    """Every case runs once, two at a time, before the tests read them."""

    @classmethod
    def setUpClass(cls):
        if shutil.which("openroad") is None:
            raise AssertionError("openroad is not on PATH")
        if not LEF.is_file():
            raise AssertionError(f"{LEF} is missing: run make first")
        if SCRATCH.exists():
            shutil.rmtree(SCRATCH)

        text = LEF.read_text()
        jobs = {}
        for name, (change, offsets, _, _) in CASES.items():
            folder = SCRATCH / name
            folder.mkdir(parents=True)
            lef = LEF
            if change is not None:
                lef = folder / "vref.lef"
                lef.write_text(change(text))
            jobs[name] = (lef, offsets, folder)
        for name, (relative, offsets, _) in REFUSED.items():
            folder = SCRATCH / name
            folder.mkdir(parents=True)
            jobs[name] = (folder / relative if relative else LEF, offsets, folder)

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {name: pool.submit(run_case, *job) for name, job in jobs.items()}
            cls.results = {name: future.result() for name, future in futures.items()}

    def check(self, name, status, patterns):
        result = self.results[name]
        output = result.stdout + result.stderr
        log = f"{name} printed:\n{output}"
        self.assertEqual(result.returncode, status, log)
        for pattern in patterns:
            self.assertRegex(output, re.compile(pattern, re.M), log)
        lines = [line for line in result.stdout.splitlines() if line.startswith("integrate: ")]
        self.assertTrue(lines, log)
        if status != 2:
            self.assertNotIn("cannot run", output, log)
            self.assertNotIn("no verdict", output, log)
            self.assertRegex(lines[-1], r"offsets (passed: pass|failed: FAIL)$", log)
        return result.stdout

    def test_built(self):
        stdout = self.check("built", *CASES["built"][2:])
        print("".join(line + "\n" for line in stdout.splitlines() if line.startswith("integrate: ")), end="")
        for index in range(8):
            self.assertRegex(stdout, re.compile(
                rf"^integrate: offset {index} x=[\d.]+ um: TopVia1 on VDD [1-9]\d*, VSS [1-9]\d*, "
                r"VREF joined, opens 0, shapes over block 0, violations 0: pass$", re.M))
        self.assertEqual(stdout.count("[INFO PSM-0040] All shapes on net VDD are connected."), 8)
        self.assertEqual(stdout.count("[INFO PSM-0040] All shapes on net VSS are connected."), 8)
        self.assertEqual(stdout.count("[INFO DRT-0199]   Number of violations = 0."), 8)

    def test_no_power_pins(self):
        self.check("no_power_pins", *CASES["no_power_pins"][2:])

    def test_no_metal5_obstruction(self):
        stdout = self.check("no_metal5_obstruction", *CASES["no_metal5_obstruction"][2:])
        self.assertNotIn("has no pin", stdout)

    def test_garbled(self):
        self.check("garbled", *CASES["garbled"][2:])

    def test_cutback_past_limit(self):
        stdout = self.check("cutback_past_limit", *CASES["cutback_past_limit"][2:])
        self.assertNotIn("has no pin", stdout)

    def test_straps_55um(self):
        self.check("straps_55um", *CASES["straps_55um"][2:])

    def test_missing_lef(self):
        self.check("missing_lef", 2, REFUSED["missing_lef"][2])

    def test_offset_past_range(self):
        self.check("offset_past_range", 2, REFUSED["offset_past_range"][2])

    def test_no_offsets(self):
        self.check("no_offsets", 2, REFUSED["no_offsets"][2])


if __name__ == "__main__":
    unittest.main()
