#!/usr/bin/env python3
"""Power bench."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import logic_spice  # noqa: E402
from molinj import measure, ngspice, power, vcd  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
RATIO = 15
# The active state is averaged over the cycles from the first reference edge with the wake's lock
# high, because the ring restarts on the rounded code: on the drawn cells it ran 0.27 % fast and
# held 16 clk_out edges in its first whole cycle. Parked, the core's first two cycles are left out.
# The core runs from the wake's and the standby's dumps, the logic's slices only over the averaged
# cycles, from dumps the gate-level run takes where those begin.
AVERAGED = 4
STANDBY_SKIPPED = 2
STANDBY_CYCLES = STANDBY_SKIPPED + AVERAGED
# Parked, the logic clocks its standby timer on one cycle in 16, the period of the timer's
# prescaler, so its slices run over 16 cycles.
STANDBY_LOGIC_CYCLES = 16
# free-running point: the release, then a whole cycle of edges
FREE_CYCLES = 2
# gate-level trace after the standby dump, and after the wake's lock, in reference cycles
STANDBY_RECORD = STANDBY_SKIPPED + STANDBY_LOGIC_CYCLES + 2
RECORD_AFTER_LOCK = AVERAGED + 3
# free-running points at most
CALIBRATIONS = 4
# reference cycles in standby before its dump, as the gate-level run counts them
PARKED = 100
# The deck starts in the low phase of refc, three quarters of a cycle after its rising edge,
# where the gate-level run took its dump, so the first reference edge comes a quarter cycle in.
FIRST_EDGE = 4.5e-9
REF_EDGE = 150e-12
# 40 steps an output period at 750 MHz for the running ring. Parked, and in the logic's slices,
# only the reference path and the logic move, and the step control places their edges.
ACTIVE_STEP = 1 / (RATIO * F_REF) / 40
STANDBY_STEP = 100e-12
SLICE_STEP = 1e-9
SETTLE = 0.5e-9
# ngspice copies the kit's bin models into every transistor it expands, about 0.8 MB each and in
# a time that grows with the square of their number (8,960 transistors: 7.0 GB and 56 s with the
# HSPICE-compatible parser, 2,240 took 118 s with the default one), so the logic's 83,000 cannot
# share one deck on this machine. It runs in slices of this many transistors, each about 0.75 GB.
SLICE_TRANSISTORS = 1200
SLICE_INIT = "set ngbehavior=hsa\nset num_threads=1\n"
# Replayed levels are sources with edges of 50 ps, and the unit-delay run's glitches shorter than
# 30 ps are left out. A kit buffer in front of each input doubled a slice's transistors and its
# CPU, and changed a slice's energy by 0.5 %.
REPLAY_EDGE = 50e-12
SHORTEST_PULSE = 30
T_REF_PS = round(T_REF * 1e12)
# The kit's Verilog models read UNIT_DELAY in their own 1 ns timescale, and the core model takes the
# logic's codes 10 ps after refc. At #1 every code reached it a reference cycle late, so at some
# drifts the FTL and alignment missed the calibration's timeout and no lock came. The flops switch
# 1 ps after refc, and the replay moves those changes to 1 ns, where the earlier runs had them, so
# a replayed flop input never races its clock.
FLOP_DELAY = "#0.001"
FLOP_DELAY_PS = 1
OUTPUT_DELAY_PS = 1000
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
VVP_SOURCES = ["primitives.v", "sky130_fd_sc_hd.v"]
TABLES = ROOT / "tests/cases"
RING_TABLE = TABLES / "logic_fine_tt_25C_1v80.txt"
INJECTION_TABLE = TABLES / "logic_injection_tt_25C_1v80.txt"
BENCH_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__conb_1",
               "sky130_fd_sc_hd__buf_2"]
# The pulse gate's arm and hold flops (kit dfrbp_1), set as the wake leaves them in the low phase
# before the release edge: go taken, run not yet released. Both latches of each are set, because
# the release clock is high at rest and the arm flop's state then sits in its master.
PULSEGATE_FLOPS = {"xcore.xgate.xarm": 1, "xcore.xgate.xhold": 0}
DFRBP_NODES = [("a_1108_47#", 1), ("a_1283_21#", 0), ("a_761_289#", 1), ("a_543_47#", 0)]
LOGIC_PORTS_IN = ["band0", "band1", "band2", "band3", "fine0", "fine1", "fine2", "fine3", "fine4", "fine5",
                  "fast", "low", "str0", "str1", "str2", "str3", "dly0", "dly1", "dly2", "dly3", "dly4",
                  "go", "oe", "divp0", "divp1", "divp2"]
COUNT_NETS = [f"cnt{bit}" for bit in range(5)]
# trim of the free-running point, the alignment's reset value
DLY_MIDDLE = 16


def say(text):
    print(f"power: {text}", file=sys.stderr, flush=True)


def fail(text):
    print(f"power: error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def supply_voltage(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        fail("the header sets no .param vdd")
    return float(match.group(1))


def cpu_seconds(since):
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (now.ru_utime - since.ru_utime) + (now.ru_stime - since.ru_stime)


def run(command, what, cwd=ROOT):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        text = (result.stdout + result.stderr).strip().splitlines()
        # report the bench's own FATAL line, because Icarus ends a $fatal with its scope and time
        reasons = [line for line in text if line.startswith("FATAL: ") and not line.rstrip().endswith(":")]
        fail(f"{what} failed: {reasons[0] if reasons else text[-1] if text else 'no output'}")
    return result.stdout


class Bench:
    """The analog core on its own, and the logic in slices of kit cells, replayed from one trace."""

    def __init__(self, header, netlist, work, logic):
        self.header = header
        self.netlist = netlist
        self.work = work
        self.logic = logic
        header_text = header.read_text()
        self.vdd = supply_voltage(header_text)
        text = netlist.read_text()
        for block in ("ring", "pulsegate", "biasdac", "outbuf", "counter", "divider", "sampler", "injarray"):
            if not re.search(rf"^\s*\.subckt\s+{block}\s", text, re.MULTILINE | re.IGNORECASE):
                fail(f"{netlist} defines no .subckt {block}")
        if "sky130_fd_pr__nfet_01v8" not in text.lower():
            fail(f"{netlist} holds no kit transistors")
        missing = [cell for cell in BENCH_CELLS
                   if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
        self.core_kit = ngspice.kit_cells(missing) if missing else ""
        used = sorted({cell for cell, _, _ in logic.instances})
        self.logic_kit = ngspice.kit_cells(used)
        liberty = logic_spice.LIBERTY.read_text()
        self.pin_caps = logic_spice.pin_capacitance(liberty)
        self.wire_load = logic_spice.WireLoad.from_liberty(liberty)
        self.pins = logic_spice.kit_pins()
        self.nets = logic_spice.Nets(logic)
        self.flop_cells = dict((instance, cell) for instance, cell in logic_spice.flops(logic))
        self.core_text, self.blocks = power.split_supplies(power.inline_includes(ROOT / "spice/molinj_core.spice"))
        self.core_path = work / "molinj_core_supplies.spice"
        self.core_path.write_text(self.core_text)
        # Slices run in their own folder, whose .spiceinit sets the HSPICE-compatible parser: it
        # loaded a slice in 17 s against 3 minutes and gave the same energies to eight digits.
        self.slice_work = work / "slices"
        self.slice_work.mkdir(parents=True, exist_ok=True)
        (self.slice_work / ".spiceinit").write_text(SLICE_INIT)

    # replayed levels

    def levels(self, changes, window):
        """Each netlist node's changes in one window of the gate-level trace, flop outputs delayed."""
        if ("refc", None) not in changes[window]:
            raise power.PowerError("the trace holds no refc")
        rises = power.clock_rises(changes[window][("refc", None)])
        by_node = {}
        for (name, index), values in changes[window].items():
            if name not in self.logic.widths:
                continue
            node = self.nets.node(self.nets.find((name, index)))
            if node not in by_node:
                by_node[node] = power.delay_outputs(values, rises, FLOP_DELAY_PS, OUTPUT_DELAY_PS)
        return by_node

    def driver(self, node, changes, start):
        """A source that replays one node from the trace."""
        points = power.replay_points(changes, start, self.vdd, REPLAY_EDGE, SHORTEST_PULSE)
        text = " ".join(f"{time:.5e} {level:.4g}" for time, level in points)
        return f"v_{node} {node} 0 pwl({text})"

    def flop_ic(self, state, instances, prefix):
        lines = []
        for instance in instances:
            value = state["flops"][instance]
            high, low = logic_spice.FLOP_NODES[self.flop_cells[instance]]
            name = f"{prefix}.x{logic_spice.spice_name((instance, None))}"
            lines.append(f".ic v({name}.{high})={self.vdd * value:g} v({name}.{low})={self.vdd * (1 - value):g}")
        return lines

    def control(self, step, stop, name, saved):
        return [
            ".control",
            "set num_threads=1",
            # KLU stopped the active core deck on a time step too small in the pulse gate at tt, where
            # ngspice's own sparse solver runs the same deck through.
            "option method=trap",
            f"save {' '.join(saved)}",
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            "rusage time trantime",
            f"wrdata {name}.dat {' '.join(saved)}",
            "quit",
            ".endc",
            ".end",
            "",
        ]

    def reference(self, stop):
        points = ["0 0"]
        edge = FIRST_EDGE
        while edge < stop:
            start = edge - REF_EDGE / 2
            points += [f"{start:.6e} 0", f"{start + REF_EDGE:.6e} {self.vdd}",
                       f"{start + T_REF / 2:.6e} {self.vdd}", f"{start + T_REF / 2 + REF_EDGE:.6e} 0"]
            edge += T_REF
        return [
            "* reference through a kit clock buffer",
            f"vref ref_src 0 pwl({' '.join(points)})",
            "rref ref_src ref_in 100",
            "xref ref_in 0 0 vbench vbench ref_pin sky130_fd_sc_hd__clkbuf_4",
        ]

    # runs

    def edges(self, cycles):
        return FIRST_EDGE + T_REF * np.arange(cycles + 1)

    def core_run(self, name, levels, start, active, cycles):
        """The analog core with the logic's outputs replayed and its inputs as loads.

        Returns each block's energy and the refc load's in every reference cycle, clk_out's rising
        edges in each cycle and the share of each cycle with run high.
        """
        loads = logic_spice.input_loads(self.logic, self.pin_caps, self.wire_load)
        edges = self.edges(cycles)
        stop = edges[-1] + SETTLE
        lines = [
            f"* molinj power bench, analog core, {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.core_path}",
            self.core_kit,
            "vcore vcore 0 {vdd}",
            "vbench vbench 0 {vdd}",
            *self.reference(stop),
            "* analog core, each block on a supply of its own",
            "xcore " + " ".join(["ref_pin", *LOGIC_PORTS_IN, "clk_out", "early", "lag", "fdiv", "refc",
                                 *COUNT_NETS, "vcore", "0"]) + " molinj_core",
            "* next stage of clk_out",
            "xload clk_out 0 0 vbench vbench clk_load sky130_fd_sc_hd__clkbuf_16",
            "cload clk_load 0 200f",
            "* the logic's inputs: its cells' pins and wires from the Liberty, refc's through a meter",
            "v_refc_load refc refc_load 0",
        ]
        for port in ["refc", "early", "lag", "fdiv", *COUNT_NETS]:
            node = "refc_load" if port == "refc" else port
            lines.append(f"c_{port} {node} 0 {loads[port]:.4e}")
        lines.append("* the logic's outputs replayed from the gate-level trace")
        for port in LOGIC_PORTS_IN:
            if port not in levels:
                fail(f"the trace holds no {port}")
            lines.append(self.driver(port, levels[port], start))
        if active:
            lines.append("* pulse gate arm and hold flops")
            for instance, value in PULSEGATE_FLOPS.items():
                for node, follows in DFRBP_NODES:
                    level = value if follows else 1 - value
                    lines.append(f".ic v({instance}.{node})={self.vdd * level:g}")
        meters = [f"i(v.xcore.v_{instance})" for instance in self.blocks]
        saved = ["i(vcore)", "v(clk_out)", "v(xcore.run)", "i(v_refc_load)", *meters]
        step = ACTIVE_STEP if active else STANDBY_STEP
        lines += self.control(step, stop, name, saved)
        say(f"{name}: analog core, {cycles} reference cycles, step {step * 1e12:.1f} ps")
        ngspice.run("\n".join(lines), self.work, name)
        sim_time, (current, clk, run_net, refc_load, *block_currents) = ngspice.read_wrdata(
            self.work / f"{name}.dat", len(saved))
        energies = {"total": power.cycle_energies(sim_time, current, self.vdd, edges),
                    "refc": power.charging_energies(sim_time, refc_load, self.vdd, edges)}
        for instance, block_current in zip(self.blocks, block_currents):
            energies[self.blocks[instance]] = power.cycle_energies(sim_time, -block_current, self.vdd, edges)
        parts = sum(energies[cell] for cell in self.blocks.values())
        if not np.allclose(parts, energies["total"], rtol=1e-3, atol=1e-15):
            fail(f"{name}: the blocks' energies add to {np.sum(parts) * 1e12:.3f} pJ, "
                 f"the core's supply gave {np.sum(energies['total']) * 1e12:.3f} pJ")
        rises = measure.rising_edges(sim_time, clk, self.vdd)
        per_cycle = np.histogram(rises, bins=edges)[0]
        running = [float(np.mean(run_net[(sim_time >= low) & (sim_time < high)] > self.vdd / 2))
                   for low, high in zip(edges[:-1], edges[1:])]
        return energies, per_cycle, np.array(running), rises

    def free_running(self, band, fine, dly):
        """The ring's free-running frequency at one code, injection off, after its first cycle."""
        codes = {"band": (band, 4), "fine": (fine, 6), "fast": (0, 1), "low": (0, 1), "str": (0, 4),
                 "dly": (dly, 5), "go": (1, 1), "oe": (1, 1), "divp": (RATIO - 8, 3)}
        levels = {}
        for name, (value, width) in codes.items():
            for bit in range(width):
                node = f"{name}{bit}" if width > 1 else name
                levels[node] = [(0, (value >> bit) & 1)]
        name = f"free_band{band}_fine{fine}"
        _, _, _, rises = self.core_run(name, levels, 0, True, FREE_CYCLES)
        rises = rises[rises > self.edges(FREE_CYCLES)[1]]
        if len(rises) < 5:
            fail(f"{name}: {len(rises)} clk_out edges after the first cycle")
        return (len(rises) - 1) / (rises[-1] - rises[0])

    def slice_run(self, name, cells, state, levels, start, cycles):
        """One slice of the logic with every level it reads replayed; its energies and ngspice's transient CPU."""
        port_load = self.pin_caps["sky130_fd_sc_hd__buf_2"]["A"]
        text, inputs = logic_spice.write_slice(self.logic, self.pins, cells, self.wire_load, self.pin_caps,
                                               port_load)
        lines = [
            f"* molinj power bench, logic slice, {name}",
            f".include {self.header}",
            self.logic_kit,
            text,
            "vlogic vlogic 0 {vdd}",
            "xslice " + " ".join(inputs) + " vlogic 0 logic_slice",
            "* levels the slice reads, replayed from the gate-level trace",
        ]
        for node in inputs:
            if node not in levels:
                fail(f"{name}: the trace holds no {node}")
            lines.append(self.driver(node, levels[node], start))
        instances = [self.logic.instances[position][1] for position in cells
                     if self.logic.instances[position][1] in self.flop_cells]
        lines += ["* flop states from the gate-level run", *self.flop_ic(state, instances, "xslice")]
        edges = self.edges(cycles)
        lines += self.control(SLICE_STEP, edges[-1] + SETTLE, name, ["i(vlogic)"])
        log = ngspice.run("\n".join(lines), self.slice_work, name)
        sim_time, (current,) = ngspice.read_wrdata(self.slice_work / f"{name}.dat", 1)
        return power.cycle_energies(sim_time, current, self.vdd, edges), transient_seconds(log, name)

    def measure(self, label, changes, core_state, logic_state, active, cycles, logic_cycles):
        """Each block's energy in each reference cycle of one state, and the logic's in its own cycles.

        Each state is (window, dump): the core's window opens cycles - AVERAGED reference cycles
        before the logic's.
        """
        (core_window, _), (logic_window, flops) = core_state, logic_state
        if logic_window[0] - core_window[0] != (cycles - AVERAGED) * T_REF_PS:
            fail(f"{label}: the logic's window opens {logic_window[0] - core_window[0]} ps after the core's")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        core, edges, running, _ = self.core_run(f"{label}_core", self.levels(changes, core_window),
                                                core_window[0], active, cycles)
        core_cpu = cpu_seconds(before)
        say(f"{label}: core {core_cpu / 60:.1f} CPU minutes, cycles "
            + ", ".join(f"{energy * 1e12:.1f}" for energy in core["total"]) + " pJ, clk_out edges "
            + ", ".join(str(count) for count in edges))
        groups = logic_spice.slices(self.logic, SLICE_TRANSISTORS, logic_spice.per_cell_transistors())
        levels = self.levels(changes, logic_window)
        logic = np.zeros(logic_cycles)
        transient = 0.0
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        for number, cells in enumerate(groups, start=1):
            energies, seconds = self.slice_run(f"{label}_slice{number:03d}", cells, flops, levels,
                                               logic_window[0], logic_cycles)
            logic += energies
            transient += seconds
            say(f"{label}: slice {number}/{len(groups)} ({len(cells)} cells): "
                + ", ".join(f"{energy * 1e12:.2f}" for energy in energies) + " pJ, "
                f"{cpu_seconds(before) / 60:.1f} CPU minutes so far")
        return {"energies": core, "logic": logic, "edges": edges, "running": running, "core_cpu": core_cpu,
                "logic_cpu": cpu_seconds(before), "logic_transient_cpu": transient, "slices": len(groups)}


