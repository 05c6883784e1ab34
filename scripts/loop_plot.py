#!/usr/bin/env python3
"""Long transistor loop with its lock-transient plot."""

import argparse
import importlib.util
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def say(text):
    print(f"loop-plot: {text}", flush=True)


def run_shape():
    """Cycles, step cycle and judged cycles of the loop bench's long run."""
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    return loop.RUN_SHAPES["long"]


def follow(out, done):
    """Print the bench's progress lines as its log grows."""
    printed = {}
    while True:
        finished = done.is_set()
        for log in sorted(out.glob("spec/loop/*/command.log")):
            lines = log.read_text(errors="replace").splitlines()
            for line in lines[printed.get(log, 0):]:
                print(f"  {line}", flush=True)
            printed[log] = len(lines)
        if finished:
            return
        done.wait(5)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25C_1v80")
    parser.add_argument("--ratio", type=int, default=15)
    args = parser.parse_args()
    cycles, step, judged = run_shape()
    out = ROOT / f"build/sim/loop_long_{args.corner}_n{args.ratio}"
    plot = ROOT / f"build/plots/lock_transient_{args.corner}_n{args.ratio}.png"

    # run the bench under signoff, printing its progress
    command = ["signoff", "sim", "signoff/molinj.toml", "loop", "--corner", args.corner,
               "--at", f"ratio={args.ratio}", "--out", str(out)]
    say(f"{cycles} reference cycles at {args.corner}, N = {args.ratio}, step at cycle {step}: {' '.join(command)}")
    started = time.monotonic()
    done = threading.Event()
    follower = threading.Thread(target=follow, args=(out, done))
    follower.start()
    try:
        result = subprocess.run(command, cwd=ROOT, env={**os.environ, "LOOP_RUN": "long"},
                                capture_output=True, text=True)
    finally:
        done.set()
        follower.join()
    say(f"signoff sim ended with status {result.returncode} after {(time.monotonic() - started) / 60:.1f} minutes")
    print(result.stdout, end="", flush=True)
    if result.stderr:
        print(result.stderr, end="", file=sys.stderr, flush=True)

    # draw the plot whatever the run's verdict
    tables = sorted(out.glob("spec/loop/*/cycles.csv"))
    if not tables:
        say(f"no cycles.csv under {out}, so there is no plot")
        return result.returncode or 1
    plotted = subprocess.run([sys.executable, str(ROOT / "scripts/plot_loop.py"), str(tables[0].parent),
                              "--out", str(plot), "--step", str(step), "--judged", *map(str, judged),
                              "--title", f"transistor loop, {args.corner}, N = {args.ratio} (extracted ring, array and pulse gate)"])
    return result.returncode or plotted.returncode


if __name__ == "__main__":
    sys.exit(main())
