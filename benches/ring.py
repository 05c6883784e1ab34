#!/usr/bin/env python3
"""Ring bench."""

import csv
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import ngspice  # noqa: E402

BANDS = range(16)
FINE_CODES = (0, 63)
FINE_BITS = 6
BAND_BITS = 4

# cycles left out after run rises, then cycles measured
SKIP_CYCLES = 24
MEASURE_CYCLES = 16
STEPS_PER_CYCLE = 50
# the two halves of the window must agree this closely, else the ring has not settled
SETTLE_TOLERANCE = 1e-3

# first point only: its period is not known yet, so the run covers down to FIRST_LOW_HZ at
# the step of FIRST_HIGH_HZ; later points are sized from a prediction off the points before
FIRST_LOW_HZ = 220e6
FIRST_HIGH_HZ = 450e6
# a point may run this much faster or slower than predicted
MARGIN = 1.15
# fine span of band 0 before any is measured, as a frequency ratio
FIRST_SPAN = 1.45
RETRIES = 2

START_DELAY = 1e-9
START_EDGE = 50e-12

BENCH_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__buf_2"]

# estimated next-stage loads until the real blocks are placed here
LOADS = [
    ("c_r5_next", "r5", "60f", "injection array, early sampler and output buffer inputs with core wiring"),
    ("c_r1_next", "r1", "18f", "injection array output with core wiring"),
    ("c_r3_next", "r3", "5f", "divider input with core wiring"),
]


def say(text):
    print(f"ring: {text}", file=sys.stderr, flush=True)


