#!/usr/bin/env python3
"""Ring bench."""

import csv
import os
import re
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import measure, ngspice, tuning  # noqa: E402

BANDS = list(range(16))
FINE_CODES = (0, 63)
LSB_TARGETS_HZ = (400e6, 750e6)
CORE = ROOT / "spice/molinj_core.spice"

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
    "divp0": ("tie", 1), "divp1": ("tie", 1), "divp2": ("tie", 1),
    "clk_out": ("clock", None), "early": ("load", None), "lag": ("load", None), "fdiv": ("load", None),
    "refc": ("load", None), "cnt0": ("load", None), "cnt1": ("load", None), "cnt2": ("load", None),
    "cnt3": ("load", None), "cnt4": ("load", None),
}

# run from the first rising r5 edge after the release
SKIP_CYCLES = 4
MEASURE_CYCLES = 6
STEPS_PER_CYCLE = 50
# The two halves of the window must agree this closely, else the ring has not settled. The overlap
# of two bands is a difference of two points, so it is sensitive: at tt, four measured cycles after
# three skipped with a 0.3 % tolerance moved the least overlap from 16.3 % to 13.9 %, and the same at
# 32 steps a cycle to 13.4 %.
SETTLE_TOLERANCE = 1e-3
# A point may run this much faster than predicted (the step) or slower (the run's length).
STEP_MARGIN = 1.03
LENGTH_MARGIN = 1.05
# Three ngspice sessions, one thread each, sweep bands 0 to 3, 4 to 8 and 9 to 15 side by side: the
# lowest bands settle slowest, and at ff_n40C_1v89 a point takes about twice as long as at tt (40 s of
# operating point and more Newton iterations a time point). Split as 0 to 2, 3 to 7 and 8 to 15, the
# last session ran 25 minutes at ff in the CI run of 79fbbf9 and ended 10 minutes after the first. A
# fourth session would hold 1.1 GB more at each corner, which eight sign-off jobs cannot spare. The
# first point of each session has no prediction, so its step is sized for the fastest ring it may meet
# and its run for one half as fast.
GROUPS = [list(range(0, 4)), list(range(4, 9)), list(range(9, 16))]
FIRST_FASTEST_HZ = {0: 330e6, 4: 560e6, 9: 950e6}
FIRST_SPAN = 1.15
RETRIES = 2
# An end point keeps its run unless its ring gets more than twice STEPS_PER_CYCLE, because a finer
# step reads the frequency no worse. The sweep runs each session's first point again at the step the
# others get: kept at its finer step, band 3's first point at tt read about 0.2 % apart from the rest
# and moved the overlap of bands 2 and 3 from 16.3 to 14.4 %.
FIRST_STEP_SPAN = 2.0

# The two end points that band_low and band_high read, each in its own session, with the fastest
# ring each may meet over the corners. The drawn ring runs at about 0.74 of its schematic: band 15,
# fine 63 read 923 MHz at ss on the extracted cells, where a run sized for 2.2 GHz ended early.
ENDS = {"low": (0, 0, 330e6), "high": (15, 63, 1700e6)}

