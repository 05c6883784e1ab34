#!/usr/bin/env python3
"""Transistor loop bench."""

import argparse
import importlib.util
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import measure, model, ngspice  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
# Sign-off runs the short shape, 20 cycles with the step at cycle 5 so that 15 follow it and the
# last 10 are judged; make loop-plot runs the long one with LOOP_RUN=long.
RUN_SHAPES = {"short": (20, 5, (10, 20)), "long": (40, 20, (30, 40))}
RUN_SHAPE = os.environ.get("LOOP_RUN", "short")
if RUN_SHAPE not in RUN_SHAPES:
    sys.exit(f"loop: LOOP_RUN must be one of {', '.join(RUN_SHAPES)}, not {RUN_SHAPE!r}")
CYCLES, STEP_CYCLE, JUDGED = RUN_SHAPES[RUN_SHAPE]
STEP_S = 100e-12
# cycles after the step over which the model and the transistors are compared
COMPARED = 15
# The model runs this many more cycles before its step than the transistors, at the trim the
# transistors froze, so that it holds its lock point when the step comes: at ff, N = 15 the model
# was still drifting at the transistors' step, which made about half of its difference.
MODEL_SETTLE = 10
# The blocks' static points start from the ladder as the ring bench measures it at tt on the drawn
# cells: band 0 near 215 MHz at mid fine code, each band about 11 % above the one below.
BAND_ZERO_HZ = 215e6
BAND_STEP = 1.11
# The free-running ring is at least 0.1 tau a reference cycle slow, so the edge locks on the
# slope of c(delta) rather than at its foot; the blocks' static points aim there.
LOCK_CORRECTION = 0.1
# The fine filter and the fine DAC diode both start at the word's voltages, as a wake from standby
# leaves them. The diode alone, left at the operating point's code 0, pulls the filter 3 mV in 6 ns.
FINE_NODES = list(model.FINE_NODES)
# the trim's end codes, at which the alignment cannot move the edge further
TRIM_ENDS = (0, 31)
# A run whose phase moves this much or more in the cycle before the step has not reached its lock
# point, so its step response is not compared with the model's: at ff, N = 8 a start transient of
# 50 ps a cycle was once scored as model error.
DRIFT_LIMIT = 10e-12
# One reference pulse of half a cycle before the run: its rising edge resets the logic, go rises
# during it, and its falling edge arms the release. The pulse gate rests its chain while go is low and
# passes go's rise as a rising reference edge, so the falling edge must come a whole chain pass after
# go: at 1 ns the two edges died in the chain at the slowest bands (band 4 at tt, about 420 MHz), and
# run rose only a cycle late. The release edge comes over a reference cycle after go.
PRE_RISE = 0.2e-9
GO_TIME = 1.5e-9
PRE_FALL = PRE_RISE + T_REF / 2
# the bridge holds the codes at their reset values until the logic has taken its reset
HOLD_TIME = 1.2e-9
FIRST_EDGE = GO_TIME + T_REF + 0.5e-9
# half a reference cycle, so a start a whole cycle late is caught at the slowest codes too
START_LIMIT = T_REF / 2
# The model bench's locked run starts a twentieth of an output period late; the loop bench starts
# where the model settles instead.
START_ERROR = 0.05
METHOD = os.environ.get("LOOP_METHOD", "trap")
# KLU took a fifth off a three-cycle locked run at tt, N = 15 (132 to 104 s of analysis)
SOLVER = "klu"
# ngspice's trtol for any circuit with an XSPICE device, which the locked deck states outright: 7,
# ngspice's own default, the same as the blocks' static points
TRUNCATION_TOLERANCE = 7
DEFAULT_WORD_STRENGTH = 8
BENCH_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_1",
               "sky130_fd_sc_hd__buf_2"]
COUNT_NETS = [f"cnt{bit}" for bit in range(5)]


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


