#!/usr/bin/env python3
"""Injection bench."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import ngspice  # noqa: E402

F_REF = 50e6
RATIOS = (15, 8)
DEFAULT_WORD = 8
FULL_WORD = 15
# every word of the INJ register; 0 turns injection off
WORDS = tuple(range(16))
LOCK_C = 20e-12
# the loop bench's free-running ring is 0.1 tau a reference cycle slow, the correction at lock
LOCK_CORRECTION_TAU = 0.1
# early sampler's instant: c = 20 ps at N = 15, default word, tt
EARLY_SAMPLER_TAU = -1.55
FOOT_C = 2e-12
# the slope's fit takes five points, from the 0.25 tau grid left of -2.75 tau too
SLOPE_REACH_TAU = 0.5
# injected edge after each start of the ring, and the rest between starts
FIRST_EDGE = 2
REST_TAU = 16
# The ring stops this long after the r5 fall that follows the last measured rising edge, so that run
# is low before r5 rises again and r1 stays high through that rise. A stop near an r5 rise leaves the
# array's floating pull-up nodes (p1) up to 80 mV apart, depending on where the rise fell, and the
# next start then ran 9 ps off the reference and 0.5 ps long in its first period (tt, N = 8, word 15).
# Rising sweeps move the rising edges by -0.4 to 1.4 tau, falling sweeps by -1.05 to 0.25 tau (the
# rising edge after a falling edge inside the window is retarded by up to 250 ps at N = 8), so each
# sense stops at its own point of the r5-low half.
STOP_AFTER_FALL_TAU = {False: 1.8, True: 2.7}
# 100 steps of N = 15's period (13.3 ps) agreed with 200 within 0.22 ps (tt, N = 15, word 8, extracted
# cells) at 2.07 against 3.53 CPU minutes. 100 steps of N = 8's period (25 ps) moved the starts' edges
# before refx apart by up to 0.66 ps at tt and ss, past the 0.5 ps the sweeps check, so every ratio
# takes N = 15's step.
TIME_STEP = 1 / (15 * F_REF) / 100
FALLING_LIMIT = 1e-12

# pulse gate: go high before the first reference edge, which arms it
# Trim 16, below the centre code 32: c(delta) is taken from refx, which the trim only moves, and
# REF_HIGH_TAU was set for refx at this code.
TRIM = 16
TRIM_BITS = 6
GO_TIME = 0.1e-9
ARM_TIME = 0.3e-9
REF_EDGE = 150e-12
# refx stays high until the last measured edge has passed, as the core's half-cycle-long reference does
REF_HIGH_TAU = 26
GATE_PORTS = ["ref", *(f"dly{bit}" for bit in range(TRIM_BITS)), "go", "refb", "refs", "refx", "win", "run", "refc",
              "pbias", "nbias", "vdd", "vss"]

# bias diodes: nfet 1 um per Iu, pfet PFET_PER_UNIT um per Iu, both L = 0.5
DIODE_FINGERS = 16
PFET_PER_UNIT = 6.0

BENCH_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__clkbuf_4"]

# next-stage and wire loads outside the ring and array
LOADS = [
    ("c_r5_next", "r5", "7f", "sampler and output buffer inputs"),
    ("c_r3_next", "r3", "3f", "divider input"),
    ("cw_r5", "r5", "3f", "core wiring"),
    ("cw_r1", "r1", "2f", "core wiring"),
    ("cw_r3", "r3", "2f", "core wiring"),
    ("cw_refx", "refx", "3f", "core wiring"),
    ("cw_win", "win", "2f", "core wiring"),
    ("cw_run", "run", "3f", "core wiring"),
    ("cw_nbias", "nbias", "8f", "core wiring"),
    ("cw_pbias", "pbias", "8f", "core wiring"),
]
# pulse gate outputs that the bench leaves to estimated next stages
GATE_LOADS = [
    ("c_refs_next", "refs", "7f", "early sampler and counter clocks and core wiring"),
    ("c_refb_next", "refb", "8f", "lag sampler clock and core wiring"),
    ("c_refc_next", "refc", "5f", "logic clock root and wiring"),
    ("c_run_next", "gate_run", "20f", "ring, divider, output buffer and counter run inputs and core wiring"),
]


def say(text):
    print(f"injection: {text}", file=sys.stderr, flush=True)


def crossings(time, signal, level, rising=True):
    """Times where a signal crosses a level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def word_bits(word):
    return [(word >> k) & 1 for k in range(4)]


def gate_ports(netlist_text):
    """Check that the netlist's pulse gate has the ports the bench connects."""
    match = re.search(r"^\s*\.subckt\s+pulsegate\s+([^\n]*)", netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ngspice.SimulationError("the netlist defines no .subckt pulsegate")
    ports = [port.lower() for port in match.group(1).split() if "=" not in port]
    if ports != GATE_PORTS:
        raise ngspice.SimulationError(f"the pulse gate's ports are {' '.join(ports)}, not {' '.join(GATE_PORTS)}")


def kit_cells_missing(netlist_text, extra):
    """Kit cells that the bench or the netlist's blocks use and the netlist does not define."""
    used = set(extra) | {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", netlist_text,
                                                              re.MULTILINE)}
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(sky130_fd_sc_hd__\w+)", netlist_text,
                                                    re.MULTILINE | re.IGNORECASE)}
    return sorted(used - defined)