def transient_seconds(log, name):
    """ngspice's own CPU seconds for the transient, from its rusage line."""
    match = re.search(r"^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)", log, re.MULTILINE)
    if not match:
        fail(f"{name}: the log holds no transient analysis time")
    return float(match.group(1))


def synthesise(work):
    """Synthesise the logic and count its kit cells."""
    say("synthesising the logic (make synth)")
    run(["make", "-s", "synth"], "make synth")
    verilog = ROOT / "build/synth/molinj_logic.v"
    netlist = logic_spice.Netlist(verilog.read_text())
    transistors = logic_spice.device_count(netlist)
    say(f"logic: {len(netlist.instances)} cells, {transistors} transistors, {len(logic_spice.flops(netlist))} flops")
    return verilog, netlist, transistors


def ring_table():
    """The logic bench's ring table, {band: [Hz at each fine code]}."""
    table = {}
    for row in RING_TABLE.read_text().splitlines()[1:]:
        fields = row.split()
        if len(fields) != 65:
            fail(f"{RING_TABLE} band {fields[0] if fields else '?'} holds {len(fields) - 1} codes")
        table[int(fields[0])] = [float(value) * 1e6 for value in fields[1:]]
    if sorted(table) != list(range(16)):
        fail(f"{RING_TABLE} holds bands {sorted(table)}")
    return table


