#!/usr/bin/env python3
"""Load of the injection array on r5 and r1."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from sizing_tables import write_header  # noqa: E402
from molinj import ngspice  # noqa: E402
import injection  # noqa: E402

RAMP = 2e-9
START = 1e-9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25C_1v80")
    parser.add_argument("--injarray", type=Path, default=ROOT / "spice/injarray.spice")
    parser.add_argument("--work", type=Path, default=ROOT / "build/sim/array_load")
    args = parser.parse_args()
    args.work.mkdir(parents=True, exist_ok=True)
    header = write_header(args.corner, Path(os.environ.get("PDK_ROOT", "/opt/pdk")), args.work)
    bench = injection.Bench(header, [args.injarray], args.work)

    # swing r5 up and r1 down as the ring does, window shut, refx high and then low
    figures = {}
    for refx in (1, 0):
        level = bench.vdd * refx
        up = f"pwl(0 0 {START:.3e} 0 {START + RAMP:.3e} {bench.vdd})"
        down = f"pwl(0 {bench.vdd} {START:.3e} {bench.vdd} {START + RAMP:.3e} 0)"
        parts = [bench.preamble("injection array load"), bench.bias(18.7e-6), bench.ties(injection.FULL_WORD),
                 f"v_r5 r5 vss {up}", f"v_r1 r1 vss {down}", f"v_refx refx vss {level}", "v_win win vss 0",
                 "xinj r5 refx win str0 str1 str2 str3 r1 pbias nbias vdd vss injarray"]
        name = f"load_refx{refx}"
        parts.append(bench.control(START + RAMP + 0.5e-9, 5e-12, ["i(v_r5)", "i(v_r1)"], name))
        time, (i_r5, i_r1) = bench.simulate(name, "\n".join(parts), ["i(v_r5)", "i(v_r1)"])
        inside = (time >= START) & (time <= START + RAMP)
        # charge drawn over the swing, less the stacks' static current before it
        for node, current, sign in (("r5", i_r5, -1), ("r1", i_r1, 1)):
            charge = sign * np.trapezoid(current[inside] - current[np.searchsorted(time, START) - 1], time[inside])
            figures[f"load_{node}_refx{refx}_ff"] = charge / bench.vdd * 1e15
    for key, value in figures.items():
        print(f"{key} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