class Bench:
    """Decks around the ring and the injection array at one corner."""

    def __init__(self, header, netlists, work):
        # ngspice runs inside the work folder, so relative paths would not resolve there
        self.header = Path(header).resolve()
        self.netlists = [Path(path).resolve() for path in netlists]
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        text = self.header.read_text()
        match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise ngspice.SimulationError(f"no .param vdd in {self.header}")
        self.vdd = float(match.group(1))
        defined = "\n".join(path.read_text() for path in self.netlists)
        gate_ports(defined)
        self.kit = ngspice.kit_cells(kit_cells_missing(defined, BENCH_CELLS))
        self.runs = 0
        self.windows = {}
        self.gate_delay = {}
        self.first_edges = {}
        self.templates = {}

    # deck pieces

    def preamble(self, title):
        lines = [title, f".include {self.header}"]
        lines += [f".include {path}" for path in self.netlists]
        lines += [self.kit, "* supplies", "vdd vdd 0 {vdd}", "vss vss 0 0", ""]
        return "\n".join(lines)

    def bias(self, unit_current, prefix=""):
        current = DIODE_FINGERS * unit_current
        wn = DIODE_FINGERS * 1.0
        wp = DIODE_FINGERS * PFET_PER_UNIT
        n, p = f"{prefix}nbias", f"{prefix}pbias"
        return "\n".join([
            f"* {prefix or 'ring '}bias diodes from ideal currents",
            f"i_{n} vdd {n} {current:.6e}",
            f"xd_{n} {n} {n} vss vss sky130_fd_pr__nfet_01v8 w={wn:g} l=0.5"
            f" ad={wn * 0.29:.4g} as={wn * 0.29:.4g} pd={2 * (wn + 0.29):.4g} ps={2 * (wn + 0.29):.4g}",
            f"i_{p} {p} vss {current:.6e}",
            f"xd_{p} {p} {p} vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l=0.5"
            f" ad={wp * 0.29:.4g} as={wp * 0.29:.4g} pd={2 * (wp + 0.29):.4g} ps={2 * (wp + 0.29):.4g}",
            "* output filter capacitors of the bias, about 1 pF each",
            f"xc_{n} {n} vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25",
            f"xc_{p} {p} vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=25",
            "",
        ])

    def gate(self, unit_current, ref_edges):
        """The pulse gate from the reference pin to refx and win, at the ring's bias on rails of its own.

        In the core the chain shares the ring's rails, and the kick of each pass on them is part of the
        ring's free-running frequency in the core's static points, so it stays out of c(delta) here."""
        points = [(0.0, 0.0)]
        for rise, fall in ref_edges:
            points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, self.vdd),
                       (fall - REF_EDGE / 2, self.vdd), (fall + REF_EDGE / 2, 0.0)]
        points.append((points[-1][0] + 1e-9, 0.0))
        text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
        trim = " ".join(f"dly{bit}" for bit in range(TRIM_BITS))
        lines = [self.bias(unit_current, "gate_"),
                 "* reference through a kit clock buffer",
                 f"v_ref ref_src vss pwl({text})",
                 "r_ref ref_src ref_in 100",
                 "x_ref ref_in vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4",
                 self.pulses("go", [(GO_TIME, 1.0)]).rstrip(),
                 "* trim"]
        for bit in range(TRIM_BITS):
            high, low = (f"dly{bit}", f"dly{bit}_nc") if (TRIM >> bit) & 1 else (f"dly{bit}_nc", f"dly{bit}")
            lines.append(f"xtie_dly{bit} vss vss vdd vdd {high} {low} sky130_fd_sc_hd__conb_1")
        lines += ["* pulse gate",
                  f"xgate ref {trim} go refb refs refx win gate_run refc gate_pbias gate_nbias vdd vss pulsegate",
                  "* next stages of the outputs that the array does not take, estimated"]
        lines += [f"{name} {net} vss {value}" for name, net, value, _ in GATE_LOADS]
        return "\n".join(lines) + "\n"

    def driver(self, name, points):
        """A kit buffer driven by a source with real edges."""
        text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
        return (f"v_{name} {name}_src vss pwl({text})\n"
                f"r_{name} {name}_src {name}_in 1k\n"
                f"x_{name} {name}_in vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2\n")

    def pulses(self, name, edges, edge_time=100e-12):
        """Rising and falling source times as a PWL list."""
        points = [(0.0, 0.0)]
        if not edges:
            points.append((1e-6, 0.0))
        for rise, fall in edges:
            points += [(rise - edge_time / 2, 0.0), (rise + edge_time / 2, self.vdd),
                       (fall - edge_time / 2, self.vdd), (fall + edge_time / 2, 0.0)]
        return self.driver(name, points)

    def ties(self, word):
        lines = ["* strength word from tie cells"]
        for bit, level in enumerate(word_bits(word)):
            high, low = (f"str{bit}", f"str{bit}_nc") if level else (f"str{bit}_nc", f"str{bit}")
            lines.append(f"xtie{bit} vss vss vdd vdd {high} {low} sky130_fd_sc_hd__conb_1")
        return "\n".join(lines) + "\n"

    def loads(self):
        lines = ["* next stages and wiring, estimated"]
        lines += [f"{name} {net} vss {value}" for name, net, value, _ in LOADS]
        return "\n".join(lines) + "\n"

    def control(self, stop, step, vectors, name):
        # Save only what is written, because a sweep that kept every node took 1 GB at N = 8.
        # KLU took a quarter off the word-0 sweep at tt, N = 15 (50 against 67 s of CPU side by side),
        # and moved its edges by 8 fs at most.
        return "\n".join([
            ".control",
            "set num_threads=1",
            "option method=trap klu",
            f"save {' '.join(vectors)}",
            f"tran {step / 4:.3e} {stop:.4e} 0 {step:.3e}",
            f"wrdata {name}.dat {' '.join(vectors)}",
            ".endc",
            ".end",
            "",
        ])

    def simulate(self, name, deck, vectors):
        self.runs += 1
        say(f"running {name}")
        ngspice.run(deck, self.work, name)
        time, values = ngspice.read_wrdata(self.work / f"{name}.dat", len(vectors))
        return time, values

    # timing of refx and the enables

    def enable_timing(self):
        """Delays from the refx and win sources to the array, with r5 held low."""
        start, width = 1e-9, 2e-9
        parts = [self.preamble("injection array enable timing"), self.bias(20e-6), self.ties(FULL_WORD)]
        parts.append(self.pulses("refx", [(start, start + width)]))
        parts.append(self.pulses("win", [(start, start + width)]))
        parts.append("* r5 held low, so the stacks stay off\nv_r5 r5 vss 0\nc_r1 r1 vss 30f\n")
        parts.append("".join(f"{name} {net} vss {value}\n" for name, net, value, _ in LOADS if net in ("refx", "win")))
        parts.append("xinj r5 refx win str0 str1 str2 str3 r1 pbias nbias vdd vss injarray\n")
        vectors = ["v(refx)", "v(win)", "v(xinj.g0)", "v(xinj.g3)", "v(xinj.gb3)"]
        parts.append(self.control(start + 2 * width, 2e-12, vectors, "timing"))
        time, (refx, win, g0, g3, gb3) = self.simulate("timing", "\n".join(parts), vectors)
        half, settled = self.vdd / 2, 0.9 * self.vdd

        def first(signal, level, rising):
            found = crossings(time, signal, level, rising)
            if len(found) != 1:
                raise ngspice.SimulationError(f"enable timing: {len(found)} crossings instead of one")
            return found[0]

        timing = {
            "refx": first(refx, half, True) - start,
            "win": first(win, half, True) - start,
            "g3_rise": first(g3, half, True) - start,
            "g3_settled": first(g3, settled, True) - start,
            "g0_rise": first(g0, half, True) - start,
            "gb3_fall": first(gb3, half, False) - start,
            "gb3_rise": first(gb3, half, True) - start - width,
            "g3_fall": first(g3, half, False) - start - width,
            "refx_fall": first(refx, half, False) - start - width,
        }
        return timing

    # free-running ring

    def ring_deck(self, title, unit_current, word, ref_edges, stop, step, vectors, name,
                  run_edges=((0.2e-9, 10.0),)):
        """The ring and array, with refx and win from the pulse gate, or held low when ref_edges is None."""
        parts = [self.preamble(title), self.bias(unit_current), self.ties(word), self.loads()]
        parts.append(self.pulses("run", list(run_edges)))
        if ref_edges is None:
            parts.append(self.pulses("refx", []))
            parts.append(self.pulses("win", []))
        else:
            parts.append(self.gate(unit_current, ref_edges))
        parts.append("* ring and array\n"
                     "xring run r1 r2 r3 r4 r5 pbias nbias vdd vss ring\n"
                     "xinj r5 refx win str0 str1 str2 str3 r1 pbias nbias vdd vss injarray\n")
        parts.append(self.control(stop, step, vectors, name))
        return self.simulate(name, "\n".join(parts), vectors)

    def free_period(self, unit_current, stop=14e-9):
        name = f"free_{self.runs}"
        time, (r5,) = self.ring_deck("ring free-running period", unit_current, 0, None,
                                     stop, 4e-12, ["v(r5)"], name)
        rising = crossings(time, r5, self.vdd / 2)
        falling = crossings(time, r5, self.vdd / 2, rising=False)
        if len(rising) < 4:
            return None, (rising, falling)
        periods = np.diff(rising[1:])
        return float(np.mean(periods[-2:])), (rising, falling)

    def calibrate(self, f_target):
        """Find the unit current that runs the ring at f_target with the array idle."""
        current = 30e-6 * f_target / 750e6
        history = []
        for attempt in range(8):
            stop = 0.2e-9 + 9 / f_target
            period, edges = self.free_period(current, stop)
            if period is None:
                say(f"Iu {current * 1e6:.2f} uA: ring too slow to measure")
                current *= 2
                continue
            frequency = 1 / period
            history.append((current, frequency))
            say(f"Iu {current * 1e6:.3f} uA: {frequency / 1e6:.2f} MHz")
            if abs(frequency / f_target - 1) < 2e-3:
                self.first_edges[current] = tuple(sense - 0.2e-9 for sense in edges)
                return current, period, edges
            if len(history) >= 2:
                (c0, f0), (c1, f1) = history[-2], history[-1]
                exponent = np.log(f1 / f0) / np.log(c1 / c0) if c1 != c0 and f1 != f0 else 1.0
                exponent = min(max(exponent, 0.2), 2.0)
            else:
                exponent = 1.0
            current *= (f_target / frequency) ** (1 / exponent)
        raise ngspice.SimulationError(f"ring bias did not reach {f_target / 1e6:.0f} MHz")

    # one injection per start of the ring

    def segments(self, unit_current, period, falling=False):
        """Segment length and the ring's run in each, from the edges of one start from rest."""
        if unit_current not in self.first_edges:
            _, edges = self.free_period(unit_current, 0.2e-9 + (FIRST_EDGE + 5) * period)
            self.first_edges[unit_current] = tuple(sense - 0.2e-9 for sense in edges)
        rises, falls = self.first_edges[unit_current]
        if len(rises) < FIRST_EDGE + 3 or not np.any(falls > rises[FIRST_EDGE + 2]):
            raise ngspice.SimulationError(f"{len(rises)} rising edges after a start from rest, too few to place a"
                                          " stop")
        fall = falls[falls > rises[FIRST_EDGE + 2]][0]
        stop_run = fall + STOP_AFTER_FALL_TAU[falling] * period / 10
        return stop_run + REST_TAU * period / 10, stop_run

    def sweep(self, case, unit_current, word, period, targets, falling=False):
        """Advance of the r5 edge after one injection in each start of the ring.

        The first start leaves the operating point and is not used, while the first reference edge arms the
        pulse gate, whose first pass opens no window. Each later start begins from rest, and the pulse gate
        injects once, delta before edge FIRST_EDGE, or the falling edge after it in a falling sweep, so that
        the two edges checked before it both follow the ring's first transition after the start, whose
        timing depends on the rest by about 1.5 ps a tau. The last start runs without a reference edge, as
        the reference. Returns delta, the advance of the following edge of the same sense and the further
        advance of the one after it."""
        tau = period / 10
        first = FIRST_EDGE + 1 if falling else FIRST_EDGE
        length, stop_run = self.segments(unit_current, period, falling)
        every = [0.2e-9 + k * length for k in range(len(targets) + 2)]
        runs = [(start, start + stop_run) for start in every]
        injected, last = every[1:-1], every[-1]
        template = self.template(unit_current, period, falling)["falling" if falling else "rising"]
        delay = self.gate_delay[unit_current]
        high = REF_HIGH_TAU * tau
        # The arming edge passes a segment before the first injection, because the chain's delay
        # depends on the time since its last pass.
        ref_edges, planned = [], []
        for start, target in zip(every[:-1], [targets[0], *targets]):
            arrival = start + template[first] - target
            ref_edges.append((arrival - delay, arrival - delay + high))
            planned.append(arrival)
        planned = np.array(planned[1:])
        ref_spacing(ref_edges, delay, tau)

        name = f"{case}_{self.runs}"
        group = max([bit for bit in range(4) if (word >> bit) & 1], default=0)
        vectors = ["v(r5)", "v(refx)", f"v(xinj.g{group})", f"v(xinj.gb{group})"]
        time, (r5, refx, g, gb) = self.ring_deck(f"injection sweep {case}", unit_current, word, ref_edges,
                                                 every[-1] + length, TIME_STEP, vectors, name, runs)
        half = self.vdd / 2
        edges = crossings(time, r5, half, rising=not falling)
        arrivals = crossings(time, refx, half)
        departures = crossings(time, refx, half, rising=False)
        if len(arrivals) != len(targets) + 1 or len(departures) != len(targets) + 1 or arrivals[-1] > last:
            raise ngspice.SimulationError(f"{name}: refx rose {len(arrivals)} and fell {len(departures)} times for"
                                          f" {len(targets)} injections and the arming edge")
        arrivals = arrivals[1:]
        placement = arrivals - planned
        if np.max(np.abs(placement)) > 0.25 * tau:
            raise ngspice.SimulationError(f"{name}: refx arrived up to {np.max(np.abs(placement)) * 1e12:.1f} ps"
                                          " off its planned time")
        self.windows[case] = window_timing(time, g, gb, refx, r5, arrivals, self.vdd, word > 0, name)
        self.windows[case]["placement"] = placement

        # edges of each start against those of the start without injection
        # A start inherits up to a few ps of phase from the previous one's stop, so each start is
        # aligned on the same-sense edge a period before the injected one, long before refx.
        # The reference follows the last injected start and inherits up to 2 ps of phase from it, so it
        # is held to the template's periods, aligned as the injected starts are.
        reference = edges[(edges > last) & (edges < last + length)] - last
        if len(reference) < first + 3:
            raise ngspice.SimulationError(f"{name}: the start without injection has {len(reference)} edges")
        drift = reference[first - 2:first + 3] - template[first - 2:first + 3]
        if np.ptp(drift) > 0.5e-12 or abs(drift[1]) > 20e-12:
            raise ngspice.SimulationError(f"{name}: the start without injection differs from the template"
                                          f" ({drift * 1e12} ps)")
        delta, advance, later = [], [], []
        for index, (start, arrival) in enumerate(zip(injected, arrivals), start=1):
            own = edges[(edges > start) & (edges < start + length)] - start
            if len(own) < first + 3:
                raise ngspice.SimulationError(f"{name}: start {index} has {len(own)} edges")
            offset = own[first - 2:first] - reference[first - 2:first]
            if np.ptp(offset) > 0.5e-12 or abs(offset[-1]) > 20e-12:
                raise ngspice.SimulationError(f"{name}: start {index} is off the reference before refx"
                                              f" ({offset * 1e12} ps)")
            shift = offset[-1]
            delta.append(start + own[first] - arrival)
            step = reference[first + 1] + shift - own[first + 1]
            advance.append(step)
            later.append(reference[first + 2] + shift - own[first + 2] - step)
        self.windows[case]["delta"] = np.array(delta)
        return np.array(delta), np.array(advance), np.array(later)

    def template(self, unit_current, period, falling=False):
        """Edge times after a start without injection, checked against the next start, and the gate's delay.

        Reference edges pass in the first two starts, which are not used, with word 0: the second times
        the gate's path from the source to refx a segment after the first, as the first injection of a
        sweep follows its arming edge. Each sense has its own, because where the ring stopped moves the
        next start's first half period by about 1.5 ps a tau."""
        if (unit_current, falling) in self.templates:
            return self.templates[unit_current, falling]
        tau = period / 10
        length, stop_run = self.segments(unit_current, period, falling)
        every = [0.2e-9 + k * length for k in range(4)]
        starts = every[2:]
        name = f"template_{self.runs}"
        ref_edges = [(start + ARM_TIME, start + ARM_TIME + REF_HIGH_TAU * tau) for start in every[:2]]
        time, (r5, refx) = self.ring_deck("ring starts without injection", unit_current, 0, ref_edges,
                                          every[-1] + length, TIME_STEP, ["v(r5)", "v(refx)"],
                                          name, [(start, start + stop_run) for start in every])
        arrivals = crossings(time, refx, self.vdd / 2)
        departures = crossings(time, refx, self.vdd / 2, rising=False)
        if len(arrivals) != len(ref_edges) or len(departures) != len(ref_edges) or departures[-1] > starts[0]:
            raise ngspice.SimulationError(f"{name}: refx rose {len(arrivals)} times for {len(ref_edges)} reference"
                                          " edges before the first used start")
        delays = arrivals - np.array([rise for rise, _ in ref_edges])
        self.gate_delay[unit_current] = float(delays[-1])
        say(f"{name}: refx {', '.join(f'{delay * 1e12:.1f}' for delay in delays)} ps after the reference source's"
            f" edges ({delays[-1] / tau:.2f} tau)")
        result = {}
        for sense in ("rising", "falling"):
            edges = crossings(time, r5, self.vdd / 2, rising=sense == "rising")
            first, second = [edges[(edges > start) & (edges < start + length)] - start for start in starts]
            if len(first) < FIRST_EDGE + 4 or len(second) != len(first):
                raise ngspice.SimulationError(f"{name}: {len(first)} and {len(second)} {sense} edges in the two"
                                              " starts")
            if np.max(np.abs(first - second)) > 0.5e-12:
                raise ngspice.SimulationError(f"{name}: two starts from rest differ by"
                                              f" {np.max(np.abs(first - second)) * 1e12:.2f} ps")
            result[sense] = first
        self.templates[unit_current, falling] = result
        return result


