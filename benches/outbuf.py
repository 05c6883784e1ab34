#!/usr/bin/env python3
"""Output buffer bench."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import measure, ngspice  # noqa: E402

F_OUT = 750e6
T_OUT = 1 / F_OUT
PHASES = 16
# cycles before the first oe edge, so the retiming flop has taken oe low
LEAD_CYCLES = 6
# cycles between successive oe edges
HOLD_CYCLES = 3
# cycles of oe high at the end for the duty cycle, the first two left out
DUTY_CYCLES = 12
DUTY_SKIP = 2
EDGE = 100e-12
SOURCE_OHMS = 1e3
# 4 ps moves the skew by 0.005 ps against a 1 ps step, at a quarter of the time
STEP = 4e-12
# The trim run sets the source's high time so that r5 itself has a 50 % duty, because the kit
# buffer on r5 takes 1.7 % off it at tt; the sweep's r5 must then be this close to 50 %.
TRIM_CYCLES = 6
R5_DUTY_TOLERANCE = 0.2
FIRST_EDGE = 0.5e-9
# agreement of the Python crossing with ngspice's own measure on the same edge
CROSS_CHECK = 0.05e-12
# Power-up run: the held enable starts high with run low, r5 resting high as in the held ring and oe
# high, so nothing but the clear can bring clk_out low. The rest is judged from REST_SETTLE to run's rise.
REST_TIME = 3e-9
REST_SETTLE = 1e-9
REST_CYCLES = 6
REST_LOW = 0.1

CORE = ROOT / "spice/molinj_analog.spice"
WIRES = [("cw_r5", "r5"), ("cw_clk_out", "clk_out"), ("cw_clk_lag", "clk_lag")]
BENCH_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_16",
               "sky130_fd_sc_hd__conb_1"]


def say(text):
    print(f"outbuf: {text}", file=sys.stderr, flush=True)


def fail(text):
    print(f"outbuf: error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def supply_voltage(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        fail("the header sets no .param vdd")
    return float(match.group(1))


def core_wires():
    """The core's estimated wire loads on the buffer's nets."""
    text = CORE.read_text()
    lines = []
    for name, node in WIRES:
        match = re.search(rf"^{name}\s+{node}\s+vss\s+(\S+)", text, re.MULTILINE)
        if not match:
            fail(f"{CORE} has no wire load {name} on {node}")
        lines.append(f"{name} {node} 0 {match.group(1)}")
    return "\n".join(lines)


def oe_events():
    """Time of every oe edge in output periods from the first r5 rise, and its direction."""
    events = []
    for phase in range(PHASES):
        for rising in (True, False):
            cycle = LEAD_CYCLES + HOLD_CYCLES * len(events)
            events.append((cycle + phase / PHASES, rising))
    return events


def source(times, levels, vdd):
    """PWL points with EDGE-long ramps centred on the given times."""
    points = [f"0 {levels[0] * vdd:.4g}"]
    for time, before, after in zip(times, levels, levels[1:]):
        points.append(f"{time - EDGE / 2:.6e} {before * vdd:.4g}")
        points.append(f"{time + EDGE / 2:.6e} {after * vdd:.4g}")
    return "pwl(" + " ".join(points) + ")"


class Bench:
    def __init__(self, header, netlist, work):
        self.header = header
        self.netlist = netlist
        self.work = work
        self.vdd = supply_voltage(header.read_text())
        text = netlist.read_text()
        for cell in ("outbuf", "sampler"):
            if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
                fail(f"{netlist} defines no .subckt {cell}")
        self.kit = ngspice.kit_cells(BENCH_CELLS)
        self.events = oe_events()
        self.cycles = int(self.events[-1][0]) + 1 + DUTY_CYCLES
        self.oe_high_from = FIRST_EDGE + (self.events[-1][0] + HOLD_CYCLES) * T_OUT
        self.stop = FIRST_EDGE + self.cycles * T_OUT
        self.shift = 0.0

    def deck(self, cycles, sweep, name):
        # r5 source, rises every period from FIRST_EDGE, falls half a period plus the trim later
        times = [FIRST_EDGE + (k // 2) * T_OUT + (k % 2) * (T_OUT / 2 + self.shift) for k in range(2 * cycles)]
        levels = [0] + [1 - k % 2 for k in range(2 * cycles)]
        r5 = source(times, levels, self.vdd)

        # oe source, the sweep then high to the end
        if sweep:
            oe_times = [FIRST_EDGE + cycle * T_OUT for cycle, _ in self.events]
            oe_times.append(self.oe_high_from)
            oe_levels = [0] + [int(rising) for _, rising in self.events] + [1]
        else:
            oe_times, oe_levels = [FIRST_EDGE], [0, 1]
        oe = source(oe_times, oe_levels, self.vdd)

        quarter = T_OUT / 4
        rise = FIRST_EDGE + (cycles - 2) * T_OUT
        fall = rise + T_OUT / 2
        stop = FIRST_EDGE + cycles * T_OUT
        return f"""output buffer bench
{self.circuit(r5, oe, f"{self.vdd}")}
.control
set num_threads=1
tran {STEP:.4g} {stop:.6e} 0 {STEP:.4g}
meas tran q_rise integ i(v_sense) from={rise - quarter:.6e} to={rise + quarter:.6e}
meas tran q_fall integ i(v_sense) from={fall - quarter:.6e} to={fall + quarter:.6e}
meas tran t_check when v(clk_lag)={self.vdd / 2:.6g} rise={cycles - 3}
wrdata {name}.dat v(r5) v(oe) v(clk_out) v(clk_lag)
.endc
.end
"""

    def circuit(self, r5, oe, run):
        """The buffer with its drives and loads, from the given r5, oe and run sources."""
        return f""".include {self.header}