class Bench:
    """Decks of the whole analog core around one corner's header and netlist."""

    def __init__(self, ratio, work):
        self.ratio = ratio
        self.work = work
        self.work.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist = ngspice.signoff_paths()
        if "SIGNOFF_VDD" not in os.environ:
            raise ngspice.SimulationError("SIGNOFF_VDD is not set; run the bench under signoff")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.f_out = ratio * F_REF
        self.t_out = 1 / self.f_out
        self.kit = ngspice.kit_cells(BENCH_CELLS)
        self.runs = 0

    # deck pieces

    def preamble(self, title):
        return "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'spice/molinj_core.spice'}",
            self.kit,
            "* supplies",
            "vdda vdda 0 {vdd}",
            "vddd vddd 0 {vdd}",
            "",
        ])

    def core(self, fine_nets, dly_nets):
        pins = " ".join(["ref_pin", "band0", "band1", "band2", "band3", *fine_nets, "fast", "low",
                         "str0", "str1", "str2", "str3", *dly_nets, "go", "oe", "divp0", "divp1", "divp2",
                         "clk_out", "early", "lag", "fdiv", "refc", *COUNT_NETS, "vdda", "0"])
        return "\n".join([
            "* device under test",
            f"xcore {pins} molinj_core",
            "* next stage of clk_out",
            "xload clk_out 0 0 vddd vddd clk_load sky130_fd_sc_hd__clkbuf_16",
            "cload clk_load 0 200f",
            "* loads of the logic-side outputs",
            "xbuf_fdiv fdiv 0 0 vddd vddd fdiv_buf sky130_fd_sc_hd__buf_2",
            *(f"xbuf_{net} {net} 0 0 vddd vddd {net}_buf sky130_fd_sc_hd__buf_2" for net in COUNT_NETS),
            "",
        ])

    def ties(self, codes):
        """Hold static code pins with kit tie cells."""
        lines = ["* static codes"]
        for pin, level in codes.items():
            high, low = (pin, f"{pin}_nc") if level else (f"{pin}_nc", pin)
            lines.append(f"xtie_{pin} 0 0 vddd vddd {high} {low} sky130_fd_sc_hd__conb_1")
        return "\n".join(lines) + "\n"

    def buffered(self, pin, source):
        """Drive one code pin through a kit buffer from a source behind 1 kohm."""
        return (f"v_{pin} {pin}_src 0 {source}\n"
                f"r_{pin} {pin}_src {pin}_in 1k\n"
                f"x_{pin} {pin}_in 0 0 vddd vddd {pin} sky130_fd_sc_hd__buf_2\n")

    def driven(self, pin, times, levels):
        """Drive one code pin from a stepped source."""
        points = [f"0 {self.vdd * levels[0]}", f"1e-12 {self.vdd * levels[0]}"]
        for time, before, after in zip(times, levels, levels[1:]):
            if after != before:
                points.append(f"{time:.4e} {self.vdd * before}")
                points.append(f"{time + 100e-12:.4e} {self.vdd * after}")
        return self.buffered(pin, f"pwl({' '.join(points)})")

    def reference(self, edges):
        """Drive the ref pin through a kit clock buffer from a source with real edges."""
        rise = 150e-12
        high = T_REF / 2
        # the pulse before the run
        points = ["0 0", f"{PRE_RISE:.4e} 0", f"{PRE_RISE + rise:.4e} {self.vdd}",
                  f"{PRE_FALL:.4e} {self.vdd}", f"{PRE_FALL + rise:.4e} 0"]
        for edge in edges:
            start = edge - rise / 2
            points += [f"{start:.6e} 0", f"{start + rise:.6e} {self.vdd}",
                       f"{start + high:.6e} {self.vdd}", f"{start + high + rise:.6e} 0"]
        return ("* reference through a kit clock buffer\n"
                f"vref ref_src 0 pwl({' '.join(points)})\n"
                "rref ref_src ref_in 100\n"
                "xref ref_in 0 0 vddd vddd ref_pin sky130_fd_sc_hd__clkbuf_4\n")

    def logic(self, word, dly, ftl_enable, align_enable, align_until=None):
        """Instantiate the tracking logic with its presets through d_cosim."""
        library = model.cosim_library(model.TRACK_LIBRARY, self.work)
        # ngspice folds model strings to lower case, so the library is named relative to the run folder
        fragment = ((ROOT / "benches/lib/track_cosim.spice").read_text().replace("@LIBRARY@", library.name)
                    .replace("@WORD@", str(word)).replace("@DLY@", str(dly)))
        fragment = fragment.replace("\n@HOLD@\n", "\n" + self.hold(word >> 8, dly) + "\n")
        enables = self.ties_logic(ftl_enable, align_enable, align_until)
        return "\n".join([
            fragment,
            "* tracking logic",
            "v_rst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})",
            f"v_start start 0 pwl(0 0 {HOLD_TIME:.3e} 0 {HOLD_TIME + 100e-12:.3e} {{vdd}})",
            "r_rst rst_src rst_in 1k",
            "x_rst rst_in 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2",
            enables,
            "xtrack refc rst_n start ftl_en align_en early lag fine0 fine1 fine2 fine3 fine4 fine5"
            " dly0 dly1 dly2 dly3 dly4 vddd 0 track_cosim",
            "",
        ])

    def hold(self, fine, dly):
        """Gates that give each code bit its reset value until start rises."""
        lines = []
        for name, value, width in (("fine", fine, 6), ("dly", dly, 5)):
            for bit in range(width):
                if (value >> bit) & 1:
                    lines.append(f"a_hold_{name}{bit} [d_{name}{bit} d_start_bar] h_{name}{bit} track_or")
                else:
                    lines.append(f"a_hold_{name}{bit} [d_{name}{bit} d_start] h_{name}{bit} track_and")
        return "\n".join(lines)

    def ties_logic(self, ftl_enable, align_enable, align_until=None):
        lines = []
        for pin, level in (("ftl_en", ftl_enable), ("align_en", align_enable)):
            if pin == "align_en" and level and align_until is not None:
                lines.append(self.driven(pin, [align_until], [1, 0]))
                continue
            high, low = (pin, f"{pin}_nc") if level else (f"{pin}_nc", pin)
            lines.append(f"xtie_{pin} 0 0 vddd vddd {high} {low} sky130_fd_sc_hd__conb_1")
        return "\n".join(lines)

    def release(self):
        """Start the ring the product's way: go rises, and the next reference edge releases run."""
        return self.driven("go", [GO_TIME], [0, 1])

    def control(self, stop, step, vectors, name, extra=""):
        # ngspice lowers trtol from 7 to 1 for the whole circuit once any XSPICE device is in it, which
        # cost this deck 2.4 times the time points of the static-code deck. At trtol 1 the ring also
        # ran about 0.2 % faster than at the static point that set its preset, more than the preset's
        # own detuning of 0.17 %, and a 25-cycle run at tt, N = 15 did not end within 90 minutes on a
        # loaded machine. The deck therefore sets trtol back to 7, as the static points run.
        return "\n".join([
            ".control",
            "set num_threads=1",
            f"set xtrtol={TRUNCATION_TOLERANCE}",
            f"option method={METHOD} {SOLVER}",
            f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
            f"wrdata {name}.dat {' '.join(vectors)}",
            extra,
            "quit",
            ".endc",
            ".end",
            "",
        ])

    def simulate(self, name, deck):
        self.runs += 1
        say(f"running {name}")
        return ngspice.run(deck, self.work, name)

    def static_codes(self, band, strength, fast):
        codes = dict(zip(["band0", "band1", "band2", "band3"], bits(band, 4)))
        codes.update(zip(["str0", "str1", "str2", "str3"], bits(strength, 4)))
        codes.update(zip(["divp0", "divp1", "divp2"], bits(self.ratio - 8, 3)))
        codes.update(fast=fast, low=0, oe=1)
        return codes

    # measurements

    def edges(self, name, columns):
        time, values = ngspice.read_wrdata(self.work / f"{name}.dat", columns)
        return time, values

    def check_start(self, time, signal):
        """The ring must start on the release edge, not a reference cycle later."""
        edges = measure.rising_edges(time, signal, self.vdd)
        moved = np.sort(np.concatenate([edges, measure.falling_edges(time, signal, self.vdd)]))
        if len(moved) and moved[0] <= FIRST_EDGE:
            raise ngspice.SimulationError(f"the ring moved at {moved[0] * 1e9:.2f} ns, before the release edge"
                                          f" at {FIRST_EDGE * 1e9:.0f} ns")
        if len(edges) == 0 or edges[0] > FIRST_EDGE + START_LIMIT:
            first = f"{edges[0] * 1e9:.2f} ns" if len(edges) else "never"
            raise ngspice.SimulationError(f"the ring started {first}, not within {START_LIMIT * 1e9:.0f} ns"
                                          f" of the release edge at {FIRST_EDGE * 1e9:.0f} ns")

    # codes

    def find_presets(self):
        """Band, word, fine-path voltages, free-running frequency, fine LSB and trim from the model's calibration.

        For the benches that start the core from the loop bench's codes: the blocks of this ratio are
        measured and the model calibrates it through molinj_logic, as the loop bench does."""
        codes = product_codes(self)
        block = codes.block
        free_running = block.f_center * math.exp(block.fine_gain * (codes.word / 256 - block.fine_center)
                                                 + block.band_gain * (codes.band - block.band))
        return codes.band, codes.word, codes.voltages, free_running, block.fine_gain, codes.trim

    # locked loop

    def reference_edges(self, offset):
        """Edge 0 releases the ring; the later edges carry the start phase error and the step."""
        edges = [FIRST_EDGE]
        for k in range(1, CYCLES + 2):
            edges.append(FIRST_EDGE + k * T_REF + offset + (STEP_S if k >= STEP_CYCLE else 0))
        return edges

    def align_until(self, offset):
        """The alignment freezes half a cycle before the step, so it takes no decision on it."""
        return self.reference_edges(offset)[STEP_CYCLE] - T_REF / 2

    def locked_run(self, band, word, voltages, dly, strength, offset):
        name = f"loop_{self.runs}"
        ref_edges = self.reference_edges(offset)
        parts = [self.preamble("molinj transistor loop"), self.ties(self.static_codes(band, strength, 0))]
        parts.append(self.logic(word, dly, 1, 1, self.align_until(offset)))
        parts.append(self.reference(ref_edges))
        parts.append(self.core([f"fine{k}" for k in range(6)], [f"dly{k}" for k in range(5)]))
        parts.append(self.release())
        parts.append(".ic " + " ".join(f"{node}={value:.6f}" for node, value in zip(FINE_NODES, voltages)))
        stop = ref_edges[CYCLES] + 0.5 * self.t_out
        vectors = ["v(ref_pin)", "v(clk_out)", "i(vdda)", "v(xcore.r5)", *FINE_NODES] + [f"v(dly{k})" for k in range(5)]
        parts.append(self.control(stop, self.t_out / 40, vectors, name))
        log = self.simulate(name, "\n".join(parts))
        if f"Override trtol to {TRUNCATION_TOLERANCE}" not in log:
            raise ngspice.SimulationError(f"ngspice did not confirm trtol {TRUNCATION_TOLERANCE} for the XSPICE devices")
        time, (ref, clk, current, r5, *traces) = self.edges(name, len(vectors))
        fine_path, dly_bits = traces[:len(FINE_NODES)], traces[len(FINE_NODES):]
        for node, trace, value in zip(FINE_NODES, fine_path, voltages):
            if abs(trace[0] - value) > 1e-3:
                raise ngspice.SimulationError(f"{node} started at {trace[0]:.4f} V, not {value:.4f} V")
        # The ring must start on the release edge. clk_out's crossings before it are counted apart and printed.
        self.check_start(time, r5)
        moved = np.concatenate([measure.rising_edges(time, clk, self.vdd), measure.falling_edges(time, clk, self.vdd)])
        self.early_clk_edges = int(np.sum(moved < ref_edges[0]))
        if self.early_clk_edges:
            say(f"clk_out crossed mid-supply {self.early_clk_edges} times before the release edge")
        # the logic must drive its preset trim before the release edge
        early = np.searchsorted(time, ref_edges[0])
        started = sum((1 << k) for k, trace in enumerate(dly_bits) if trace[early] > self.vdd / 2)
        if started != dly:
            raise ngspice.SimulationError(f"the logic drove trim {started} at the release edge, not its preset {dly}")
        return time, ref, clk, current, dly_bits

    def judge(self, time, ref, clk, current):
        # the pulse before go is not a cycle of the run
        ref_edges = measure.rising_edges(time, ref, self.vdd)
        ref_edges = ref_edges[ref_edges > GO_TIME]
        out_edges = measure.rising_edges(time, clk, self.vdd)
        if len(ref_edges) < CYCLES + 1:
            raise ngspice.SimulationError(f"only {len(ref_edges)} reference edges in the record")
        # cycle 0 is the one whose edge releases the ring, so it has no aligned edge
        cycles = ref_edges[1:CYCLES + 1]
        first, last = JUDGED
        table = [(None, None)] + list(measure.cycle_table(cycles, out_edges))
        phase = measure.phase_error(cycles, out_edges, first - 1, last - 1)
        settled = measure.settled_cycles(cycles, out_edges, self.ratio, (first - 1, last - 1), 25e-12)
        spur = measure.reference_spur(time, clk, F_REF, self.f_out, ref_edges[first], ref_edges[last])
        window = (time >= ref_edges[first]) & (time <= ref_edges[last])
        power = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]) * self.vdd
        return table, phase, settled, spur, power


