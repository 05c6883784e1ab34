#!/usr/bin/env python3
"""Injection bench."""

import argparse
import os
import re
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
LOCK_C = 20e-12
# early sampler's instant: c = 20 ps at N = 15, default word, tt
EARLY_SAMPLER_TAU = -1.55
FOOT_C = 2e-12
WINDOW_TAU = 2.5
REFX_HIGH_TAU = 4.5
SWEEP_TAU = (-2.0, 3.0)
# injected edge after each start of the ring, and the rest between starts
FIRST_EDGE = 2
REST_TAU = 16
STEPS_PER_PERIOD = 200
FALLING_LIMIT = 1e-12

# bias diodes: nfet 1 um per Iu, pfet PFET_PER_UNIT um per Iu, both L = 0.5
DIODE_FINGERS = 16
PFET_PER_UNIT = 6.0

BENCH_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__conb_1"]
ARRAY_CELLS = ["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__and2_2", "sky130_fd_sc_hd__and2_4"]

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
        defined = "\n".join(path.read_text() for path in self.netlists).lower()
        missing = [cell for cell in BENCH_CELLS + ARRAY_CELLS if f".subckt {cell} " not in defined]
        self.kit = ngspice.kit_cells(missing) if missing else ""
        self.runs = 0
        self.pull_up_margin = np.inf
        self.templates = {}

    # deck pieces

    def preamble(self, title):
        lines = [title, f".include {self.header}"]
        lines += [f".include {path}" for path in self.netlists]
        lines += [self.kit, "* supplies", "vdd vdd 0 {vdd}", "vss vss 0 0", ""]
        return "\n".join(lines)

    def bias(self, unit_current):
        current = DIODE_FINGERS * unit_current
        wn = DIODE_FINGERS * 1.0
        wp = DIODE_FINGERS * PFET_PER_UNIT
        return "\n".join([
            "* bias diodes from ideal currents",
            f"i_nbias vdd nbias {current:.6e}",
            f"xd_nbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w={wn:g} l=0.5"
            f" ad={wn * 0.29:.4g} as={wn * 0.29:.4g} pd={2 * (wn + 0.29):.4g} ps={2 * (wn + 0.29):.4g}",
            f"i_pbias pbias vss {current:.6e}",
            f"xd_pbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l=0.5"
            f" ad={wp * 0.29:.4g} as={wp * 0.29:.4g} pd={2 * (wp + 0.29):.4g} ps={2 * (wp + 0.29):.4g}",
            "* output filter capacitors of the bias, about 1 pF each",
            "xc_nbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25",
            "xc_pbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=25",
            "",
        ])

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
        return "\n".join([
            ".control",
            "set num_threads=1",
            "option method=trap",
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

    def ring_deck(self, title, unit_current, word, refx_edges, win_edges, stop, step, vectors, name,
                  run_edges=((0.2e-9, 10.0),)):
        parts = [self.preamble(title), self.bias(unit_current), self.ties(word), self.loads()]
        parts.append(self.pulses("run", list(run_edges)))
        parts.append(self.pulses("refx", refx_edges))
        parts.append(self.pulses("win", win_edges))
        parts.append("* ring and array\n"
                     "xring run r1 r2 r3 r4 r5 pbias nbias vdd vss ring\n"
                     "xinj r5 refx win str0 str1 str2 str3 r1 pbias nbias vdd vss injarray\n")
        parts.append(self.control(stop, step, vectors, name))
        return self.simulate(name, "\n".join(parts), vectors)

    def free_period(self, unit_current, stop=14e-9):
        name = f"free_{self.runs}"
        time, (r5,) = self.ring_deck("ring free-running period", unit_current, 0, [], [],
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

    def segments(self, period):
        """Start times of the ring, its stop, and the segment length."""
        tau = period / 10
        length = (10 + 10 * (FIRST_EDGE + 3)) * tau + REST_TAU * tau
        return length, length - REST_TAU * tau

    def sweep(self, case, unit_current, word, period, timing, targets, falling=False):
        """Advance of the r5 edge after one injection in each start of the ring.

        The first start leaves the operating point and is not used. The second starts the ring
        without injection; every later one starts it again from rest and injects once, delta
        before edge FIRST_EDGE. Returns delta, the advance of the following edge of the same
        sense and the further advance of the one after it."""
        tau = period / 10
        length, stop_run = self.segments(period)
        every = [0.2e-9 + k * length for k in range(len(targets) + 2)]
        runs = [(start, start + stop_run) for start in every]
        starts = every[1:]
        template = self.template(unit_current, word, period, falling)
        refx_edges, win_edges = [], []
        for start, target in zip(starts[1:], targets):
            arrival = start + template[FIRST_EDGE] - target
            source = arrival - timing["refx"]
            refx_edges.append((source, source + REFX_HIGH_TAU * tau))
            win_edges.append((arrival - timing["g3_settled"], arrival + WINDOW_TAU * tau - timing["g3_fall"]))
        name = f"{case}_{self.runs}"
        group = max(bit for bit in range(4) if (word >> bit) & 1)
        vectors = ["v(r5)", "v(refx)", f"v(xinj.g{group})", f"v(xinj.gb{group})"]
        time, (r5, refx, g, gb) = self.ring_deck(f"injection sweep {case}", unit_current, word, refx_edges,
                                                 win_edges, every[-1] + length, period / STEPS_PER_PERIOD,
                                                 vectors, name, runs)
        half = self.vdd / 2
        edges = crossings(time, r5, half, rising=not falling)
        arrivals = crossings(time, refx, half)
        opened = crossings(time, g, 0.9 * self.vdd)
        closed = crossings(time, g, half, rising=False)
        pull_up_on = crossings(time, gb, half, rising=False)
        pull_up_off = crossings(time, gb, half)
        departures = crossings(time, refx, half, rising=False)
        # At ss the pull-up gate can stay above mid-supply through every window, so that half never
        # turns on and cannot conduct while refx is low.
        pull_up_idle = len(pull_up_on) == 0 and len(pull_up_off) == 0
        if pull_up_idle:
            say(f"{name}: the pull-up gate stays above mid-supply (lowest {np.min(gb):.3f} V), so the pull-up half"
                " never turns on")
        pulls = set() if pull_up_idle else {len(pull_up_on), len(pull_up_off)}
        counts = {len(arrivals), len(opened), len(closed), len(departures)} | pulls
        if counts != {len(targets)}:
            raise ngspice.SimulationError(f"{name}: {len(arrivals)} refx edges, {len(opened)} windows and"
                                          f" {len(pull_up_on)} pull-up turn-ons for {len(targets)} injections")
        early = (opened - arrivals) * 1e12
        width = (closed - arrivals) / tau
        if np.any(early > 0.1 * tau * 1e12) or np.any(np.abs(width - WINDOW_TAU) > 0.25):
            raise ngspice.SimulationError(f"{name}: window misplaced (g settles {early.max():.1f} ps after refx,"
                                          f" closes {width.min():.2f}..{width.max():.2f} tau after it)")
        margin = np.inf if pull_up_idle else min(float(np.min(pull_up_on - arrivals)),
                                                 float(np.min(departures - pull_up_off)))
        if margin <= 0:
            raise ngspice.SimulationError(f"{name}: gb is low while refx is low ({margin * 1e12:.1f} ps)")
        self.pull_up_margin = min(self.pull_up_margin, margin)

        # edges of each start against those of the start without injection
        # A start inherits up to a few ps of phase from the previous one's stop, so each start is
        # aligned on the same-sense edge a period before the injected one, long before refx.
        starts_edges = [edges[(edges > start) & (edges < start + length)] - start for start in starts]
        reference = starts_edges[0]
        if len(reference) < FIRST_EDGE + 3 or np.max(np.abs(reference[:FIRST_EDGE + 3]
                                                             - template[:FIRST_EDGE + 3])) > 0.5e-12:
            raise ngspice.SimulationError(f"{name}: the start without injection differs from the template")
        delta, advance, later = [], [], []
        for index, (start, arrival) in enumerate(zip(starts[1:], arrivals), start=1):
            own = starts_edges[index]
            if len(own) < FIRST_EDGE + 3:
                raise ngspice.SimulationError(f"{name}: start {index} has {len(own)} edges")
            offset = own[:FIRST_EDGE] - reference[:FIRST_EDGE]
            if np.ptp(offset) > 0.5e-12 or abs(offset[-1]) > 20e-12:
                raise ngspice.SimulationError(f"{name}: start {index} is off the reference before refx"
                                              f" ({offset * 1e12} ps)")
            shift = offset[-1]
            delta.append(start + own[FIRST_EDGE] - arrival)
            first = reference[FIRST_EDGE + 1] + shift - own[FIRST_EDGE + 1]
            advance.append(first)
            later.append(reference[FIRST_EDGE + 2] + shift - own[FIRST_EDGE + 2] - first)
        return np.array(delta), np.array(advance), np.array(later)

    def template(self, unit_current, word, period, falling):
        """Edge times after a start without injection, checked against the next start."""
        key = (unit_current, word, falling)
        if key in self.templates:
            return self.templates[key]
        length, stop_run = self.segments(period)
        every = [0.2e-9 + k * length for k in range(3)]
        starts = every[1:]
        name = f"template_{self.runs}"
        time, (r5,) = self.ring_deck("ring starts without injection", unit_current, word, [], [],
                                     every[-1] + length, period / STEPS_PER_PERIOD, ["v(r5)"], name,
                                     [(start, start + stop_run) for start in every])
        edges = crossings(time, r5, self.vdd / 2, rising=not falling)
        first, second = [edges[(edges > start) & (edges < start + length)] - start for start in starts]
        if len(first) < FIRST_EDGE + 3 or len(second) != len(first):
            raise ngspice.SimulationError(f"{name}: {len(first)} and {len(second)} edges in the two starts")
        if np.max(np.abs(first - second)) > 0.5e-12:
            raise ngspice.SimulationError(f"{name}: two starts from rest differ by"
                                          f" {np.max(np.abs(first - second)) * 1e12:.2f} ps")
        self.templates[key] = first
        return first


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

    def save(self, path):
        """Write the points as a table for the loop model."""
        table = np.column_stack([self.delta * 1e12, self.delta / self.tau, self.advance * 1e12, self.later * 1e12])
        np.savetxt(path, table, delimiter=",", fmt="%.4f",
                   header=f"tau {self.tau * 1e12:.3f} ps\ndelta_ps,delta_tau,advance_ps,next_period_advance_ps")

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
        """dc/ddelta at delta from a local quadratic fit."""
        near = np.abs(self.delta - delta) <= self.tau / 6
        if np.count_nonzero(near) < 5:
            raise ngspice.SimulationError(f"only {np.count_nonzero(near)} points within tau/6 of delta {delta * 1e12:.1f} ps")
        x = (self.delta[near] - delta) / self.tau
        fit = np.polyfit(x, self.advance[near] / self.tau, 2)
        return float(fit[1])

    def plateau(self):
        """Peak of c while the window is open, after a three-point running median."""
        inside = np.nonzero((self.delta >= -0.5 * self.tau) & (self.delta <= WINDOW_TAU * self.tau))[0]
        if len(inside) < 5:
            raise ngspice.SimulationError("too few points while the window is open")
        values = self.advance[inside]
        smooth = [np.median(values[k - 1:k + 2]) for k in range(1, len(values) - 1)]
        return float(np.max(smooth))


def rising_targets(tau, early):
    """delta of the injected rising edge: the sweep, finer on the slope and around the early sampler."""
    grid = list(np.arange(SWEEP_TAU[0] - 0.25, 0.5, 0.125)) + list(np.arange(0.5, SWEEP_TAU[1] + 0.01, 0.5))
    grid = [value * tau for value in grid] + list(early + np.arange(-0.1875, 0.1876, 1 / 32) * tau)
    return sorted(set(round(value * 1e15) / 1e15 for value in grid))


def falling_targets(tau):
    """delta of the injected falling edge, from before the window to after it."""
    return [value * tau for value in [-0.5, -0.25, *np.arange(0.0, WINDOW_TAU + 0.01, 0.125), 2.75]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="corner header, when SIGNOFF_HEADER is not set")
    parser.add_argument("--netlist", action="append", help="cell netlist (repeat), when SIGNOFF_NETLIST is not set")
    parser.add_argument("--work", help="run folder, when SIGNOFF_DIR is not set")
    parser.add_argument("--corner", help="corner name, for a header at build/header_CORNER.spice")
    parser.add_argument("--default-word", type=int, default=DEFAULT_WORD)
    parser.add_argument("--ratios", default=",".join(str(ratio) for ratio in RATIOS),
                        help="comma-separated ratios, default 15,8")
    parser.add_argument("--plot", help="PNG of c(delta), default c_delta.png in the run folder")
    args = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER") or args.header
    if not header and args.corner:
        header = str(ROOT / f"build/header_{args.corner}.spice")
    netlists = [os.environ["SIGNOFF_NETLIST"]] if os.environ.get("SIGNOFF_NETLIST") else args.netlist
    if not netlists:
        netlists = [str(ROOT / "spice/ring.spice"), str(ROOT / "spice/injarray.spice")]
    work = os.environ.get("SIGNOFF_DIR") or args.work or str(ROOT / "build/work/injection")
    try:
        if not header or not Path(header).is_file():
            raise ngspice.SimulationError(f"no corner header (got {header}); set SIGNOFF_HEADER or --header")
        for path in netlists:
            if not Path(path).is_file():
                raise ngspice.SimulationError(f"netlist {path} does not exist")
        bench = Bench(header, netlists, work)
        ratios = [int(ratio) for ratio in args.ratios.split(",")]
        if not ratios or any(ratio not in RATIOS for ratio in ratios):
            raise ValueError(f"ratios {args.ratios} are not among {RATIOS}")
        figures, curves = run_bench(bench, args.default_word, ratios)
    except (ngspice.SimulationError, ValueError, OSError) as failure:
        print(f"injection: {failure}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    plot(curves, args.plot or str(Path(work) / "c_delta.png"))
    return 0


def run_bench(bench, default_word, ratios=RATIOS):
    figures = []
    timing = bench.enable_timing()
    say("enable timing: " + ", ".join(f"{key} {value * 1e12:.1f} ps" for key, value in timing.items()))
    figures += [
        ("win_to_g_settled_ps", (timing["g3_settled"] - timing["win"]) * 1e12),
        ("win_to_g_spread_ps", (timing["g3_rise"] - timing["g0_rise"]) * 1e12),
        ("g_to_gb_ps", (timing["gb3_fall"] - timing["g3_rise"]) * 1e12),
        ("g_to_gb_release_ps", (timing["gb3_rise"] - timing["g3_fall"]) * 1e12),
    ]

    words = [default_word] if default_word == FULL_WORD else [default_word, FULL_WORD]
    curves, falling_max = {}, -np.inf
    for ratio in ratios:
        f_target = ratio * F_REF
        current, period, _ = bench.calibrate(f_target)
        tau = period / 10
        figures += [(f"f_ring_n{ratio}_mhz", 1e-6 / period), (f"tau_n{ratio}_ps", tau * 1e12),
                    (f"iu_n{ratio}_ua", current * 1e6)]
        for word in words:
            label = f"n{ratio}_" + ("default" if word == default_word else f"w{word}")
            curve = Curve(tau)
            early = EARLY_SAMPLER_TAU * tau
            curve.add(*bench.sweep(label, current, word, period, timing, rising_targets(tau, early)))
            curve.save(bench.work / f"c_delta_{label}.csv")
            crossing = curve.rising_crossing(LOCK_C)
            say(f"{label}: c reaches 20 ps at {crossing / tau:.3f} tau and is {curve.at(early) * 1e12:.1f} ps at the"
                f" early sampler's instant ({EARLY_SAMPLER_TAU} tau)")
            if label == "n15_default":
                figures += [("lock_delta_tau", crossing / tau), ("lock_delta_ps", crossing * 1e12)]
            plateau = curve.plateau()
            foot = curve.foot(crossing)
            names = [label] if word != FULL_WORD or default_word != FULL_WORD else [label, f"n{ratio}_w{word}"]
            for name in names:
                figures += [
                    (f"slope_{name}", curve.slope(early)),
                    (f"c_es_{name}_ps", curve.at(early) * 1e12),
                    (f"c_next_es_{name}_ps", curve.later_at(early) * 1e12),
                    (f"c20_delta_{name}_tau", crossing / tau),
                    (f"foot_{name}_ps", foot * 1e12),
                    (f"foot_{name}_tau", foot / tau),
                    (f"kinj_tau_{name}", plateau / tau),
                    (f"kinj_tau_{name}_ps", plateau * 1e12),
                ]
            curves[label] = curve

            if word == FULL_WORD:
                falling = Curve(tau)
                falling.add(*bench.sweep(f"n{ratio}_falling", current, word, period, timing,
                                         falling_targets(tau), falling=True))
                falling.save(bench.work / f"c_delta_n{ratio}_falling.csv")
                inside = (falling.delta >= 0) & (falling.delta <= WINDOW_TAU * tau)
                if np.count_nonzero(inside) < 8:
                    raise ngspice.SimulationError(f"only {np.count_nonzero(inside)} falling edges inside the window")
                worst = float(np.max(falling.advance[inside]))
                say(f"n{ratio} falling edges: largest advance {worst * 1e12:.2f} ps over"
                    f" {np.count_nonzero(inside)} edges in the window")
                falling_max = max(falling_max, worst)
                curves[f"n{ratio}_falling"] = (falling.delta / tau, falling.advance)
    figures += [("default_word", default_word), ("falling_advance_max_ps", falling_max * 1e12),
                ("pull_up_margin_ps", bench.pull_up_margin * 1e12)]
    if falling_max > FALLING_LIMIT:
        say(f"a falling r5 edge is sped up by {falling_max * 1e12:.2f} ps")
    return figures, curves


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for label, curve in curves.items():
        if isinstance(curve, Curve):
            axes.plot(curve.delta / curve.tau, curve.advance * 1e12, ".-", markersize=3, linewidth=0.8, label=label)
        else:
            delta, advance = curve
            axes.plot(delta, advance * 1e12, "x", markersize=3, label=label)
    axes.axvline(EARLY_SAMPLER_TAU, color="grey", linewidth=0.6, linestyle="--")
    axes.axhline(LOCK_C * 1e12, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("delta of the r5 rising edge after refx (tau)")
    axes.set_ylabel("advance c (ps)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    say(f"plot written to {path}")


if __name__ == "__main__":
    sys.exit(main())
