#!/usr/bin/env python3
"""Ring and output buffer duty-cycle bench."""

import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import measure, ngspice  # noqa: E402

F_TARGET = 750e6
# The search stops once the ring is this close to 750 MHz, because a closer point moves the duty
# far less than its mismatch spread and costs a run.
TOLERANCE = 0.005
SEARCH_POINTS = 6
# First codes, and the fastest ring they may give at any corner, which sizes the first point's step.
# The drawn ring runs at about 0.74 of its schematic, so 750 MHz at ss lies near band 13, fine 24
# (band 9, fine 45 on the schematic, where band 9 now reaches about 550 MHz and the first point's
# record held too few periods).
FIRST_CODES = (13, 24)
FIRST_FASTEST = 1.2e9
# The fine LSB is about 0.17 % of f and a band about 55 fine codes. Later points in one band take
# their own measured step.
FINE_SHARE = 0.0017
SHARE_RANGE = (0.0008, 0.004)
BAND_CODES = 55
FINE_TOP = 63
BAND_TOP = 15

# cycles from the release: start-up, skipped, counted by the first point, measured for the duty
# Every point after the first runs long enough for the duty, so the point that lands is the duty run.
START_CYCLES = 3
SKIP_CYCLES = 6
COUNT_CYCLES = 6
DUTY_CYCLES = 24
STEPS_PER_CYCLE = 50
LENGTH_MARGIN = 1.05
# The two halves of the duty window must agree this closely, else the ring has not settled.
DUTY_SETTLE = 0.2
PERIOD_SETTLE = 1e-3

RELEASE = 0.3e-9
CODE_EDGE = 100e-12
SOURCE_OHMS = 1e3

CELLS = ("ring", "outbuf", "injarray", "sampler", "counter", "divider", "biasdac")
CORE = ROOT / "spice/molinj_analog.spice"
# The divider and the counter load r3 and r4 with one input inverter each, but their flops are most of
# the deck's devices, so the duty runs see each as a capacitor equal to the charge its tap draws over
# one rise and one fall of TAP_EDGE, measured in a short deck of its own.
TAP_EDGE = 200e-12
TAP_HOLD = 0.5e-9
WIRES = ["cw_r1", "cw_r3", "cw_r4", "cw_r5", "cw_pbias", "cw_nbias", "cw_run", "cw_clk_out", "cw_clk_lag"]
BENCH_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_16"]


def say(text):
    print(f"ringbuf: {text}", file=sys.stderr, flush=True)


