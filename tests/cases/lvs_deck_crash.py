#!/usr/bin/env python3
# ============================================================================
# lvs_deck_crash.py: stand-in LVS deck that matches, then exits with an error
# ============================================================================

import argparse
import sys
from pathlib import Path

parser = argparse.ArgumentParser()
for option in ("--layout", "--netlist", "--topcell", "--run_dir", "--run_mode"):
    parser.add_argument(option)
args = parser.parse_args()

log = Path(args.run_dir) / (Path(args.layout).name.split(".")[0] + ".log")
log.write_text("INFO : Starting SG13G2 LVS Comparison\n"
               "INFO : Congratulations! Netlists match.\n")
print("ERROR: stand-in deck stopped after its verdict", file=sys.stderr)
sys.exit(3)
