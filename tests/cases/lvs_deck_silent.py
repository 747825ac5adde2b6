#!/usr/bin/env python3
# ============================================================================
# lvs_deck_silent.py: stand-in LVS deck whose log holds no verdict
# ============================================================================

import argparse
from pathlib import Path

parser = argparse.ArgumentParser()
for option in ("--layout", "--netlist", "--topcell", "--run_dir", "--run_mode"):
    parser.add_argument(option)
args = parser.parse_args()

# log named as the kit's deck names it, after the GDS file
log = Path(args.run_dir) / (Path(args.layout).name.split(".")[0] + ".log")
log.write_text("INFO : Starting SG13G2 LVS runset\n"
               "INFO : Starting SG13G2 LVS Comparison\n")
print("stand-in deck finished")
