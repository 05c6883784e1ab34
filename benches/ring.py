#!/usr/bin/env python3
"""Ring bench."""

import csv
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import measure, ngspice, tuning  # noqa: E402

BANDS = list(range(16))
FINE_CODES = (0, 63)
LSB_TARGETS_HZ = (400e6, 750e6)
# The static-code core: the analog level with the divider and the counter cut down to the stages on
# their taps, 786 kit transistors against 1,303, which halves a point's CPU time for the same ring.
CORE = ROOT / "spice/molinj_static.spice"
CORE_CELL = "molinj_static"

# Each core pin by name: "tie" pins are held by a kit tie cell at the level given, "code" pins by an
# altered source through a kit buffer, "load" pins drive a kit buffer, and the rest are named below.
# A new core pin is one line here.
CORE_PINS = {
    "ref": ("ref", None), "go": ("go", None), "vdd": ("supply", "vdda"), "vss": ("supply", "0"),
    "band0": ("code", None), "band1": ("code", None), "band2": ("code", None), "band3": ("code", None),
    "fine0": ("code", None), "fine1": ("code", None), "fine2": ("code", None), "fine3": ("code", None),
    "fine4": ("code", None), "fine5": ("code", None),
    "fast": ("tie", 0), "low": ("tie", 0), "oe": ("tie", 1),
    "str0": ("tie", 0), "str1": ("tie", 0), "str2": ("tie", 0), "str3": ("tie", 0),
    "dly0": ("tie", 0), "dly1": ("tie", 0), "dly2": ("tie", 0), "dly3": ("tie", 0), "dly4": ("tie", 0),
    "dly5": ("tie", 0),
    "clk_out": ("clock", None), "early": ("load", None), "lag": ("load", None), "refc": ("load", None),
}

# run from the first rising r5 edge after the release
MEASURE_CYCLES = 6
STEPS_PER_CYCLE = 50
# The two halves of the window must agree this closely, else the ring has not settled. The overlap
# of two bands is a difference of two points, so it is sensitive: at tt, four measured cycles after
# three skipped with a 0.3 % tolerance moved the least overlap from 16.3 % to 13.9 %, and the same at
# 32 steps a cycle to 13.4 %.
SETTLE_TOLERANCE = 1e-3
# Each point is measured on its earliest settled window, SKIP_CYCLES or more skipped, and runs as long
# as the window of the point before needed. Skipping two at tt read points up to 0.06 % below four,
# which moved an overlap by 0.4 % of the fine span.
SKIP_CYCLES = 4
# A point may run this much faster than predicted (the step) or slower (the run's length).
STEP_MARGIN = 1.03
LENGTH_MARGIN = 1.05
# Every point runs in one ngspice session, bands up from band 0, each at fine 0 and 63, so each but
# the first has a prediction from those before.
FIRST_SPAN = 1.15
RETRIES = 2
# The session's first point has no prediction, so its step is sized for the fastest ring it may meet
# and its run for one half as fast. It keeps that run unless its ring gets more than twice
# STEPS_PER_CYCLE, because a finer step reads the frequency no worse. In the sweep it is band 0 at
# fine 0, which enters only band 0's fine span and so its overlap alone: a point 0.2 % apart there
# moves that overlap by about 0.3 %, where the same at band 3's fine 0 moved the overlap of bands 2
# and 3 from 16.3 to 14.4 %.
FIRST_STEP_SPAN = 2.0
FIRST_POINT = (0, 0, 300e6)

# The two end points that band_low and band_high read, with the fastest ring each may meet over the
# corners: band 0 at fine 0 read 164.6 to 212.0 MHz, and band 15 at fine 63 923 to 1483 MHz on the
# extracted ring, array and pulse gate.
ENDS = {"low": FIRST_POINT, "high": (15, 63, 1700e6)}

# The reference rests high at the operating point and go rises, which the pulse gate's first stage
# passes down its chain as a rising reference edge. The reference falls GO_PERIODS later, once that
# edge has left the chain, and the falling edge arms the release; the next rising edge, ARM_PERIODS
# later, releases run. The pulse gate needs go a whole pass of its chain before the arming edge: a
# reference falling 0.3 ns after go made a pulse that the chain swallowed, so run never rose. The
# reference then stays high, so the chain rests while the ring is measured, and with str at 0 no
# window reaches the ring. The chain runs on the ring's bias, so its delay and the ring's start
# scale with the period. The first r5 edge must come within START_PERIODS of the release edge (1.6
# to 1.9 at tt), and a point's run allows the start of the point before and START_MARGIN. The trim is
# held at 0, its shortest chain.
GO_TIME = 0.1e-9
GO_PERIODS = 2.5
ARM_PERIODS = 2.5
START_PERIODS = 3
START_MARGIN = 0.3
REF_EDGE = 150e-12
CODE_EDGE = 100e-12