# codes from the model's calibration

def cpu_minutes(start):
    return (model.cpu_seconds() - start) / 60


@dataclass
class Codes:
    """What the transistor run starts from, and where each part came from."""
    block: model.RatioBlocks
    band: int
    word: int
    trim: int
    source: str
    voltages: tuple
    # the model's first-cycle phase from a start on the release edge, and its settled phase
    model_start: float
    model_settled: float
    minutes: dict = field(default_factory=dict)
    osdi: Path = None

    @property
    def offset(self):
        """Reference delay after the release edge that puts the transistors' first cycle on the model's lock point.

        Each reference edge after the release that comes later by the offset moves the first
        cycle's phase earlier by as much, so the start lands where the model settles."""
        return self.model_start - self.model_settled


def injection_module():
    spec = importlib.util.spec_from_file_location("injection_bench", ROOT / "benches/injection.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def loop_model(bench, codes, osdi):
    return model.LoopModel(codes.block, bench.vdd, bench.work, osdi, FIRST_EDGE, GO_TIME, HOLD_TIME,
                           (PRE_RISE, PRE_FALL), DEFAULT_WORD_STRENGTH, band=codes.band)


def trim_end(trim):
    """A line on a trim at the end of its range, or None."""
    if trim in TRIM_ENDS:
        side = "top" if trim == TRIM_ENDS[1] else "bottom"
        return (f"the calibrated trim {trim} is the {side} of its range, so the alignment asked for more than"
                f" the trim holds and the run is made at the end code")
    return None


def product_codes(bench):
    """Measure the blocks of this ratio once, fit the model, calibrate the ratio through molinj_logic.

    Returns the codes with the model objects and the minutes of each part."""
    minutes = {}
    start = model.cpu_seconds()
    blocks = model.Blocks(bench, injection_module(), bench.work, FIRST_EDGE, GO_TIME, LOCK_CORRECTION,
                          (BAND_ZERO_HZ, BAND_STEP))
    measured = blocks.measure([bench.ratio])
    if bench.ratio not in measured:
        raise ngspice.SimulationError(f"the blocks of N = {bench.ratio} were not measured:"
                                      f" {blocks.failures.get(bench.ratio, 'no codes')}")
    block = measured[bench.ratio]
    model.report_blocks(block)
    for part, part_minutes in blocks.minutes.items():
        minutes[f"blocks_{part.replace(' ', '_')}"] = part_minutes
    minutes["blocks"] = cpu_minutes(start)
    osdi = model.oscillator_library(bench.work)

    # calibrate this ratio in the model from reset
    start = model.cpu_seconds()
    calibration = model.LogicModel(block, bench.vdd, bench.work, osdi, blocks.standby_fit,
                                   model.START_REFRESH_CYCLES)
    entry, taken, stored_phase, note, _ = calibration.calibrate()
    source = (f"the model's calibration of N = {bench.ratio} through molinj_logic from reset (band search,"
              f" then the FTL and the alignment acquiring), entry {bench.ratio - 8} after {taken:.0f} reference"
              f" cycles: {'as stored' if note == 'stored' else note}")
    minutes["calibration"] = cpu_minutes(start)

    # take the fine path's voltages at the word
    start = model.cpu_seconds()
    voltages = blocks.fine_voltages(entry.band, entry.word, bench.ratio)
    minutes["fine_voltages"] = cpu_minutes(start)

    # settle the model from those codes on the tracking logic
    start = model.cpu_seconds()
    codes = Codes(block, entry.band, entry.word, entry.dly, source, voltages, math.nan, math.nan, minutes)
    settled_run = loop_model(bench, codes, osdi)
    _, _, table, _ = settled_run.run(CYCLES, 0.0, None, 0.0, entry.word, entry.dly, ftl_enable=1, align_enable=1)
    first, last = JUDGED
    codes.model_start = table[0][1]
    codes.model_settled = float(np.mean([phase for _, phase in table[first - 1:last - 1]]))
    say(f"the model from the calibrated codes: first cycle at {codes.model_start * 1e12:+.1f} ps from the release"
        f" edge, settled at {codes.model_settled * 1e12:+.1f} ps (the calibration stored at"
        f" {stored_phase * 1e12:+.1f} ps)")
    minutes["model_start"] = cpu_minutes(start)
    codes.osdi = osdi
    return codes


def model_comparison(bench, codes, dly, offset, phases):
    """The model's run from the same codes and fits with the same step, and its largest difference from phases.

    dly is the trim the transistors froze at; the model holds it, with its alignment off, and takes
    the step MODEL_SETTLE cycles later. Its table is returned from the cycle that matches the
    transistors' first."""
    compared = loop_model(bench, codes, codes.osdi)
    _, _, table, _ = compared.run(CYCLES + MODEL_SETTLE, offset, STEP_CYCLE + MODEL_SETTLE, STEP_S, codes.word, dly,
                                  ftl_enable=1, align_enable=0)
    table = table[MODEL_SETTLE:]
    model_phases = [phase for _, phase in table]
    say(f"model before its step: {pre_step_drift(model_phases) * 1e12:+.1f} ps a cycle")
    error = model.step_response_error(phases, model_phases, STEP_CYCLE - 1, COMPARED, STEP_S)
    return table, error


def pre_step_drift(phases):
    """Phase change over the last cycle before the step, from a table whose row 0 is cycle 1."""
    return phases[STEP_CYCLE - 2] - phases[STEP_CYCLE - 3]


def drift_refusal(drift, limit=DRIFT_LIMIT):
    """Why a run's comparison with the model is refused, or None when its drift before the step is below limit."""
    if not math.isfinite(drift):
        return "the phase before the step is not a number"
    if abs(drift) >= limit:
        return (f"the transistors' phase moved {drift * 1e12:+.1f} ps in the cycle before the step, {limit * 1e12:.0f} ps"
                f" or more, so the loop did not hold its lock point when the step came and its step response is"
                f" not compared with the model's")
    return None


def dly_code(time, dly_bits, vdd):
    return sum((1 << k) for k, trace in enumerate(dly_bits) if trace[-1] > vdd / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["loop", "model", "relock", "table"])
    args = parser.parse_args()
    ratio = round(float(os.environ.get("SIGNOFF_RATIO", "15")))
    model_benches = {"model": model.bench, "relock": model.relock_bench, "table": model.table_bench}
    if args.mode in model_benches:
        return model_benches[args.mode](sys.modules[__name__], ngspice.work_dir())
    started = model.cpu_seconds()
    try:
        bench = Bench(ratio, ngspice.work_dir())
        codes = product_codes(bench)
        band, word, dly = codes.band, codes.word, codes.trim
        say(f"code_source = {codes.source}")
        say(f"start_source = the fine filter and diode at word {word / 256:.4f} from the static deck's operating"
            f" points at codes {word >> 8} and {(word >> 8) + 1}, and the reference placed so that the first"
            f" cycle lands on the model's settled phase ({codes.model_settled * 1e12:+.1f} ps)")
        print(f"calibrated_band = {band}")
        print(f"calibrated_word = {word / 256:.4f}")
        print(f"calibrated_trim = {dly}")
        print(f"fine_lsb_pct = {codes.block.fine_gain * 100:.4f}")
        end = trim_end(dly)
        print(f"calibrated_trim_at_end = {int(end is not None)}")
        if end:
            say(end)
        offset = codes.offset
        print(f"start_offset_ps = {offset * 1e12:.1f}")
        start = model.cpu_seconds()
        time, ref, clk, current, dly_bits = bench.locked_run(band, word, codes.voltages, dly, DEFAULT_WORD_STRENGTH,
                                                             offset)
        table, phase, settled, spur, power = bench.judge(time, ref, clk, current)
        codes.minutes["transistors"] = cpu_minutes(start)
        frozen = dly_code(time, dly_bits, bench.vdd)
        say(f"trim {dly} -> {frozen}: phase error {phase * 1e12:.1f} ps, settled {settled}")
        rows = ["cycle,edges,phase_ps"]
        for k, (count, cycle_phase) in enumerate(table[1:], start=1):
            say(f"cycle {k:2d}: {count} edges, phase {cycle_phase * 1e12:7.1f} ps")
            rows.append(f"{k},{count},{cycle_phase * 1e12:.2f}")
        (bench.work / "cycles.csv").write_text("\n".join(rows) + "\n")
        phases = [cycle_phase for _, cycle_phase in table[1:]]
        drift = pre_step_drift(phases)
        print(f"clk_out_edges_before_release = {bench.early_clk_edges}")
        print(f"start_phase_error_ps = {(table[1][1] - codes.model_settled) * 1e12:.1f}")
        print(f"pre_step_drift_ps = {drift * 1e12:.2f}")
        print(f"phase_error_ps = {phase * 1e12:.2f}")
        print(f"settled_cycles = {settled}")
        print(f"ref_spur_dbc = {spur:.2f}")
        print(f"analog_power_mw = {power * 1e3:.3f}")
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        print(f"loop_cpu_minutes = {cpu_minutes(started):.2f}")
        return 1

    # The transistor figures above stand whether or not the model runs: a failed or refused
    # comparison leaves model_error_pct unprinted, which fails its row.
    try:
        start = model.cpu_seconds()
        # the alignment is frozen from before the step, so the last trim is the frozen one
        model_table, error = model_comparison(bench, codes, frozen, offset, phases)
        codes.minutes["comparison"] = cpu_minutes(start)
        rows = ["cycle,edges,phase_ps,model_edges,model_phase_ps"]
        for k, ((count, cycle_phase), (model_count, model_phase)) in enumerate(zip(table[1:], model_table), start=1):
            say(f"cycle {k:2d}: transistors {cycle_phase * 1e12:7.1f} ps, model {model_phase * 1e12:7.1f} ps"
                f" ({model_count} edges)")
            rows.append(f"{k},{count},{cycle_phase * 1e12:.2f},{model_count},{model_phase * 1e12:.2f}")
        (bench.work / "cycles.csv").write_text("\n".join(rows) + "\n")
        first, last = JUDGED
        model_phase = float(np.mean([phase for _, phase in model_table[first - 1:last - 1]]))
        print(f"model_phase_error_ps = {model_phase * 1e12:.2f}")
        refusal = drift_refusal(drift)
        if refusal:
            say(f"model_error_pct is not printed: {refusal}")
        else:
            print(f"model_error_pct = {error * 100:.2f}")
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"loop: the model's comparison failed: {failure}", file=sys.stderr)
    finally:
        for part, minutes in codes.minutes.items():
            print(f"loop_{part}_cpu_minutes = {minutes:.2f}")
        print(f"loop_cpu_minutes = {cpu_minutes(started):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