def ref_spacing(ref_edges, delay, tau):
    """Each reference edge must reach the chain after the last pass has left it."""
    for (_, fall), (rise, _) in zip(ref_edges, ref_edges[1:]):
        if rise < fall + delay + 2 * tau:
            raise ngspice.SimulationError(f"a reference edge at {rise * 1e9:.3f} ns follows the pass of the fall at"
                                          f" {fall * 1e9:.3f} ns too closely")


def window_timing(time, g, gb, refx, r5, arrivals, vdd, injecting, name):
    """The window at the array against refx, and the time the pull-up half could conduct, each injection.

    The pull-up conducts only while r5, gb and refx are all low. gb may fall before refx rises, which
    is harmless while r5 is still high then, as it is for a locked edge."""
    half = vdd / 2
    opened = crossings(time, g, half)
    settled = crossings(time, g, 0.9 * vdd)
    closed = crossings(time, g, half, rising=False)
    pull_on = crossings(time, gb, half, rising=False)
    pull_off = crossings(time, gb, half)
    count = len(arrivals) if injecting else 0
    # At ss the pull-up gate can stay above mid-supply through every window, so that half never turns on.
    pull_idle = len(pull_on) == 0 and len(pull_off) == 0
    counts = {len(opened), len(settled), len(closed)} | (set() if pull_idle else {len(pull_on), len(pull_off)})
    if counts != {count}:
        raise ngspice.SimulationError(f"{name}: {len(opened)} windows opened, {len(closed)} closed and"
                                      f" {len(pull_on)} pull-up turn-ons for {count} injections")
    low = (r5 < half) & (gb < half) & (refx < half)
    both = low[:-1] & low[1:]
    step = np.diff(time)
    # each injection's share runs from halfway after the previous refx edge to halfway before the next
    bounds = np.concatenate([[time[0]], (arrivals[:-1] + arrivals[1:]) / 2, [time[-1]]])
    conducting = np.array([np.sum(step[both & (time[:-1] >= lo) & (time[:-1] < hi)])
                           for lo, hi in zip(bounds[:-1], bounds[1:])])
    if not injecting:
        empty = np.full(len(arrivals), np.nan)
        return {"open": empty, "settled": empty, "close": empty, "gb_lead": empty, "conducting": conducting}
    gb_lead = np.full(len(arrivals), np.nan) if pull_idle else arrivals - pull_on
    return {"open": opened - arrivals, "settled": settled - arrivals, "close": closed - arrivals,
            "gb_lead": gb_lead, "conducting": conducting}