.include {self.netlist}
{self.kit}
.options method=trap

* supply
vsupply vdd 0 {self.vdd}

* r5 drive
* a kit buffer with the early sampler on r5 stands in for the ring's last stage
v_r5 r5_src 0 {r5}
r_r5 r5_src r5_in {SOURCE_OHMS:g}
x_r5 r5_in 0 0 vdd vdd r5 sky130_fd_sc_hd__buf_1
* current into the buffer's input alone, for its load
v_sense r5 r5_pin 0

* oe drive
v_oe oe_src 0 {oe}
r_oe oe_src oe_in {SOURCE_OHMS:g}
x_oe oe_in 0 0 vdd vdd oe sky130_fd_sc_hd__buf_2

* run drive
v_run run_src 0 {run}
r_run run_src run_in {SOURCE_OHMS:g}
x_run run_in 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* device under test
xout r5_pin oe run clk_out clk_lag vdd 0 outbuf

* loads
* clk_out on the pad buffer, clk_lag and r5 on the project's sampler with its clocks held low
xload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_16
cload clk_load 0 200f
xtie 0 0 vdd vdd tie_high tie_low sky130_fd_sc_hd__conb_1
xsamp r5 tie_low early clk_lag tie_low lag vdd 0 sampler
{core_wires()}
"""

    def rest_deck(self):
        """Power-up run: the held enable forced high at the operating point, run low, then the release."""
        release = REST_TIME
        times = [release + (k + 1) * T_OUT / 2 for k in range(2 * REST_CYCLES)]
        r5 = source(times, [1] + [k % 2 for k in range(2 * REST_CYCLES)], self.vdd)
        run = source([release], [0, 1], self.vdd)
        stop = release + (REST_CYCLES + 0.5) * T_OUT
        return f"""output buffer power-up
{self.circuit(r5, f"{self.vdd}", run)}
* the flop set at power-up
.ic v(xout.enable)={self.vdd}

.control
set num_threads=1
tran {STEP:.4g} {stop:.6e} 0 {STEP:.4g}
wrdata outbuf_rest.dat v(r5) v(run) v(clk_out) v(xout.enable)
.endc
.end
"""

    def rest(self):
        """Run the power-up deck and return its record."""
        ngspice.run(self.rest_deck(), self.work, "outbuf_rest")
        return ngspice.read_wrdata(self.work / "outbuf_rest.dat", 4)

    def trim(self):
        """Set the source's high time so that r5 has a 50 % duty."""
        ngspice.run(self.deck(TRIM_CYCLES, False, "outbuf_trim"), self.work, "outbuf_trim")
        time, (r5, *_) = ngspice.read_wrdata(self.work / "outbuf_trim.dat", 4)
        duty = measure.duty_cycle(time, r5, self.vdd, FIRST_EDGE + 2 * T_OUT, FIRST_EDGE + TRIM_CYCLES * T_OUT)
        self.shift = (50 - duty) / 100 * T_OUT
        return duty

    def run(self):
        log = ngspice.run(self.deck(self.cycles, True, "outbuf"), self.work, "outbuf")
        values = ngspice.measures(log, required=("q_rise", "q_fall", "t_check"))
        time, (r5, oe, clk_out, clk_lag) = ngspice.read_wrdata(self.work / "outbuf.dat", 4)
        return values, time, r5, oe, clk_out, clk_lag