def gate_level_state(work, verilog, netlist, drift):
    """Calibrate and lock the synthesised netlist at N = 15 in Icarus on the logic bench's core model."""
    flops = logic_spice.flops(netlist)
    (work / "power_flops.svh").write_text("".join(
        f'    $fdisplay(file, "flop {instance} %b", dut.{instance}.Q);\n' for instance, _ in flops))
    vvp = work / "power_state.vvp"
    say("compiling the gate-level netlist with the kit's Verilog models")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", f"-DUNIT_DELAY={FLOP_DELAY}", "-I", str(work), "-o", str(vvp),
         "-s", "power_state", *(str(KIT_VERILOG / name) for name in VVP_SOURCES), str(verilog),
         str(ROOT / "tests/logic/analog_core.sv"), str(ROOT / "benches/lib/power_state.sv")], "iverilog")
    say(f"calibrating at N = 15, tracking, parking and waking, gate level, the core model's ring at "
        f"{drift:+.4%} of its table")
    dump = work / "power_state.txt"
    trace = work / "power_trace.vcd"
    text = run(["vvp", "-n", str(vvp), f"+state={dump}", f"+vcd={trace}", f"+ring_table={RING_TABLE}",
                f"+injection_table={INJECTION_TABLE}", f"+drift={drift:.6f}", f"+standby_record={STANDBY_RECORD}",
                f"+standby_skipped={STANDBY_SKIPPED}", f"+record_after_lock={RECORD_AFTER_LOCK}",
                f"+parked={PARKED}"], "vvp")
    for line in text.splitlines():
        if line.startswith("power_state:"):
            say(line.split(": ", 1)[1])
    states, refresh, relock = power.read_state(dump.read_text(), [instance for instance, _ in flops])
    for name in ("wake", "locked", "standby", "parked"):
        if name not in states:
            fail(f"the gate-level run dumped no {name} state")
    if relock is None:
        fail("the gate-level run dumped no relock")
    if states["wake"]["ports"].get("lock") != 0 or states["locked"]["ports"].get("lock") != 1:
        fail(f"lock reads {states['wake']['ports'].get('lock')} at the wake's dump and "
             f"{states['locked']['ports'].get('lock')} at the locked one")
    # each window runs a cycle past its deck
    lengths = {"wake": relock + AVERAGED + 1, "locked": AVERAGED + 1, "standby": STANDBY_CYCLES + 1,
               "parked": STANDBY_LOGIC_CYCLES + 1}
    windows = {name: (round(states[name]["time"]), round(states[name]["time"]) + lengths[name] * T_REF_PS)
               for name in lengths}
    changes = vcd.read(trace.read_text(), list(windows.values()))
    return {name: (windows[name], states[name]) for name in lengths}, refresh, relock, changes


