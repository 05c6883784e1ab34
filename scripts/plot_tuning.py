#!/usr/bin/env python3
"""Tuning-curve plot of ring bench runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", type=Path, help="ring_tuning.csv of each corner's ring bench run")
    parser.add_argument("--out", type=Path, default=Path("doc/tuning_curves.png"))
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for table in args.tables:
        if not table.is_file():
            sys.exit(f"plot_tuning: {table} not found; run the ring bench first")
        data = np.genfromtxt(table, delimiter=",", names=True)
        corner = table.parent.name
        for fine, style in ((0, "v-"), (63, "^-")):
            rows = data[data["fine"] == fine]
            axis.plot(rows["band"], rows["f_mhz"], style, markersize=3, label=f"{corner}, fine {fine}")

    # mark the required coverage
    axis.axhspan(390, 770, color="grey", alpha=0.12, label="390 to 770 MHz")
    axis.set_yscale("log")
    axis.set_xlabel("band code")
    axis.set_ylabel("free-running frequency (MHz)")
    axis.set_title("ring in the analog core, injection off: schematic, ring bench", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"plot_tuning: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
