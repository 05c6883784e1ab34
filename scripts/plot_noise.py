#!/usr/bin/env python3
"""Phase-noise plot of the jitter budget."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "bias": "bias DAC",
    "ring": "ring devices",
    "chain": "pulse gate chain and receiver",
    "quantization": "fine quantization",
    "ftl": "FTL decisions",
    "output_buffer": "output buffer",
    "total": "total",
    "ring_free_running": "ring, free-running",
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="phase_noise.csv of a jitter budget run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="clk_out phase noise by source (estimate)")
    parser.add_argument("--command", required=True, help="the command that ran the budget, named on the plot")
    args = parser.parse_args()

    # read the curves
    if not args.table.is_file():
        sys.exit(f"plot_noise: {args.table} not found; run the jitter budget first")
    data = np.genfromtxt(args.table, delimiter=",", names=True)
    names = data.dtype.names
    if not names or names[0] != "offset_hz" or "total" not in names:
        sys.exit(f"plot_noise: {args.table} has no offset_hz and total columns")
    offset = data["offset_hz"]

    # draw one curve a source
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name in names[1:]:
        style = {"total": dict(color="black", linewidth=1.2, linestyle=(0, (4, 2))),
                 "ring_free_running": dict(color="grey", linestyle="--", linewidth=0.9)}.get(name, dict(linewidth=1.1))
        axis.semilogx(offset, data[name], label=LABELS.get(name, name), **style)
    axis.set_xlim(offset[0], offset[-1])
    lowest = min(float(np.nanmin(data[name])) for name in names[1:] if name != "ring_free_running")
    axis.set_ylim(max(lowest - 5, -180), np.nanmax(data["total"]) + 15)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(args.title, fontsize=8)
    axis.text(0.01, 0.01, f"estimate from simulated impulse sensitivity and .noise device spectra; made by {args.command}",
              transform=axis.transAxes, fontsize=6, color="grey")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"plot_noise: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
