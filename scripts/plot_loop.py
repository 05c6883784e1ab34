#!/usr/bin/env python3
"""Lock-transient plot of a loop bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a loop bench run, holding cycles.csv")
    parser.add_argument("--out", type=Path, default=Path("build/plots/lock_transient.png"))
    parser.add_argument("--title", default="transistor loop, tt_25C_1v80, N = 15 (extracted ring, array and pulse gate)")
    parser.add_argument("--step", type=int, default=20, help="cycle that takes the reference step")
    parser.add_argument("--judged", type=int, nargs=2, default=(30, 40), help="first and last judged cycles")
    args = parser.parse_args()

    table = args.run / "cycles.csv"
    if not table.is_file():
        sys.exit(f"plot_loop: {table} not found; run the loop bench first")
    data = np.genfromtxt(table, delimiter=",", names=True)
    if data.size < 2:
        sys.exit(f"plot_loop: {table} holds no cycles")

    # plot the aligned-edge phase error per reference cycle
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(data["cycle"], data["phase_ps"], "o-", markersize=3, label="transistors")
    if "model_phase_ps" in data.dtype.names:
        axis.plot(data["cycle"], data["model_phase_ps"], "s--", markersize=3, label="model, same codes")
    axis.axvline(args.step, color="grey", linestyle=":", label="100 ps reference step")
    axis.axvspan(*args.judged, color="green", alpha=0.1, label="judged cycles")
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("clk_out minus ref pin (ps)")
    axis.set_title(args.title, fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"plot_loop: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