class Curve:
    """Measured c(delta) of one ratio and word."""

    def __init__(self, tau):
        self.tau = tau
        self.delta = np.empty(0)
        self.advance = np.empty(0)
        self.later = np.empty(0)

    def add(self, delta, advance, later):
        self.delta = np.concatenate([self.delta, delta])
        self.advance = np.concatenate([self.advance, advance])
        self.later = np.concatenate([self.later, later])
        order = np.argsort(self.delta)
        self.delta, self.advance, self.later = self.delta[order], self.advance[order], self.later[order]

    def at(self, delta):
        return float(np.interp(delta, self.delta, self.advance))

    def save(self, path, net=None):
        """Write the points as a table for the loop model, with the advance less word 0's when given."""
        columns = [self.delta * 1e12, self.delta / self.tau, self.advance * 1e12, self.later * 1e12]
        names = "delta_ps,delta_tau,advance_ps,next_period_advance_ps"
        if net is not None:
            columns += [net.advance * 1e12, net.later * 1e12]
            names += ",net_advance_ps,net_next_period_advance_ps"
        np.savetxt(path, np.column_stack(columns), delimiter=",", fmt="%.4f",
                   header=f"tau {self.tau * 1e12:.3f} ps\n{names}")

    def less(self, other):
        """This curve less another at the same delta, interpolated."""
        net = Curve(self.tau)
        net.add(self.delta, self.advance - np.interp(self.delta, other.delta, other.advance),
                self.later - np.interp(self.delta, other.delta, other.later))
        return net

    def later_at(self, delta):
        """Further advance of the edge one period later."""
        return float(np.interp(delta, self.delta, self.later))

    def rising_crossing(self, level):
        """First delta, from the left, where c rises through level."""
        below = self.advance < level
        for index in range(len(self.advance) - 1):
            if below[index] and not below[index + 1]:
                d0, d1 = self.delta[index], self.delta[index + 1]
                c0, c1 = self.advance[index], self.advance[index + 1]
                return d0 + (level - c0) * (d1 - d0) / (c1 - c0)
        raise ngspice.SimulationError(f"c never rises through {level * 1e12:.0f} ps")

    def foot(self, lock):
        """Delta where c rises through FOOT_C, searched leftwards from the lock point."""
        left = np.nonzero((self.delta < lock) & (self.advance < FOOT_C))[0]
        if len(left) == 0 or left[-1] + 1 >= len(self.delta):
            raise ngspice.SimulationError("no point of c below the foot level left of the lock point")
        index = left[-1]
        d0, d1 = self.delta[index], self.delta[index + 1]
        c0, c1 = self.advance[index], self.advance[index + 1]
        return d0 + (FOOT_C - c0) * (d1 - d0) / (c1 - c0)

    def slope(self, delta):
        """dc/ddelta at delta from a quadratic fit to the five nearest points, all within half a tau."""
        nearest = np.argsort(np.abs(self.delta - delta))[:5]
        if len(nearest) < 5 or np.max(np.abs(self.delta[nearest] - delta)) > SLOPE_REACH_TAU * self.tau:
            raise ngspice.SimulationError(f"fewer than five points within {SLOPE_REACH_TAU} tau of delta"
                                          f" {delta * 1e12:.1f} ps")
        x = (self.delta[nearest] - delta) / self.tau
        fit = np.polyfit(x, self.advance[nearest] / self.tau, 2)
        return float(fit[1])

    def plateau(self, close):
        """Peak of c while the window is open, after a three-point running median."""
        inside = np.nonzero((self.delta >= -0.5 * self.tau) & (self.delta <= close))[0]
        if len(inside) < 5:
            raise ngspice.SimulationError("too few points while the window is open")
        values = self.advance[inside]
        smooth = [np.median(values[k - 1:k + 2]) for k in range(1, len(values) - 1)]
        return float(np.max(smooth))

    def retard(self, foot):
        """Deepest retarded edge left of the foot, and its delta; 0 when no edge there is retarded."""
        left = np.nonzero(self.delta < foot)[0]
        if len(left) == 0:
            raise ngspice.SimulationError("no point of c left of its foot")
        deepest = left[np.argmin(self.advance[left])]
        return max(-float(self.advance[deepest]), 0.0), float(self.delta[deepest])