def check_gating(bench, time, oe, clk_out, clk_lag, r5):
    """Fail unless clk_out follows the retimed oe and clk_lag toggles throughout."""
    vdd = bench.vdd
    r5_rises = measure.rising_edges(time, r5, vdd)
    lag_rises = measure.rising_edges(time, clk_lag, vdd)
    out_rises = measure.rising_edges(time, clk_out, vdd)
    oe_edges = np.sort(np.concatenate((measure.rising_edges(time, oe, vdd), measure.falling_edges(time, oe, vdd))))
    if len(oe_edges) != len(bench.events) + 1:
        fail(f"oe crosses vdd/2 {len(oe_edges)} times, not {len(bench.events) + 1}")

    # clk_lag: a rise for every r5 rise
    if abs(len(lag_rises) - len(r5_rises)) > 1:
        fail(f"clk_lag rises {len(lag_rises)} times against {len(r5_rises)} r5 rises")

    # clk_out: a pulse on every clk_lag pulse while oe is high, none while low
    # The flop takes oe at the next falling edge and the gate opens on the rise after it, 1.5 cycles on at
    # most. The last quarter cycle of each window is left out, so a gate that answers oe at once is judged
    # by its pulse widths.
    windows = list(zip(oe_edges, np.append(oe_edges[1:], bench.stop)))
    for index, (begin, end) in enumerate(windows):
        high = index % 2 == 0
        lags = lag_rises[(lag_rises >= begin + 1.75 * T_OUT) & (lag_rises < end - T_OUT / 4)]
        if len(lags) == 0:
            fail(f"the oe window from {begin:.4e} s holds no settled cycle")
        matched = [np.any(np.abs(out_rises - edge) < T_OUT / 4) for edge in lags]
        if (high and not all(matched)) or (not high and any(matched)):
            state = "high" if high else "low"
            fail(f"oe {state} from {begin:.4e} s: clk_out has {sum(matched)} of {len(lags)} pulses")
    say(f"clk_out follows oe over {len(windows)} windows, clk_lag toggles in all of them")


def check_rest(bench, time, r5, run, clk_out, enable):
    """Judge the power-up run and return the clear time, the edges and the highest clk_out at rest."""
    vdd = bench.vdd

    # the forced state must hold at the operating point, or the run proves nothing
    if enable[0] < 0.9 * vdd or clk_out[0] < 0.9 * vdd:
        fail(f"the power-up run starts with enable at {enable[0]:.3f} V and clk_out at {clk_out[0]:.3f} V,"
             f" so the .ic on xout.enable did not set the flop")
    run_rises = measure.rising_edges(time, run, vdd)
    if len(run_rises) != 1:
        fail(f"run rises {len(run_rises)} times in the power-up run, not once")
    release = run_rises[0]
    rest = (time >= REST_SETTLE) & (time < release)
    if r5[rest].min() < 0.9 * vdd:
        fail(f"r5 fell to {r5[rest].min():.3f} V while the ring was held")

    # the clear must bring clk_out low before the rest window and keep it there
    falls = measure.falling_edges(time, clk_out, vdd)
    if len(falls) == 0 or falls[0] >= REST_SETTLE:
        fail(f"clk_out did not fall from its forced high within {REST_SETTLE * 1e9:.1f} ns with run low")
    moved = np.concatenate((measure.rising_edges(time, clk_out, vdd), falls))
    edges = int(np.sum((moved >= REST_SETTLE) & (moved < release)))
    level = clk_out[rest].max()
    say(f"power-up: clk_out fell {falls[0] * 1e12:.1f} ps after the forced start, then {edges} edges and"
        f" at most {level * 1e3:.1f} mV until run rose; enable at most {enable[rest].max() * 1e3:.1f} mV")
    if edges or level > REST_LOW * vdd:
        fail(f"clk_out moved {edges} times and reached {level:.3f} V with run low")

    # the clear must let go once run rises, with whole pulses
    rises = measure.rising_edges(time, clk_out, vdd)
    pulses = int(np.sum(rises > release))
    after = time >= release
    runts = measure.runt_count(time[after], clk_out[after], vdd)
    if pulses < REST_CYCLES - 2 or runts:
        fail(f"after run rose clk_out gave {pulses} pulses in {REST_CYCLES} r5 cycles, {runts} runts")
    say(f"power-up: {pulses} clk_out pulses in {REST_CYCLES} r5 cycles after run rose, no runt")
    return falls[0], edges, level