# The reference rests high at the operating point and go rises, which the pulse gate's first stage
# passes down its chain as a rising reference edge. The reference falls GO_PERIODS later, once that
# edge has left the chain, and the falling edge arms the release; the next rising edge, ARM_PERIODS
# later, releases run. The pulse gate needs go a whole pass of its chain before the arming edge: a
# reference falling 0.3 ns after go made a pulse that the chain swallowed, so run never rose. The
# reference then stays high, so the chain rests while the ring is measured, and with str at 0 no
# window reaches the ring. The chain runs on the ring's bias, so its delay and the ring's start
# scale with the period; the run allows START_PERIODS after the release edge for the chain's pass and
# the first r5 edge. The trim is held at 0, its shortest chain.
GO_TIME = 0.1e-9
GO_PERIODS = 2.5
ARM_PERIODS = 2.5
START_PERIODS = 3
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
        for cell in ("ring", "biasdac", "injarray", "pulsegate", "sampler", "divider", "outbuf", "counter"):
            if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
                fail(f"{netlist} defines no .subckt {cell}")
        missing = [cell for cell in BENCH_CELLS
                   if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
        self.kit_text = ngspice.kit_cells(missing) if missing else ""
        self.pins = subckt_pins(CORE.read_text(), "molinj_core")
        unknown = [pin for pin in self.pins if pin not in CORE_PINS]
        if unknown:
            fail(f"the core has pins the bench does not drive or load: {', '.join(unknown)}")
        self.session = None
        # The bias settles over more ring cycles at ss and ff than at tt, so each point runs long
        # enough for the skip that the point before needed, and is measured on its earliest settled
        # window.
        self.skip = SKIP_CYCLES

    def deck(self):
        lines = ["ring bench on the analog core", f".include {self.header}", f".include {self.netlist}",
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
        lines += ["* device under test", f"xcore {' '.join(nets)} molinj_core", ".end", ""]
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

    def point(self, band, fine, guess, fastest=None, keep_first=False):
        """Free-running frequency at one code; guess is a predicted frequency, or None and the fastest
        frequency the point may have. keep_first keeps a first point's run at its finer step."""
        # a point without a prediction runs long enough for a ring half as fast as the fastest
        step = 1 / (STEPS_PER_CYCLE * STEP_MARGIN * (guess or fastest))
        period_bound = LENGTH_MARGIN / guess if guess else 2 / fastest
        skip = self.skip
        # a first point reruns at the others' step, an end point only when its step was far finer
        last = RETRIES + (guess is None)
        for attempt in range(last + 1):
            fall = GO_TIME + CODE_EDGE + GO_PERIODS * period_bound
            release = fall + ARM_PERIODS * period_bound
            stop = release + (START_PERIODS + skip + MEASURE_CYCLES) * period_bound
            times, (r5, ref) = self.run(band, fine, step, fall, release, stop)
            edges = measure.rising_edges(times, r5, self.vdd)
            rises = measure.rising_edges(times, ref, self.vdd)
            if len(rises) != 1:
                fail(f"band {band} fine {fine}: {len(rises)} rising reference edges, not the release alone")
            started = edges[edges > rises[0]]
            if len(started) == 0 or started[0] > rises[0] + START_PERIODS * period_bound:
                fail(f"band {band} fine {fine}: the ring did not start within {START_PERIODS} periods"
                     " of the release edge")
            if len(started) < skip + MEASURE_CYCLES + 1:
                if attempt < last:
                    say(f"band {band} fine {fine}: the run ended before the last counted edge, doubling it")
                    period_bound *= 2
                    continue
                fail(f"band {band} fine {fine}: {len(started)} r5 edges after {RETRIES} reruns")
            frequency, drift, used = self.settled_window(started, rises[0], skip)
            steps = 1 / (frequency * step)
            if steps < STEPS_PER_CYCLE * 0.9:
                if attempt < last:
                    say(f"band {band} fine {fine}: only {steps:.0f} steps a cycle, rerunning finer")
                    step = 1 / (frequency * STEPS_PER_CYCLE)
                    period_bound = LENGTH_MARGIN / frequency
                    continue
                fail(f"band {band} fine {fine}: only {steps:.0f} steps a cycle after {RETRIES} reruns")
            span = FIRST_STEP_SPAN if keep_first else 1.0 / 0.9
            if guess is None and attempt == 0 and steps > STEPS_PER_CYCLE * span:
                # The first point's step was sized for the fastest ring; one much slower is run again
                # at the step every other point gets from its prediction.
                guess = frequency
                step = 1 / (STEPS_PER_CYCLE * STEP_MARGIN * frequency)
                period_bound = LENGTH_MARGIN / frequency
                skip = used if drift <= SETTLE_TOLERANCE else skip * 2
                continue
            if drift > SETTLE_TOLERANCE:
                if attempt < last:
                    say(f"band {band} fine {fine}: the period still moves by {drift * 100:.3f} % after"
                        f" {skip} skipped cycles, skipping more")
                    skip *= 2
                    period_bound = LENGTH_MARGIN / frequency
                    continue
                fail(f"band {band} fine {fine}: the period still moves by {drift * 100:.3f} % across the window")
            skip = used
            self.skip = skip
            return frequency
        fail(f"band {band} fine {fine}: no result after {RETRIES} reruns")

    @staticmethod
    def settled_window(edges, start, skip):
        """The earliest window, from SKIP_CYCLES up to skip cycles skipped, whose halves agree.

        Returns its frequency, drift and skip; when none agrees, those of the last window."""
        for used in range(min(SKIP_CYCLES, skip), skip + 1):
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


def run_sessions(header, netlist, work, jobs, keep_first=False):
    """Run each job (name, [(band, fine, fastest), ...]) in its own ngspice session, side by side."""
    results = [{} for _ in jobs]
    errors = [None for _ in jobs]
    benches = [Bench(header.resolve(), netlist.resolve(), work.resolve(), name) for name, _ in jobs]

    def sweep(index):
        bench, frequency = benches[index], results[index]
        try:
            bench.open()
            for band, fine, fastest in jobs[index][1]:
                guess = predict(frequency, band, fine)
                frequency[band, fine] = bench.point(band, fine, guess, fastest, keep_first)
                say(f"band {band} fine {fine}: {frequency[band, fine] / 1e6:.2f} MHz")
        except (ngspice.SimulationError, ValueError) as error:
            errors[index] = str(error)
        except SystemExit:
            errors[index] = f"session {jobs[index][0]} stopped"
        finally:
            bench.close()

    threads = [threading.Thread(target=sweep, args=(index,)) for index in range(len(jobs))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for error in errors:
        if error is not None:
            fail(error)
    return {key: value for group in results for key, value in group.items()}


def report_cpu(started):
    children = os.times()
    say(f"ngspice used {(children.children_user + children.children_system) / 60:.2f} CPU minutes,"
        f" the bench {(time.process_time() - started) / 60:.2f}")


def ends(header, netlist, work):
    """band_low and band_high from the two end points."""
    jobs = [(f"ring_{name}", [point]) for name, point in ENDS.items()]
    frequency = run_sessions(header, netlist, work, jobs, keep_first=True)
    low_band, low_fine, _ = ENDS["low"]
    high_band, high_fine, _ = ENDS["high"]
    if (low_band, low_fine) not in frequency or (high_band, high_fine) not in frequency:
        fail("an end point was not measured")
    print(f"band_min_mhz = {frequency[low_band, low_fine] / 1e6:.2f}")
    print(f"band_max_mhz = {frequency[high_band, high_fine] / 1e6:.2f}")


def bands(header, netlist, work):
    """Every band at both ends of the fine code, each group of bands in its own session."""
    jobs = [(f"ring_bands{group[0]}to{group[-1]}",
             [(band, fine, FIRST_FASTEST_HZ.get(band) if fine == FINE_CODES[0] else None)
              for band in group for fine in FINE_CODES]) for group in GROUPS]
    frequency = run_sessions(header, netlist, work, jobs)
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