def rising_targets(tau):
    """delta of the injected rising edge: coarse before the foot and on the plateau, finer on the slope."""
    grid = [*np.arange(-3.5, -2.7, 0.25), *np.arange(-2.625, 0.51, 0.125), *np.arange(1.0, 3.01, 0.5)]
    return sorted(set(round(value * tau * 1e15) / 1e15 for value in grid))


def falling_targets(tau):
    """delta of the injected falling edge, from before the window opens to after it closes."""
    return [value * tau for value in np.arange(-1.5, 2.76, 0.25)]


def parse_words(text):
    """Words in the order of a list such as 0-15 or 0,8,2; each must fit the INJ register."""
    words = []
    for part in text.split(","):
        low, dash, high = part.strip().partition("-")
        if not low.strip().isdigit() or (dash and not high.strip().isdigit()):
            raise ValueError(f"words {text!r} are not a list of numbers and ranges")
        words += [word for word in range(int(low), int(high or low) + 1) if word not in words]
    if not words or not set(words) <= set(WORDS):
        raise ValueError(f"words {text!r} are not among the INJ register's {WORDS[0]} to {WORDS[-1]}")
    return words


def curve_figures(curve, window):
    """Plateau, lock point, slope, foot and retarded edges of one rising c(delta)."""
    tau = curve.tau
    close = float(np.median(window["close"]))
    lock = curve.rising_crossing(LOCK_CORRECTION_TAU * tau)
    early = EARLY_SAMPLER_TAU * tau
    foot = curve.foot(lock)
    retard, retard_delta = curve.retard(foot)
    plateau = curve.plateau(close)
    return {
        "kinj_tau": plateau / tau,
        "kinj_tau_ps": plateau * 1e12,
        "lock_delta_tau": lock / tau,
        "lock_delta_ps": lock * 1e12,
        "slope_lock": curve.slope(lock),
        "c_next_lock_ps": curve.later_at(lock) * 1e12,
        "c20_delta_tau": curve.rising_crossing(LOCK_C) / tau,
        "slope_es": curve.slope(early),
        "c_es_ps": curve.at(early) * 1e12,
        "foot_tau": foot / tau,
        "foot_ps": foot * 1e12,
        "retard_ps": retard * 1e12,
        "retard_delta_tau": retard_delta / tau,
        "g_open_tau": float(np.median(window["open"])) / tau,
        "g_settled_tau": float(np.median(window["settled"])) / tau,
        "g_close_tau": close / tau,
        "gb_lead_ps": float(np.nanmax(window["gb_lead"])) * 1e12 if np.any(np.isfinite(window["gb_lead"])) else 0.0,
        "placement_ps": float(np.max(np.abs(window["placement"]))) * 1e12,
    }