def fail(text):
    print(f"ringbuf: error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def header_setup(text, corner, seed):
    """Supply voltage and mismatch switch of the header, checked against the corner and seed."""
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError("the header sets no .param vdd")
    vdd = float(match.group(1))
    process = corner.split("_")[0]
    if f"corners/{process}.spice" not in text:
        raise ValueError(f"the header does not load the {process} corner of {corner}")
    switch = re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not switch:
        raise ValueError("the header sets no MC_MM_SWITCH")
    mismatch = float(switch.group(1)) != 0
    header_seed = re.search(r"^\s*\.option\s+seed\s*=\s*(\d+)", text, re.MULTILINE | re.IGNORECASE)
    if mismatch and (header_seed is None or (seed is not None and int(header_seed.group(1)) != seed)):
        raise ValueError(f"the header's mismatch seed is not SIGNOFF_SEED {seed}")
    return vdd, mismatch


def core_wires():
    """The core's estimated wire loads between the blocks on this bench."""
    text = CORE.read_text()
    lines = []
    for name in WIRES:
        match = re.search(rf"^{name}\s+(\S+)\s+vss\s+(\S+)", text, re.MULTILINE)
        if not match:
            fail(f"{CORE} has no wire load {name}")
        lines.append(f"{name} {match.group(1)} 0 {match.group(2)}")
    return "\n".join(lines)


class Bench:
    """One ngspice session of the ring on its loads; each point alters the bias codes."""

    def __init__(self, header, netlist, work, vdd):
        self.header = header
        self.netlist = netlist
        self.work = work
        self.vdd = vdd
        text = netlist.read_text()
        for cell in CELLS:
            match = re.search(rf"^\s*\.subckt\s+{cell}\s.*?^\s*\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
            if not match:
                fail(f"{netlist} defines no .subckt {cell}")
            if cell in ("ring", "outbuf") and "sky130_fd_pr__nfet_01v8" not in match.group(0).lower():
                fail(f"the {cell} in {netlist} holds no kit transistors")
        missing = [cell for cell in BENCH_CELLS
                   if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
        self.kit_text = ngspice.kit_cells(missing) if missing else ""
        self.session = None
        self.tap_loads = None

    def preamble(self, title):
        return f"""{title}
.include {self.header}
.include {self.netlist}
{self.kit_text}
* supplies
vdda vdda 0 {self.vdd}
vddd vddd 0 {self.vdd}
xtie 0 0 vddd vddd high low sky130_fd_sc_hd__conb_1
"""

    def tap_deck(self):
        rise, fall = TAP_HOLD, 2 * TAP_HOLD + TAP_EDGE
        ramp = (f"pwl(0 0 {rise:.4e} 0 {rise + TAP_EDGE:.4e} {self.vdd} {fall:.4e} {self.vdd}"
                f" {fall + TAP_EDGE:.4e} 0)")
        stop = fall + TAP_EDGE + TAP_HOLD
        measures = []
        for name in ("r3", "r4"):
            for edge, begin in (("rise", rise), ("fall", fall)):
                measures.append(f"meas tran q_{name}_{edge} integ i(v_{name}) from={begin - TAP_HOLD / 2:.4e}"
                                f" to={begin + TAP_EDGE + TAP_HOLD / 2:.4e}")
        newline = "\n"
        return f"""{self.preamble("divider and counter tap loads")}
* taps driven through current probes, N = 15, refs at rest
* run is held low: with run high the divider's flops stopped two runs at ss on a time step
v_r3 r3 0 {ramp}
v_r4 r4 0 {ramp}
xdiv r3 high high high low fdiv vdda 0 divider
xcnt r4 low low cnt0 cnt1 cnt2 cnt3 cnt4 vdda 0 counter
xload_fdiv fdiv 0 0 vddd vddd fdiv_load sky130_fd_sc_hd__buf_2
{newline.join(f"xload_cnt{bit} cnt{bit} 0 0 vddd vddd cnt{bit}_load sky130_fd_sc_hd__buf_2" for bit in range(5))}
.control
set num_threads=1
option method=trap
tran 10e-12 {stop:.4e} 0 10e-12
{newline.join(measures)}
.endc
.end
"""

    def measure_taps(self):
        """Capacitance of the divider on r3 and the counter on r4, from the charge of one rise and fall."""
        log = ngspice.run(self.tap_deck(), self.work, "ringbuf_taps")
        names = [f"q_{node}_{edge}" for node in ("r3", "r4") for edge in ("rise", "fall")]
        values = ngspice.measures(log, required=names)
        loads = {}
        for node in ("r3", "r4"):
            # the source delivers the rise's charge as negative current
            rise, fall = -values[f"q_{node}_rise"], -values[f"q_{node}_fall"]
            if not rise > 0 > fall:
                raise ValueError(f"{node} draws {rise:.3e} C on a rise and {fall:.3e} C on a fall")
            loads[node] = (rise - fall) / (2 * self.vdd)
        self.tap_loads = loads
        return loads

    def deck(self):
        newline = "\n"
        return f"""{self.preamble("ring and output buffer")}
* bias DAC
* codes through kit buffers, fast and low held low
{newline.join(self.code_sources())}
xbias band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 low low pbias nbias vdda 0 biasdac

* run release through a kit buffer
v_run run_src 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + CODE_EDGE:.4e} {self.vdd})
r_run run_src run_in {SOURCE_OHMS:g}
x_run run_in 0 0 vddd vddd run sky130_fd_sc_hd__buf_2

* ring and its loads
* oe high, injection off with its window shut, the sampler clocks at rest
xring run r1 r2 r3 r4 r5 pbias nbias vdda 0 ring
xinj r5 low low low low low low r1 pbias nbias vdda 0 injarray
xsamp r5 low early clk_lag low lag vdda 0 sampler
xout r5 high run clk_out clk_lag vdda 0 outbuf
c_divider r3 0 {self.tap_loads["r3"]:.4e}
c_counter r4 0 {self.tap_loads["r4"]:.4e}
{core_wires()}

* output loads
xload_clk_out clk_out 0 0 vddd vddd clk_out_load sky130_fd_sc_hd__clkbuf_16
cload_clk_out clk_out_load 0 200f
xload_early early 0 0 vddd vddd early_load sky130_fd_sc_hd__buf_2
xload_lag lag 0 0 vddd vddd lag_load sky130_fd_sc_hd__buf_2
.end
"""

    def code_sources(self):
        lines = []
        for pin in [f"band{bit}" for bit in range(4)] + [f"fine{bit}" for bit in range(6)]:
            lines += [f"v_{pin} {pin}_src 0 dc 0", f"r_{pin} {pin}_src {pin}_in {SOURCE_OHMS:g}",
                      f"x_{pin} {pin}_in 0 0 vddd vddd {pin} sky130_fd_sc_hd__buf_2"]
        return lines

    def open(self):
        say("loading the deck")
        self.session = ngspice.Session(self.deck(), self.work, "ringbuf")
        self.session.command("option method=trap")

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None

    def run(self, codes, frequency, cycles, name):
        """Transient from the release at one band and fine code, long enough for cycles of a ring at frequency."""
        band, fine = codes
        for bit in range(4):
            self.session.command(f"alter v_band{bit} dc={self.vdd * ((band >> bit) & 1)}")
        for bit in range(6):
            self.session.command(f"alter v_fine{bit} dc={self.vdd * ((fine >> bit) & 1)}")
        step = 1 / (STEPS_PER_CYCLE * frequency)
        stop = RELEASE + LENGTH_MARGIN * cycles / frequency
        self.session.command(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
        self.session.command(f"wrdata {name}.dat v(r5) v(clk_out) v(run)")
        self.session.command("destroy all")
        return ngspice.read_wrdata(self.work / f"{name}.dat", 3)


def ring_frequency(time, r5, vdd, cycles):
    """Frequency from the last cycles r5 periods, and the ratio of its two halves' periods less 1."""
    periods, _, _ = measure.last_periods(time, r5, vdd, cycles)
    half = cycles // 2
    drift = abs(periods[half:].mean() / periods[:half].mean() - 1)
    return 1 / periods.mean(), drift


def settled_duty(time, signal, vdd, cycles):
    """Mean period, high time and duty over the last cycles periods; raises unless both halves agree."""
    periods, highs, duties = measure.last_periods(time, signal, vdd, cycles)
    half = cycles // 2
    drift = abs(periods[half:].mean() / periods[:half].mean() - 1)
    if drift > PERIOD_SETTLE:
        raise ValueError(f"the period moves by {drift * 100:.3f} % across the duty window")
    step = abs(duties[half:].mean() - duties[:half].mean())
    if step > DUTY_SETTLE:
        raise ValueError(f"the duty moves by {step:.3f} % across the duty window")
    return periods.mean(), highs.mean(), 100 * highs.sum() / periods.sum()


def next_codes(points):
    """Band and fine code for the next point from the points ((band, fine), frequency) so far."""
    (band, fine), frequency = points[-1]
    share = FINE_SHARE
    for (other_band, other_fine), other in reversed(points[:-1]):
        if other_band == band and abs(other_fine - fine) >= 2:
            share = math.log(frequency / other) / (fine - other_fine)
            share = min(max(share, SHARE_RANGE[0]), SHARE_RANGE[1])
            break
    fine += round(math.log(F_TARGET / frequency) / share)

    # carry into the next band either way
    if fine > FINE_TOP and band < BAND_TOP:
        band, fine = band + 1, fine - BAND_CODES
    elif fine < 0 and band > 0:
        band, fine = band - 1, fine + BAND_CODES
    return band, min(max(fine, 0), FINE_TOP)


def search(bench):
    """The first full point within TOLERANCE of F_TARGET, by counting r5 periods: codes, points, record."""
    points = []
    codes, guess = FIRST_CODES, FIRST_FASTEST
    for index in range(SEARCH_POINTS):
        counted = COUNT_CYCLES if index == 0 else DUTY_CYCLES
        record = bench.run(codes, guess, START_CYCLES + SKIP_CYCLES + counted, f"point{index}")
        time_points, (r5, _, _) = record
        frequency, drift = ring_frequency(time_points, r5, bench.vdd, counted)
        if drift > 10 * PERIOD_SETTLE:
            raise ValueError(f"point {index}: the r5 period still moves by {drift * 100:.2f} %")
        points.append((codes, frequency))
        say(f"point {index}: band {codes[0]}, fine {codes[1]}, {frequency / 1e6:.2f} MHz over {counted} periods")
        landed = abs(frequency / F_TARGET - 1) <= TOLERANCE
        if landed and index > 0:
            return codes, len(points), record

        # a short first point that lands is run again at full length
        following = codes if landed else next_codes(points)
        if following in [point for point, _ in points[1:]]:
            raise ValueError(f"the search returned to band {following[0]}, fine {following[1]} without landing")
        codes, guess = following, min(frequency, F_TARGET)
    raise ValueError(f"no code within {TOLERANCE * 100:.1f} % of {F_TARGET / 1e6:.0f} MHz after {SEARCH_POINTS} points")


def main():
    started = time.process_time()
    try:
        header, netlist = ngspice.signoff_paths()
    except ngspice.SimulationError as error:
        fail(str(error))
    work = ngspice.work_dir().resolve()
    corner = os.environ.get("SIGNOFF_CORNER", header.stem)
    seed = os.environ.get("SIGNOFF_SEED")
    try:
        vdd, mismatch = header_setup(header.read_text(), corner, int(seed) if seed else None)
    except ValueError as error:
        fail(str(error))
    say(f"corner {corner}, mismatch {'on, seed ' + seed if mismatch else 'off'}, header {header},"
        f" netlist {netlist}, work {work}")
    bench = Bench(header.resolve(), netlist.resolve(), work, vdd)

    # measure the tap loads
    try:
        loads = bench.measure_taps()
    except (ngspice.SimulationError, ValueError) as error:
        fail(f"tap loads: {error}")
    say(f"divider on r3 {loads['r3'] * 1e15:.2f} fF, counter on r4 {loads['r4'] * 1e15:.2f} fF")

    # find the bias, the last point being the duty run
    try:
        bench.open()
        codes, points, (time_points, (r5, clk_out, _)) = search(bench)
    except (ngspice.SimulationError, ValueError) as error:
        fail(str(error))
    finally:
        bench.close()

    # judge the last settled periods
    try:
        period, high, duty = settled_duty(time_points, clk_out, vdd, DUTY_CYCLES)
        _, _, duty_r5 = settled_duty(time_points, r5, vdd, DUTY_CYCLES)
        runts = measure.runt_count(time_points[time_points > RELEASE], clk_out[time_points > RELEASE], vdd)
    except ValueError as error:
        fail(str(error))
    if runts:
        fail(f"clk_out has {runts} runts")
    if abs(1 / period / F_TARGET - 1) > TOLERANCE:
        fail(f"clk_out runs at {1 / period / 1e6:.2f} MHz, not within {TOLERANCE * 100:.1f} % of the ring")
    say(f"clk_out {1 / period / 1e6:.2f} MHz, high {high * 1e12:.1f} of {period * 1e12:.1f} ps,"
        f" duty {duty:.2f} % (r5 {duty_r5:.2f} %) over the last {DUTY_CYCLES} periods")
    children = os.times()
    say(f"ngspice used {(children.children_user + children.children_system) / 60:.2f} CPU minutes,"
        f" the bench {(time.process_time() - started) / 60:.2f}")

    print(f"duty_pct = {duty:.3f}")
    print(f"r5_duty_pct = {duty_r5:.3f}")
    print(f"freq_mhz = {1 / period / 1e6:.2f}")
    print(f"band = {codes[0]}")
    print(f"fine = {codes[1]}")
    print(f"search_points = {points}")
    print(f"divider_load_ff = {loads['r3'] * 1e15:.2f}")
    print(f"counter_load_ff = {loads['r4'] * 1e15:.2f}")


if __name__ == "__main__":
    main()
