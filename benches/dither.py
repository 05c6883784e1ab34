#!/usr/bin/env python3
"""Fine DAC dither bench."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import ngspice, tuning  # noqa: E402

T_REF = 20e-9
CARRIES = (15, 31, 55)
DEFAULT_BAND = 3
# Codes alternate every reference cycle from CODE_START for DITHER_CYCLES cycles, and the mean is
# taken over the last MEAN_CYCLES, whole pairs of cycles. When a bit starts to toggle, its idle
# switched node falls about 140 mV into use and moves the fine reference, which recovers over about
# a microsecond at band 3: there a 40-cycle run averaged over its last 20 read -0.59 codes at 31/32,
# and an 80-cycle run over its last 40 -0.02.
CODE_START = 10e-9
DITHER_CYCLES = 80
MEAN_CYCLES = 40
STATIC_TIME = 100e-9
STEP = 30e-12
CODE_EDGE = 100e-12
RUN_TIME = 1e-9
# The fine filter and diode start at the mean of their two static voltages, as the loop leaves
# them, so the mean over the window is the dithered level and not the filter's approach to it.
FINE_NODES = ["xbias.pfinef", "xbias.pfine"]
BENCH_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__buf_2"]


def say(text):
    print(f"dither: {text}", file=sys.stderr, flush=True)


def supply_voltage(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ngspice.SimulationError("the header sets no .param vdd")
    return float(match.group(1))


class Bench:
    """Bias DAC with the running ring as its load, the fine code held or dithered."""

    def __init__(self, header, netlists, work, band):
        self.header = Path(header).resolve()
        self.netlists = [Path(path).resolve() for path in netlists]
        self.work = Path(work)
        self.band = band
        self.vdd = supply_voltage(self.header.read_text())
        text = "\n".join(path.read_text() for path in self.netlists)
        for cell in ("ring", "biasdac"):
            if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
                raise ngspice.SimulationError(f"no netlist defines .subckt {cell}")
        missing = [cell for cell in BENCH_CELLS
                   if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
        self.kit = ngspice.kit_cells(missing) if missing else ""

    def fine_source(self, bit, codes):
        """PWL level of one fine bit for a sequence of codes, one a reference cycle from CODE_START."""
        level = [self.vdd * ((code >> bit) & 1) for code in codes]
        points = [f"0 {level[0]}"]
        for k in range(1, len(codes)):
            if level[k] != level[k - 1]:
                edge = CODE_START + k * T_REF
                points += [f"{edge:.4e} {level[k - 1]}", f"{edge + CODE_EDGE:.4e} {level[k]}"]
        return f"pwl({' '.join(points)})"

    def deck(self, title, codes, stop, initial=None):
        lines = [title, f".include {self.header}"] + [f".include {path}" for path in self.netlists]
        lines += [self.kit, "* supply", f"vsupply vdd 0 {self.vdd}", "",
                  "* band code and control", "xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1"]
        band_nets = ["hi" if (self.band >> k) & 1 else "lo" for k in range(4)]

        # drive each fine bit through a kit buffer behind 1 kohm
        lines.append("* fine code")
        for bit in range(6):
            lines += [f"v_fine{bit} fine{bit}_src 0 {self.fine_source(bit, codes)}",
                      f"r_fine{bit} fine{bit}_src fine{bit}_in 1k",
                      f"x_fine{bit} fine{bit}_in 0 0 vdd vdd fine{bit} sky130_fd_sc_hd__buf_2"]

        # start the ring from rest
        lines += ["* ring start", f"vstart start 0 pwl(0 0 {RUN_TIME:.4e} 0 {RUN_TIME + CODE_EDGE:.4e} {self.vdd})",
                  "xrun start 0 0 vdd vdd run sky130_fd_sc_hd__buf_2"]
        lines += ["* bias and ring",
                  f"xbias {' '.join(band_nets)} {' '.join(f'fine{k}' for k in range(6))} lo lo pbias nbias vdd 0 biasdac",
                  "xring run r1 r2 r3 r4 r5 pbias nbias vdd 0 ring"]
        if initial is not None:
            lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in zip(FINE_NODES, initial)))
        vectors = " ".join(f"v({node})" for node in FINE_NODES) + " v(r5)"
        lines += [".control", "set num_threads=1", "option method=trap klu",
                  f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}", f"wrdata {title}.dat {vectors}", "quit",
                  ".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self, name, codes, stop, initial=None):
        say(f"running {name}")
        ngspice.run(self.deck(name, codes, stop, initial), self.work, name)
        time, (filtered, diode, r5) = ngspice.read_wrdata(self.work / f"{name}.dat", 3)
        if not np.any(np.diff(r5 > self.vdd / 2)):
            raise ngspice.SimulationError(f"{name}: the ring did not run")
        return time, filtered, diode

    def mean(self, time, trace, start, stop):
        window = (time >= start) & (time <= stop)
        if window.sum() < 10 or time[-1] < stop:
            raise ngspice.SimulationError(f"the record ends at {time[-1]:.4e} s, before {stop:.4e} s")
        return np.trapezoid(trace[window], time[window]) / (time[window][-1] - time[window][0])

    def carry(self, code):
        """Dither error at code / code + 1, in codes."""
        static = []
        for value in (code, code + 1):
            time, filtered, diode = self.simulate(f"static_{value}", [value], STATIC_TIME)
            level = self.mean(time, filtered, STATIC_TIME / 2, STATIC_TIME)
            if abs(filtered[-1] - filtered[0]) > 1e-4:
                raise ngspice.SimulationError(f"code {value}: the fine filter moved {(filtered[-1] - filtered[0]) * 1e3:.3f} mV"
                                              " with the code held")
            static.append((level, diode[0]))
        (low, low_diode), (high, high_diode) = static
        say(f"codes {code} and {code + 1}: fine filter {low:.6f} and {high:.6f} V")

        codes = [code + (k % 2) for k in range(DITHER_CYCLES)]
        stop = CODE_START + DITHER_CYCLES * T_REF
        initial = ((low + high) / 2, (low_diode + high_diode) / 2)
        time, filtered, _ = self.simulate(f"dither_{code}", codes, stop, initial)
        dithered = self.mean(time, filtered, stop - MEAN_CYCLES * T_REF, stop)
        error = tuning.dither_error(low, high, dithered)
        say(f"codes {code}/{code + 1}: dithered {dithered:.6f} V, error {error:+.3f} codes")
        return error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25C_1v80", help="corner, for a header at build/header_CORNER.spice")
    parser.add_argument("--header", help="corner header, default build/header_CORNER.spice")
    parser.add_argument("--netlist", action="append", help="cell netlist (repeat)")
    parser.add_argument("--work", help="run folder")
    parser.add_argument("--band", type=int, default=DEFAULT_BAND)
    args = parser.parse_args()

    header = Path(args.header or ROOT / f"build/header_{args.corner}.spice")
    netlists = args.netlist or [str(ROOT / "spice/biasdac.spice"), str(ROOT / "spice/ring.spice")]
    work = Path(args.work or ROOT / f"build/sim/dither_{args.corner}")
    started = os.times()
    try:
        if not header.is_file():
            raise ngspice.SimulationError(f"no corner header at {header}")
        bench = Bench(header, netlists, work, args.band)
        say(f"corner {args.corner}, band {args.band}, header {header}")
        errors = {code: bench.carry(code) for code in CARRIES}
    except (ngspice.SimulationError, ValueError, OSError) as failure:
        print(f"dither: {failure}", file=sys.stderr)
        return 1
    ended = os.times()
    say(f"ngspice used {(ended.children_user + ended.children_system - started.children_user - started.children_system) / 60:.2f}"
        " CPU minutes")
    for code, error in errors.items():
        print(f"dither_error_{code} = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
