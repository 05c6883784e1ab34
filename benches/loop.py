#!/usr/bin/env python3
"""Transistor loop bench."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import measure, ngspice  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
CYCLES = 40
STEP_CYCLE = 20
STEP_S = 100e-12
JUDGED = (30, 40)
PRESET_TOLERANCE = 0.015e-2
PRESET_RUNS = 3
LOCK_CORRECTION = 0.1
TRIM_PRESET = 16
FILTER_NODE = "v(xcore.xbias.pfinef)"
PRE_RISE = 0.2e-9
PRE_FALL = 0.5e-9
# The pulse's chain and window have died out before go rises.
GO_TIME = 4e-9
FIRST_EDGE = 6e-9
SWEEP_START = FIRST_EDGE + 9e-9
START_ERROR = 0.2
METHOD = os.environ.get("LOOP_METHOD", "trap")
DEFAULT_WORD_STRENGTH = 8
BENCH_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_1",
               "sky130_fd_sc_hd__buf_2"]
STATIC_PINS = ["band0", "band1", "band2", "band3", "fast", "low", "str0", "str1", "str2", "str3",
               "go", "oe", "divp0", "divp1", "divp2"]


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
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.f_out = ratio * F_REF
        self.t_out = 1 / self.f_out
        # free-running just below N x 50 MHz, so each injection corrects by the lock point's c
        self.f_target = self.f_out / (1 + LOCK_CORRECTION * self.t_out / 10 * F_REF)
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
                         "clk_out", "early", "lag", "fdiv", "refc", "vdda", "0"])
        return "\n".join([
            "* device under test",
            f"xcore {pins} molinj_core",
            "* next stage of clk_out",
            "xload clk_out 0 0 vddd vddd clk_load sky130_fd_sc_hd__clkbuf_16",
            "cload clk_load 0 200f",
            "* loads of the logic-side outputs",
            "xbuf_fdiv fdiv 0 0 vddd vddd fdiv_buf sky130_fd_sc_hd__buf_2",
            "",
        ])

    def ties(self, codes):
        """Hold static code pins with kit tie cells."""
        lines = ["* static codes"]
        for pin, level in codes.items():
            high, low = (pin, f"{pin}_nc") if level else (f"{pin}_nc", pin)
            lines.append(f"xtie_{pin} 0 0 vddd vddd {high} {low} sky130_fd_sc_hd__conb_1")
        return "\n".join(lines) + "\n"

    def driven(self, pin, times, levels):
        """Drive one code pin through a kit buffer from a stepped source."""
        points = [f"0 {self.vdd * levels[0]}", f"1e-12 {self.vdd * levels[0]}"]
        for time, before, after in zip(times, levels, levels[1:]):
            if after != before:
                points.append(f"{time:.4e} {self.vdd * before}")
                points.append(f"{time + 100e-12:.4e} {self.vdd * after}")
        return (f"v_{pin} {pin}_src 0 pwl({' '.join(points)})\n"
                f"r_{pin} {pin}_src {pin}_in 1k\n"
                f"x_{pin} {pin}_in 0 0 vddd vddd {pin} sky130_fd_sc_hd__buf_2\n")

    def reference(self, edges):
        """Drive the ref pin through a kit clock buffer from a source with real edges."""
        rise = 150e-12
        high = T_REF / 2
        # One short pulse before go rises: its refc edge resets the logic to its presets, and its
        # fall lets the release see a whole reference cycle.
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

    def logic(self, word, dly, ftl_enable, align_enable):
        """Compile the tracking logic with its presets and instantiate it through d_cosim."""
        vvp = self.work / f"track_{self.runs}.vvp"
        sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
        command = ["iverilog", "-g2012", "-s", "molinj_track", "-o", str(vvp),
                   f"-Pmolinj_track.PRESET_WORD={word}", f"-Pmolinj_track.PRESET_DLY={dly}", *sources]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise ngspice.SimulationError(f"iverilog failed: {result.stderr.strip()}")
        # ngspice folds model strings to lower case, so the vvp file is named relative to the run folder
        fragment = (ROOT / "benches/lib/track_cosim.spice").read_text().replace("@VVP@", vvp.name)
        enables = self.ties_logic(ftl_enable, align_enable)
        return "\n".join([
            fragment,
            "* tracking logic",
            "v_rst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})",
            "r_rst rst_src rst_in 1k",
            "x_rst rst_in 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2",
            enables,
            "xtrack refc rst_n ftl_en align_en early lag fine0 fine1 fine2 fine3 fine4 fine5"
            " dly0 dly1 dly2 dly3 dly4 vddd 0 track_cosim",
            "",
        ])

    def ties_logic(self, ftl_enable, align_enable):
        lines = []
        for pin, level in (("ftl_en", ftl_enable), ("align_en", align_enable)):
            high, low = (pin, f"{pin}_nc") if level else (f"{pin}_nc", pin)
            lines.append(f"xtie_{pin} 0 0 vddd vddd {high} {low} sky130_fd_sc_hd__conb_1")
        return "\n".join(lines)

    def release(self):
        """Start the ring the product's way: go rises, and the next reference edge releases run."""
        return self.driven("go", [GO_TIME], [0, 1])

    def control(self, stop, step, vectors, name, extra=""):
        return "\n".join([
            ".control",
            "set num_threads=1",
            f"option method={METHOD}",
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

    def frequency(self, time, signal, start, stop):
        edges = measure.rising_edges(time, signal, self.vdd)
        edges = edges[(edges >= start) & (edges <= stop)]
        if len(edges) < 3:
            raise ngspice.SimulationError(f"only {len(edges)} clk_out edges between {start} and {stop}")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    # preset search

    def sweep(self, name, points, dwell, settle, fast=1, step=15e-12, probes=()):
        """Free-running clk_out frequency at each (band, fine) point in turn, injection off."""
        times = [SWEEP_START + dwell * (k + 1) for k in range(len(points) - 1)]
        codes = self.static_codes(0, 0, fast)
        for bit in range(4):
            codes.pop(f"band{bit}")
        parts = [self.preamble(f"molinj {name} sweep"), self.ties(codes)]
        for bit in range(4):
            parts.append(self.driven(f"band{bit}", times, [(band >> bit) & 1 for band, _ in points]))
        for bit in range(6):
            parts.append(self.driven(f"fine{bit}", times, [(fine >> bit) & 1 for _, fine in points]))
        for bit in range(5):
            parts.append(self.driven(f"dly{bit}", [], [(TRIM_PRESET >> bit) & 1]))
        stop = SWEEP_START + len(points) * dwell
        parts.append(self.reference([FIRST_EDGE + k * T_REF for k in range(int(stop / T_REF) + 1)]))
        parts.append(self.core([f"fine{k}" for k in range(6)], [f"dly{k}" for k in range(5)]))
        parts.append(self.release())
        vectors = ["v(clk_out)", *probes]
        parts.append(self.control(stop, step, vectors, name))
        self.simulate(name, "\n".join(parts))
        time, (clk, *values) = self.edges(name, len(vectors))
        freqs = np.array([self.frequency(time, clk, SWEEP_START + k * dwell + settle, SWEEP_START + (k + 1) * dwell)
                          for k in range(len(points))])
        return freqs, time, clk, values

    def static_point(self, band, fine):
        """Free-running frequency and filter voltage at one static code, filters in place."""
        freqs, time, clk, (filter_voltage, ref, refs, r5) = self.sweep(
            f"code_{band}_{fine}", [(band, fine)], 20e-9, 8e-9, fast=0, step=self.t_out / 40,
            probes=[FILTER_NODE, "v(ref_pin)", "v(xcore.refs)", "v(xcore.r5)"])
        delays = self.path_delays(time, clk, ref, refs, r5)
        say(f"band {band} fine {fine}: {freqs[0] / 1e6:.3f} MHz, filter {filter_voltage[0]:.4f} V,"
            f" refs {delays[0] * 1e12:.0f} ps after ref, clk_out {delays[1] * 1e12:.0f} ps after r5")
        return freqs[0], filter_voltage[0], delays

    def path_delays(self, time, clk, ref, refs, r5):
        """Delay from the ref pin to refs, and from r5 to clk_out, both on rising edges."""
        ref_edges = measure.rising_edges(time, ref, self.vdd)
        refs_edges = measure.rising_edges(time, refs, self.vdd)
        later = refs_edges[refs_edges > ref_edges[-1]]
        if len(later) == 0:
            raise ngspice.SimulationError("no refs edge after the last reference edge")
        r5_edges = measure.rising_edges(time, r5, self.vdd)
        clk_edges = measure.rising_edges(time, clk, self.vdd)
        r5_edges = r5_edges[r5_edges > SWEEP_START]
        following = np.searchsorted(clk_edges, r5_edges)
        valid = following < len(clk_edges)
        if valid.sum() < 3:
            raise ngspice.SimulationError("too few r5 and clk_out edge pairs")
        return later[0] - ref_edges[-1], float(np.median(clk_edges[following[valid]] - r5_edges[valid]))

    def find_presets(self):
        """Find band, fine word and the filter voltage from static codes on the full deck."""
        points = {}

        def frequency_at(band, fine):
            if (band, fine) not in points:
                points[band, fine] = self.static_point(band, fine)
            return points[band, fine][0]

        # search the band at mid fine code
        band = 0
        for bit in (8, 4, 2, 1):
            if frequency_at(band + bit, 32) <= self.f_target:
                band += bit

        # estimate the fine code from the upper or lower half of the band
        if frequency_at(band, 32) > self.f_target:
            ends = (0, 32)
        elif self.f_target <= frequency_at(band, 63) or band == 15:
            ends = (32, 63)
        else:
            band += 1
            ends = (0, 32)
        low, high = frequency_at(band, ends[0]), frequency_at(band, ends[1])
        estimate = ends[0] + (self.f_target - low) / (high - low) * (ends[1] - ends[0])
        code = int(np.clip(np.floor(estimate), 0, 62))
        say(f"band {band}: fine estimate {estimate:.2f}")

        # bracket the target between two adjacent static codes
        for attempt in range(PRESET_RUNS):
            low, high = frequency_at(band, code), frequency_at(band, code + 1)
            if low <= self.f_target <= high:
                break
            jump = int(np.floor((self.f_target - low) / (high - low))) if high > low else 1
            code = int(np.clip(code + jump, 0, 62))
        else:
            raise ngspice.SimulationError(
                f"{PRESET_RUNS} steps did not bracket {self.f_target / 1e6:.3f} MHz between two fine codes of band {band}")
        (low, v_low, delays), (high, v_high, _) = points[band, code], points[band, code + 1]
        fraction = (self.f_target - low) / (high - low)
        word = int(round((code + fraction) * 256))
        voltage = v_low + (word / 256 - code) * (v_high - v_low)
        lsb = (high - low) / self.f_target
        # the word's 1/256 step and the straight line between the two measured codes bound the error
        error = abs(word / 256 - code - fraction) * lsb

        # trim so that an edge locked at the early sampler's instant leaves clk_out on the ref pin
        predicted = (delays[0] + delays[1] + self.t_out / 2) % self.t_out - self.t_out / 2
        dly = int(np.clip(TRIM_PRESET - round(predicted / (self.t_out / 80)), 0, 31))
        say(f"predicted phase error at trim {TRIM_PRESET}: {predicted * 1e12:.1f} ps, trim {dly}")
        return band, word, voltage, error, lsb, dly

    # locked loop

    def reference_edges(self, offset):
        """Edge 0 releases the ring; the later edges carry the start phase error and the step."""
        edges = [FIRST_EDGE]
        for k in range(1, CYCLES + 2):
            edges.append(FIRST_EDGE + k * T_REF + offset + (STEP_S if k >= STEP_CYCLE else 0))
        return edges

    def locked_run(self, band, word, voltage, dly, strength, offset):
        name = f"loop_{self.runs}"
        ref_edges = self.reference_edges(offset)
        parts = [self.preamble("molinj transistor loop"), self.ties(self.static_codes(band, strength, 0))]
        parts.append(self.logic(word, dly, 1, 1))
        parts.append(self.reference(ref_edges))
        parts.append(self.core([f"fine{k}" for k in range(6)], [f"dly{k}" for k in range(5)]))
        parts.append(self.release())
        # start the fine filter at the word's voltage, as a wake from standby leaves it
        parts.append(f".ic {FILTER_NODE}={voltage:.6f}")
        stop = ref_edges[CYCLES] + 0.5 * self.t_out
        vectors = ["v(ref_pin)", "v(clk_out)", "i(vdda)", FILTER_NODE] + [f"v(dly{k})" for k in range(5)]
        parts.append(self.control(stop, self.t_out / 40, vectors, name))
        self.simulate(name, "\n".join(parts))
        time, (ref, clk, current, filter_voltage, *dly_bits) = self.edges(name, len(vectors))
        if abs(filter_voltage[0] - voltage) > 1e-3:
            raise ngspice.SimulationError(f"the fine filter started at {filter_voltage[0]:.4f} V, not {voltage:.4f} V")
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


def dly_code(time, dly_bits, vdd):
    return sum((1 << k) for k, trace in enumerate(dly_bits) if trace[-1] > vdd / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["loop", "model"])
    args = parser.parse_args()
    ratio = round(float(os.environ.get("SIGNOFF_RATIO", "15")))
    if args.mode == "model":
        say("the loop model is not built yet, so no model figure is printed")
        return 0
    try:
        bench = Bench(ratio, ngspice.work_dir())
        band, word, voltage, error, lsb, dly = bench.find_presets()
        print(f"preset_band = {band}")
        print(f"preset_word = {word / 256:.4f}")
        print(f"fine_lsb_pct = {lsb * 100:.4f}")
        print(f"preset_detuning_pct = {(bench.f_target / bench.f_out - 1) * 100:.4f}")
        print(f"preset_error_pct = {error * 100:.5f}")
        if abs(error) > PRESET_TOLERANCE:
            raise ngspice.SimulationError(f"free-running error {error * 100:.4f} % is over the preset budget")
        offset = -START_ERROR * bench.t_out
        time, ref, clk, current, dly_bits = bench.locked_run(band, word, voltage, dly, DEFAULT_WORD_STRENGTH, offset)
        table, phase, settled, spur, power = bench.judge(time, ref, clk, current)
        say(f"trim {dly} -> {dly_code(time, dly_bits, bench.vdd)}: phase error {phase * 1e12:.1f} ps, settled {settled}")
        rows = ["cycle,edges,phase_ps"]
        for k, (count, cycle_phase) in enumerate(table[1:], start=1):
            say(f"cycle {k:2d}: {count} edges, phase {cycle_phase * 1e12:7.1f} ps")
            rows.append(f"{k},{count},{cycle_phase * 1e12:.2f}")
        (bench.work / "cycles.csv").write_text("\n".join(rows) + "\n")
        print(f"preset_dly = {dly}")
        print(f"start_phase_error_ps = {table[1][1] * 1e12:.1f}")
        print(f"phase_error_ps = {phase * 1e12:.2f}")
        print(f"settled_cycles = {settled}")
        print(f"ref_spur_dbc = {spur:.2f}")
        print(f"analog_power_mw = {power * 1e3:.3f}")
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