def averaged(state, first, parts):
    """Mean power of each of the core's parts over the AVERAGED cycles from the first, and the logic's."""
    judged = slice(first, first + AVERAGED)
    figures = {part: power.mean_power(state["energies"][part][judged], T_REF) for part in parts}
    figures["logic"] = power.mean_power(state["logic"], T_REF)
    return figures


def main():
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        header, netlist = ngspice.signoff_paths()
    except ngspice.SimulationError as error:
        fail(str(error))
    work = ngspice.work_dir().resolve()
    corner = os.environ.get("SIGNOFF_CORNER", header.stem)
    header_text = header.read_text()
    if corner not in header_text.splitlines()[0] or f"corners/{corner.split('_')[0]}" not in header_text:
        fail(f"the header {header} does not set up corner {corner}")
    say(f"corner {corner}, header {header}, netlist {netlist}, work {work}")

    # logic in kit cells
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        verilog, logic, transistors = synthesise(work)
    except (logic_spice.NetlistError, OSError) as error:
        fail(str(error))
    synth_cpu = cpu_seconds(before)
    try:
        bench = Bench(header.resolve(), netlist.resolve(), work, logic)
    except power.PowerError as error:
        fail(str(error))

    # scale the core model's ring to the transistors where the calibration will land
    # The table's codes between a band's ends follow the bias DAC's currents, not the ring, so the
    # ring on the whole core runs off it (1.28 % slow at band 9 on the schematic), and by another
    # share at each band. The injection can absorb only about 0.07 % a cycle, so the ring is
    # measured at the table's code for N x 50 MHz, and again at the scaled table's code for it
    # until that moves by a fine code or less; the logic then calibrates once on the scaled table.
    table = ring_table()
    free_cpu = 0.0
    try:
        code = power.nearest_code(table, RATIO * F_REF)
        for attempt in range(1, CALIBRATIONS + 1):
            band, fine = code
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            measured = bench.free_running(band, fine, DLY_MIDDLE)
            free_cpu += cpu_seconds(before)
            drift = measured / table[band][fine] - 1
            code = power.nearest_code({key: [value * (1 + drift) for value in values]
                                       for key, values in table.items()}, RATIO * F_REF)
            say(f"free-running at band {band}, fine {fine}: {measured / 1e6:.2f} MHz, {drift:+.3%} of the "
                f"table in {RING_TABLE.name}, which puts N x 50 MHz at band {code[0]}, fine {code[1]}")
            if code[0] == band and abs(code[1] - fine) <= 1:
                break
        else:
            fail(f"the scaled table's code still moved after {CALIBRATIONS} free-running points")
    except (ngspice.SimulationError, power.PowerError) as error:
        fail(str(error))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        states, refresh, relock, changes = gate_level_state(work, verilog, logic, drift)
    except (power.PowerError, vcd.VcdError, OSError) as error:
        fail(str(error))
    gate_cpu = cpu_seconds(before)
    landed = states["locked"][1]["ports"]
    word = landed["word"] / 256
    if landed["band"] != band or abs(word - fine) > 1.5:
        fail(f"the calibration landed at band {landed['band']}, word {word:.2f}, away from the free-running "
             f"point at band {band}, fine {fine}")
    ports = states["wake"][1]["ports"]
    if ports.get("go") != 1 or ports.get("div_p") != RATIO - 8:
        fail(f"the wake state has go {ports.get('go')} and div_p {ports.get('div_p')}")
    say(f"wake codes: band {ports['band']}, fine {ports['fine']} (word {ports['word'] / 256:.2f}), "
        f"dly {ports['dly']}, strength {ports['str']}; locked word {word:.2f}")

    # active from the wake's lock, parked after the settling cycles
    # The trace's refc rises a quarter cycle after each dump, and lock must rise in the cycle before
    # the locked dump.
    locked = relock
    wake_window, locked_window = states["wake"][0], states["locked"][0]
    try:
        rise = power.first_rise(changes[wake_window].get(("lock", None), []))
    except power.PowerError:
        fail("lock does not rise in the wake's trace")
    if not wake_window[0] + (locked - 0.75) * T_REF_PS < rise < locked_window[0]:
        fail(f"lock rises {rise - wake_window[0]} ps after the wake's dump, outside cycle {locked - 1}")
    active_cycles = locked + AVERAGED
    say(f"active: release on edge 0, lock high from edge {locked}, averaged over cycles {locked} to "
        f"{active_cycles - 1}; standby: the core averaged over cycles {STANDBY_SKIPPED} to "
        f"{STANDBY_CYCLES - 1} of its deck, the logic over {STANDBY_LOGIC_CYCLES} cycles from {STANDBY_SKIPPED}")
    try:
        active = bench.measure("active", changes, states["wake"], states["locked"], True, active_cycles, AVERAGED)
        parked = bench.measure("standby", changes, states["standby"], states["parked"], False, STANDBY_CYCLES,
                               STANDBY_LOGIC_CYCLES)
    except (ngspice.SimulationError, power.PowerError, logic_spice.NetlistError) as error:
        fail(str(error))

    # in lock and parked as planned
    edges = int(np.sum(active["edges"][locked:]))
    if edges != AVERAGED * RATIO:
        fail(f"{edges} clk_out edges over the {AVERAGED} cycles from the lock, not {AVERAGED * RATIO}")
    if np.any(parked["edges"]) or np.any(parked["running"] > 0):
        fail(f"parked run has {int(np.sum(parked['edges']))} clk_out edges and run high "
             f"{np.max(parked['running']):.0%} of a cycle")

    # parts of each state
    cells = sorted(bench.blocks.values())
    parts = ["total", "refc", *cells]
    on = averaged(active, locked, parts)
    off = averaged(parked, STANDBY_SKIPPED, parts)
    for figures in (on, off):
        figures["core"] = figures["total"] - figures["outbuf"]

    # standby with one refresh over its interval
    # A refresh runs the ring with oe low, so the active cycle's energy bounds it from above.
    active_cycle = (on["total"] + on["logic"]) * T_REF
    parked_power = off["total"] + off["logic"]
    try:
        standby = power.standby_power(parked_power, parked_power * T_REF, active_cycle, refresh["cycles"],
                                      refresh["interval"], T_REF)
    except power.PowerError as error:
        fail(str(error))
    say(f"refresh: {refresh['cycles']} cycles at full bias every {refresh['interval']} cycles, "
        f"bounded by the active cycle's {active_cycle * 1e12:.1f} pJ")

    print(f"active_mw = {(on['total'] + on['logic']) * 1e3:.4f}")
    for part in ["core", "outbuf", "logic", *(cell for cell in cells if cell != "outbuf"), "refc"]:
        print(f"active_{part}_mw = {on[part] * 1e3:.4f}")
    print(f"active_lock_cycles = {locked}")
    print(f"standby_uw = {standby * 1e6:.3f}")
    print(f"standby_parked_uw = {parked_power * 1e6:.3f}")
    print(f"standby_refresh_uw = {(standby - parked_power) * 1e6:.3f}")
    for part in ["core", "outbuf", "logic", *(cell for cell in cells if cell != "outbuf"), "refc"]:
        print(f"standby_{part}_uw = {off[part] * 1e6:.3f}")
    # parked window in reference cycles after the standby pin: the gate-level dump comes one edge
    # after the parked count, and the deck's first edge follows it
    print(f"standby_window_cycles = {PARKED + 2 + STANDBY_SKIPPED}")
    print(f"standby_logic_cycles = {STANDBY_LOGIC_CYCLES}")
    print(f"refresh_cycles = {refresh['cycles']}")
    print(f"refresh_interval_cycles = {refresh['interval']}")
    print(f"logic_transistors = {transistors}")
    print(f"logic_slices = {active['slices']}")
    print(f"free_running_mhz = {measured / 1e6:.3f}")
    print(f"free_running_drift_pct = {drift * 100:.3f}")
    print(f"free_running_points = {attempt}")
    logic_cpu = active["logic_cpu"] + parked["logic_cpu"]
    core_cpu = active["core_cpu"] + parked["core_cpu"] + free_cpu
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_min = {(cpu_seconds(cpu_start) + own.ru_utime + own.ru_stime) / 60:.2f}")
    print(f"core_cpu_min = {core_cpu / 60:.2f}")
    print(f"free_running_cpu_min = {free_cpu / 60:.2f}")
    print(f"active_core_cpu_min = {active['core_cpu'] / 60:.2f}")
    print(f"standby_core_cpu_min = {parked['core_cpu'] / 60:.2f}")
    print(f"logic_cpu_min = {logic_cpu / 60:.2f}")
    print(f"logic_transient_cpu_min = {(active['logic_transient_cpu'] + parked['logic_transient_cpu']) / 60:.2f}")
    print(f"active_logic_cpu_min = {active['logic_cpu'] / 60:.2f}")
    print(f"standby_logic_cpu_min = {parked['logic_cpu'] / 60:.2f}")
    print(f"synth_cpu_min = {synth_cpu / 60:.2f}")
    print(f"gate_level_cpu_min = {gate_cpu / 60:.2f}")
    print(f"python_cpu_min = {(own.ru_utime + own.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