BENCH_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4",
               "sky130_fd_sc_hd__clkbuf_16"]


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


def subckt_pins(text, name):
    """Pin names of one subcircuit, continuation lines included."""
    match = re.search(rf"^\s*\.subckt\s+{name}\s+((?:.*\n\+.*)*.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        fail(f"{CORE} defines no .subckt {name}")
    return re.sub(r"\n\+", " ", match.group(1)).split()


def code_levels(band, fine):
    levels = {f"band{k}": (band >> k) & 1 for k in range(4)}
    levels.update({f"fine{k}": (fine >> k) & 1 for k in range(6)})
    return levels


class Bench:
    """One ngspice session of the analog core with injection off; each point alters the codes."""

    def __init__(self, header, netlist, work, name="ring"):
        self.name = name
        self.header = header
        self.netlist = netlist
        self.work = work
        self.vdd = supply_voltage(header.read_text())
        text = netlist.read_text()
        for cell in ("ring", "biasdac", "injarray", "pulsegate", "sampler", "outbuf", "counter_flop"):
            if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
                fail(f"{netlist} defines no .subckt {cell}")
        missing = [cell for cell in BENCH_CELLS
                   if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
        self.kit_text = ngspice.kit_cells(missing) if missing else ""
        self.pins = subckt_pins(CORE.read_text(), CORE_CELL)
        unknown = [pin for pin in self.pins if pin not in CORE_PINS]
        if unknown:
            fail(f"the core has pins the bench does not drive or load: {', '.join(unknown)}")
        self.session = None
        # the skip and start of the point before, in its periods
        self.skip = SKIP_CYCLES
        self.start = START_PERIODS - START_MARGIN

    def deck(self):
        lines = ["ring bench on the static-code core", f".include {self.header}", f".include {self.netlist}",
                 f".include {CORE}", self.kit_text, "* supplies", f"vdda vdda 0 {self.vdd}",
                 f"vddd vddd 0 {self.vdd}", ""]
        nets = []
        for pin in self.pins:
            kind, value = CORE_PINS[pin]
            if kind == "supply":
                nets.append(value)
                continue
            net = {"ref": "ref_pin"}.get(pin, pin)
            nets.append(net)
            if kind == "tie":
                high, low = (net, f"{net}_nc") if value else (f"{net}_nc", net)
                lines.append(f"xtie_{pin} 0 0 vddd vddd {high} {low} sky130_fd_sc_hd__conb_1")
            elif kind == "code":
                lines += [f"v_{pin} {pin}_src 0 dc 0", f"r_{pin} {pin}_src {pin}_in 1k",
                          f"x_{pin} {pin}_in 0 0 vddd vddd {pin} sky130_fd_sc_hd__buf_2"]
            elif kind == "load":
                lines.append(f"xload_{pin} {net} 0 0 vddd vddd {pin}_load sky130_fd_sc_hd__buf_2")
            elif kind == "clock":
                lines += [f"xload_{pin} {net} 0 0 vddd vddd {pin}_load sky130_fd_sc_hd__clkbuf_16",
                          f"cload_{pin} {pin}_load 0 200f"]
            elif kind == "ref":
                lines += ["* reference through a kit clock buffer", f"vref ref_src 0 {self.reference(2e-9, 2e-9)}",
                          "rref ref_src ref_in 100",
                          "xref ref_in 0 0 vddd vddd ref_pin sky130_fd_sc_hd__clkbuf_4"]
            elif kind == "go":
                pwl = f"0 0 {GO_TIME:.4e} 0 {GO_TIME + CODE_EDGE:.4e} {self.vdd}"
                lines += [f"v_go go_src 0 pwl({pwl})", "r_go go_src go_in 1k",
                          "x_go go_in 0 0 vddd vddd go sky130_fd_sc_hd__buf_2"]
        lines += ["* device under test", f"xcore {' '.join(nets)} {CORE_CELL}", ".end", ""]
        return "\n".join(lines)

    def reference(self, fall, low_time):
        """One low pulse of the reference, falling at fall."""
        return f"pulse({self.vdd} 0 {fall:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} {low_time:.4e} 1)"

    def open(self):
        say("loading the core deck")
        self.session = ngspice.Session(self.deck(), self.work, self.name)
        # At ff_n40C_1v89 every operating point failed both gmin stepping methods before source stepping
        # found it, 32 s of 42 at a point; going straight to source stepping gives the same solution in
        # 10 s there and costs 3 s at tt.
        self.session.command("option method=trap klu gminsteps=0")
        # keep only the traces a point reads
        self.session.command("save v(xcore.r5) v(ref_pin)")

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None

    def run(self, band, fine, step, fall, release, stop):
        name = f"band{band:02d}_fine{fine:02d}"
        for pin, level in code_levels(band, fine).items():
            self.session.command(f"alter v_{pin} dc={level * self.vdd}")
        low_time = release - fall - REF_EDGE
        self.session.command(f"alter @vref[pulse] = [ {self.reference(fall, low_time)[6:-1]} ]")
        self.session.command(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
        self.session.command(f"wrdata {name}.dat v(xcore.r5) v(ref_pin)")
        self.session.command("destroy all")
        return ngspice.read_wrdata(self.work / f"{name}.dat", 2)

    def point(self, band, fine, guess, fastest=None):
        """Free-running frequency at one code; guess is a predicted frequency, or None and the fastest
        frequency the point may have."""
        # a point without a prediction runs long enough for a ring half as fast as the fastest
        step = 1 / (STEPS_PER_CYCLE * STEP_MARGIN * (guess or fastest))
        period_bound = LENGTH_MARGIN / guess if guess else 2 / fastest
        skip, start = self.skip, self.start + START_MARGIN
        for attempt in range(RETRIES + 1):
            last = attempt == RETRIES
            fall = GO_TIME + CODE_EDGE + GO_PERIODS * period_bound
            release = fall + ARM_PERIODS * period_bound
            stop = release + (start + skip + MEASURE_CYCLES) * period_bound
            times, (r5, ref) = self.run(band, fine, step, fall, release, stop)
            edges = measure.rising_edges(times, r5, self.vdd)
            rises = measure.rising_edges(times, ref, self.vdd)
            if len(rises) != 1:
                fail(f"band {band} fine {fine}: {len(rises)} rising reference edges, not the release alone")
            started = edges[edges > rises[0]]
            if len(started) == 0 or started[0] > rises[0] + START_PERIODS * period_bound:
                fail(f"band {band} fine {fine}: the ring did not start within {START_PERIODS} periods"
                     " of the release edge")
            if len(started) < SKIP_CYCLES + MEASURE_CYCLES + 1:
                if last:
                    fail(f"band {band} fine {fine}: {len(started)} r5 edges after {RETRIES} reruns")
                say(f"band {band} fine {fine}: the run ended before the last counted edge, doubling it")
                period_bound *= 2
                continue
            frequency, drift, used = settled_window(started, rises[0])
            steps = 1 / (frequency * step)
            if steps < STEPS_PER_CYCLE * 0.9:
                if last:
                    fail(f"band {band} fine {fine}: only {steps:.0f} steps a cycle after {RETRIES} reruns")
                say(f"band {band} fine {fine}: only {steps:.0f} steps a cycle, rerunning finer")
                step = 1 / (frequency * STEPS_PER_CYCLE)
                period_bound = LENGTH_MARGIN / frequency
                continue
            if guess is None and attempt == 0 and steps > STEPS_PER_CYCLE * FIRST_STEP_SPAN:
                # The first point's step was sized for the fastest ring; one much slower is run again
                # at the step every other point gets from its prediction.
                say(f"band {band} fine {fine}: {steps:.0f} steps a cycle, rerunning at the others' step")
                step = 1 / (STEPS_PER_CYCLE * STEP_MARGIN * frequency)
                period_bound = LENGTH_MARGIN / frequency
                continue
            if drift > SETTLE_TOLERANCE:
                if last:
                    fail(f"band {band} fine {fine}: the period still moves by {drift * 100:.3f} % across"
                         " the window")
                say(f"band {band} fine {fine}: the period still moves by {drift * 100:.3f} % after"
                    f" {used} skipped cycles, skipping more")
                skip = 2 * used
                period_bound = LENGTH_MARGIN / frequency
                continue
            self.skip = used
            self.start = (started[0] - rises[0]) * frequency
            return frequency
        fail(f"band {band} fine {fine}: no result after {RETRIES} reruns")


def settled_window(edges, start):
    """The earliest window of MEASURE_CYCLES after start, SKIP_CYCLES or more skipped, whose halves agree.

    Returns its frequency, drift and skip; when none agrees, those of the last window."""
    last = len(edges[edges > start]) - MEASURE_CYCLES - 1
    if last < SKIP_CYCLES:
        raise ValueError(f"{last + MEASURE_CYCLES + 1} edges after {start:.4e} s, "
                         f"{SKIP_CYCLES + MEASURE_CYCLES + 1} needed")
    for used in range(SKIP_CYCLES, last + 1):
        frequency, drift = tuning.ring_frequency(edges, start, used, MEASURE_CYCLES)
        if drift <= SETTLE_TOLERANCE:
            break
    return frequency, drift, used


def predict(frequency, band, fine):
    """Guess a point's frequency from the points already measured, to size its run."""
    low, high = FINE_CODES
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


def run_session(header, netlist, work, name, points):
    """Measure each point (band, fine, fastest) in turn in one ngspice session."""
    bench = Bench(header.resolve(), netlist.resolve(), work.resolve(), name)
    frequency = {}
    try:
        bench.open()
        for band, fine, fastest in points:
            guess = predict(frequency, band, fine)
            frequency[band, fine] = bench.point(band, fine, guess, fastest)
            say(f"band {band} fine {fine}: {frequency[band, fine] / 1e6:.2f} MHz")
    except (ngspice.SimulationError, ValueError) as error:
        fail(str(error))
    finally:
        bench.close()
    return frequency


def report_cpu(started):
    children = os.times()
    say(f"ngspice used {(children.children_user + children.children_system) / 60:.2f} CPU minutes,"
        f" the bench {(time.process_time() - started) / 60:.2f}")


def ends(header, netlist, work):
    """band_low and band_high from the two end points."""
    frequency = run_session(header, netlist, work, "ring_ends", list(ENDS.values()))
    low_band, low_fine, _ = ENDS["low"]
    high_band, high_fine, _ = ENDS["high"]
    if (low_band, low_fine) not in frequency or (high_band, high_fine) not in frequency:
        fail("an end point was not measured")
    print(f"band_min_mhz = {frequency[low_band, low_fine] / 1e6:.2f}")
    print(f"band_max_mhz = {frequency[high_band, high_fine] / 1e6:.2f}")


def bands(header, netlist, work):
    """Every band at both ends of the fine code, in one session."""
    points = [(band, fine, None) for band in BANDS for fine in FINE_CODES]
    points[0] = FIRST_POINT
    frequency = run_session(header, netlist, work, "ring_bands", points)
    if sorted(frequency) != sorted((band, fine) for band in BANDS for fine in FINE_CODES):
        fail("the sweep left codes unmeasured")

    # write the tuning curve
    table = work / "ring_tuning.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "fine", "f_mhz"])
        for (band, fine), value in sorted(frequency.items()):
            writer.writerow([band, fine, f"{value / 1e6:.3f}"])
    say(f"tuning curve in {table}")

    # figures
    try:
        low, high, overlaps = tuning.band_figures(frequency, BANDS, *FINE_CODES)
    except ValueError as error:
        fail(str(error))
    for band, overlap in zip(BANDS, overlaps):
        say(f"band {band} to {band + 1}: overlap {overlap:.1f} % of the fine span")
    for band in BANDS:
        share = tuning.lsb_share(frequency[band, FINE_CODES[0]], frequency[band, FINE_CODES[-1]],
                                 FINE_CODES[-1] - FINE_CODES[0])
        say(f"band {band}: fine LSB {share * 100:.3f} % of f")
    say(f"band 0 at fine 0 {low / 1e6:.2f} MHz, band 15 at fine 63 {high / 1e6:.2f} MHz")
    print(f"band_overlap_pct = {min(overlaps):.2f}")

    # fine step at the ends of the specified range
    for target in LSB_TARGETS_HZ:
        try:
            band = tuning.band_near(frequency, BANDS, *FINE_CODES, target)
        except ValueError as error:
            say(f"{error}, so fine_lsb_{target / 1e6:.0f}_pct is not printed")
            continue
        share = tuning.lsb_share(frequency[band, FINE_CODES[0]], frequency[band, FINE_CODES[-1]],
                                 FINE_CODES[-1] - FINE_CODES[0])
        say(f"{target / 1e6:.0f} MHz lies in band {band}")
        print(f"fine_lsb_{target / 1e6:.0f}_pct = {share * 100:.4f}")


def main():
    modes = {"ends": ends, "bands": bands}
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in modes:
        fail(f"usage: ring.py {{{' | '.join(modes)}}}")
    try:
        header, netlist = ngspice.signoff_paths()
    except ngspice.SimulationError as error:
        fail(str(error))
    work = ngspice.work_dir()
    corner = os.environ.get("SIGNOFF_CORNER", header.stem)
    say(f"{mode}: corner {corner}, header {header}, netlist {netlist}, work {work}")
    started = time.process_time()
    modes[mode](header, netlist, work)
    report_cpu(started)


if __name__ == "__main__":
    main()
