#!/usr/bin/env python3
# ============================================================================
# lvs_klayout.py: one cell through the kit's KLayout LVS deck
# ============================================================================

import argparse
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

TOOL       = "lvs_klayout"
TIME_LIMIT = 600
KIT_DECK   = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"

MATCH    = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's deck cannot be found")
    return Path(root) / KIT_DECK


def check_inputs(args):
    for what, path in (("GDS", args.gds), ("CDL", args.cdl), ("deck", args.deck)):
        if not path.is_file():
            raise CheckError(f"no {what} file {path}")

    # A stale log could hold an old verdict, so the folder must start empty.
    # It is cleared by the caller, never here, to avoid deleting whatever a
    # wrong path points at.
    if args.run.exists() and (not args.run.is_dir() or any(args.run.iterdir())):
        raise CheckError(f"run folder {args.run} is not an empty folder")
    args.run.mkdir(parents=True, exist_ok=True)


# ----------------------------------------------------------------------------
# Schematic side
# ----------------------------------------------------------------------------

def shorted_left_out(text):
    """The CDL with every device line whose four nets are one net commented
    out, and those lines.

    The deck purges such devices, the dummies, from the layout netlist and
    not from the schematic, so a schematic that keeps them never matches.
    They are left out here to compare both sides alike.
    """
    kept, shorted = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1] in ("M", "m"):
            fields = line.split()
            if len(fields) < 6 or "=" in "".join(fields[1:6]):
                raise CheckError(f"line {number} is not a device line with four nets and a model: {line}")
            if len(set(fields[1:5])) == 1:
                shorted.append(line)
                line = "* left out, every terminal on one net: " + line
        kept.append(line)
    return "\n".join(kept) + "\n", shorted


# ----------------------------------------------------------------------------
# Deck run
# ----------------------------------------------------------------------------

def run_deck(args, schematic):
    command = [
        sys.executable, str(args.deck.resolve()),
        "--run_mode=deep",
        f"--layout={args.gds.resolve()}",
        f"--netlist={schematic.resolve()}",
        f"--topcell={args.cell}",
        f"--run_dir={args.run.resolve()}",
    ]

    # The deck starts KLayout through a shell, so the whole process group
    # is stopped on a time-out rather than the deck alone.
    with open(args.run / "deck.out", "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT,
                                   cwd=args.run,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise CheckError(f"deck ran over {TIME_LIMIT} s, output in {output.name}")

    if status != 0:
        raise CheckError(f"deck exited with status {status}, output in {output.name}")

    # The deck names its log after the GDS file. Its console output is not
    # read, because the closing summary repeats the verdict line.
    log = args.run / (args.gds.name.split(".")[0] + ".log")
    if not log.is_file():
        raise CheckError(f"deck wrote no log {log}")
    return log


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

def verdict(log):
    lines = [line.rstrip() for line in log.read_text(errors="replace").splitlines()]
    matches = sum(line.endswith(MATCH) for line in lines)
    mismatches = sum(line.endswith(MISMATCH) for line in lines)

    if matches + mismatches == 0:
        raise CheckError(f"no verdict in the deck's log {log}")
    if matches + mismatches > 1:
        raise CheckError(f"{matches + mismatches} verdicts in the deck's log {log}")
    return matches == 1


def main():
    parser = argparse.ArgumentParser(description="Compare a cell's GDS with its CDL view "
                                                 "using the kit's KLayout LVS deck.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cdl", type=Path)
    parser.add_argument("cell")
    parser.add_argument("run", type=Path, help="run folder, absent or empty")
    parser.add_argument("--deck", type=Path, help="deck script, the kit's by default")
    args = parser.parse_args()

    start = time.monotonic()
    try:
        if args.deck is None:
            args.deck = kit_deck()
        check_inputs(args)
        text, shorted = shorted_left_out(args.cdl.read_text(errors="replace"))
        schematic = args.run / f"{args.cell}.schematic.cdl"
        schematic.write_text(text)
        matched = verdict(run_deck(args, schematic))
    except CheckError as error:
        print(f"{TOOL}: {args.cell}: FAIL: {error}", file=sys.stderr)
        return 2

    seconds = time.monotonic() - start
    if matched:
        print(f"{TOOL}: {args.cell}: netlists match ({seconds:.1f} s), "
              f"{len(shorted)} devices with every terminal on one net compared on neither side")
        return 0
    print(f"{TOOL}: {args.cell}: FAIL: netlists do not match ({seconds:.1f} s), "
          f"report in {args.run}")
    return 1


if __name__ == "__main__":
    sys.exit(main())