def pull_up_check(window, lock):
    """Smallest delta at which the pull-up half conducted; it must lie right of the lock point."""
    conducted = window["delta"][window["conducting"] > 0]
    if len(conducted) == 0:
        return np.inf
    first = float(np.min(conducted))
    if first <= lock:
        raise ngspice.SimulationError(f"the pull-up half conducts for an edge at {first * 1e12:.1f} ps, at or before"
                                      f" the lock point ({lock * 1e12:.1f} ps)")
    return first


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="corner header, when SIGNOFF_HEADER is not set")
    parser.add_argument("--netlist", action="append", help="cell netlist (repeat), when SIGNOFF_NETLIST is not set")
    parser.add_argument("--work", help="run folder, when SIGNOFF_DIR is not set")
    parser.add_argument("--corner", help="corner name, for a header at build/header_CORNER.spice")
    parser.add_argument("--words", default=f"0,{DEFAULT_WORD},{FULL_WORD}",
                        help="strength words in the order run, such as 0-15 or 0,8,15 (the default); each word's"
                             " figures are taken less word 0's once word 0 has run")
    parser.add_argument("--ratios", default=",".join(str(ratio) for ratio in RATIOS),
                        help="comma-separated ratios, default 15,8")
    parser.add_argument("--plot", help="PNG of c(delta), default c_delta_nN.png in the run folder")
    args = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER") or args.header
    if not header and args.corner:
        header = str(ROOT / f"build/header_{args.corner}.spice")
    netlists = [os.environ["SIGNOFF_NETLIST"]] if os.environ.get("SIGNOFF_NETLIST") else args.netlist
    if not netlists:
        netlists = [str(ROOT / f"spice/{cell}.spice") for cell in ("ring", "injarray", "pulsegate")]
    work = os.environ.get("SIGNOFF_DIR") or args.work or str(ROOT / "build/work/injection")
    start = cpu_minutes()
    try:
        if not header or not Path(header).is_file():
            raise ngspice.SimulationError(f"no corner header (got {header}); set SIGNOFF_HEADER or --header")
        for path in netlists:
            if not Path(path).is_file():
                raise ngspice.SimulationError(f"netlist {path} does not exist")
        words = parse_words(args.words)
        ratios = [int(ratio) for ratio in args.ratios.split(",")]
        if not ratios or any(ratio not in RATIOS for ratio in ratios):
            raise ValueError(f"ratios {args.ratios} are not among {RATIOS}")
        bench = Bench(header, netlists, work)
        figures, curves, failures = run_bench(bench, words, ratios)
    except (ngspice.SimulationError, ValueError, OSError) as failure:
        print(f"injection: {failure}", file=sys.stderr)
        return 1
    report(figures, "cpu_minutes", cpu_minutes() - start)
    for ratio in ratios:
        plot({label: curve for label, curve in curves.items() if label.startswith(f"n{ratio}_")},
             args.plot or str(Path(work) / f"c_delta_n{ratio}.png"))
    for label, reason in failures.items():
        say(f"{label} is not characterized: {reason}")
    return 1 if failures else 0


