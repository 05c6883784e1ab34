#!/usr/bin/env python3
"""Counter bench."""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import counter, ngspice  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
RATIOS = (15, 8)
POWER_RATIO = 15
FIRST_REF = 2e-9
REFS_DELAY = 2.75e-9
REFC_DELAY = 0.3e-9
# r4 rises about four stage delays after the locked r5 edge, which lands on refs
TAP_PHASE = 0.4
SOURCE_EDGE = 100e-12
RUN_RISE = 1e-9
TAP_START = 1.5e-9
# ring cycles in each full window after the first, partial one: two slipped windows
SLIPS = (0, +1, 0, -1, 0)
# run falls this long after the reference edge that follows the last window
STOP_DELAY = 2e-9
# the reads fall 15 ns from any edge, so the step only has to follow the edges
STEPS_PER_PERIOD = 20
SETTLED_LIMIT = 10e-9

BENCH_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]

# next-stage and wire loads
LOADS = [
    ("cw_tap", "tap_drive", "2f", "ring wire on r4"),
    ("cw_refs", "refs_drive", "2f", "core wire on refs"),
    ("cw_run", "run_drive", "3f", "core wire on run"),
] + [(f"cw_cnt{bit}", f"cnt{bit}", "10f", "about 100 um of met2 to the logic") for bit in range(counter.BITS)]


def say(text):
    print(f"counter: {text}", file=sys.stderr, flush=True)


