#!/usr/bin/env python3
"""Short locked run on static codes."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from sizing_tables import parse_corner, write_header  # noqa: E402
from molinj import measure, ngspice  # noqa: E402

BLOCKS = ["ring", "injarray", "pulsegate", "sampler", "biasdac", "divider", "outbuf"]


def say(text):
    print(f"static_lock: {text}", file=sys.stderr, flush=True)


def prepare(corner, ratio, folder, injarray):
    """Write the cell netlist and corner header, and point the loop bench at them."""
    # ngspice runs inside the folder, so every path handed to the decks is absolute
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = {block: ROOT / "spice" / f"{block}.spice" for block in BLOCKS}
    sources["injarray"] = injarray
    text = "\n".join(sources[block].read_text() for block in BLOCKS)
    import loop  # noqa: E402
    used = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", text)) - set(loop.BENCH_CELLS))
    netlist = folder / "cells.spice"
    netlist.write_text(text + "\n" + ngspice.kit_cells(used))
    header = write_header(corner, Path(os.environ.get("PDK_ROOT", "/opt/pdk")), folder)
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                      SIGNOFF_DIR=str(folder), SIGNOFF_RATIO=str(ratio),
                      SIGNOFF_VDD=str(parse_corner(corner)[2]))
    return loop


def locked_static(loop, bench, band, fine, dly, strength, cycles, offset, step_cycle):
    """Injection on, codes held by tie cells, the loop bench's start error and step, no logic."""
    edges = [loop.FIRST_EDGE] + [loop.FIRST_EDGE + k * loop.T_REF + offset
                                 + (loop.STEP_S if step_cycle and k >= step_cycle else 0)
                                 for k in range(1, cycles + 2)]
    codes = bench.static_codes(band, strength, 0)
    codes.update(zip([f"fine{k}" for k in range(6)], loop.bits(fine, 6)))
    codes.update(zip([f"dly{k}" for k in range(5)], loop.bits(dly, 5)))
    parts = [bench.preamble("molinj static codes, injection on"), bench.ties(codes)]
    parts.append(bench.reference(edges))
    parts.append(bench.core([f"fine{k}" for k in range(6)], [f"dly{k}" for k in range(5)]))
    parts.append(bench.release())
    vectors = ["v(ref_pin)", "v(clk_out)", "v(xcore.r5)", "v(xcore.refx)", "v(xcore.refs)", "v(xcore.win)",
               "v(early)"]
    name = f"static_lock_{band}_{fine}_w{strength}"
    stop = edges[cycles] + 0.5 * bench.t_out
    parts.append(bench.control(stop, bench.t_out / 40, vectors, name))
    bench.simulate(name, "\n".join(parts))
    return edges, bench.edges(name, len(vectors))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25C_1v80")
    parser.add_argument("--ratio", type=int, default=8)
    parser.add_argument("--strength", type=int, default=8)
    parser.add_argument("--cycles", type=int, default=12)
    parser.add_argument("--step-cycle", type=int, default=6, help="cycle of the 100 ps reference step, 0 for none")
    parser.add_argument("--band", type=int, help="skip the preset search with --fine and --dly")
    parser.add_argument("--fine", type=int)
    parser.add_argument("--dly", type=int)
    parser.add_argument("--free-mhz", type=float, help="free-running frequency of the given codes")
    parser.add_argument("--injarray", type=Path, default=ROOT / "spice/injarray.spice")
    parser.add_argument("--free-only", action="store_true",
                        help="measure the free-running frequency of --band and --fine with injection off")
    parser.add_argument("--work", type=Path)
    args = parser.parse_args()
    folder = args.work or ROOT / f"build/sim/static_lock_{args.corner}_n{args.ratio}"
    loop = prepare(args.corner, args.ratio, folder, args.injarray)

    try:
        bench = loop.Bench(args.ratio, folder)

        # measure one static code
        if args.free_only:
            # 40 steps a period at the top of the range, where the ring runs near 1.35 GHz
            bench.t_out = loop.T_REF / 27
            frequency, _, _ = bench.static_point(args.band, args.fine)
            bench.session.close()
            print(f"free_running_mhz = {frequency / 1e6:.3f}")
            return 0

        # find or take the presets
        if args.band is None:
            band, word, _, free_running, lsb, dly = bench.find_presets()
            fine = word // 256
            say(f"presets: band {band}, fine {fine}, trim {dly}, {free_running / 1e6:.3f} MHz,"
                f" fine LSB {lsb * 100:.4f} %")
        else:
            band, fine, dly, free_running = args.band, args.fine, args.dly, args.free_mhz * 1e6
        needed = (bench.f_out / free_running - 1) * loop.T_REF
        say(f"correction needed: {needed * 1e12:.1f} ps a reference cycle ({needed / (bench.t_out / 10):.3f} tau)")

        # run the locked deck
        offset = -loop.START_ERROR * bench.t_out
        edges, (time, (ref, clk, r5, refx, refs, win, early)) = locked_static(
            loop, bench, band, fine, dly, args.strength, args.cycles, offset, args.step_cycle)
    except (ngspice.SimulationError, ValueError) as failure:
        say(str(failure))
        return 1

    # place every rising r5 edge against refx and refs
    vdd = bench.vdd
    tau = bench.t_out / 10
    r5_edges = measure.rising_edges(time, r5, vdd)
    refx_edges = measure.rising_edges(time, refx, vdd)
    refx_edges = refx_edges[refx_edges > loop.FIRST_EDGE + 1e-9]
    refs_edges = measure.rising_edges(time, refs, vdd)
    win_open = measure.rising_edges(time, win, vdd)
    win_shut = measure.falling_edges(time, win, vdd)
    ref_edges = measure.rising_edges(time, ref, vdd)
    ref_edges = ref_edges[ref_edges > loop.GO_TIME]
    table = measure.cycle_table(ref_edges[1:], measure.rising_edges(time, clk, vdd))
    rows = ["cycle,edges,phase_ps,delta_ps,delta_tau,refs_minus_refx_tau,window_tau,early,correction_ps"]
    previous = None
    for arrival in refx_edges:
        k = int(np.searchsorted(ref_edges, arrival)) - 1
        nearest = r5_edges[np.argmin(np.abs(r5_edges - arrival))]
        delta = nearest - arrival
        sample = refs_edges[np.argmin(np.abs(refs_edges - arrival))]
        opened = win_open[np.argmin(np.abs(win_open - arrival))]
        shut = win_shut[win_shut > opened][0] if np.any(win_shut > opened) else np.nan
        early_level = int(np.interp(sample + 0.3e-9, time, early) > vdd / 2)
        # The edge's delta grows by the ring's lag over a reference cycle, less what injection pulled in.
        stepped = loop.STEP_S if args.step_cycle and k == args.step_cycle else 0.0
        correction = np.nan if previous is None else needed - (delta - previous) - stepped
        previous = delta
        count, phase = table[k - 1] if 1 <= k <= len(table) else (0, np.nan)
        say(f"cycle {k:2d}: {count} edges, phase {phase * 1e12:7.1f} ps, delta {delta * 1e12:7.1f} ps"
            f" ({delta / tau:+.3f} tau), refs {((sample - arrival) / tau):+.2f} tau, window"
            f" {(shut - opened) / tau:.2f} tau, early {early_level}, correction {correction * 1e12:6.1f} ps")
        rows.append(f"{k},{count},{phase * 1e12:.2f},{delta * 1e12:.2f},{delta / tau:.4f},"
                    f"{(sample - arrival) / tau:.3f},{(shut - opened) / tau:.3f},{early_level},{correction * 1e12:.2f}")
    (folder / "static_lock.csv").write_text("\n".join(rows) + "\n")
    print(f"needed_correction_ps = {needed * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