def cpu_minutes():
    """CPU minutes of this process and the simulations it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


SUMMARY = ["kinj_tau_ps", "kinj_tau", "lock_delta_tau", "slope_lock", "c20_delta_tau", "foot_tau", "foot_ps",
           "slope_es", "c_es_ps", "retard_ps", "retard_delta_tau", "g_open_tau", "g_settled_tau", "g_close_tau",
           "gb_lead_ps"]


def report(figures, name, value):
    figures.append((name, value))
    print(f"{name} = {value:.6g}", flush=True)


def run_bench(bench, words, ratios=RATIOS):
    """Every ratio and word, each word's figures printed as soon as its sweep ends."""
    figures, curves, failures = [], {}, {}
    timing = bench.enable_timing()
    say("enable timing: " + ", ".join(f"{key} {value * 1e12:.1f} ps" for key, value in timing.items()))
    report(figures, "win_to_g_settled_ps", (timing["g3_settled"] - timing["win"]) * 1e12)
    report(figures, "win_to_g_spread_ps", (timing["g3_rise"] - timing["g0_rise"]) * 1e12)
    report(figures, "g_to_gb_ps", (timing["gb3_fall"] - timing["g3_rise"]) * 1e12)
    report(figures, "g_to_gb_release_ps", (timing["gb3_rise"] - timing["g3_fall"]) * 1e12)
    falling_max, conducting, pull_up_first = -np.inf, 0, np.inf
    for ratio in ratios:
        current, period, _ = bench.calibrate(ratio * F_REF)
        tau = period / 10
        report(figures, f"f_ring_n{ratio}_mhz", 1e-6 / period)
        report(figures, f"tau_n{ratio}_ps", tau * 1e12)
        report(figures, f"iu_n{ratio}_ua", current * 1e6)
        off, rows = None, []
        for word in words:
            label = f"n{ratio}_w{word}"
            minutes = cpu_minutes()
            try:
                curve = Curve(tau)
                curve.add(*bench.sweep(label, current, word, period, rising_targets(tau)))
                # Word 0 sees refx and win pass the array with every enable low. What they move is also in
                # the core's static points with injection off, from which the model takes the ring's
                # frequency, so each word's figures are taken on its advance less word 0's.
                if word == 0:
                    off = curve
                    curves[label] = curve
                    curve.save(bench.work / f"c_delta_{label}.csv")
                    report(figures, f"c_off_max_n{ratio}_ps", float(np.max(np.abs(curve.advance))) * 1e12)
                    continue
                net = curve if off is None else curve.less(off)
                curve.save(bench.work / f"c_delta_{label}.csv", None if off is None else net)
                curves[label] = net
                window = bench.windows[label]
                if word == FULL_WORD:
                    falling_max = max(falling_max, falling_sweep(bench, ratio, current, period, window, curves,
                                                                 failures))
                result = curve_figures(net, window)
                pull_up_first = min(pull_up_first, pull_up_check(window, result["lock_delta_ps"] * 1e-12) / tau)
                conducting += int(np.count_nonzero(window["conducting"] > 0))
                say(f"{label}{'' if off is not None else ', not less word 0'}: plateau {result['kinj_tau_ps']:.1f} ps,"
                    f" lock point at {result['lock_delta_tau']:.3f} tau with slope {result['slope_lock']:.3f}, foot at"
                    f" {result['foot_tau']:.3f} tau, deepest retarded edge {result['retard_ps']:.1f} ps at"
                    f" {result['retard_delta_tau']:.2f} tau; g opens {result['g_open_tau']:.2f} tau and closes"
                    f" {result['g_close_tau']:.2f} tau from refx")
                for name, value in result.items():
                    report(figures, f"{name}_{label}", value)
                rows.append([word] + [result[name] for name in SUMMARY])
                np.savetxt(bench.work / f"c_words_n{ratio}.csv", np.array(rows), delimiter=",", fmt="%.4f",
                           header=f"tau {tau * 1e12:.3f} ps, {'less word 0' if off is not None else 'raw'}\nword,"
                                  + ",".join(SUMMARY))
            except ngspice.SimulationError as failure:
                say(f"{label}: {failure}")
                failures[label] = str(failure)
            finally:
                say(f"{label}: {cpu_minutes() - minutes:.2f} CPU minutes")
    report(figures, "curves_failed", len(failures))
    if np.isfinite(falling_max):
        report(figures, "falling_advance_max_ps", falling_max * 1e12)
        if falling_max > FALLING_LIMIT:
            say(f"a falling r5 edge is sped up by {falling_max * 1e12:.2f} ps")
    report(figures, "pull_up_conducting_edges", conducting)
    if conducting:
        report(figures, "pull_up_first_delta_tau", pull_up_first)
    return figures, curves, failures