def fail(text):
    print(f"ring: error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def supply_voltage(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        fail("the header sets no .param vdd")
    return float(match.group(1))


def code_nets(band, fine):
    """Tie-cell outputs for the band and fine pins, bit 0 first."""
    bits = [(band >> k) & 1 for k in range(BAND_BITS)] + [(fine >> k) & 1 for k in range(FINE_BITS)]
    return ["hi" if bit else "lo" for bit in bits]


class Bench:
    """One deck a point: biasdac and ring, codes from a tie cell, run from a kit buffer."""

    def __init__(self, header, netlist, work):
        self.header = header
        self.netlist = netlist
        self.work = work
        self.vdd = supply_voltage(header.read_text())
        text = netlist.read_text()
        for cell in ("ring", "biasdac"):
            if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
                fail(f"{netlist} defines no .subckt {cell}")
        missing = [cell for cell in BENCH_CELLS
                   if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
        self.kit_text = ngspice.kit_cells(missing) if missing else ""

    def deck(self, band, fine, step, stop, skip):
        codes = " ".join(code_nets(band, fine))
        half = self.vdd / 2
        first = skip + 1
        middle = first + MEASURE_CYCLES // 2
        last = first + MEASURE_CYCLES
        loads = "\n".join(f"* {about}\n{name} {node} 0 {value}" for name, node, value, about in LOADS)
        return f"""ring bench band {band} fine {fine}
.include {self.header}
.include {self.netlist}
{self.kit_text}
.options method=trap klu

* supply
vsupply vdd 0 {self.vdd}

* codes
* one tie cell holds every code pin, fast and low are held low
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* start
* run rises through a kit buffer after the operating point, so the ring starts from rest with r5 high
vstart start 0 pwl(0 0 {START_DELAY:.4g} 0 {START_DELAY + START_EDGE:.4g} {self.vdd})
xrun start 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* bias and ring
xbias {codes} lo lo pbias nbias vdd 0 biasdac
xring run r1 r2 r3 r4 r5 pbias nbias vdd 0 ring

* loads
{loads}

.control
set num_threads=1
tran {step:.4g} {stop:.4g} 0 {step:.4g}
meas tran t_first when v(r5)={half:.6g} rise={first}
meas tran t_middle when v(r5)={half:.6g} rise={middle}
meas tran t_last when v(r5)={half:.6g} rise={last}
.endc
.end
"""

    def point(self, band, fine, guess):
        """Free-running frequency at one code; guess is a predicted frequency, or None."""
        if guess is None:
            step = 1 / (STEPS_PER_CYCLE * FIRST_HIGH_HZ)
            period_bound = 1 / FIRST_LOW_HZ
        else:
            step = 1 / (STEPS_PER_CYCLE * MARGIN * guess)
            period_bound = MARGIN / guess
        name = f"band{band:02d}_fine{fine:02d}"
        skip = SKIP_CYCLES
        for attempt in range(RETRIES + 1):
            stop = START_DELAY + (skip + MEASURE_CYCLES + 2) * period_bound
            try:
                log = ngspice.run(self.deck(band, fine, step, stop, skip), self.work, name)
                values = ngspice.measures(log, required=("t_first", "t_middle", "t_last"))
            except ngspice.SimulationError as error:
                if "meas" in str(error).lower() and attempt < RETRIES:
                    say(f"band {band} fine {fine}: the run ended before the last counted edge, doubling it")
                    period_bound *= 2
                    continue
                fail(f"band {band} fine {fine}: {error}")
            first, middle, last = values["t_first"], values["t_middle"], values["t_last"]
            if not (START_DELAY < first < middle < last <= stop):
                fail(f"band {band} fine {fine}: crossings out of order ({first}, {middle}, {last}); see {self.work / name}.log")
            period = (last - first) / MEASURE_CYCLES
            if period / step < STEPS_PER_CYCLE * 0.9 and attempt < RETRIES:
                say(f"band {band} fine {fine}: only {period / step:.0f} steps a cycle, rerunning finer")
                step = period / STEPS_PER_CYCLE
                period_bound = MARGIN * period
                continue
            if period / step < STEPS_PER_CYCLE * 0.9:
                fail(f"band {band} fine {fine}: only {period / step:.0f} steps a cycle after {RETRIES} reruns")
            half_one = (middle - first) / (MEASURE_CYCLES // 2)
            half_two = (last - middle) / (MEASURE_CYCLES - MEASURE_CYCLES // 2)
            drift = abs(half_one - half_two) / period
            if drift > SETTLE_TOLERANCE and attempt < RETRIES:
                say(f"band {band} fine {fine}: the period still moves by {drift * 100:.2f} %, skipping more cycles")
                skip *= 2
                period_bound = MARGIN * period
                continue
            if drift > SETTLE_TOLERANCE:
                fail(f"band {band} fine {fine}: the period still moves by {drift * 100:.2f} % across the window")
            frequency = 1 / period
            if not math.isfinite(frequency) or frequency <= 0:
                fail(f"band {band} fine {fine}: no usable period")
            return frequency
        fail(f"band {band} fine {fine}: no result after {RETRIES} reruns")


def predict(frequency, band, fine):
    """Guess a point's frequency from the points already measured, to size its run."""
    low, high = FINE_CODES[0], FINE_CODES[-1]
    if fine == high:
        if (band, low) not in frequency:
            return None
        span = FIRST_SPAN
        if (band - 1, low) in frequency:
            span = frequency[(band - 1, high)] / frequency[(band - 1, low)]
        return frequency[(band, low)] * span
    if (band - 1, low) not in frequency:
        return None
    if (band - 2, low) in frequency:
        return frequency[(band - 1, low)] ** 2 / frequency[(band - 2, low)]
    return frequency[(band - 1, low)] * (frequency[(band - 1, high)] / frequency[(band - 1, low)]) ** 0.7


def main():
    try:
        header, netlist = ngspice.signoff_paths()
    except ngspice.SimulationError as error:
        fail(str(error))
    work = ngspice.work_dir()
    corner = os.environ.get("SIGNOFF_CORNER", header.stem)
    say(f"corner {corner}, header {header}, netlist {netlist}, work {work}")
    bench = Bench(header.resolve(), netlist.resolve(), work.resolve())

    # sweep every band at both ends of the fine code
    frequency = {}
    for band in BANDS:
        for fine in FINE_CODES:
            value = frequency[(band, fine)] = bench.point(band, fine, predict(frequency, band, fine))
            say(f"band {band} fine {fine}: {value / 1e6:.2f} MHz")

    # write the tuning curve
    table = work / "ring_tuning.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "f_mhz"])
        for (band, fine), value in sorted(frequency.items()):
            writer.writerow([band, fine, f"{value / 1e6:.3f}"])
    say(f"tuning curve in {table}")

    # figures
    low = frequency[(BANDS[0], FINE_CODES[0])]
    high = frequency[(BANDS[-1], FINE_CODES[-1])]
    overlaps = []
    for band in BANDS[:-1]:
        span = frequency[(band, FINE_CODES[-1])] - frequency[(band, FINE_CODES[0])]
        if span <= 0:
            fail(f"band {band}: the fine span is not positive ({span / 1e6:.3f} MHz)")
        overlap = (frequency[(band, FINE_CODES[-1])] - frequency[(band + 1, FINE_CODES[0])]) / span * 100
        overlaps.append(overlap)
        say(f"band {band} to {band + 1}: overlap {overlap:.1f} % of the fine span")
    print(f"band_min_mhz = {low / 1e6:.2f}")
    print(f"band_max_mhz = {high / 1e6:.2f}")
    print(f"band_overlap_pct = {min(overlaps):.2f}")


if __name__ == "__main__":
    main()
