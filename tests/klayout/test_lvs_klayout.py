#!/usr/bin/env python3
# ============================================================================
# test_lvs_klayout.py: unit tests of the KLayout LVS check
# ============================================================================

import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

from cases import add_cases, run_all

ROOT       = Path(__file__).resolve().parents[2]
CHECK      = ROOT / "checks" / "lvs_klayout.py"
CASE_FILES = ROOT / "tests" / "cases"

CELL = "vref_nmirror"
GDS  = ROOT / "build" / "gds" / f"{CELL}.gds"
CDL  = ROOT / "build" / "cdl" / f"{CELL}.cdl"

PASS_LINE     = f"lvs_klayout: {CELL}: netlists match"
MISMATCH_LINE = f"lvs_klayout: {CELL}: FAIL: netlists do not match"


# ----------------------------------------------------------------------------
# CDL copies
# ----------------------------------------------------------------------------

def device_lines(lines):
    return [index for index, line in enumerate(lines) if line.startswith("M")]


def widen(text):
    """The first device 10 % wider."""
    lines = text.splitlines()
    index = device_lines(lines)[0]
    width = re.search(r" w=([0-9.]+)u ", lines[index])
    wider = f" w={float(width.group(1)) * 1.1:g}u "
    lines[index] = lines[index].replace(width.group(0), wider)
    return "\n".join(lines) + "\n"


def swap_gate_and_drain(text):
    """Gate and drain nets exchanged on the first device that is not a diode.

    Drain and source of a MOS device are interchangeable in the compare, so
    a swap of those two would not be a change.
    """
    lines = text.splitlines()
    for index in device_lines(lines):
        fields = lines[index].split()
        if fields[1] != fields[2]:
            fields[1], fields[2] = fields[2], fields[1]
            lines[index] = " ".join(fields)
            return "\n".join(lines) + "\n"
    raise AssertionError(f"{CDL} has no device with drain and gate apart")


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# Each case names its CDL (a copy, an edited copy or none), an optional
# stand-in deck, the exit status it must give and text that must appear
# (stdout for status 0 and 1, stderr for 2).
CASES = {
    "lvs_match":         ("copy",    None,                 0, [PASS_LINE]),
    "lvs_width_changed": ("widened", None,                 1, [MISMATCH_LINE]),
    "lvs_nets_swapped":  ("swapped", None,                 1, [MISMATCH_LINE]),
    "lvs_missing_cdl":   ("absent",  None,                 2, ["no CDL file"]),
    "lvs_missing_gds":   ("copy",    None,                 2, ["no GDS file"]),
    "lvs_no_verdict":    ("copy",    "lvs_deck_silent.py", 2, ["no verdict in the deck's log"]),
    "lvs_deck_crash":    ("copy",    "lvs_deck_crash.py",  2, ["deck exited with status 3"]),
}


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

class LvsCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.missing = [str(path) for path in (GDS, CDL) if not path.is_file()]
        cls.results = {}
        if cls.missing:
            return

        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        original = CDL.read_text()
        cls.edits = {"widened": widen(original), "swapped": swap_gate_and_drain(original)}

        def inputs(name):
            cdl, deck, _, _ = CASES[name]
            case = folder / name
            case.mkdir()
            gds = case / f"{CELL}.gds"
            if name != "lvs_missing_gds":
                shutil.copyfile(GDS, gds)
            netlist = case / f"{CELL}.cdl"
            if cdl == "copy":
                shutil.copyfile(CDL, netlist)
            elif cdl != "absent":
                netlist.write_text(cls.edits[cdl])
            command = [sys.executable, str(CHECK), str(gds), str(netlist), CELL, str(case / "run")]
            if deck:
                command += ["--deck", str(CASE_FILES / deck)]
            return command

        commands = {name: inputs(name) for name in CASES}

        # Each deck run takes a few seconds in KLayout.
        cls.results = run_all(commands, workers=4, seconds=900)

    @classmethod
    def tearDownClass(cls):
        if hasattr(cls, "folder"):
            cls.folder.cleanup()

    def check_case(self, name):
        if self.missing:
            self.fail(f"views missing, run make views first: {', '.join(self.missing)}")
        _, _, status, fragments = CASES[name]
        result = self.results[name]
        shown = f"\nstdout:\n{result.stdout}\nstderr:\n{result.stderr}"

        # A copy of a cell that already fails to match shows nothing.
        if status == 1:
            base = self.results["lvs_match"]
            self.assertEqual(base.returncode, 0,
                             f"the unedited copy does not match either\n{base.stdout}{base.stderr}")

        self.assertEqual(result.returncode, status, shown)
        stream = result.stderr if status == 2 else result.stdout
        for fragment in fragments:
            self.assertIn(fragment, stream, shown)
        if status != 0:
            self.assertNotIn(PASS_LINE, result.stdout, shown)

    def test_edits_change_the_cdl(self):
        if self.missing:
            self.fail(f"views missing, run make views first: {', '.join(self.missing)}")
        original = CDL.read_text()
        for edit, text in self.edits.items():
            changed = [pair for pair in zip(original.splitlines(), text.splitlines())
                       if pair[0] != pair[1]]
            self.assertEqual(len(changed), 1, f"{edit}: {changed}")


class ShortedDevices(unittest.TestCase):
    def setUp(self):
        sys.path.insert(0, str(CHECK.parent))
        import lvs_klayout
        self.check = lvs_klayout

    def test_only_a_device_on_one_net_is_left_out(self):
        text = ("* cell\n.subckt c G D VSS\n"
                "MD1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=4u ng=1\n"
                "MM7 VSS G VSS VSS sg13_hv_nmos w=1u l=4u ng=1\n"
                ".ends c\n")
        kept, shorted = self.check.shorted_left_out(text)
        self.assertEqual(shorted, ["MD1 VSS VSS VSS VSS sg13_hv_nmos w=1u l=4u ng=1"])
        self.assertIn("\nMM7 VSS G VSS VSS", kept)
        self.assertIn("* left out, every terminal on one net: MD1", kept)

    def test_garbled_device_line_fails(self):
        for line in ("MM7 D G S sg13_hv_nmos w=1u", "MM7 D G S w=1u l=4u", "MM7"):
            with self.assertRaises(self.check.CheckError, msg=line):
                self.check.shorted_left_out(f".subckt c D G S\n{line}\n.ends c\n")


add_cases(LvsCheck, CASES)


if __name__ == "__main__":
    unittest.main()
