#!/usr/bin/env python3
"""Loop runs with behavioural stand-ins swapped for transistor blocks."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

from sizing_tables import parse_corner, write_header  # noqa: E402
from molinj import ngspice  # noqa: E402

BLOCKS = ["ring", "injarray", "pulsegate", "sampler", "biasdac", "divider", "outbuf", "counter"]
STANDINS = ROOT / "tests/cases/standins"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", default="", help="comma-separated blocks taken as transistors")
    parser.add_argument("--corner", default="tt_25C_1v80")
    parser.add_argument("--ratio", type=int, default=15)
    parser.add_argument("--work", type=Path, default=ROOT / "build/swap")
    args = parser.parse_args()

    chosen = [name for name in args.transistors.split(",") if name]
    unknown = sorted(set(chosen) - set(BLOCKS))
    if unknown:
        sys.exit(f"swap_study: unknown blocks {', '.join(unknown)}")
    label = "+".join(chosen) if chosen else "standins"
    folder = args.work / f"{label}_{args.ratio}"
    folder.mkdir(parents=True, exist_ok=True)

    # assemble the netlist
    parts = []
    # a block without a stand-in is always taken as transistors
    for block in BLOCKS:
        standin = STANDINS / f"{block}.spice"
        source = standin if block not in chosen and standin.is_file() else ROOT / "spice" / f"{block}.spice"
        parts.append(source.read_text())
    # add the kit cells that the blocks use, as the sign-off tool does
    text = "\n".join(parts)
    used = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", text)))
    netlist = folder / "cells.spice"
    netlist.write_text(text + "\n" + (ngspice.kit_cells(used) if used else ""))
    header = write_header(args.corner, Path(os.environ.get("PDK_ROOT", "/opt/pdk")), folder)

    # run the loop bench on it
    print(f"swap_study: {label} at {args.corner}, N = {args.ratio}", file=sys.stderr, flush=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_RATIO=str(args.ratio),
                       SIGNOFF_VDD=str(parse_corner(args.corner)[2]))
    # the stand-ins' smooth B-sources need gear to converge
    if len(chosen) < len(BLOCKS):
        environment["LOOP_METHOD"] = "gear"
    result = subprocess.run([sys.executable, str(ROOT / "benches/loop.py"), "loop"], env=environment)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