def falling_sweep(bench, ratio, current, period, window, curves, failures):
    """Largest advance of a falling r5 edge inside the window at word 15; a failed sweep is kept in failures."""
    tau = period / 10
    label = f"n{ratio}_falling"
    minutes = cpu_minutes()
    try:
        falling = Curve(tau)
        falling.add(*bench.sweep(label, current, FULL_WORD, period, falling_targets(tau), falling=True))
        falling.save(bench.work / f"c_delta_{label}.csv")
        inside = (falling.delta >= -0.5 * tau) & (falling.delta <= float(np.median(window["close"])))
        if np.count_nonzero(inside) < 8:
            raise ngspice.SimulationError(f"only {np.count_nonzero(inside)} falling edges inside the window")
    except ngspice.SimulationError as failure:
        say(f"{label}: {failure}")
        failures[label] = str(failure)
        return -np.inf
    finally:
        say(f"{label}: {cpu_minutes() - minutes:.2f} CPU minutes")
    worst = float(np.max(falling.advance[inside]))
    say(f"{label}: largest advance {worst * 1e12:.2f} ps over {np.count_nonzero(inside)} edges in the window")
    curves[label] = (falling.delta / tau, falling.advance)
    return worst


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    colours = plt.get_cmap("viridis")
    for label, curve in curves.items():
        if isinstance(curve, Curve):
            word = int(label.rsplit("_w", 1)[1])
            axes.plot(curve.delta / curve.tau, curve.advance * 1e12, ".-", markersize=3, linewidth=0.8,
                      color=colours(word / FULL_WORD), label=f"word {word}")
        else:
            delta, advance = curve
            axes.plot(delta, advance * 1e12, "x", markersize=3, color="black", label="falling edges, word 15")
    axes.axvline(EARLY_SAMPLER_TAU, color="grey", linewidth=0.6, linestyle="--")
    axes.axhline(LOCK_C * 1e12, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("delta of the r5 edge after refx (tau)")
    axes.set_ylabel("advance c (ps)")
    axes.set_title(f"c(delta) through the pulse gate's window, {Path(path).stem.rsplit('_', 1)[-1]}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    say(f"plot written to {path}")


if __name__ == "__main__":
    sys.exit(main())