def main():
    try:
        header, netlist = ngspice.signoff_paths()
    except ngspice.SimulationError as error:
        fail(str(error))
    work = ngspice.work_dir()
    corner = os.environ.get("SIGNOFF_CORNER", header.stem)
    say(f"corner {corner}, header {header}, netlist {netlist}, work {work}")
    bench = Bench(header.resolve(), netlist.resolve(), work.resolve())

    # trim the r5 source
    try:
        duty = bench.trim()
    except (ngspice.SimulationError, ValueError) as error:
        fail(f"trim run: {error}")
    say(f"r5 duty {duty:.2f} % from a 50 % source, high time moved by {bench.shift * 1e12:.1f} ps")

    # run the power-up check
    say(f"power-up: enable forced high, run low for {REST_TIME * 1e9:.1f} ns, then {REST_CYCLES} r5 cycles")
    try:
        time, (r5, run, clk_out, enable) = bench.rest()
        clear, rest_edges, rest_level = check_rest(bench, time, r5, run, clk_out, enable)
    except (ngspice.SimulationError, ValueError) as error:
        fail(f"power-up run: {error}")

    # run the sweep
    say(f"{PHASES} oe phases, each edge {HOLD_CYCLES} cycles after the last, {bench.stop * 1e9:.1f} ns")
    try:
        values, time, r5, oe, clk_out, clk_lag = bench.run()
    except ngspice.SimulationError as error:
        fail(str(error))
    vdd = bench.vdd

    # check the record against ngspice
    try:
        lag_rises = measure.rising_edges(time, clk_lag, vdd)
        if len(lag_rises) < bench.cycles - 2:
            fail(f"clk_lag rises only {len(lag_rises)} times in {bench.cycles} cycles")
        difference = abs(lag_rises[bench.cycles - 4] - values["t_check"])
        if difference > CROSS_CHECK:
            fail(f"the record's clk_lag edge is {difference * 1e12:.3f} ps from ngspice's measure")

        check_gating(bench, time, oe, clk_out, clk_lag, r5)

        # pulse widths over the sweep
        start = FIRST_EDGE + T_OUT
        highs, lows = measure.pulse_widths(time, clk_out, vdd, start, bench.stop)
        runts = measure.runt_count(time[time >= start], clk_out[time >= start], vdd)
        say(f"clk_out high {highs.min() * 1e12:.1f} to {highs.max() * 1e12:.1f} ps,"
            f" low from {lows.min() * 1e12:.1f} ps, {runts} runts")

        # lag skew on both edges with oe high
        rise_skew = measure.edge_skew(measure.rising_edges(time, clk_out, vdd), lag_rises)
        fall_skew = measure.edge_skew(measure.falling_edges(time, clk_out, vdd),
                                      measure.falling_edges(time, clk_lag, vdd))
        say(f"clk_lag from clk_out: {rise_skew * 1e12:.3f} ps on rises, {fall_skew * 1e12:.3f} ps on falls")

        # duty cycle with oe held high
        first = bench.oe_high_from + DUTY_SKIP * T_OUT
        duty = measure.duty_cycle(time, clk_out, vdd, first, bench.stop)
        duty_lag = measure.duty_cycle(time, clk_lag, vdd, first, bench.stop)
        duty_r5 = measure.duty_cycle(time, r5, vdd, first, bench.stop)
        say(f"duty: clk_out {duty:.2f} %, clk_lag {duty_lag:.2f} %, r5 {duty_r5:.2f} %")
        if abs(duty_r5 - 50) > R5_DUTY_TOLERANCE:
            fail(f"r5 duty {duty_r5:.2f} % after the trim, not within {R5_DUTY_TOLERANCE} % of 50 %")
    except ValueError as error:
        fail(str(error))

    # r5 load from the charge of one rise and one fall
    if not values["q_rise"] > 0 > values["q_fall"]:
        fail(f"r5 charges {values['q_rise']:.3e} C on a rise and {values['q_fall']:.3e} C on a fall")
    load = (values["q_rise"] - values["q_fall"]) / (2 * vdd)

    print(f"min_pulse_ps = {min(highs.min(), lows.min()) * 1e12:.2f}")
    print(f"runt_count = {runts}")
    print(f"lag_skew_ps = {max(rise_skew, fall_skew) * 1e12:.3f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"r5_load_ff = {load * 1e15:.2f}")
    print(f"rest_clear_ps = {clear * 1e12:.1f}")
    print(f"rest_clk_out_edges = {rest_edges}")
    print(f"rest_clk_out_mv = {rest_level * 1e3:.2f}")


if __name__ == "__main__":
    main()
