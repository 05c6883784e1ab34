#!/usr/bin/env python3
"""c(delta) comparison of two runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

TOLERANCE_PS = 0.5
# columns of the blocks' curve files: delta, advance and, for an injecting word, advance less word 0
DELTA, ADVANCE, NET = 0, 2, 4


def read_curve(path):
    table = np.loadtxt(path, delimiter=",", ndmin=2)
    if table.shape[0] < 3:
        raise ValueError(f"{path} holds {table.shape[0]} points")
    return table


def moved(reference, other, column):
    """Other's advance at each of reference's delta values less reference's own, in ps.

    Each of other's points is moved to the reference point of the same index along the reference's local
    slope, because a sweep places its edges within a picosecond or two of the planned delta and the
    slope reaches 0.7 ps a ps."""
    delta, advance = reference[:, DELTA], reference[:, column]
    slope = np.gradient(advance, delta)
    shift = reference[:, DELTA] - other[:, DELTA]
    return other[:, column] + slope * shift - advance, shift


def compare(reference, other, tolerance, ratios=None):
    """Largest difference over every pair of files, and whether all are there and lie within tolerance."""
    worst, passed = 0.0, True
    names = sorted(path.name for path in Path(reference).glob("c_delta_model_n*_w*.csv")
                   if ratios is None or int(path.name.split("_n")[1].split("_")[0]) in ratios)
    if not names:
        raise ValueError(f"no c_delta_model_n*_w*.csv of the ratios asked for in {reference}")
    for name in names:
        first = read_curve(Path(reference) / name)
        path = Path(other) / name
        if not path.is_file():
            print(f"{name}: missing from {other}")
            passed = False
            continue
        second = read_curve(path)
        if len(first) != len(second):
            print(f"{name}: {len(first)} points against {len(second)}")
            passed = False
            continue
        columns = [ADVANCE, NET] if min(first.shape[1], second.shape[1]) > NET else [ADVANCE]
        for column in columns:
            difference, shift = moved(first, second, column)
            index = int(np.argmax(np.abs(difference)))
            label = "net advance" if column == NET else "advance"
            within = abs(difference[index]) <= tolerance
            passed &= within
            worst = max(worst, abs(difference[index]))
            print(f"{name} {label}: largest difference {difference[index]:+.3f} ps at {first[index, 1]:+.3f} tau,"
                  f" delta moved {np.min(shift):+.2f} to {np.max(shift):+.2f} ps over {len(shift)} points"
                  f"{'' if within else ', outside the tolerance'}")
    return worst, passed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="run folder with the reference's c_delta_model_n*_w*.csv")
    parser.add_argument("other", help="run folder with the curves to compare")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_PS, help="largest difference in ps")
    parser.add_argument("--ratios", help="comma-separated ratios to compare, default every one of the reference")
    args = parser.parse_args()
    ratios = None if args.ratios is None else {int(ratio) for ratio in args.ratios.split(",")}
    try:
        worst, passed = compare(args.reference, args.other, args.tolerance, ratios)
    except (OSError, ValueError) as failure:
        print(f"compare_c_delta: {failure}", file=sys.stderr)
        return 1
    print(f"largest difference {worst:.3f} ps; {'every curve within' if passed else 'failed against'}"
          f" {args.tolerance} ps")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