def fail(text):
    print(f"counter: error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def supply_voltage(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        fail("the header sets no .param vdd")
    return float(match.group(1))


def cpu_seconds(since):
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (now.ru_utime - since.ru_utime) + (now.ru_stime - since.ru_stime)


def plan(ratio):
    """Tap rising edges, window ends with their counts, refs rises, logic clock edges and the stop."""
    windows = len(SLIPS)
    refs = [FIRST_REF + REFS_DELAY + k * T_REF for k in range(windows + 1)]
    period = T_REF / ratio
    ends = [edge + TAP_PHASE * period for edge in refs]

    # start the tap at the locked phase after run rises
    rises = []
    edge = ends[0]
    while edge - period > TAP_START:
        edge -= period
    while edge < ends[0] - period / 2:
        rises.append(edge)
        edge += period
    rises.append(ends[0])
    sample_edges = [(ends[0], len(rises))]

    # fill each window with its ring cycles, slipped ones at their own period
    for index, slip in enumerate(SLIPS):
        cycles = ratio + slip
        step = T_REF / cycles
        rises += [ends[index] + k * step for k in range(1, cycles + 1)]
        sample_edges.append((ends[index + 1], cycles))

    # run on at the locked period until run falls
    stop = FIRST_REF + (windows + 1) * T_REF + STOP_DELAY
    edge = rises[-1] + period
    while edge < stop - period:
        rises.append(edge)
        edge += period
    clocks = [FIRST_REF + k * T_REF + REFC_DELAY for k in range(1, windows + 3)]
    return rises, sample_edges, refs, clocks, stop


class Bench:
    """One deck a ratio: the counter driven by kit buffers, loaded like the logic's flop inputs."""

    def __init__(self, header, netlist, work, corner):
        self.header = header
        self.netlist = netlist
        self.work = work
        header_text = header.read_text()
        self.vdd = supply_voltage(header_text)
        if corner not in header_text.splitlines()[0] or f"corners/{corner.split('_')[0]}" not in header_text:
            fail(f"the header {header} does not set up corner {corner}")
        text = netlist.read_text()
        match = re.search(r"^\s*\.subckt\s+counter\s.*?^\s*\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
        if not match:
            fail(f"{netlist} defines no .subckt counter")
        if "sky130_fd_pr__nfet_01v8" not in match.group(0).lower():
            fail(f"the counter in {netlist} holds no kit transistors")
        missing = [cell for cell in BENCH_CELLS
                   if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
        self.kit_text = ngspice.kit_cells(missing) if missing else ""

    def source(self, name, points):
        """A kit buffer driven by a PWL source behind 1 kohm."""
        text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
        return (f"v_{name} {name}_src 0 pwl({text})\n"
                f"r_{name} {name}_src {name}_in 1k\n"
                f"x_{name} {name}_in 0 0 vddd vddd {name}_drive sky130_fd_sc_hd__buf_2\n")

    def pulses(self, rises, falls):
        """0 to vdd PWL points with SOURCE_EDGE ramps centred on the given crossings."""
        edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
        points = [(0.0, 0.0)]
        for time, high in edges:
            before, after = (0.0, self.vdd) if high else (self.vdd, 0.0)
            points += [(time - SOURCE_EDGE / 2, before), (time + SOURCE_EDGE / 2, after)]
        return points

    def deck(self, ratio, rises, refs, clocks, stop, power_window, charge_window):
        period = T_REF / ratio
        falls = [(one + two) / 2 for one, two in zip(rises, rises[1:])] + [rises[-1] + period / 2]
        tap = self.pulses(rises, falls)
        refs_points = self.pulses(refs, [edge + T_REF / 2 for edge in refs[:-1]])
        run = [(0.0, 0.0), (RUN_RISE, 0.0), (RUN_RISE + SOURCE_EDGE, self.vdd),
               (stop, self.vdd), (stop + SOURCE_EDGE, 0.0)]
        end = clocks[-1] + 1e-9
        step = T_REF / (max(ratio + slip for slip in SLIPS) * STEPS_PER_PERIOD)
        loads = "\n".join(f"* {about}\n{name} {node} 0 {value}" for name, node, value, about in LOADS)
        logic = "\n".join(f"x_logic{bit} cnt{bit} 0 0 vddd vddd logic{bit} sky130_fd_sc_hd__inv_1"
                          for bit in range(counter.BITS))
        outputs = " ".join(f"cnt{bit}" for bit in range(counter.BITS))
        waves = " ".join(f"v(cnt{bit})" for bit in range(counter.BITS))
        return f"""counter bench N = {ratio}
.include {self.header}
.include {self.netlist}
{self.kit_text}
.options method=trap klu

* supplies
* the counter alone on vcnt, for its power
vsupply vddd 0 {self.vdd}
vcnt vdd_counter 0 {self.vdd}

* drivers
{self.source("tap", tap)}
{self.source("refs", refs_points)}
{self.source("run", run)}
* meters on the counter's inputs
vmeter_tap tap_drive tap 0
vmeter_refs refs_drive refs 0
vmeter_run run_drive run 0

* counter
xcounter tap refs run {outputs} vdd_counter 0 counter

* logic inputs
* an inv_1 for each flop's D pin, whose gate is larger than the pin's
{logic}

* loads
{loads}

.control
set num_threads=1
tran {step:.4g} {end:.6g} 0 {step:.4g}
meas tran i_counter avg i(vcnt) from={power_window[0]:.6e} to={power_window[1]:.6e}
meas tran q_tap integ i(vmeter_tap) from={charge_window[0]:.6e} to={charge_window[1]:.6e}
meas tran q_refs integ i(vmeter_refs) from={refs[1] - T_REF / 4:.6e} to={refs[1] + T_REF / 4:.6e}
meas tran q_run integ i(vmeter_run) from={RUN_RISE - SOURCE_EDGE:.6e} to={TAP_START:.6e}
wrdata counter_n{ratio}.dat {waves}
.endc
.end
"""

    def run(self, ratio):
        rises, sample_edges, refs, clocks, stop = plan(ratio)
        period = T_REF / ratio
        power_window = (sample_edges[1][0], sample_edges[-1][0])
        middle = min(rises, key=lambda edge: abs(edge - 0.5 * (power_window[0] + power_window[1])))
        charge_window = (middle - period / 4, middle + period / 4)
        name = f"counter_n{ratio}"
        started = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = ngspice.run(self.deck(ratio, rises, refs, clocks, stop, power_window, charge_window), self.work, name)
        values = ngspice.measures(log, required=("i_counter", "q_tap", "q_refs", "q_run"))
        time, waves = ngspice.read_wrdata(self.work / f"{name}.dat", counter.BITS)
        reads = counter.read_codes(time, waves, clocks, self.vdd)
        settled = counter.settled_before(time, waves, clocks, self.vdd)
        expected = counter.expected_reads(sample_edges, clocks[:-1])
        return {
            "rises": len(rises),
            "reads": reads,
            "expected": expected,
            "settled": settled,
            "power": -values["i_counter"] * self.vdd,
            "tap_load": values["q_tap"] / self.vdd,
            "refs_load": values["q_refs"] / self.vdd,
            "run_load": values["q_run"] / self.vdd,
            "cpu": cpu_seconds(started),
        }


def main():
    try:
        header, netlist = ngspice.signoff_paths()
    except ngspice.SimulationError as error:
        fail(str(error))
    work = ngspice.work_dir()
    corner = os.environ.get("SIGNOFF_CORNER", header.stem)
    say(f"corner {corner}, header {header}, netlist {netlist}, work {work}")
    bench = Bench(header.resolve(), netlist.resolve(), work.resolve(), corner)

    # run both ratios
    results = {}
    for ratio in RATIOS:
        say(f"N = {ratio}: running")
        try:
            result = results[ratio] = bench.run(ratio)
        except (ngspice.SimulationError, ValueError) as error:
            fail(f"N = {ratio}: {error}")
        say(f"N = {ratio}: {result['rises']} tap cycles, reads {result['reads']}")
        say(f"N = {ratio}: expected {result['expected']} then 0 after run falls")
        say(f"N = {ratio}: {result['power'] * 1e6:.1f} uW, tap {result['tap_load'] * 1e15:.2f} fF, "
            f"refs {result['refs_load'] * 1e15:.2f} fF, run {result['run_load'] * 1e15:.2f} fF, "
            f"{result['cpu']:.1f} s of ngspice CPU")

    # judge the reads
    # A read that moved less than SETTLED_LIMIT before the logic clock counts as wrong.
    errors = 0
    slipped_right = 0
    settled = []
    for ratio, result in results.items():
        judged = result["expected"] + [0]
        late = [index for index, (value, want) in enumerate(zip(result["settled"], judged))
                if want is not None and value < SETTLED_LIMIT]
        reads = [None if index in late else read for index, read in enumerate(result["reads"])]
        errors += counter.count_errors(reads, judged)
        slipped = [(read, want) for read, want in zip(reads, judged)
                   if want is not None and want in (ratio - 1, ratio + 1)]
        if len(slipped) != 2:
            fail(f"N = {ratio}: the plan holds {len(slipped)} slipped windows, not 2")
        slipped_right += sum(1 for read, want in slipped if read == want)
        settled += [value for value, want in zip(result["settled"], judged) if want is not None]
        if late:
            say(f"N = {ratio}: reads {late} moved less than {SETTLED_LIMIT * 1e9:.0f} ns before the logic clock")
    exact = int(errors == 0 and slipped_right == 2 * len(RATIOS))
    power = results[POWER_RATIO]
    print(f"reads_exact = {exact}")
    print(f"count_errors = {errors}")
    print(f"power_uw = {power['power'] * 1e6:.2f}")
    print(f"power_uw_n8 = {results[8]['power'] * 1e6:.2f}")
    print(f"tap_load_ff = {max(result['tap_load'] for result in results.values()) * 1e15:.2f}")
    print(f"refs_load_ff = {max(result['refs_load'] for result in results.values()) * 1e15:.2f}")
    print(f"run_load_ff = {max(result['run_load'] for result in results.values()) * 1e15:.2f}")
    print(f"settled_ns = {min(settled) * 1e9:.2f}")


if __name__ == "__main__":
    main()
