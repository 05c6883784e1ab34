"""Behavioural loop model."""

import hashlib
import importlib.util
import math
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from molinj import measure, ngspice, noise

ROOT = Path(__file__).resolve().parent.parent
OSCILLATOR_SOURCE = ROOT / "model/oscillator.va"
LOGIC_FRAGMENT = ROOT / "model/track_logic.spice"
# the tracking loops' Verilator top, built by make cosim
TRACK_LIBRARY = "track_logic"
TRACK_TOP = ROOT / "model/track_cosim.sv"
TRACK_MODULES = ("ftl", "dsm", "align", "molinj_track")

F_REF = 50e6
T_REF = 1 / F_REF
DEFAULT_WORD = 8
TRIM_CENTER = 16
TRIM_PROBE = 24
FINE_CENTER = 32
FINE_SPAN_BAND_STEPS = 1.15
BAND_TRIES = 3

# static points: ring settles for 8 ns after the release, then one whole reference cycle is counted
SETTLE_TIME = 8e-9
STEPS_PER_PERIOD = 40

# injection words the model runs: the INJ register's reset value
MODEL_WORDS = (DEFAULT_WORD,)
# Word 0's sweep gives what refx and win move with every enable low (up to 11 ps at tt, N = 15), which
# is taken off each word's curve. It is smooth, so it runs on a 0.5 tau grid, which follows the finer
# sweeps there within 0.35 ps.
OFF_SWEEP = (-6.0, 3.0, 0.5)
# Each word's sweep takes the injection bench's own points and these earlier ones, so that the fit
# covers 9 tau of the period: the drawn array at tt, N = 15 still retards an edge 3.5 tau early by
# 91 ps, and the model's starts meet every phase. The sweep stops 6 tau early, because the edge after
# one 6.5 tau early rises as the window closes.
EARLY_POINTS_TAU = (-6.0, -5.5, -5.0, -4.5, -4.25, -4.0, -3.75)

# window edges of the model, both in the fit and in the deck
WINDOW_RAMP = 20e-12
FIT_STEPS = 400
FOOT_WEIGHT = 3.0
FIT_ITERATIONS = 100
SHAPE_MAX = 8.0

# sampler bench
# The lag flop reads clk_out through the receiver replica, so its instant lies a replica delay early.
SAMPLER_OFFSETS = {"early": np.linspace(-40e-12, 64e-12, 27), "lag": np.linspace(-190e-12, -30e-12, 27)}
SAMPLER_STEP = 2e-12
SAMPLER_SPACING = 1e-9
SAMPLER_EDGE = 60e-12

# bias pole bench
POLE_STEP_TIME = 50e-9
POLE_RECORD = 1.5e-6
# the wake's fast bypass
FAST_CYCLES = 2
STANDBY_WAKE = 50e-9
STANDBY_SETTLE = 1.5e-6
STANDBY_STEP = 0.5e-9

# the fine filter and the fine DAC diode, which a transistor run starts at its word's voltages
FINE_NODES = ("v(xcore.xbias.pfinef)", "v(xcore.xbias.pfine)")

# loop deck
REF_RAMP = 1e-12
# XSPICE's smallest delay
GATE_DELAY = 1e-12
TRIM_BITS = 5
CLOCK_TO_Q = 50e-12
DAC_EDGE = 50e-12
OUTPUT_SHARPNESS = 8
MAX_STEP = 4e-12


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# ngspice runs

def stopped_only(text):
    """Whether the only lines of an ngspice log that would void a run are those of a 'stop when' that ended it."""
    bad = [line.strip() for line in text.splitlines() if ngspice.FATAL.match(line.strip())]
    return bool(bad) and all(line == "doAnalyses: pause requested" for line in bad)


def run_to_stop(deck, work, name):
    """Run a deck that a 'stop when' ends, which ngspice reports as a pause; raise on anything else."""
    try:
        return ngspice.run(deck, work, name)
    except ngspice.SimulationError:
        log = Path(work) / f"{name}.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        if not stopped_only(text) or "tran simulation interrupted" not in text:
            raise
        return text


def read_prints(output, names):
    """Values of ngspice 'print' lines, one for each name, in the order of names."""
    found = {}
    for line in output.splitlines():
        left, equal, right = line.partition("=")
        if not equal:
            continue
        try:
            found[left.strip().lower()] = float(right.split()[0])
        except (IndexError, ValueError):
            continue
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ngspice.SimulationError(f"ngspice printed no {', '.join(missing)}")
    return tuple(found[name.lower()] for name in names)


# fits

def _finite_array(values, name, minimum):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or inf")
    return values


def log_linear_fit(codes, frequencies, center):
    """Frequency at center and d(ln f)/d(code) from points of one ladder."""
    codes = _finite_array(codes, "codes", 2)
    frequencies = _finite_array(frequencies, "frequencies", 2)
    if len(codes) != len(frequencies):
        raise ValueError(f"{len(codes)} codes but {len(frequencies)} frequencies")
    if np.any(frequencies <= 0):
        raise ValueError("a frequency is not positive")
    if np.ptp(codes) == 0:
        raise ValueError("all points sit at one code")
    gain, intercept = np.polyfit(codes - center, np.log(frequencies), 1)
    return float(math.exp(intercept)), float(gain)


def pole_fit(time, signal, start):
    """Time constant of a single-pole step response that begins at start."""
    time = _finite_array(time, "time", 8)
    signal = _finite_array(signal, "signal", 8)
    if len(time) != len(signal):
        raise ValueError(f"{len(time)} times but {len(signal)} values")
    after = time >= start
    if np.count_nonzero(after) < 8:
        raise ValueError("too few samples after the step")
    t, v = time[after] - start, signal[after]
    final = v[-1]
    swing = v[0] - final
    if abs(swing) < 1e-6:
        raise ValueError("the record holds no step")
    # fit ln of the remaining error between 90 % and 10 % of the swing
    remaining = (v - final) / swing
    usable = (remaining < 0.9) & (remaining > 0.1)
    if np.count_nonzero(usable) < 4:
        raise ValueError("the step does not settle inside the record")
    slope, _ = np.polyfit(t[usable], np.log(remaining[usable]), 1)
    if slope >= 0:
        raise ValueError("the step response grows")
    return float(-1 / slope)


@dataclass
class StandbyFit:
    low_gain: float
    tau_fast: float
    tail_gain: float
    tail_tau: float
    spike_gain: float
    spike_tau: float


def residue(time, offset, start):
    """Value at start and moment time constant (its integral over its value) of a decaying record."""
    after = time >= start
    value = float(np.interp(start, time, offset))
    if abs(value) < 1e-3:
        raise ValueError(f"the residue at {start * 1e9:.1f} ns is {value:.5f} codes, too little to fit its pole")
    pole = float(np.trapezoid(offset[after], time[after])) / value
    if not pole > 0:
        raise ValueError(f"the residue after {start * 1e9:.1f} ns changes sign, so it has no single pole")
    return value, pole


def fit_standby(time, parked_offsets, fast_offsets, wake, fast_time, fine_gain):
    """Standby offset, fast pole and what a restart's fast cycles leave, from the rails' offsets in fine codes.

    parked_offsets holds one row a rail of the DAC parked in low until wake and fast from wake for
    fast_time; fast_offsets the same with low held low, which is every restart's own residue (the
    tail). What the parked run leaves beyond it is the spike of a wake from standby. The rails' mean
    is taken. The fast pole is the time the parked offset takes to fall to 1/e while fast is high,
    and each residue's pole is its integral from the fall of fast over its value there, so that it
    moves the ring's phase by as much as the record does.
    """
    time = _finite_array(time, "time", 8)
    records = []
    for name, offsets in (("parked offsets", parked_offsets), ("fast offsets", fast_offsets)):
        offsets = np.atleast_2d(np.asarray(offsets, dtype=float))
        if offsets.shape[1] != len(time) or not np.all(np.isfinite(offsets)):
            raise ValueError(f"the {name} do not match the times or hold NaN or inf")
        records.append(offsets.mean(axis=0))
    parked_record, fast_record = records
    if not math.isfinite(fine_gain) or fine_gain <= 0 or not fast_time > 0:
        raise ValueError("the fine LSB and the fast time must be positive")
    parked = float(np.interp(wake, time, parked_record))
    if abs(parked) < 1e-3:
        raise ValueError(f"low moves the rails by {parked:.5f} codes, too little to fit the fast pole")
    during = (time >= wake) & (time <= wake + fast_time)
    fallen = np.flatnonzero(during & (parked_record / parked < 1 / math.e))
    if len(fallen) == 0 or fallen[0] == 0:
        raise ValueError("the rails do not fall to 1/e of their parked offset while fast is high")
    k = fallen[0]
    t0, t1 = time[k - 1], time[k]
    r0, r1 = parked_record[k - 1] / parked, parked_record[k] / parked
    crossing = t0 + (r0 - 1 / math.e) * (t1 - t0) / (r0 - r1)
    end = wake + fast_time
    tail, tail_tau = residue(time, fast_record, end)
    spike, spike_tau = residue(time, parked_record - fast_record, end)
    return StandbyFit(parked * fine_gain, crossing - wake, tail * fine_gain, tail_tau, spike * fine_gain, spike_tau)


def sampler_instant(offsets, decisions):
    """Data offset at which a sampler stops reading the early edge as early."""
    offsets = _finite_array(offsets, "offsets", 3)
    decisions = np.asarray(decisions)
    if decisions.shape != offsets.shape:
        raise ValueError(f"{len(offsets)} offsets but {decisions.size} decisions")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets are not increasing")
    decisions = decisions.astype(bool)
    flips = np.flatnonzero(decisions[:-1] != decisions[1:])
    if len(flips) != 1 or not decisions[0] or decisions[-1]:
        raise ValueError(f"the decisions flip {len(flips)} times, not once from early to late")
    index = flips[0]
    return float(0.5 * (offsets[index] + offsets[index + 1]))


def least_squares(residual, guess, iterations=60):
    """Levenberg-Marquardt with a forward-difference Jacobian, for a handful of parameters."""
    x = np.asarray(guess, dtype=float)
    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            shifted = x.copy()
            shifted[k] += 1e-6 * max(1.0, abs(x[k]))
            jacobian[:, k] = (residual(shifted) - r) / (shifted[k] - x[k])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            trial = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            # a step so long that the residual overflows is rejected like one that costs more
            try:
                r_trial = residual(trial)
                cost_trial = float(r_trial @ r_trial)
            except OverflowError:
                cost_trial = math.inf
            if np.isfinite(cost_trial) and cost_trial < cost:
                converged = cost - cost_trial < 1e-12 * max(cost, 1e-30)
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return x
        if converged:
            break
    return x


def window_shape(time, opening, close, ramp):
    """Injection window from opening to close, each edge a linear ramp centred on its instant."""
    rise = np.clip((time - opening + ramp / 2) / ramp, 0, 1)
    fall = np.clip((close + ramp / 2 - time) / ramp, 0, 1)
    return rise * fall


def sensitivity(theta, theta_center, kappa, shape=1.0, retard=0.0, shift=0.0):
    """Advancing bump at theta_center less a retarding copy of it, retard as large, shift later in phase."""
    def bump(centre):
        return np.exp(-(kappa * np.maximum(1 - np.cos(theta - centre), 1e-12)) ** shape)
    return bump(theta_center) - retard * bump(theta_center + shift)


def injection_advance(delta, frequency, coupling, theta_center, kappa, opening, close, shape=1.0, retard=0.0,
                      shift=0.0, ramp=WINDOW_RAMP, steps=FIT_STEPS):
    """Edge time after the window opens and the advance of the next edge, from the phase equation.

    delta is where each edge would fall without injection, and the window's edges, like delta, are
    times after refx."""
    delta = np.asarray(delta, dtype=float)
    omega = 2 * math.pi * frequency
    if not close > opening:
        raise ValueError(f"the window closes at {close * 1e12:.1f} ps, not after it opens at {opening * 1e12:.1f} ps")
    start, stop = opening - ramp, close + ramp
    dt = (stop - start) / steps

    def rate(time, theta):
        return omega + coupling * window_shape(time, opening, close, ramp) * sensitivity(theta, theta_center, kappa,
                                                                                        shape, retard, shift)

    # advance the phase through the window (RK4)
    theta = omega * (start - delta)
    edge = np.where(delta < start, delta, np.nan)
    time = start
    for _ in range(steps):
        k1 = rate(time, theta)
        k2 = rate(time + dt / 2, theta + dt / 2 * k1)
        k3 = rate(time + dt / 2, theta + dt / 2 * k2)
        k4 = rate(time + dt, theta + dt * k3)
        following = theta + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        crossed = (theta < 0) & (following >= 0)
        moved = np.where(following == theta, 1e-30, following - theta)
        edge = np.where(crossed, time - theta / moved * dt, edge)
        theta, time = following, time + dt
    edge = np.where(np.isnan(edge), delta, edge)
    advance = (theta - omega * (stop - delta)) / omega
    return edge, advance


@dataclass
class InjectionFit:
    coupling: float
    theta_center: float
    kappa: float
    shape: float
    retard: float
    shift: float
    rms: float
    opening: float
    close: float

    def advance(self, delta, frequency):
        return injection_advance(delta, frequency, self.coupling, self.theta_center, self.kappa, self.opening,
                                 self.close, self.shape, self.retard, self.shift)


def shape_of(x):
    """Shape exponent from 1 to SHAPE_MAX."""
    return 1 + (SHAPE_MAX - 1) * x * x / (1 + x * x)


def fit_injection(delta, advance, frequency, opening, close):
    """Fit the phase equation's injection term to a measured c(delta) and the window it was measured with."""
    delta = _finite_array(delta, "delta", 8)
    advance = _finite_array(advance, "advance", 8)
    frequency = float(frequency)
    opening, close = float(opening), float(close)
    if not (math.isfinite(opening) and math.isfinite(close) and close > opening):
        raise ValueError(f"window from {opening} to {close} s is not a window")
    if len(delta) != len(advance):
        raise ValueError(f"{len(delta)} delta values but {len(advance)} advances")
    if not math.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"frequency {frequency} is not positive")
    if np.any(np.diff(delta) <= 0):
        raise ValueError("delta is not increasing")
    omega = 2 * math.pi * frequency
    plateau = float(np.max(advance))
    if plateau <= 0:
        raise ValueError("c(delta) never advances an edge")

    # Every point is fitted: the edges retarded before the slope (down to -70 ps at N = 8) set how fast
    # an early edge drifts back after a reference step, and the retarding copy of the bump makes them.
    peak = int(np.argmax(advance))
    if advance[0] >= 0.2 * plateau:
        raise ValueError("c(delta) has no rising slope inside the sweep")
    if peak < 4:
        raise ValueError(f"only {peak} points of c(delta) before its peak")

    # start from the slope's half point and its 20 to 80 % width
    rising = np.flatnonzero(advance >= 0.9 * plateau)[0]

    def crossing(level):
        index = np.flatnonzero(advance[:rising + 1] >= level)[0]
        if index == 0:
            return delta[0]
        d0, d1 = delta[index - 1], delta[index]
        c0, c1 = advance[index - 1], advance[index]
        return d0 + (level - c0) * (d1 - d0) / (c1 - c0)

    half = crossing(plateau / 2)
    width = max(crossing(0.8 * plateau) - crossing(0.2 * plateau), 0.02 / omega)
    sigma = omega * width / 1.683
    kappa = 1 / sigma ** 2
    coupling = plateau * omega ** 2 / math.sqrt(2 * math.pi / kappa)
    deepest = delta[int(np.argmin(advance[:peak + 1]))]
    retard = max(-float(np.min(advance[:peak + 1])) / plateau, 1e-3)
    shift = max(omega * (half - deepest), 0.2)
    guess = np.array([math.log(coupling / omega), -omega * half, math.log(kappa), 0.5, math.log(retard), math.log(shift)])
    scale = max(plateau, 1e-12)

    # The loop locks on the foot of the slope, so those points weigh most.
    weight = np.where((delta < half) & (advance < plateau / 2), FOOT_WEIGHT, 1.0)

    def unpack(x):
        return (omega * math.exp(x[0]), float(x[1]), math.exp(x[2]), shape_of(x[3]), math.exp(x[4]), math.exp(x[5]))

    def residual(x):
        coupling, centre, kappa, shape, retard, shift = unpack(x)
        edge, model = injection_advance(delta, frequency, coupling, centre, kappa, opening, close, shape, retard,
                                        shift)
        # the measured delta is the edge's own time, so compare at the model's own edge times
        return weight * (np.interp(delta, edge, model) - advance) / scale

    best = least_squares(residual, guess, iterations=FIT_ITERATIONS)
    coupling, theta_center, kappa, shape, retard, shift = unpack(best)
    rms = float(np.sqrt(np.mean((residual(best) / weight) ** 2)) * scale)
    return InjectionFit(coupling, theta_center, kappa, shape, retard, shift, rms, opening, close)


# block measurements

@dataclass
class CorePoint:
    band: int
    fine: int
    frequency: float
    delays: dict
    # the fine filter and the fine DAC diode at this code, from the point's operating point
    voltages: tuple = ()


@dataclass
class RatioBlocks:
    ratio: int
    band: int
    word: int
    trim: int
    f_target: float
    f_center: float
    fine_center: float
    fine_gain: float
    band_gain: float
    tau_fine: float
    delays: dict
    # one fit for each word the model runs
    injection: dict
    tau: float
    # least and largest net advance of one injection at the default word, from the measured c(delta)
    advance_range: tuple = (0.0, 0.0)

    def fit(self, word):
        if word not in self.injection:
            raise ngspice.SimulationError(f"N = {self.ratio}: c(delta) of word {word} was not measured, only of"
                                          f" {', '.join(str(known) for known in sorted(self.injection))}")
        return self.injection[word]


def window_edges(window):
    """Opening and close of g at the array after refx, the medians over one sweep's injections.

    A window that opens before refx is kept as it is, although only the pull-up half can conduct
    then: at tt, N = 8 on the drawn cells (g opening 0.23 tau early) the fit read 9.4 ps rms with it
    and 11.4 ps with the window opened at refx."""
    opened, closed = (np.asarray(window[key], dtype=float) for key in ("open", "close"))
    if len(opened) == 0 or len(closed) != len(opened) or not np.all(np.isfinite(np.concatenate([opened, closed]))):
        raise ngspice.SimulationError("the injection sweep measured no whole window at every injection")
    opening, close = float(np.median(opened)), float(np.median(closed))
    if close <= opening:
        raise ngspice.SimulationError(f"the window closes {close * 1e12:.1f} ps after refx, before it opens")
    return opening, close


def edges_after(edges, time, limit):
    later = edges[(edges > time) & (edges < time + limit)]
    if len(later) == 0:
        raise ngspice.SimulationError(f"no edge within {limit * 1e9:.1f} ns after {time * 1e9:.2f} ns")
    return float(later[0])


class Blocks:
    """Block measurements at one corner on the core's own decks."""

    VECTORS = ["v(ref_pin)", "v(clk_out)", "v(xcore.r5)", "v(xcore.refs)", "v(xcore.refx)", "v(xcore.win)",
               "v(xcore.run)", "v(xcore.refb)", "v(refc)", "v(fdiv)", *FINE_NODES]

    def __init__(self, core, injection_module, work, first_edge, go_time, lock_correction, ladder, words=MODEL_WORDS):
        self.core = core
        self.words = tuple(words)
        self.ladder = ladder
        self.injection_module = injection_module
        self.work = Path(work)
        self.first_edge = first_edge
        self.go_time = go_time
        self.lock_correction = lock_correction
        self.vdd = core.vdd
        self.points = {}
        self.session = None
        self.minutes = {}
        self.bench = None
        self.failures = {}
        self.standby_fit = None
        self.steps_per_period = STEPS_PER_PERIOD

    def timed(self, part, function, *args):
        start = cpu_seconds()
        try:
            return function(*args)
        finally:
            self.minutes[part] = self.minutes.get(part, 0.0) + (cpu_seconds() - start) / 60

    # static core points

    def static_deck(self):
        core = self.core
        codes = {f"str{k}": 0 for k in range(4)}
        codes.update(fast=0, low=0, oe=1)
        parts = [core.preamble("molinj static codes for the loop model"), core.ties(codes)]
        # DC sources, which the session alters from point to point
        for pin in [f"band{k}" for k in range(4)] + [f"fine{k}" for k in range(6)] + [f"divp{k}" for k in range(3)]:
            parts.append(core.buffered(pin, "dc 0"))
        # The release edge passes the chain at the probe trim and the timing edge at the centre trim,
        # so every point gives the trim step too.
        switch = self.first_edge + T_REF / 2
        for bit in range(5):
            parts.append(core.driven(f"dly{bit}", [switch], [(TRIM_PROBE >> bit) & 1, (TRIM_CENTER >> bit) & 1]))
        parts.append(core.reference([self.first_edge, self.first_edge + T_REF]))
        parts.append(core.core([f"fine{k}" for k in range(6)], [f"dly{k}" for k in range(5)]))
        parts.append(core.release())
        parts.append(".end\n")
        return "\n".join(parts)

    def point(self, band, fine, ratio, f_guess):
        key = (band, fine)
        if key in self.points:
            return self.points[key]
        self.set_codes(band, fine, ratio)
        name = f"static_{band}_{fine}"
        say(f"running {name}")
        period = 1 / f_guess
        stop = self.first_edge + SETTLE_TIME + T_REF + 1.5 * period + 0.3e-9
        step = period / self.steps_per_period
        self.session.command(f"tran {step:.3e} {stop:.4e} 0 {step:.3e}")
        self.session.command(f"wrdata {name}.dat {' '.join(self.VECTORS)}")
        self.session.command("destroy all")
        time, values = ngspice.read_wrdata(self.work / f"{name}.dat", len(self.VECTORS))
        (self.work / f"{name}.dat").unlink()
        traces = dict(zip(self.VECTORS, values))
        frequency, delays = self.analyse(time, traces)
        # each analysis starts from its own operating point at the new code
        voltages = tuple(float(traces[node][0]) for node in FINE_NODES)
        say(f"band {band} fine {fine}: {frequency / 1e6:.3f} MHz, refs {delays['refs'] * 1e12:.0f} ps,"
            f" refx {delays['refx'] * 1e12:.0f} ps, clk_out {delays['buffer'] * 1e12:.0f} ps after r5,"
            f" fine filter {voltages[0]:.4f} V")
        self.points[key] = CorePoint(band, fine, frequency, delays, voltages)
        return self.points[key]

    def open_session(self):
        if self.session is None:
            say("loading the static-code deck")
            self.session = ngspice.Session(self.static_deck(), self.work, "model_static")
            # KLU took 42 s of CPU for the point at band 12, fine 32 against 57 s side by side, and
            # moved its edges by less than 0.1 fs
            self.session.command("option method=trap klu")

    def set_codes(self, band, fine, ratio):
        self.open_session()
        for name, value, width in (("band", band, 4), ("fine", fine, 6), ("divp", ratio - 8, 3)):
            for bit, level in enumerate(bits(value, width)):
                self.session.command(f"alter v_{name}{bit} dc={self.vdd * level}")

    def operating_voltages(self, band, fine, ratio):
        """The fine filter and the fine DAC diode at one code, from the static deck's operating point."""
        for point in self.points.values():
            if (point.band, point.fine) == (band, fine) and point.voltages:
                return point.voltages
        self.set_codes(band, fine, ratio)
        self.session.command("op")
        output = "".join(self.session.command(f"print {node}") for node in FINE_NODES)
        self.session.command("destroy all")
        return read_prints(output, FINE_NODES)

    def fine_voltages(self, band, word, ratio):
        """Fine-path voltages at a 14-bit word, between its two codes as the modulator shares them.

        A wake from standby leaves both at the word's voltages; the diode alone, left at the
        operating point's code 0, pulls the filter 3 mV in 6 ns."""
        code, share = word >> 8, (word & 255) / 256
        try:
            low = self.timed("ring and pulse gate", self.operating_voltages, band, code, ratio)
            high = low if share == 0 or code == 63 else self.timed("ring and pulse gate", self.operating_voltages,
                                                                   band, code + 1, ratio)
        finally:
            self.timed("ring and pulse gate", self.close)
        return tuple(a + (b - a) * share for a, b in zip(low, high))

    def analyse(self, time, traces):
        vdd = self.vdd

        def rising(name):
            return measure.rising_edges(time, traces[name], vdd)

        def falling(name):
            return measure.falling_edges(time, traces[name], vdd)

        ref = rising("v(ref_pin)")
        ref = ref[ref > self.go_time]
        if len(ref) != 2:
            raise ngspice.SimulationError(f"{len(ref)} reference edges after go, not 2")
        release_edge, timing_edge = ref

        # count one whole reference cycle of clk_out after the ring has settled
        clk = rising("v(clk_out)")
        first = np.searchsorted(clk, release_edge + SETTLE_TIME)
        last = np.searchsorted(clk, release_edge + SETTLE_TIME + T_REF)
        if last >= len(clk) or last - first < 3:
            raise ngspice.SimulationError(f"{max(last - first, 0)} clk_out edges in the counted reference cycle")
        frequency = (last - first) / (clk[last] - clk[first])

        # delays from the ref pin at the second edge, with the ring running
        limit = T_REF / 2
        delays = {name: edges_after(rising(f"v(xcore.{name})"), timing_edge, limit) - timing_edge
                  for name in ("refs", "refx", "win", "refb")}
        win_rise = timing_edge + delays["win"]
        delays["win_close"] = edges_after(falling("v(xcore.win)"), win_rise, limit) - timing_edge
        delays["refc"] = edges_after(rising("v(refc)"), timing_edge, limit) - timing_edge

        # trim step from the release edge's pass at the probe trim
        probe = {name: edges_after(rising(f"v(xcore.{name})"), release_edge, limit) - release_edge
                 for name in ("refs", "refx", "win")}
        shifts = [(probe[name] - delays[name]) / (TRIM_PROBE - TRIM_CENTER) for name in probe]
        if np.mean(shifts) <= 0 or np.ptp(shifts) > 0.25 * np.mean(shifts):
            raise ngspice.SimulationError("the trim moves refs, refx and win unequally: "
                                          + ", ".join(f"{shift * 1e12:.2f}" for shift in shifts) + " ps a step")
        delays["trim_step"] = float(np.mean(shifts))

        # release of run, at the probe trim, and the ring's first rising edge after it
        run = rising("v(xcore.run)")
        run = run[run > self.go_time]
        if len(run) != 1:
            raise ngspice.SimulationError(f"run rose {len(run)} times after go, not once")
        delays["release"] = run[0] - release_edge - (TRIM_PROBE - TRIM_CENTER) * delays["trim_step"]
        r5 = rising("v(xcore.r5)")
        delays["first_edge"] = edges_after(r5, run[0], limit) - run[0]
        # The ring runs slow for a while after its release, as its start kicks the bias rails, so
        # the r5 edge nearest the next reference edge is kept to place the model's start.
        running = r5[r5 > run[0]]
        nearest = int(np.argmin(np.abs(running - timing_edge)))
        delays["cycle_edge"] = running[nearest] - run[0]
        delays["cycle_count"] = nearest

        # buffer and divider delays from the r5 edge before each output edge
        settled = r5[r5 > release_edge + SETTLE_TIME]
        following = np.searchsorted(clk, settled)
        valid = following < len(clk)
        if valid.sum() < 3:
            raise ngspice.SimulationError("too few r5 and clk_out edge pairs")
        delays["buffer"] = float(np.median(clk[following[valid]] - settled[valid]))
        fdiv = rising("v(fdiv)")
        fdiv = fdiv[fdiv > release_edge + SETTLE_TIME]
        if len(fdiv) < 1:
            raise ngspice.SimulationError(f"{len(fdiv)} fdiv edges in the counted cycle")
        before = np.searchsorted(r5, fdiv) - 1
        delays["divider"] = float(np.median(fdiv - r5[before]))
        return frequency, delays

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None

    # codes of one ratio

    def f_target(self, ratio):
        f_out = ratio * F_REF
        return f_out / (1 + self.lock_correction / (10 * f_out) * F_REF)

    def band_gain(self):
        centre = [(p.band, p.frequency) for p in self.points.values() if p.fine == FINE_CENTER]
        if len({band for band, _ in centre}) < 2:
            return math.log(self.ladder[1])
        bands, frequencies = zip(*centre)
        return log_linear_fit(bands, frequencies, 0)[1]

    def codes(self, ratio):
        """Band, fine slope and preset code for one ratio from a few static points."""
        target = self.f_target(ratio)
        known = [p for p in self.points.values() if p.fine == FINE_CENTER]
        if known:
            reference = min(known, key=lambda p: abs(math.log(target / p.frequency)))
        else:
            # first guess from the ladder as the ring bench measures it at tt
            band_zero, band_step = self.ladder
            guess = int(np.clip(round(math.log(target / band_zero) / math.log(band_step)), 0, 15))
            reference = self.point(guess, FINE_CENTER, ratio, target)
        for attempt in range(BAND_TRIES):
            gain = self.band_gain()
            band = int(np.clip(round(reference.band + math.log(target / reference.frequency) / gain), 0, 15))
            reference = self.point(band, FINE_CENTER, ratio, target)
            reach = 0.5 * FINE_SPAN_BAND_STEPS * self.band_gain()
            miss = math.log(target / reference.frequency)
            if abs(miss) < reach or (band == 0 and miss < 0) or (band == 15 and miss > 0):
                break
        else:
            raise ngspice.SimulationError(f"no band reaches {target / 1e6:.2f} MHz in {BAND_TRIES} tries")

        # estimate the code from the ladder, then measure the slope there
        gain_guess = FINE_SPAN_BAND_STEPS * self.band_gain() / 63
        estimate = FINE_CENTER + math.log(target / reference.frequency) / gain_guess
        probe_code = int(np.clip(round(estimate), 0, 63))
        if probe_code == FINE_CENTER:
            probe_code = FINE_CENTER + 8
        near = self.point(band, probe_code, ratio, target)
        f_near, fine_gain = log_linear_fit([FINE_CENTER, probe_code], [reference.frequency, near.frequency],
                                           probe_code)
        if fine_gain <= 0:
            raise ngspice.SimulationError(f"band {band}: the ring slows as the fine code rises")
        code = math.floor(probe_code + math.log(target / f_near) / fine_gain)
        if code < 0 or code > 62:
            raise ngspice.SimulationError(f"band {band} reaches {target / 1e6:.2f} MHz only at fine code {code}")
        say(f"N = {ratio}: band {band}, fine {code} (target {target / 1e6:.3f} MHz,"
            f" fine LSB {fine_gain * 100:.3f} %)")
        return band, code, near, fine_gain

    # c(delta) on the ring and injection array

    def injection(self, ratio):
        """c(delta) through the pulse gate's own window at each word the model runs, and its fits."""
        bench = self.injection_bench()
        module = self.injection_module
        current, period, _ = bench.calibrate(ratio * F_REF)
        tau = period / 10

        # measure what refx and win move with every enable low
        off = module.Curve(tau)
        grid = np.arange(OFF_SWEEP[0], OFF_SWEEP[1] + OFF_SWEEP[2] / 2, OFF_SWEEP[2]) * tau
        off.add(*bench.sweep(f"model_n{ratio}_w0", current, 0, period, list(grid)))
        off.save(self.work / f"c_delta_model_n{ratio}_w0.csv")
        say(f"N = {ratio}: word 0 moves an edge by at most {np.max(np.abs(off.advance)) * 1e12:.2f} ps")

        # fit each word less word 0, in the window its own sweep saw
        fits, curves = {}, {}
        for word in self.words:
            label = f"model_n{ratio}_w{word}"
            curve = module.Curve(tau)
            targets = sorted([value * tau for value in EARLY_POINTS_TAU] + module.rising_targets(tau))
            curve.add(*bench.sweep(label, current, word, period, targets))
            net = curve.less(off)
            curve.save(self.work / f"c_delta_{label}.csv", net)
            opening, close = window_edges(bench.windows[label])
            fit = fit_injection(net.delta, net.advance, 1 / period, opening, close)
            say(f"N = {ratio}, word {word}: window {opening / tau:.2f} to {close / tau:.2f} tau from refx, c(delta)"
                f" fit with coupling {fit.coupling:.4g} rad/s, centre {fit.theta_center:.3f} rad, kappa"
                f" {fit.kappa:.2f}, shape {fit.shape:.2f}, retard {fit.retard:.3f} at {fit.shift:.3f} rad later, rms"
                f" {fit.rms * 1e12:.2f} ps over {len(net.delta)} points")
            fits[word], curves[word] = fit, net
        return fits, tau, curves

    def injection_bench(self):
        if self.bench is None:
            header, netlist = ngspice.signoff_paths()
            self.bench = self.injection_module.Bench(header, [netlist], self.work / "injection")
        return self.bench

    # samplers

    def sampler_instants(self):
        """Data offsets, against their clocks, at which the early and lag flops flip."""
        core = self.core
        vdd = self.vdd
        count = len(SAMPLER_OFFSETS["early"])

        def source(name, edges, high):
            points = ["0 0"]
            for edge in edges:
                points += [f"{edge - SAMPLER_EDGE / 2:.6e} 0", f"{edge + SAMPLER_EDGE / 2:.6e} {vdd}",
                           f"{edge + high - SAMPLER_EDGE / 2:.6e} {vdd}", f"{edge + high + SAMPLER_EDGE / 2:.6e} 0"]
            return f"v_{name} {name} 0 pwl({' '.join(points)})\n"

        clocks = [1e-9 + k * SAMPLER_SPACING for k in range(count)]
        early_data = [clock + offset for clock, offset in zip(clocks, SAMPLER_OFFSETS["early"])]
        lag_data = [clock + offset for clock, offset in zip(clocks, SAMPLER_OFFSETS["lag"])]
        parts = [core.preamble("molinj sampler instants")]
        parts += [source("r5", early_data, 0.4e-9), source("clk_out", lag_data, 0.4e-9),
                  source("refs", clocks, 0.3e-9), source("refb", clocks, 0.3e-9)]
        parts.append("xsampler r5 refs early clk_out refb lag vdda 0 sampler\n"
                     "xload_early early 0 0 vddd vddd early_load sky130_fd_sc_hd__buf_2\n"
                     "xload_lag lag 0 0 vddd vddd lag_load sky130_fd_sc_hd__buf_2\n")
        stop = clocks[-1] + SAMPLER_SPACING
        parts.append(core.control(stop, SAMPLER_STEP, ["v(early)", "v(lag)"], "sampler"))
        ngspice.run("\n".join(parts), self.work, "sampler")
        time, (early, lag) = ngspice.read_wrdata(self.work / "sampler.dat", 2)
        read = np.searchsorted(time, np.array(clocks) + 0.8 * SAMPLER_SPACING)
        instants = {name: sampler_instant(SAMPLER_OFFSETS[name], trace[read] > vdd / 2)
                    for name, trace in (("early", early), ("lag", lag))}
        say(f"sampler instants: early {instants['early'] * 1e12:.1f} ps, lag {instants['lag'] * 1e12:.1f} ps")
        return instants

    # bias poles

    def bias_poles(self, band, fine):
        """Time constants of the band and fine filters from one step of each code."""
        core = self.core
        parts = [core.preamble("molinj bias filter poles")]
        high = fine ^ 8
        for bit, level in enumerate(bits(band, 4)):
            parts.append(core.buffered(f"band{bit}", f"dc {self.vdd * level}"))
        for bit in range(6):
            before, after = (fine >> bit) & 1, (high >> bit) & 1
            parts.append(core.driven(f"fine{bit}", [POLE_STEP_TIME], [before, after]))
        parts.append(core.ties({"fast": 0, "low": 0}))
        parts.append("xbias band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fast low pbias nbias vdda 0"
                     " biasdac\n* ring loads\ncpbias pbias vdda 1p\ncnbias nbias 0 1p\n")
        parts.append(core.control(POLE_STEP_TIME + POLE_RECORD, 1e-9, ["v(xbias.pfinef)"], "poles"))
        ngspice.run("\n".join(parts), self.work, "poles")
        time, (filtered,) = ngspice.read_wrdata(self.work / "poles.dat", 1)
        tau_fine = pole_fit(time, filtered, POLE_STEP_TIME + 0.1e-9)
        say(f"fine filter: {tau_fine * 1e9:.1f} ns ({1 / (2 * math.pi * tau_fine) / 1e6:.2f} MHz)")
        return tau_fine

    # standby scaling and the fast bypass

    def standby_bias(self, band, fine, fine_gain):
        """The bias DAC's standby offset and what a restart's fast cycles leave, in shares of f.

        The DAC takes a restart's fast cycles once from low, settled with the ring stopped, and once
        with low held low, and a fine step of one code later gives the rails' move a code, so each
        rail's offset reads in fine codes and the fine LSB turns it into frequency.
        """
        core = self.core
        step = STANDBY_WAKE + FAST_CYCLES * T_REF + STANDBY_SETTLE
        records = []
        for parked in (1, 0):
            name = f"standby_bias_low{parked}"
            parts = [core.preamble("molinj standby bias and fast bypass")]
            for bit, level in enumerate(bits(band, 4)):
                parts.append(core.buffered(f"band{bit}", f"dc {self.vdd * level}"))
            for bit in range(6):
                parts.append(core.driven(f"fine{bit}", [step], [(fine >> bit) & 1, ((fine + 1) >> bit) & 1]))
            parts.append(core.driven("low", [STANDBY_WAKE], [parked, 0]))
            parts.append(core.driven("fast", [STANDBY_WAKE, STANDBY_WAKE + FAST_CYCLES * T_REF], [0, 1, 0]))
            parts.append("xbias band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fast low pbias nbias vdda 0"
                         " biasdac\n* ring loads\ncpbias pbias vdda 1p\ncnbias nbias 0 1p\n")
            parts.append(core.control(step + STANDBY_SETTLE, STANDBY_STEP, ["v(pbias)", "v(nbias)"], name))
            ngspice.run("\n".join(parts), self.work, name)
            time, rails = ngspice.read_wrdata(self.work / f"{name}.dat", 2)
            (self.work / f"{name}.dat").unlink()
            rails = np.array(rails)
            settled, stepped = (rails[:, k] for k in np.searchsorted(time, [step - 1e-9, step + STANDBY_SETTLE - 1e-9]))
            per_code = stepped - settled
            if np.any(np.abs(per_code) < 1e-5):
                raise ngspice.SimulationError("a fine step of one code does not move the rails")
            before = time < step - 1e-9
            records.append((time[before], (rails[:, before] - settled[:, None]) / per_code[:, None]))
        (time, parked_offsets), (fast_time, fast_offsets) = records
        fast_offsets = np.array([np.interp(time, fast_time, rail) for rail in fast_offsets])
        fit = fit_standby(time, parked_offsets, fast_offsets, STANDBY_WAKE, FAST_CYCLES * T_REF, fine_gain)
        say(f"standby bias: low puts the ring {fit.low_gain * 100:+.3f} % off, fast takes it to 1/e in"
            f" {fit.tau_fast * 1e9:.2f} ns, and a restart leaves {fit.tail_gain * 100:+.4f} % through"
            f" {fit.tail_tau * 1e9:.1f} ns, {fit.spike_gain * 100:+.4f} % more through {fit.spike_tau * 1e9:.1f} ns"
            f" from standby")
        return fit

    # one ratio at codes found elsewhere

    def at_codes(self, ratio, band, code, f_low, f_high, word, trim):
        """Blocks of one ratio at a band and whole fine code whose frequencies were measured by the caller."""
        try:
            point = self.timed("ring and pulse gate", self.point, band, code, ratio, f_low)
        finally:
            self.timed("ring and pulse gate", self.close)
        instants = self.timed("samplers", self.sampler_instants)
        tau_fine = self.timed("bias filter", self.bias_poles, band, code)
        fits, tau, _ = self.timed("injection", self.injection, ratio)
        delays = self.path_delays(point, instants, fits)
        for part, minutes in self.minutes.items():
            say(f"{part}: {minutes:.2f} CPU minutes")
        return RatioBlocks(ratio, band, word, trim, self.f_target(ratio), f_low, code, math.log(f_high / f_low),
                           math.log(self.ladder[1]), tau_fine, delays, fits, tau)

    def path_delays(self, point, instants, fits):
        """A static point's delays with the samplers' instants and the default word's window added.

        The window's edges are times after refx at the array, as the injection bench saw them through
        the pulse gate."""
        delays = dict(point.delays)
        delays.update({f"sampler_{name}": value for name, value in instants.items()})
        fit = fits[DEFAULT_WORD] if DEFAULT_WORD in fits else next(iter(fits.values()))
        delays["window_open"] = fit.opening
        delays["window_close"] = fit.close
        return delays

    # all of one corner

    def measure(self, ratios):
        """Blocks of every ratio that has codes; a ratio without them is kept in failures."""
        results, self.failures = {}, {}
        try:
            for ratio in ratios:
                try:
                    band, code, near, fine_gain = self.timed("ring and pulse gate", self.codes, ratio)
                except ngspice.SimulationError as failure:
                    say(f"N = {ratio}: {failure}")
                    self.failures[ratio] = str(failure)
                    continue
                results[ratio] = (band, code, near, fine_gain, self.band_gain())
            if not results:
                raise ngspice.SimulationError("no ratio has codes at this corner")
            first = next(iter(results))
        finally:
            self.timed("ring and pulse gate", self.close)
        instants = self.timed("samplers", self.sampler_instants)
        tau_fine = self.timed("bias filter", self.bias_poles, *results[first][:2])
        near = results[first][2]
        self.standby_fit = self.timed("bias filter", self.standby_bias, near.band, near.fine, results[first][3])
        blocks = {}
        for ratio in results:
            band, code, near, fine_gain, band_gain = results[ratio]
            fits, tau, curves = self.timed("injection", self.injection, ratio)
            delays = self.path_delays(near, instants, fits)
            net = curves[DEFAULT_WORD] if DEFAULT_WORD in curves else next(iter(curves.values()))
            say(f"N = {ratio}: trim step {delays['trim_step'] * 1e12:.2f} ps,"
                f" {delays['trim_step'] * near.frequency * 100:.2f} % of the period")
            t_out = 1 / (ratio * F_REF)
            predicted = (delays["refs"] + delays["buffer"] + t_out / 2) % t_out - t_out / 2
            trim = int(np.clip(TRIM_CENTER - round(predicted / delays["trim_step"]), 0, 31))
            blocks[ratio] = RatioBlocks(ratio, band, code * 256, trim, self.f_target(ratio), near.frequency,
                                        near.fine, fine_gain, band_gain, tau_fine, delays, fits, tau,
                                        (float(np.min(net.advance)), float(np.max(net.advance))))
        for part, minutes in self.minutes.items():
            say(f"{part}: {minutes:.2f} CPU minutes")
        return blocks


# loop deck

# chain and receiver taps of the reference path, and the nodes they drive
TAP_NODES = {"refs": "refs_clock", "open": "window_open", "close": "window_close", "release": "release",
             "refb": "refb_clock", "buffer": "clk_out_d"}


def first_ring_edge(blocks):
    """Time from run to the first rising r5 edge of a ring that runs at f_center from its start.

    It puts the model's edge on the core's own at the first reference edge after the release, so the
    slow cycles after the start are folded into it.
    """
    d = blocks.delays
    return d["cycle_edge"] - d["cycle_count"] / blocks.f_center


def rest_angle(blocks):
    """Phase at rest that puts the first edge first_ring_edge after run."""
    return 2 * math.pi * (1 - (blocks.f_center * first_ring_edge(blocks)) % 1)


class LoopModel:
    """Behavioural loop of one ratio: phase oscillator, XSPICE reference path and the RTL."""

    def __init__(self, blocks, vdd, work, osdi, first_edge, go_time, hold_time, pre_pulse, strength=DEFAULT_WORD,
                 band=None):
        self.blocks = blocks
        # the band the run holds, which a calibration may put next to the band the law is centred on
        self.band = blocks.band if band is None else band
        self.pre_pulse = pre_pulse
        self.vdd = vdd
        self.work = Path(work)
        self.osdi = Path(osdi)
        self.first_edge = first_edge
        self.go_time = go_time
        self.hold_time = hold_time
        self.strength = strength
        self.ratio = blocks.ratio
        self.t_out = 1 / (self.ratio * F_REF)
        self.runs = 0

    def first_ring_edge(self):
        return first_ring_edge(self.blocks)

    # reference path

    def delay(self, name, seconds):
        if seconds <= 0:
            raise ngspice.SimulationError(f"the model's {name} delay is {seconds * 1e12:.1f} ps, not positive")
        return f".model {name} d_buffer(rise_delay={seconds:.6e} fall_delay={seconds:.6e} input_load=0)"

    def tap_delays(self, blocks, joined=0.0):
        """Delays of one ratio's taps after the trim chain's output and after the receiver.

        joined is the delay of a gate that follows every tap, which each delay gives up."""
        d = blocks.delays
        # The bridge puts each reference event at the end of its ramp, go's gate and the trim chain add
        # an and gate and an and and an or gate a bit, and the window and run bridges reach mid-swing
        # half a ramp after their events.
        base = TRIM_CENTER * d["trim_step"] + REF_RAMP / 2 + 2 * GATE_DELAY + 2 * TRIM_BITS * GATE_DELAY
        receiver = REF_RAMP / 2 + GATE_DELAY
        # the window's edges after refx, as the injection bench saw them with this strength
        fit = blocks.fit(self.strength)
        # Each sampler's instant is put on its clock; its data arrives two gate delays after the edge.
        # The phase holds less than one turn at rest, so whole periods between the release and the
        # model's first rising r5 edge move into the release delay.
        first_edge = first_ring_edge(blocks)
        release = d["release"] + math.floor(blocks.f_center * first_edge) / blocks.f_center
        taps = {
            "refs": d["refs"] - base + d["sampler_early"] + 2 * GATE_DELAY,
            "open": d["refx"] + fit.opening - base - WINDOW_RAMP / 2 - GATE_DELAY,
            "close": d["refx"] + fit.close - base - WINDOW_RAMP / 2 - 2 * GATE_DELAY,
            "release": release - base - WINDOW_RAMP / 2 - GATE_DELAY,
            "refb": d["refb"] - receiver + d["sampler_lag"] + GATE_DELAY,
            "buffer": d["buffer"] - GATE_DELAY,
        }
        return {name: value - joined for name, value in taps.items()}, d["refc"] - receiver

    def trim_chain(self, step, enable, suffix=""):
        """Chain of five trim stages after go's gate, with the last stage's output."""
        lines = [f"a_chain_go{suffix} {enable} d_chain{suffix} gate_and"]
        signal = f"d_chain{suffix}"
        for bit in range(TRIM_BITS):
            lines += [
                f"a_trim_tap{bit}{suffix} {signal} trim_tap{bit}{suffix} trim_step{bit}{suffix}",
                self.delay(f"trim_step{bit}{suffix}", step * 2 ** bit),
                f"a_trim_pick{bit}{suffix} [trim_tap{bit}{suffix} h_dly{bit}] trim_pick{bit}{suffix} gate_and",
                f"a_trim_keep{bit}{suffix} [{signal} trim_bar{bit}] trim_keep{bit}{suffix} gate_and",
                f"a_trim_out{bit}{suffix} [trim_pick{bit}{suffix} trim_keep{bit}{suffix}] trim_out{bit}{suffix} gate_or",
            ]
            signal = f"trim_out{bit}{suffix}"
        return lines, signal

    def gate_models(self):
        return [f".model gate_and d_and(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} input_load=0)",
                f".model gate_or d_or(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} input_load=0)",
                f".model gate_inverter d_inverter(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} input_load=0)",
                "a_go_bar d_go d_go_bar gate_inverter"]

    def window_gate(self):
        return ["a_window [window_open window_close_bar d_armed] d_win gate_and"]

    def path_tail(self, refc):
        """Window, release flops, refc and the samplers, behind the chain's joined taps."""
        return [
            "a_close_bar window_close window_close_bar gate_inverter",
            *self.window_gate(),
            # go is taken on the chain's falling edge, and the next rising edge sets run; go low
            # clears both, and the window stays shut until go is taken
            "a_release_bar release release_bar gate_inverter",
            "a_arm d_go release_bar NULL d_go_bar d_armed armed_bar run_flop",
            "a_run d_armed release NULL d_go_bar d_run run_bar run_flop",
            f".model run_flop d_dff(clk_delay={GATE_DELAY} set_delay={GATE_DELAY} reset_delay={GATE_DELAY} ic=0"
            f" rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} data_load=0 clk_load=0 set_load=0 reset_load=0)",
            "a_refc d_ref d_refc path_refc", self.delay("path_refc", refc),
            "* samplers",
            "a_early_data r5_d early_data path_early_data", self.delay("path_early_data", GATE_DELAY),
            "a_early early_data refs_clock NULL NULL d_early early_bar flop",
            "a_lag_data clk_out_d lag_data path_lag_data", self.delay("path_lag_data", GATE_DELAY),
            "a_lag lag_data refb_clock NULL NULL d_lag lag_bar flop",
            f".model flop d_dff(clk_delay={CLOCK_TO_Q} set_delay={CLOCK_TO_Q} reset_delay={CLOCK_TO_Q} ic=0"
            f" rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} data_load=0 clk_load=0 set_load=0 reset_load=0)",
        ]

    def reference_path(self):
        taps, refc = self.tap_delays(self.blocks)
        lines = ["* trim chain", *self.gate_models()]
        lines += [f"a_trim_bar{bit} h_dly{bit} trim_bar{bit} gate_inverter" for bit in range(TRIM_BITS)]
        # rest the chain while go is low
        chain, signal = self.trim_chain(self.blocks.delays["trim_step"], "[d_ref d_go]")
        lines += chain
        lines.append("* chain and receiver taps")
        for name, node in TAP_NODES.items():
            source = "d_ref" if name == "refb" else "r5_d" if name == "buffer" else signal
            lines += [f"a_{name} {source} {node} path_{name}", self.delay(f"path_{name}", taps[name])]
        lines += self.path_tail(refc)
        lines += [
            "* divider",
            "a_divider r5_d fdiv_d divider",
            f".model divider d_fdiv(div_factor={self.ratio} high_cycles={self.ratio // 2} i_count=0"
            f" rise_delay={self.blocks.delays['divider']:.6e} fall_delay={self.blocks.delays['divider']:.6e}"
            " freq_in_load=0)",
        ]
        return "\n".join(lines)

    def oscillator(self):
        b = self.blocks
        f = b.f_center
        fit = b.fit(self.strength)
        rest = rest_angle(b)
        fine_code = " + ".join(f"{2 ** k}*v(fine{k})" for k in range(6))
        return "\n".join([
            "* oscillator",
            f"a_drive [d_run d_win] [run win] drive_bridge",
            f".model drive_bridge dac_bridge(out_low=0 out_high={self.vdd} out_undef={self.vdd / 2} input_load=0"
            f" t_rise={WINDOW_RAMP} t_fall={WINDOW_RAMP})",
            "a_fine [" + " ".join(f"h_fine{k}" for k in range(6)) + "] [" + " ".join(f"fine{k}" for k in range(6))
            + "] code_bridge",
            f".model code_bridge dac_bridge(out_low=0 out_high={self.vdd} out_undef={self.vdd / 2} input_load=0"
            f" t_rise={DAC_EDGE} t_fall={DAC_EDGE})",
            f"bfine fine_code 0 v=({fine_code})/{self.vdd}",
            f"vband band_code 0 dc {self.band}",
            "vfast fast 0 dc 0",
            "vlow low 0 dc 0",
            "vdrift drift 0 dc 0",
            "nring r5 run win band_code fine_code fast low drift 0 0 molinj_oscillator",
            f".model molinj_oscillator molinj_oscillator f_center={f:.9e} band_center={b.band}"
            f" fine_center={b.fine_center} band_gain={b.band_gain:.6e} fine_gain={b.fine_gain:.6e}"
            f" tau_band={b.tau_fine:.4e} tau_fine={b.tau_fine:.4e} tau_fast=2e-9"
            f" coupling={fit.coupling:.6e} weight=1"
            f" theta_center={fit.theta_center:.6f} kappa={fit.kappa:.4f} shape={fit.shape:.4f}"
            f" retard={fit.retard:.6f} shift={fit.shift:.6f}"
            f" theta_rest={rest:.6f} vdd={self.vdd} sharpness={OUTPUT_SHARPNESS}",
            "a_r5 [r5] [r5_d] bridge_in",
        ])

    def logic(self, word, trim, ftl_enable, align_enable, align_until=None):
        library = cosim_library(TRACK_LIBRARY, self.work)
        hold = []
        for name, value, width in (("fine", word >> 8, 6), ("dly", trim, 5)):
            for bit in range(width):
                gate, start = ("track_or", "d_start_bar") if (value >> bit) & 1 else ("track_and", "d_start")
                hold.append(f"a_hold_{name}{bit} [d_{name}{bit} {start}] h_{name}{bit} {gate}")
        # ngspice folds model strings to lower case, so the library is named relative to the run folder
        fragment = (LOGIC_FRAGMENT.read_text().replace("@LIBRARY@", library.name).replace("@WORD@", str(word))
                    .replace("@DLY@", str(trim)).replace("@HOLD@", "\n".join(hold)))
        pins = " ".join(["d_refc", "d_rst_n", "d_ftl_en", "d_align_en", "d_early", "d_lag", "d_start"]
                        + [f"h_fine{k}" for k in range(6)] + [f"h_dly{k}" for k in range(5)])
        return "\n".join([
            fragment,
            "* logic controls",
            f"vrst rst 0 pwl(0 0 2n 0 2.1n {self.vdd})",
            f"vstart start 0 pwl(0 0 {self.hold_time:.3e} 0 {self.hold_time + 100e-12:.3e} {self.vdd})",
            f"vftl ftl_en 0 dc {self.vdd * ftl_enable}",
            self.enable_source("valign align_en", align_enable, align_until),
            "a_controls [rst start ftl_en align_en] [d_rst_n d_start d_ftl_en d_align_en] bridge_in",
            f"xlogic {pins} model_logic",
        ])

    def enable_source(self, name, level, until):
        if until is None or not level:
            return f"{name} 0 dc {self.vdd * level}"
        return f"{name} 0 pwl(0 {self.vdd} {until:.6e} {self.vdd} {until + 100e-12:.6e} 0)"

    def reference(self, edges):
        high = T_REF / 2
        # the pulse before the run, as the loop bench drives it: go rises during it, and its falling
        # edge arms the release
        rise, fall = self.pre_pulse
        points = ["0 0", f"{rise:.4e} 0", f"{rise + REF_RAMP:.4e} {self.vdd}",
                  f"{fall:.4e} {self.vdd}", f"{fall + REF_RAMP:.4e} 0"]
        for edge in edges:
            start = edge - REF_RAMP / 2
            points += [f"{start:.7e} 0", f"{start + REF_RAMP:.7e} {self.vdd}",
                       f"{start + high:.7e} {self.vdd}", f"{start + high + REF_RAMP:.7e} 0"]
        return "\n".join([
            "* reference pin and go",
            f"vref ref_pin 0 pwl({' '.join(points)})",
            f"vgo go 0 pwl(0 0 {self.go_time:.4e} 0 {self.go_time + 100e-12:.4e} {self.vdd})",
            "a_reference [ref_pin go] [d_ref d_go] bridge_in",
            f".model bridge_in adc_bridge(in_low={self.vdd / 2} in_high={self.vdd / 2}"
            f" rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})",
        ])

    def deck(self, edges, word, trim, ftl_enable, align_enable, name, align_until=None):
        stop = edges[-1] + 0.5 * self.t_out
        parts = [f"molinj loop model, N = {self.ratio}", self.reference(edges), self.reference_path(),
                 self.oscillator(), self.logic(word, trim, ftl_enable, align_enable, align_until),
                 ".control", "set num_threads=1", f"pre_osdi {self.osdi}",
                 # Trap rings on the stiff hold of the stopped phase and cuts the step to 0.1 ps for
                 # nanoseconds after a release, so the model integrates with gear.
                 "option method=gear",
                 "save v(r5) v(fine_code)",
                 f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
                 f"wrdata {name}.dat v(r5) v(fine_code)", "quit", ".endc", ".end", ""]
        return "\n".join(parts)

    def edges(self, cycles, offset, step_cycle=None, step=0.0):
        """Edge 0 releases the ring; the later edges carry the start phase error and the step."""
        edges = [self.first_edge]
        for k in range(1, cycles + 2):
            late = step if step_cycle is not None and k >= step_cycle else 0.0
            edges.append(self.first_edge + k * T_REF + offset + late)
        return edges

    def run(self, cycles, offset, step_cycle=None, step=0.0, word=None, trim=None, ftl_enable=1, align_enable=0,
            align_until=None):
        """Cycle table of clk_out against the ref pin, from the release edge on."""
        word = self.blocks.word if word is None else word
        trim = self.blocks.trim if trim is None else trim
        edges = self.edges(cycles, offset, step_cycle, step)
        name = f"model_n{self.ratio}_{self.runs}"
        self.runs += 1
        ngspice.run(self.deck(edges, word, trim, ftl_enable, align_enable, name, align_until), self.work, name)
        time, (r5, fine) = ngspice.read_wrdata(self.work / f"{name}.dat", 2)
        (self.work / f"{name}.dat").unlink()
        out_edges = measure.rising_edges(time, r5, self.vdd) + self.blocks.delays["buffer"]
        out_edges = out_edges[out_edges > edges[0]]
        if len(out_edges) < 3:
            raise ngspice.SimulationError(f"{name}: the model's ring never started")
        table = measure.cycle_table(np.array(edges[1:cycles + 1]), out_edges)
        return edges[1:cycles + 1], out_edges, table, (time, fine)


def oscillator_library(work):
    """Compile the oscillator model from source into the run folder."""
    if shutil.which("openvaf") is None:
        raise ngspice.SimulationError("openvaf is not on PATH, so the oscillator model cannot be built")
    target = Path(work) / "oscillator.osdi"
    result = subprocess.run(["openvaf", str(OSCILLATOR_SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise ngspice.SimulationError(f"openvaf failed on {OSCILLATOR_SOURCE}: {result.stderr.strip()}")
    return target


def cosim_sources(name):
    """The files a Verilator library of make cosim is built from, as the Makefile lists them."""
    if name == TRACK_LIBRARY:
        return [TRACK_TOP, *(ROOT / "rtl" / f"{module}.sv" for module in TRACK_MODULES), COSIM_SHIM]
    rtl = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "molinj_track.sv")
    return [LOGIC_TOP, LOGIC_WRAPPER, *rtl, COSIM_SHIM]


def cosim_library(name, work):
    """Copy a Verilator library of make cosim into the run folder, once its build matches the sources."""
    library = COSIM_BUILD / f"{name}.so"
    stamp = COSIM_BUILD / f"{name}.sources"
    if not library.is_file() or not stamp.is_file():
        raise ngspice.SimulationError(f"{library} is not built; run make cosim")
    built = {}
    for line in stamp.read_text().splitlines():
        digest, _, path = line.partition("  ")
        built[(ROOT / path).resolve()] = digest
    sources = cosim_sources(name)
    for path in sources:
        if built.get(path.resolve()) != hashlib.sha256(path.read_bytes()).hexdigest():
            raise ngspice.SimulationError(f"{library} was built from another {path.relative_to(ROOT)}; run make cosim")
    if len(built) != len(sources):
        raise ngspice.SimulationError(f"{library} was built from another set of sources; run make cosim")
    target = Path(work) / library.name
    shutil.copyfile(library, target)
    return target


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime

# model bench

SWEEP_PHASES = 16
SWEEP_JUDGED = 10
LOCK_TOLERANCE = 25e-12
WAKE_TOLERANCE = 50e-12
# A parked ring drifts about 0.05 % in the 1 ms between standby refreshes (1 degree C a ms).
WAKE_DRIFT = 5e-4
RATIOS = (15, 8)


def judge(table, ratio, window):
    """Mean phase and settled cycles over a window of a model cycle table."""
    first, last = window
    phases = [phase for _, phase in table[first:last]]
    mean = float(np.mean(phases))
    settled = 0
    for count, phase in reversed(table):
        if count != ratio or abs(phase - mean) > LOCK_TOLERANCE:
            break
        settled += 1
    return mean, settled


def step_response_error(first, second, step_index, cycles, step):
    """Largest difference of two phase responses to a reference step, as a share of the step.

    first and second hold the phase of each reference cycle, the step arriving with cycle
    step_index. Each response is taken from its own phase in the cycle before the step, so a
    constant offset between the two runs does not count.
    """
    if step == 0:
        raise ValueError("the step is zero")
    if step_index < 1:
        raise ValueError("the step needs a cycle before it")
    rows = []
    for phases in (first, second):
        phases = np.asarray(phases, dtype=float)
        if len(phases) < step_index + cycles:
            raise ValueError(f"{len(phases)} cycles hold no {cycles} cycles after a step at cycle {step_index}")
        window = phases[step_index - 1:step_index + cycles]
        if not np.all(np.isfinite(window)):
            raise ValueError("a phase in the compared cycles is NaN or inf")
        rows.append(window[1:] - window[0])
    return float(np.max(np.abs(rows[0] - rows[1])) / abs(step))


def lock_cycles(table, ratio, tolerance=WAKE_TOLERANCE, judged=SWEEP_JUDGED):
    """Reference cycles from the release edge until every later cycle counts N within tolerance.

    Row k of the table is the cycle of the (k + 1)-th reference edge after the release. The settled
    phase is the mean of the last judged rows, and a run that has not settled over them has no lock
    time, which is returned as None.
    """
    if len(table) < judged:
        raise ValueError(f"a cycle table of {len(table)} rows holds no {judged} judged cycles")
    settled = float(np.mean([phase for _, phase in table[-judged:]]))
    inside = [count == ratio and abs(phase - settled) <= tolerance for count, phase in table]
    if not all(inside[-judged:]):
        return None, settled
    last_outside = max((k for k, good in enumerate(inside) if not good), default=-1)
    return last_outside + 2, settled


def measured_blocks(loop, work, bench_name):
    """Blocks of N = 8 and 15 at the bench's corner on transistors, their fits and the oscillator library.

    Prints the measurement's CPU minutes and each part's under the bench's name."""
    spec = importlib.util.spec_from_file_location("injection_bench", ROOT / "benches/injection.py")
    injection = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(injection)
    start = cpu_seconds()
    core = loop.Bench(RATIOS[0], work)
    blocks = Blocks(core, injection, work, loop.FIRST_EDGE, loop.GO_TIME, loop.LOCK_CORRECTION,
                    (loop.BAND_ZERO_HZ, loop.BAND_STEP))
    measured = blocks.measure(RATIOS)
    print(f"{bench_name}_measure_cpu_minutes = {(cpu_seconds() - start) / 60:.2f}")
    for part, minutes in blocks.minutes.items():
        print(f"{bench_name}_measure_{part.replace(' ', '_')}_cpu_minutes = {minutes:.2f}")
    for ratio, block in measured.items():
        report_blocks(block)
    return core, blocks, measured, oscillator_library(work)


def bench(loop, work):
    """Measure the blocks at the bench's corner, fit the model and run its loop."""
    start = cpu_seconds()
    failed = False
    try:
        core, blocks, measured, osdi = measured_blocks(loop, work, "model")
        failed = bool(blocks.failures)
        chosen = round(float(os.environ.get("SIGNOFF_RATIO", "15")))
        false_locks = 0
        start_lock = 0
        fit = blocks.standby_fit
        print(f"model_low_shift_pct = {fit.low_gain * 100:.4f}")
        print(f"model_restart_tail_pct = {fit.tail_gain * 100:.4f}")
        print(f"model_restart_tail_ns = {fit.tail_tau * 1e9:.2f}")
        print(f"model_wake_spike_pct = {fit.spike_gain * 100:.4f}")
        print(f"model_wake_spike_ns = {fit.spike_tau * 1e9:.2f}")
        print(f"model_tau_fast_ns = {fit.tau_fast * 1e9:.3f}")
        for ratio, block in measured.items():
            runs_start = cpu_seconds()
            loop_model = LoopModel(block, core.vdd, work, osdi, loop.FIRST_EDGE, loop.GO_TIME, loop.HOLD_TIME,
                                   (loop.PRE_RISE, loop.PRE_FALL))

            # lock from the codes with a start phase error and a reference step
            offset = -loop.START_ERROR * loop_model.t_out
            cycles, _, table, _ = loop_model.run(loop.CYCLES, offset, loop.STEP_CYCLE, loop.STEP_S)
            window = (loop.JUDGED[0] - 1, loop.JUDGED[1] - 1)
            lock_phase, settled = judge(table, ratio, window)
            rows = ["cycle,edges,phase_ps"]
            for k, (count, phase) in enumerate(table, start=1):
                say(f"N = {ratio} cycle {k:2d}: {count} edges, phase {phase * 1e12:7.1f} ps")
                rows.append(f"{k},{count},{phase * 1e12:.2f}")
            (Path(work) / f"model_cycles_n{ratio}.csv").write_text("\n".join(rows) + "\n")
            print(f"model_settled_cycles_n{ratio} = {settled}")
            print(f"model_phase_error_ps_n{ratio} = {lock_phase * 1e12:.2f}")
            if ratio == chosen:
                print(f"model_settled_cycles = {settled}")
                print(f"model_phase_error_ps = {lock_phase * 1e12:.2f}")

            # sweep the start phase over one output period, each start a wake through molinj_logic
            entry = TableEntry(block.band, block.word, block.trim, 0, 0)
            sweep_model = LogicModel(block, core.vdd, work, osdi, blocks.standby_fit, START_REFRESH_CYCLES)
            part_start = cpu_seconds()
            lock_phase, windows, taken, _ = sweep_model.start_sweep(entry)
            print(f"model_starts_n{ratio}_cpu_minutes = {(cpu_seconds() - part_start) / 60:.2f}")
            residues, wrong = false_starts(windows, lock_phase, ratio)
            reasons = dict(wrong)
            print(f"false_lock_phase_ps_n{ratio} = {lock_phase * 1e12:.2f}")
            for k, (residue, cycles) in enumerate(zip(residues, taken)):
                say(f"N = {ratio} start {k:2d} ({k / SWEEP_PHASES * sweep_model.t_out * 1e12:6.1f} ps of rest angle):"
                    f" settles {residue * 1e12:+6.1f} ps from the lock, {cycles} cycles from the pin"
                    f"{', false: ' + reasons[k] if k in reasons else ''}")
                print(f"false_lock_residue_ps_n{ratio}_k{k:02d} = {residue * 1e12:.2f}")
            print(f"false_lock_worst_residue_ps_n{ratio} = {max(residues, key=abs) * 1e12:.2f}")
            print(f"false_locks_n{ratio} = {len(wrong)}")
            false_locks += len(wrong)
            print(f"start_lock_cycles_n{ratio} = {max(taken)}")
            start_lock = max(start_lock, max(taken))
            print(f"model_runs_n{ratio}_cpu_minutes = {(cpu_seconds() - runs_start) / 60:.2f}")
        if failed:
            for ratio, failure in blocks.failures.items():
                say(f"N = {ratio} has no model: {failure}")
        else:
            print(f"false_locks = {false_locks}")
            print(f"start_lock_cycles = {start_lock}")

        # estimate the jitter, whose row is judged at tt alone
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner.startswith("tt"):
            header, netlist = ngspice.signoff_paths()
            part_start = cpu_seconds()
            budget = noise.jitter_budget(header, netlist, Path(work) / "noise")
            print(f"model_noise_cpu_minutes = {(cpu_seconds() - part_start) / 60:.2f}")
            print(f"jitter_rms_ps = {budget['jitter_rms_ps']:.3f}")
            for name, value in budget["sources"].items():
                print(f"jitter_{name}_ps = {value:.3f}")
            say(f"the jitter figures are {noise.ESTIMATE}")
        else:
            say(f"the jitter budget runs at tt alone, where its row is judged, not at {corner or 'this corner'}")
    except (ngspice.SimulationError, ValueError) as failure:
        say(str(failure))
        return 1
    finally:
        print(f"model_cpu_minutes = {(cpu_seconds() - start) / 60:.2f}")
    return 1 if failed else 0


def report_blocks(block):
    n = block.ratio
    d = block.delays
    figures = [
        ("band", block.band), ("word", block.word / 256), ("trim", block.trim),
        ("f_center_mhz", block.f_center / 1e6), ("fine_center", block.fine_center),
        ("fine_lsb_pct", block.fine_gain * 100), ("band_step_pct", block.band_gain * 100),
        ("tau_fine_ns", block.tau_fine * 1e9), ("tau_ps", block.tau * 1e12),
        ("trim_step_ps", d["trim_step"] * 1e12),
    ]
    for word, fit in sorted(block.injection.items()):
        suffix = "" if word == DEFAULT_WORD else f"_w{word}"
        figures += [
            (f"coupling_grad_s{suffix}", fit.coupling / 1e9), (f"theta_center{suffix}", fit.theta_center),
            (f"kappa{suffix}", fit.kappa), (f"shape{suffix}", fit.shape), (f"retard{suffix}", fit.retard),
            (f"shift{suffix}", fit.shift), (f"c_fit_rms_ps{suffix}", fit.rms * 1e12),
            (f"window_open_tau{suffix}", fit.opening / block.tau), (f"window_close_tau{suffix}", fit.close / block.tau),
        ]
    figures += [(f"{name}_ps", d[name] * 1e12) for name in
                ("refs", "refx", "win", "win_close", "refb", "refc", "release", "first_edge", "cycle_edge", "buffer",
                 "divider", "sampler_early", "sampler_lag")]
    figures.append(("cycle_count", d["cycle_count"]))
    for name, value in figures:
        print(f"model_{name}_n{n} = {value:.6g}")


# loop model with the product's logic

LOGIC_WRAPPER = ROOT / "model/model_logic.sv"
# Verilator's top and shim, built by make cosim into COSIM_BUILD
LOGIC_TOP = ROOT / "model/model_cosim.sv"
COSIM_SHIM = ROOT / "model/cosim_shim.cpp"
COSIM_BUILD = ROOT / "build/cosim"
# The reference starts after this much time, so the operating point has settled before refc runs.
REF_START = 2e-9
RESET_CYCLES = 3
# wake runs: standby at this cycle, parked this long with a refresh inside, then judged this long
# From the static point's word the FTL reaches its last gear by about cycle 170 and then rides a limit
# cycle of about 0.1 code, so the first standby comes after that, and the mean word over the cycles
# before it serves the ratio steps as a calibrated one.
WAKE_FIRST_STANDBY = 280
WAKE_TRACKED = 64
WAKE_PARKED = 62
WAKE_CYCLES = 45
# The refresh interval is cut from the product's 50,000 cycles so that a parked interval the model can
# run holds one refresh.
MODEL_REFRESH_CYCLES = 20
# start sweep: each start parked this long, without a refresh, and judged this long
START_PARKED = 8
START_CYCLES = 50
START_JUDGED = 10
# The first standby waits until the FTL has tracked in its last gear this long with at least this share
# of its decisions each way. In its last gear the FTL rides a limit cycle of about 0.1 code, 20 to 30
# decisions each way, so mixed decisions are taken over the whole span. From the static point's word the
# FTL reached its last gear 0.1 to 0.7 code from its lock and walked on at 1/256 code a cycle, which
# ended by cycle 260 in the five locks run from reset (tt and ff at N = 8 and 15, ss at N = 15,
# extracted cells).
START_FIRST_STANDBY = 340
START_TRACKED = 64
START_MIXED = 0.25
START_REFRESH_CYCLES = 1000
# the sequencer's CAL_ACQ state, whose timeout stores an entry as failed
CAL_ACQ_STATE = 3
# The calibration of every ratio has a budget of 100 us, but the run goes on to 120 us so that one
# that overruns the budget is still read and its time printed (at ss the eighth entry was not stored
# by 100 us); the wrapper then reads TBAND, TFINE and TDLY of each entry.
CAL_CYCLES = 6000
TABLE_ADDRESSES = (4, 5, 6)
# A calibration of one ratio from reset: the band search from the top takes about 500 reference
# cycles and the acquisition at most ACQ_TIMEOUT (240) more; the run ends on the store.
CALIBRATION_CYCLES = 1000
CALIBRATION_SETTLED = 4
# the sequencer's TRACK in the wrapper's log
TRACK_STATE = 6
# CTRL with enable, the FTL and injection on and the alignment off
CTRL_NO_ALIGNMENT = 0x15
CONTROL_PINS = (["rst_n", "standby", "cfg_write"] + [f"ratio{k}" for k in (3, 2, 1, 0)]
                + [f"addr{k}" for k in (3, 2, 1, 0)] + [f"wdata{k}" for k in range(7, -1, -1)])


@dataclass
class TableEntry:
    band: int
    word: int
    dly: int
    step_up: int
    step_down: int


@dataclass
class Events:
    """What the logic wrapper logged in one run, times in seconds."""
    r5: np.ndarray
    changes: dict
    entries: dict
    marks: dict
    # every table write: (time, entry, failed, TableEntry, Live)
    stored: list = field(default_factory=list)
    # rows of time, sequencer state, FTL gear and word at each refc edge
    loop: np.ndarray = field(default_factory=lambda: np.zeros((0, 4)))
    # register reads of the table, (entry, address) -> value
    reads: dict = field(default_factory=dict)


@dataclass
class Live:
    """The sequencer's state, the FTL's word and gear, the trim and the detector's lock at a table write."""
    state: int
    word: int
    gear: int
    dly: int
    locked: int


def ref_edge_time(k):
    """Rising edge k of the model's reference pin."""
    return REF_START + k * T_REF


def read_events(path):
    """Parse the wrapper's event log."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"the logic wrote no event log {path}")
    r5, changes, entries, marks, stored, loop, reads = [], {}, {}, {}, [], [], {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        try:
            if kind == "r":
                r5.append(int(fields[1]) * 1e-12)
            elif kind in ("lock", "oe", "go", "run", "standby", "ratio", "dly"):
                changes.setdefault(kind, []).append((int(fields[1]) * 1e-12, int(fields[2])))
            elif kind == "entry":
                entry, failed, band, word, dly, up, down = (int(value) for value in fields[1:8])
                entries[entry] = (failed, TableEntry(band, word, dly, up, down))
            elif kind in ("cal_done", "refresh"):
                marks.setdefault(kind, []).append(int(fields[1]) * 1e-12)
            elif kind == "stored":
                if len(fields) != 14:
                    raise ValueError(f"{len(fields) - 1} fields, not 13")
                time, entry, failed, band, word, dly, up, down, *live = (int(value) for value in fields[1:])
                stored.append((time * 1e-12, entry, failed, TableEntry(band, word, dly, up, down), Live(*live)))
            elif kind == "ftl":
                if len(fields) != 5:
                    raise ValueError(f"{len(fields) - 1} fields, not 4")
                time, state, gear, word = (int(value) for value in fields[1:])
                loop.append((time * 1e-12, state, gear, word))
            elif kind == "read":
                if len(fields) != 5:
                    raise ValueError(f"{len(fields) - 1} fields, not 4")
                entry, address, value = (int(value) for value in fields[2:])
                reads[entry, address] = value
            else:
                raise ValueError(f"unknown event {kind!r}")
        except (IndexError, ValueError) as failure:
            raise ngspice.SimulationError(f"{path}: unreadable line {line!r} ({failure})")
    return Events(np.array(r5), changes, entries, marks, stored, np.array(loop, dtype=float).reshape(-1, 4), reads)


def calibrated_entry(events, entry):
    """Time, codes and a note on how they were stored, from the first store of one entry in a calibration's log.

    An entry stored as failed by a search that found no band has no codes to run, so it raises, as
    does a log without the store. One stored as failed because its acquisition timed out (as one
    whose trim needs more than its range does, the alignment never reversing at the end code) gives
    the codes the acquisition had reached: its band, the FTL's word and the trim as they stood then."""
    writes = [write for write in events.stored if write[1] == entry]
    if not writes:
        raise ngspice.SimulationError(f"the calibration stored no entry {entry}"
                                      f" (it stored {sorted({write[1] for write in events.stored})})")
    time, _, failed, fields, live = writes[0]
    if not failed:
        return time, fields, "stored"
    if live.state != CAL_ACQ_STATE:
        raise ngspice.SimulationError(f"the calibration's search found no band for entry {entry}: it stored it"
                                      f" as failed at {time * 1e6:.3f} us (band {fields.band},"
                                      f" park word {fields.word / 256:.2f})")
    reached = TableEntry(fields.band, live.word, live.dly, fields.step_up, fields.step_down)
    note = (f"the acquisition timed out and stored entry {entry} as failed, so the codes are those it had"
            f" reached: the FTL at gear {live.gear}{', locked' if live.locked else ', not locked'},"
            f" the trim at {live.dly}")
    return time, reached, note


def level_at(changes, time, initial=0):
    """Value of a logged signal at a time."""
    value = initial
    for when, level in changes:
        if when > time:
            break
        value = level
    return value


def last_rise(changes, after, before):
    """Time of the last rise after a time, of a signal that is still high at a later time, or None."""
    if level_at(changes, before) != 1:
        return None
    rises = [when for when, value in changes if after < when <= before and value == 1]
    return rises[-1] if rises else None


class LogicModel(LoopModel):
    """Behavioural loop run by molinj_logic itself, with a behavioural ring-cycle counter."""

    def __init__(self, blocks, vdd, work, osdi, standby_fit, refresh_cycles, law=None):
        """blocks is one ratio's, or a dict of the blocks of every ratio the deck runs with their ring law.

        A deck of several ratios holds a pulse gate path for each, and the ratio the logic drives on
        div_p selects the path, the oscillator's injection and its rest angle.
        """
        deck = blocks if isinstance(blocks, dict) else {blocks.ratio: blocks}
        if len(deck) > 1 and law is None:
            raise ValueError("a deck of several ratios needs their ring law")
        super().__init__(deck[max(deck)], vdd, work, osdi, 0.0, 0.0, 0.0, (0.0, 0.0))
        self.deck_blocks = deck
        self.law = law
        self.standby_fit = standby_fit
        self.refresh_cycles = refresh_cycles

    def blocks_of(self, ratio=None):
        """Blocks of a ratio in this deck, or of the deck's own ratio."""
        return self.deck_blocks.get(ratio, self.blocks)

    def several(self):
        return len(self.deck_blocks) > 1

    def ref_edge(self, k):
        return ref_edge_time(k)

    def pins(self, events, stop):
        """PWL sources and a bridge for the control pins, from (time, pin, level) events."""
        lines = ["* control pins"]
        for pin in CONTROL_PINS:
            changes = sorted((time, level) for time, name, level in events if name == pin)
            initial = next((level for time, level in changes if time <= 0), 0)
            points = [f"0 {self.vdd * initial}"]
            level = initial
            for time, after in changes:
                if time <= 0 or after == level:
                    continue
                points += [f"{time:.10e} {self.vdd * level}", f"{time + 50e-12:.10e} {self.vdd * after}"]
                level = after
            lines.append(f"v_{pin} {pin} 0 pwl({' '.join(points)})")
        lines.append(f"a_pins [{' '.join(CONTROL_PINS)}] [{' '.join('d_' + pin for pin in CONTROL_PINS)}] bridge_in")
        return "\n".join(lines)

    def reference(self, cycles):
        high = T_REF / 2
        points = ["0 0"]
        for k in range(cycles + 1):
            start = self.ref_edge(k) - REF_RAMP / 2
            points += [f"{start:.10e} 0", f"{start + REF_RAMP:.10e} {self.vdd}",
                       f"{start + high:.10e} {self.vdd}", f"{start + high + REF_RAMP:.10e} 0"]
        return "\n".join([
            "* reference pin",
            f"vref ref_pin 0 pwl({' '.join(points)})",
            "a_reference [ref_pin] [d_ref] bridge_in",
            f".model bridge_in adc_bridge(in_low={self.vdd / 2} in_high={self.vdd / 2}"
            f" rise_delay={GATE_DELAY} fall_delay={GATE_DELAY})",
        ])

    def window_gate(self):
        # the window opens only while the logic drives a strength
        return ["a_inject [d_str0 d_str1 d_str2 d_str3] d_inject gate_or4",
                f".model gate_or4 d_or(rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} input_load=0)",
                "a_window [window_open window_close_bar d_armed d_inject] d_win gate_and"]

    def reference_path(self):
        if self.several():
            return self.ratio_paths()
        return super().reference_path()

    def ratio_paths(self):
        """Pulse gate path, sampler clocks and output buffer of every ratio, each enabled by its div_p code.

        Each path is the one-ratio deck's with its own delays, less the delay of the or gate that joins
        the paths. refc, the logic's clock, takes one delay for every ratio, because a clock path
        switched while the reference is high would add an edge.
        """
        lines = ["* ratio select", *self.gate_models()]
        lines += [f"a_divp_bar{bit} d_divp{bit} d_divp_bar{bit} gate_inverter" for bit in range(3)]
        lines += [f"a_trim_bar{bit} h_dly{bit} trim_bar{bit} gate_inverter" for bit in range(TRIM_BITS)]
        joined = {name: [] for name in TAP_NODES}
        refc = []
        for ratio, blocks in sorted(self.deck_blocks.items()):
            n = f"_n{ratio}"
            literals = [f"d_divp{bit}" if ((ratio - 8) >> bit) & 1 else f"d_divp_bar{bit}" for bit in range(3)]
            lines += [f"* N = {ratio}", f"a_select{n} [{' '.join(literals)}] select{n} gate_and"]
            chain, signal = self.trim_chain(blocks.delays["trim_step"], f"[d_ref d_go select{n}]", n)
            lines += chain
            taps, refc_delay = self.tap_delays(blocks, GATE_DELAY)
            refc.append(refc_delay)
            # the receiver and buffer taps pass a select gate of their own
            for source, name in (("d_ref", "refb"), ("r5_d", "buffer")):
                lines.append(f"a_{name}_gate{n} [{source} select{n}] {name}_gate{n} gate_and")
                taps[name] -= GATE_DELAY
            for name, node in TAP_NODES.items():
                source = f"{name}_gate{n}" if name in ("refb", "buffer") else signal
                lines += [f"a_{name}{n} {source} {node}{n} path_{name}{n}", self.delay(f"path_{name}{n}", taps[name])]
                joined[name].append(f"{node}{n}")
        lines.append("* joined paths")
        for name, node in TAP_NODES.items():
            lines.append(f"a_{name}_join [{' '.join(joined[name])}] {node} gate_or")
        lines += self.path_tail(float(np.mean(refc)))
        return "\n".join(lines)

    def oscillator(self, drift_points, rest_points):
        """The oscillator on the ring's ladder, or in a deck of several ratios on their law with the injection
        and rest angle of the ratio on div_p."""
        b = self.blocks
        fit = self.standby_fit
        band_code = " + ".join(f"{2 ** k}*v(band{k})" for k in range(4))
        fine_code = " + ".join(f"{2 ** k}*v(fine{k})" for k in range(6))
        codes = [f"d_band{k}" for k in range(4)] + [f"h_fine{k}" for k in range(6)]
        analog = [f"band{k}" for k in range(4)] + [f"fine{k}" for k in range(6)]
        rest_pwl = f"pwl({' '.join(f'{t:.6e} {v:.6f}' for t, v in rest_points)})"
        code_sources = [f"bband band_code 0 v=({band_code})/{self.vdd}", f"bfine fine_code 0 v=({fine_code})/{self.vdd}"]
        if self.several():
            law = self.law
            low, high = min(self.deck_blocks), max(self.deck_blocks)
            injection = self.deck_blocks[low].fit(self.strength)
            top = self.deck_blocks[high].fit(self.strength)
            ratio = f"(8 + (v(divp0) + 2*v(divp1) + 4*v(divp2))/{self.vdd})"
            # The rest angle jumps between ratios, so it is looked up by code; the logic changes div_p
            # only with the ring stopped.
            rest = f"{rest_angle(self.deck_blocks[high]):.6f}"
            for k in sorted(self.deck_blocks, reverse=True)[1:]:
                rest = f"({ratio} < {k + 0.5} ? {rest_angle(self.deck_blocks[k]):.6f} : {rest})"
            codes += [f"d_divp{k}" for k in range(3)]
            analog += [f"divp{k}" for k in range(3)]
            selected = [f"bselect select 0 v=(1/{ratio} - {1 / low:.9f})/({1 / high - 1 / low:.9f})",
                        f"vrest rest_moved 0 {rest_pwl}", f"brest rest 0 v=v(rest_moved) + {rest}"]
            select, theta_rest = "select", 0.0
            if isinstance(law, PinnedLaw):
                code_sources = pinned_sources(law, band_code, fine_code, self.vdd)
                law = RingLaw(law.f_center, 0, 0, 1.0, 1.0)
            extra = (f" fine_gain_slope={law.fine_gain_slope:.6e}"
                     f" coupling_high={top.coupling:.6e} theta_center_high={top.theta_center:.6f}"
                     f" kappa_high={top.kappa:.4f} shape_high={top.shape:.4f} retard_high={top.retard:.6f}"
                     f" shift_high={top.shift:.6f}")
        else:
            law = RingLaw(b.f_center, b.band, b.fine_center, b.band_gain, b.fine_gain)
            injection = b.fit(self.strength)
            selected = [f"vrest rest 0 {rest_pwl}"]
            select, theta_rest, extra = "0", rest_angle(b), ""
        return "\n".join([
            "* oscillator",
            "a_drive [d_run d_win] [run win] drive_bridge",
            f".model drive_bridge dac_bridge(out_low=0 out_high={self.vdd} out_undef={self.vdd / 2} input_load=0"
            f" t_rise={WINDOW_RAMP} t_fall={WINDOW_RAMP})",
            f"a_codes [{' '.join(codes)} d_fast d_low] [{' '.join(analog)} fast low] code_bridge",
            f".model code_bridge dac_bridge(out_low=0 out_high={self.vdd} out_undef={self.vdd / 2} input_load=0"
            f" t_rise={DAC_EDGE} t_fall={DAC_EDGE})",
            *code_sources,
            f"vdrift drift 0 pwl({' '.join(f'{t:.6e} {v:.6e}' for t, v in drift_points)})",
            *selected,
            f"nring r5 run win band_code fine_code fast low drift rest {select} molinj_oscillator",
            f".model molinj_oscillator molinj_oscillator f_center={law.f_center:.9e} band_center={law.band_center}"
            f" fine_center={law.fine_center} band_gain={law.band_gain:.6e} fine_gain={law.fine_gain:.6e}"
            f" tau_band={b.tau_fine:.4e} tau_fine={b.tau_fine:.4e} tau_fast={fit.tau_fast:.4e}"
            f" low_gain={fit.low_gain:.6e} tail_gain={fit.tail_gain:.6e} tail_tau={fit.tail_tau:.4e}"
            f" spike_gain={fit.spike_gain:.6e} spike_tau={fit.spike_tau:.4e}"
            f" coupling={injection.coupling:.6e} weight=1"
            f" theta_center={injection.theta_center:.6f} kappa={injection.kappa:.4f} shape={injection.shape:.4f}"
            f" retard={injection.retard:.6f} shift={injection.shift:.6f}{extra}"
            f" theta_rest={theta_rest:.6f} vdd={self.vdd} sharpness={OUTPUT_SHARPNESS}",
            "a_r5 [r5] [r5_d] bridge_in",
        ])

    def logic(self, name, table=None, cal_entry=None, script=None):
        library = cosim_library(f"model_logic_r{self.refresh_cycles}", self.work)
        settings = {"events": f"{name}.events"}
        if cal_entry is not None:
            settings["cal_entry"] = cal_entry
        settings.update({key.lower(): value for key, value in (script or {}).items()})
        if table is not None:
            def packed(field, width):
                return sum(getattr(table[k], field) << (width * k) for k in range(8))
            settings["preload"] = 1
            for field, width in (("band", 4), ("word", 14), ("dly", 5), ("step_up", 14), ("step_down", 14)):
                settings[f"preload_{field}"] = f"{packed(field, width):x}"
        plusargs = " ".join(f'"+{key}:{value}"' for key, value in settings.items())
        inputs = (["d_refc", "d_rst_n", "d_standby", "d_cfg_write", "r5_d", "refs_clock", "d_run", "d_early", "d_lag"]
                  + [f"d_ratio{k}" for k in (3, 2, 1, 0)] + [f"d_addr{k}" for k in (3, 2, 1, 0)]
                  + [f"d_wdata{k}" for k in range(7, -1, -1)])
        # model_cosim packs the pins into one vector each way in this order, most significant bit first.
        outputs = (["d_lock", "d_fast", "d_low", "d_go", "d_oe"] + [f"d_band{k}" for k in (3, 2, 1, 0)]
                   + [f"h_fine{k}" for k in range(5, -1, -1)] + [f"d_str{k}" for k in (3, 2, 1, 0)]
                   + [f"h_dly{k}" for k in range(4, -1, -1)] + [f"d_divp{k}" for k in (2, 1, 0)]
                   + [f"d_rdata{k}" for k in range(7, -1, -1)] + ["d_finished"])
        # ngspice folds model strings to lower case, so the library is named relative to the run folder
        return "\n".join([
            "* molinj_logic with the ring-cycle counter",
            f"a_logic [{' '.join(inputs)}] [{' '.join(outputs)}] model_logic",
            f".model model_logic d_cosim simulation=\"./{library.name}\" sim_args=[{plusargs}] delay={GATE_DELAY}",
            # the wrapper raises finished once a calibration of one entry has stored it, or its script is done
            "a_finished [d_finished] [finished] code_bridge",
        ])

    def run_deck(self, name, cycles, pin_events, drift_points=((0, 0),), rest_points=((0, 0),), table=None,
                 cal_entry=None, script=None):
        """Run the deck for a number of reference cycles, or until the wrapper raises finished.

        script holds the wrapper's parameters of a read-back or of ratio steps."""
        stop = self.ref_edge(cycles) + 0.5 * T_REF
        ratios = ", ".join(f"N = {ratio}" for ratio in sorted(self.deck_blocks))
        scripted = cal_entry is not None or bool(script)
        parts = [f"molinj loop model with its logic, {ratios}", self.reference(cycles), self.reference_path(),
                 self.oscillator(drift_points, rest_points), self.logic(name, table, cal_entry, script),
                 self.pins(pin_events, stop),
                 ".control", "set num_threads=1", f"pre_osdi {self.osdi}",
                 # Trap rings on the stiff hold of the stopped phase and cuts the step to 0.1 ps for
                 # nanoseconds after a release, so the model integrates with gear.
                 "option method=gear"]
        if scripted:
            # the run ends as soon as the wrapper is done
            parts.append(f"stop when v(finished) > {self.vdd / 2}")
        # The wrapper logs every event the bench reads, so ngspice keeps one vector alone, and the
        # stop its own.
        saved = "v(r5) v(finished)" if scripted else "v(r5)"
        parts += [f"save {saved}", f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}", "quit", ".endc", ".end", ""]
        say(f"running {name}")
        start = cpu_seconds()
        if not scripted:
            ngspice.run("\n".join(parts), self.work, name)
        else:
            run_to_stop("\n".join(parts), self.work, name)
        events = read_events(self.work / f"{name}.events")
        if table is not None and any(events.entries.get(k) != (0, table[k]) for k in range(8)):
            raise ngspice.SimulationError(f"{name}: the logic's table is not the one loaded")
        say(f"{name}: {(cpu_seconds() - start) / 60:.2f} CPU minutes")
        return events

    def out_edges(self, events, ratio=None):
        return events.r5 + self.blocks_of(ratio).delays["buffer"]

    def phase_table(self, events, first, last, ratio=None):
        """Edge count and phase of clk_out against the ref pin for reference cycles first to last."""
        edges = np.array([self.ref_edge(k) for k in range(first, last + 1)])
        return edges, measure.cycle_table(edges, self.out_edges(events, ratio))

    # calibration of one ratio

    def calibrate(self, cycles=CALIBRATION_CYCLES):
        """Calibrate this ratio's entry alone through molinj_logic from reset, the band search from the top.

        Returns the entry's codes (those the acquisition reached, when it timed out), the reference
        cycles from the reset's release to the store, the model's mean phase over the
        CALIBRATION_SETTLED cycles before the store (the lock point it had reached), how the codes were
        stored ("stored", or what the timeout left) and the run's events."""
        reset = self.ref_edge(RESET_CYCLES) + T_REF / 2
        events = [(reset, "rst_n", 1)]
        events += [(0, f"ratio{k}", (self.ratio >> k) & 1) for k in range(4)]
        name = f"calibration_n{self.ratio}"
        run = self.run_deck(name, cycles, events, cal_entry=self.ratio - 8)
        stored, entry, note = calibrated_entry(run, self.ratio - 8)
        taken = (stored - reset) / T_REF
        last = int(math.floor((stored - REF_START) / T_REF)) - 1
        _, table = self.phase_table(run, last - CALIBRATION_SETTLED + 1, last)
        counts = [count for count, _ in table]
        if any(count != self.ratio for count in counts):
            say(f"N = {self.ratio}: the cycles before the store counted {counts}, not {self.ratio}")
        phases = np.array([phase for _, phase in table])
        say(f"N = {self.ratio}: the model's calibration gave band {entry.band}, word {entry.word / 256:.4f},"
            f" trim {entry.dly} after {taken:.0f} reference cycles, at {np.mean(phases) * 1e12:+.1f} ps"
            f" (within {np.ptp(phases) * 1e12:.1f} ps over its last {CALIBRATION_SETTLED} cycles)")
        if note != "stored":
            say(f"N = {self.ratio}: {note}")
        return entry, taken, float(np.mean(phases)), note, run

    # standby and wake from the pin

    def wake_scenario(self, entry, drift=WAKE_DRIFT):
        """Lock from the stored entry, then two parked intervals with a refresh, drifting each way, each ended by a wake.

        Returns the reference cycles from each fall of the standby pin to the later of lock high and the
        phase within WAKE_TOLERANCE of its settled value, the entry with the word and trim the loop held
        before the first standby, and the events of the run.
        """
        table = {k: entry for k in range(8)}
        reset = self.ref_edge(RESET_CYCLES) + T_REF / 2
        events = [(reset, "rst_n", 1)]
        events += [(0, f"ratio{k}", (self.ratio >> k) & 1) for k in range(4)]
        drift_points = [(0, 0.0)]
        wakes = []
        cycle = WAKE_FIRST_STANDBY
        level = 0.0
        for sign in (1, -1):
            park, wake = cycle, cycle + WAKE_PARKED
            # pins change half a reference cycle after an edge, away from refc
            events += [(self.ref_edge(park) + T_REF / 2, "standby", 1), (self.ref_edge(wake) + T_REF / 2, "standby", 0)]
            drift_points += [(self.ref_edge(park), level), (self.ref_edge(wake), level + sign * drift)]
            level += sign * drift
            wakes.append(self.ref_edge(wake) + T_REF / 2)
            cycle = wake + WAKE_CYCLES
        name = f"wake_n{self.ratio}"
        run = self.run_deck(name, cycle, events, drift_points, table=table)
        refreshes = run.marks.get("refresh", [])
        results = []
        for pin_fall in wakes:
            parked_from = pin_fall - WAKE_PARKED * T_REF
            if not any(parked_from < time < pin_fall for time in refreshes):
                raise ngspice.SimulationError(f"{name}: no refresh in the parked interval before {pin_fall * 1e6:.3f} us")
            results.append(self.wake_cycles(run, pin_fall))
        first = self.ref_edge(WAKE_FIRST_STANDBY) + T_REF / 2
        tracking, raised, lowered = tracking_decisions(run.loop, first, WAKE_TRACKED)
        word = int(round(float(np.mean(run.loop[run.loop[:, 0] < first][-WAKE_TRACKED:, 3]))))
        trim = level_at(run.changes.get("dly", []), first, entry.dly)
        say(f"N = {self.ratio}: before the first standby the FTL holds word {word / 256:.3f} on average (stored"
            f" {entry.word / 256:.3f}) and the trim {trim} (stored {entry.dly}), {raised} decisions up and {lowered}"
            f" down over {WAKE_TRACKED} cycles{'' if tracking else ', not yet tracking in its last gear'}")
        return results, TableEntry(entry.band, word, trim, entry.step_up, entry.step_down), run

    def settling(self, run, start, cycles, ratio):
        """Time from start until every later cycle of the window counts ratio within 50 ps of its settled phase.

        Returns None for a window that does not settle, with the settled phase.
        """
        first = int(math.ceil((start - REF_START) / T_REF))
        try:
            edges, table = self.phase_table(run, first, first + cycles - 2, ratio)
        except ValueError as failure:
            say(f"N = {ratio}: no phase in the window after {start * 1e6:.3f} us ({failure})")
            return None, math.nan
        taken, settled = lock_cycles(table, ratio)
        if taken is None:
            return None, settled
        # row k of the table is the cycle of edges[k]
        return edges[taken - 1] - start, settled

    def wake_cycles(self, run, pin_fall, window=WAKE_CYCLES):
        """Reference cycles from the standby pin's fall to lock high and the phase settled within 50 ps.

        Lock counts from its last rise in the window, so a short-count lock that drops again is not
        taken for the lock. A wake that does not do both within the window reads as the window's length.
        """
        settled_after, settled = self.settling(run, pin_fall, window, self.ratio)
        lock_rise = last_rise(run.changes.get("lock", []), pin_fall, pin_fall + (window - 1) * T_REF)
        if lock_rise is None or settled_after is None:
            say(f"N = {self.ratio}: the wake at {pin_fall * 1e6:.3f} us did not"
                f" {'raise lock' if lock_rise is None else 'settle'} within {window} cycles")
            return window
        taken = int(math.ceil(max(settled_after, lock_rise - pin_fall) / T_REF - 1e-9))
        say(f"N = {self.ratio}: wake at {pin_fall * 1e6:.3f} us: phase within 50 ps of {settled * 1e12:.1f} ps from"
            f" {settled_after / T_REF:.1f} cycles, lock after {(lock_rise - pin_fall) / T_REF:.1f}: {taken} cycles")
        return taken

    # ratio steps

    def ratio_steps(self, table, drift, low=8, high=15):
        """Settling time of the steps from low to high and back from a preloaded table, the ring drifted since calibration.

        The ring carries the drift from the start, and the FTL's first word carries it too, as if the
        loop had tracked it since calibration, so the loop locks at low on the entry's own short
        acquisition. Returns each step's figure and note, keyed (from, to), with the run's events.
        """
        events = [(self.ref_edge(RESET_CYCLES) + T_REF / 2, "rst_n", 1)]
        events += [(0, f"ratio{k}", (low >> k) & 1) for k in range(4)]
        band = table[low - 8].band
        drift_word = round(-math.log1p(drift) / self.law.fine_gain_at(band) * 256)
        script = {"STEPS": 1, "STEP_LOW": low, "STEP_HIGH": high, "SETTLE_CYCLES": STEP_SETTLE,
                  "STEP_CYCLES": STEP_CYCLES, "DRIFT_WORD": drift_word}
        cycles = RESET_CYCLES + STEP_LOCK_LIMIT + STEP_SETTLE + 2 * STEP_CYCLES + 4
        name = f"steps_{drift_suffix(drift)}"
        run = self.run_deck(name, cycles, events, drift_points=((0, drift),), table=table, script=script)
        steps = ratio_steps_of(run.changes.get("ratio", []), low, high)
        window = STEP_CYCLES * T_REF
        figures = {}
        for start, before, after in steps:
            if not level_at(run.changes.get("lock", []), start):
                say(f"{name}: the loop is not locked at N = {before} when the ratio steps to {after}")
            first = int(math.ceil((start - REF_START) / T_REF))
            try:
                edges, rows = self.phase_table(run, first, first + STEP_CYCLES - 1, after)
            except ValueError as failure:
                say(f"{name}: no phase in the window after the step to N = {after} ({failure})")
                edges, rows = np.zeros(0), []
            output_from = last_rise(run.changes.get("oe", []), start, start + window)
            figures[before, after] = step_figure(start, edges, rows, after, window, output_from)
            lock_rise = last_rise(run.changes.get("lock", []), start, start + window)
            say(f"{name}: after the step to N = {after} lock rises"
                + (f" {(lock_rise - start) * 1e6:.3f} us later" if lock_rise else " not within the window"))
        for key in ((low, high), (high, low)):
            if key not in figures:
                figures[key] = (window, f"the ratio never stepped from {key[0]} to {key[1]} (the loop did not lock at"
                                        f" N = {low} within {STEP_LOCK_LIMIT} cycles), so the figure is the window's")
        return figures, run

    # calibration of every ratio

    def calibration(self):
        """Calibrate every ratio from reset at N = 8 and read the table back through the register block.

        Returns the run and the read-back, ratio -> (band, fine code, trim, trim at an end stop)."""
        events = [(self.ref_edge(RESET_CYCLES) + T_REF / 2, "rst_n", 1)]
        events += [(0, f"ratio{k}", (8 >> k) & 1) for k in range(4)]
        cycles = RESET_CYCLES + CAL_CYCLES + 4 * 8 + 4
        run = self.run_deck("calibration", cycles, events, script={"READ_BACK": 1})
        done = run.marks.get("cal_done", [])
        if not done:
            raise ngspice.SimulationError(f"calibration: not done within {CAL_CYCLES} reference cycles")
        readback = {}
        for entry in range(8):
            values = [run.reads.get((entry, address)) for address in TABLE_ADDRESSES]
            if None in values:
                raise ngspice.SimulationError(f"calibration: no read-back of N = {entry + 8}")
            band, code, trim = values
            # TDLY holds the trim with its end-stop flag above it
            readback[entry + 8] = (band, code, trim & 31, bool((trim >> 5) & 1))
        return run, readback

    # start phases

    def start_sweep(self, entry, phases=SWEEP_PHASES):
        """Lock from the stored entry until the FTL tracks, then wake from short standbys with the ring's rest angle moved a step each time.

        The alignment is disabled through CTRL before the locked cycles the starts are judged against,
        because its trim steps (about 31 ps at N = 8) would otherwise move the lock point between starts.
        Returns the locked phase over the START_JUDGED cycles before the first standby, each start's
        last SWEEP_JUDGED cycles as (count, phase) rows, each start's reference cycles from the standby
        pin's fall to the later of lock high and the phase within 50 ps, and the run's events.
        """
        table = {k: entry for k in range(8)}
        events = [(self.ref_edge(RESET_CYCLES) + T_REF / 2, "rst_n", 1)]
        events += [(0, f"ratio{k}", (self.ratio >> k) & 1) for k in range(4)]
        # CTRL without the alignment's enable freezes the trim before the tracked cycles, so that the
        # locked phase and every start see one trim
        write = self.ref_edge(START_FIRST_STANDBY - START_TRACKED - 1) + T_REF / 2
        events += [(write, "cfg_write", 1), (write + T_REF, "cfg_write", 0)]
        events += [(write, f"wdata{k}", (CTRL_NO_ALIGNMENT >> k) & 1) for k in range(8)]
        rest_points = [(0, 0.0)]
        wakes = []
        cycle = START_FIRST_STANDBY
        for k in range(phases):
            park, wake = cycle, cycle + START_PARKED
            events += [(self.ref_edge(park) + T_REF / 2, "standby", 1), (self.ref_edge(wake) + T_REF / 2, "standby", 0)]
            # the rest angle moves while the ring is parked, a share of a period each start
            angle = 2 * math.pi * k / phases
            rest_points += [(self.ref_edge(park + 1), rest_points[-1][1]), (self.ref_edge(park + 2), angle)]
            wakes.append(self.ref_edge(wake) + T_REF / 2)
            cycle = wake + START_CYCLES
        name = f"starts_n{self.ratio}"
        run = self.run_deck(name, cycle, events, rest_points=rest_points, table=table)
        moved = [time for time, _ in run.changes.get("dly", []) if time > write + T_REF]
        if moved:
            raise ngspice.SimulationError(f"{name}: the trim moved at {moved[0] * 1e6:.3f} us with the alignment disabled")

        # lock point: the tracking loop's own phase before the first standby
        standby = self.ref_edge(START_FIRST_STANDBY) + T_REF / 2
        tracking, raised, lowered = tracking_decisions(run.loop, standby, START_TRACKED)
        before = run.loop[run.loop[:, 0] < standby]
        # the gear is 0 from reset until the entry loads
        geared = before[before[:, 2] != 0]
        reached = f"cycle {(geared[-1, 0] - REF_START) / T_REF + 1:.0f}" if len(geared) else "reset"
        say(f"N = {self.ratio}: the FTL took its last gear at {reached} and holds word {before[-1, 3] / 256:.3f}"
            f" at the first standby (stored {entry.word / 256:.3f}); over the {START_TRACKED} cycles before it,"
            f" {raised} decisions raised the word and {lowered} lowered it")
        if not tracking or min(raised, lowered) < START_MIXED * START_TRACKED:
            raise ngspice.SimulationError(f"{name}: the FTL did not track with mixed decisions over the {START_TRACKED}"
                                          " cycles before the first standby, so the starts have no lock to meet")
        _, locked = self.phase_table(run, START_FIRST_STANDBY - START_JUDGED, START_FIRST_STANDBY)
        lock_phase = float(np.mean([phase for _, phase in locked]))
        if any(count != self.ratio or abs(phase - lock_phase) > LOCK_TOLERANCE for count, phase in locked):
            raise ngspice.SimulationError(f"{name}: the {START_JUDGED} cycles before the first standby do not hold"
                                          f" {self.ratio} edges within {LOCK_TOLERANCE * 1e12:.0f} ps of their mean")
        say(f"N = {self.ratio}: locked at {lock_phase * 1e12:.1f} ps before the first standby")

        windows, cycles = [], []
        for pin_fall in wakes:
            first = int(math.ceil((pin_fall - REF_START) / T_REF))
            _, rows = self.phase_table(run, first, first + START_CYCLES - 2)
            windows.append(rows[-SWEEP_JUDGED:])
            cycles.append(self.wake_cycles(run, pin_fall, START_CYCLES))
        return lock_phase, windows, cycles, run


def tracking_decisions(loop, before, span):
    """Whether the sequencer tracked in the FTL's last gear through the span reference cycles before a time,
    with the decisions that raised and lowered the word over them.

    loop holds the wrapper's rows of time, sequencer state, gear and word, one a refc edge; in the last
    gear each decision moves the word one step.
    """
    loop = np.asarray(loop, dtype=float)
    if loop.ndim != 2 or loop.shape[1] != 4 or not np.all(np.isfinite(loop)):
        raise ValueError("the FTL log is not rows of four finite fields")
    if np.any(np.diff(loop[:, 0]) <= 0):
        raise ValueError("the FTL log's times do not rise")
    rows = loop[loop[:, 0] < before][-(span + 1):]
    if len(rows) < span + 1:
        raise ValueError(f"the FTL log holds {len(rows)} refc edges before {before * 1e6:.3f} us, not {span + 1}")
    tracking = bool(np.all((rows[:, 1] == TRACK_STATE) & (rows[:, 2] == 0)))
    steps = np.diff(rows[:, 3])
    return tracking, int(np.sum(steps > 0)), int(np.sum(steps < 0))


def false_starts(windows, lock_phase, ratio, tolerance=LOCK_TOLERANCE):
    """Residue of each start's settled phase from the locked phase, and the starts that settle elsewhere.

    windows holds each start's judged cycles as (count, phase) rows. A start is false when a judged
    cycle counts other than ratio edges, when its cycles spread more than tolerance from their mean,
    or when that mean lies more than tolerance from lock_phase. Returns the residues and, for each
    false start, its index and the reason.
    """
    if not math.isfinite(lock_phase):
        raise ValueError(f"the locked phase is {lock_phase}")
    if len(windows) == 0:
        raise ValueError("there are no starts to judge")
    residues, wrong = [], []
    for k, rows in enumerate(windows):
        if len(rows) == 0:
            raise ValueError(f"start {k} has no judged cycles")
        counts = [count for count, _ in rows]
        if any(isinstance(count, bool) or not isinstance(count, (int, np.integer)) for count in counts):
            raise ValueError(f"start {k} holds a count that is not a whole number of edges")
        phases = np.array([phase for _, phase in rows], dtype=float)
        if not np.all(np.isfinite(phases)):
            raise ValueError(f"start {k} holds a phase that is NaN or inf")
        settled = float(np.mean(phases))
        residue = settled - lock_phase
        residues.append(residue)
        other = [count for count in counts if count != ratio]
        if other:
            wrong.append((k, f"a cycle counts {other[0]} edges, not {ratio}"))
        elif np.max(np.abs(phases - settled)) > tolerance:
            wrong.append((k, f"its cycles spread {np.max(np.abs(phases - settled)) * 1e12:.1f} ps from their mean"))
        elif abs(residue) > tolerance:
            wrong.append((k, f"it settles {residue * 1e12:+.1f} ps from the lock"))
    return residues, wrong


# ratio steps

# Once the loop holds lock at N = 8 and has tracked STEP_SETTLE cycles, the wrapper steps the ratio to
# 15 and back, each step judged over STEP_CYCLES; a lock later than STEP_LOCK_LIMIT cycles leaves the
# run without steps.
STEP_SETTLE = 20
STEP_CYCLES = 110
STEP_LOCK_LIMIT = 100
STEP_DRIFTS = (0.0, 0.01, -0.01)
WAKE_DRIFTS = (WAKE_DRIFT, -WAKE_DRIFT)


def drift_suffix(drift):
    """Name of a drift in figures and runs: drift_p1 for +1 %, drift_m0_05 for -0.05 %, drift_0 for none."""
    if not math.isfinite(drift):
        raise ValueError(f"the drift is {drift}")
    if drift == 0:
        return "drift_0"
    percent = f"{abs(drift) * 100:.4g}".replace(".", "_")
    return f"drift_{'p' if drift > 0 else 'm'}{percent}"


def ratio_steps_of(changes, low, high):
    """The ratio steps, as (time, from, to), in the wrapper's log of its ratio, which starts at low.

    The wrapper steps from low to high and back, so any other change, or times that do not rise, mean
    a garbled log."""
    if not changes:
        raise ValueError("the log holds no ratio")
    times = [time for time, _ in changes]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the ratio's times do not rise")
    if changes[0][1] != low:
        raise ValueError(f"the ratio starts at {changes[0][1]}, not {low}")
    steps = [(time, before, after) for (_, before), (time, after) in zip(changes, changes[1:])]
    expected = [(low, high), (high, low)]
    if [(before, after) for _, before, after in steps] != expected[:len(steps)]:
        raise ValueError(f"the ratio stepped {[(before, after) for _, before, after in steps]}, not {expected}")
    return steps


def step_figure(start, edges, table, ratio, window, output_from):
    """Time from a ratio step until the phase of clk_out stays within 50 ps of its settled value, and a note.

    edges and table hold the reference edges and (count, phase) rows of the ring from the first edge
    after the step, one row a cycle of the window but the last, which the next edge closes. clk_out
    has no edges before output_from, the last rise of oe in the window (None if it never rose), so
    its phase counts from there. A window that does not settle, or that the record does not hold
    whole, reads as the window's length, which never passes.
    """
    cycles = int(round(window / T_REF))
    if len(table) < cycles - 1:
        return window, f"the record ends {len(table)} cycles into the {cycles}-cycle window, so the figure is the window's"
    if output_from is None:
        return window, f"oe does not rise within the {cycles}-cycle window, so the figure is the window's"
    taken, settled = lock_cycles(table, ratio)
    if taken is None:
        return window, f"the phase does not settle at N = {ratio} within the {cycles}-cycle window, so the figure is the window's"
    phase = float(edges[taken - 1] - start)
    output = output_from - start
    return max(phase, output), (f"the ring's phase within 50 ps of {settled * 1e12:.1f} ps after {phase * 1e6:.3f} us,"
                                f" oe high after {output * 1e6:.3f} us")


def stored_entries(measured, law):
    """Preloaded table of N = 8 and 15 from the blocks' codes, with the law's band step in each entry.

    Entries 1 to 6 hold N = 8's codes and are never selected."""
    entries = {}
    for ratio, block in measured.items():
        step = round(law.band_gain / law.fine_gain_at(block.band) * 256)
        entries[ratio] = TableEntry(block.band, block.word, block.trim, step, step)
    return {k: entries[15] if k == 7 else entries[8] for k in range(8)}


# ring law of several ratios

@dataclass
class RingLaw:
    """Free-running frequency of every band and fine code, as the oscillator model computes it."""
    f_center: float
    band_center: float
    fine_center: float
    band_gain: float
    fine_gain: float
    fine_gain_slope: float = 0.0

    def fine_gain_at(self, band):
        return self.fine_gain + self.fine_gain_slope * (band - self.band_center)

    def frequency(self, band, code):
        return self.f_center * math.exp(self.band_gain * (band - self.band_center)
                                        + self.fine_gain_at(band) * (code - self.fine_center))

    def code(self, band, frequency):
        """Fine code, not rounded, that puts one band at a frequency."""
        gain = self.fine_gain_at(band)
        if gain <= 0:
            raise ValueError(f"the fine LSB at band {band} is not positive")
        return self.fine_center + (math.log(frequency / self.f_center) - self.band_gain * (band - self.band_center)) / gain


def ring_law(low, high):
    """Ladder through both ratios' measured points: each one's frequency and fine LSB hold at its own band.

    Between the two bands ln f moves linearly with the band and the fine LSB changes linearly, the
    geometric ladder the bias DAC is built for, pinned at the two measured bands.
    """
    for blocks in (low, high):
        if not (blocks.f_center > 0 and blocks.fine_gain > 0):
            raise ValueError(f"N = {blocks.ratio}: the ring's frequency and fine LSB must be positive")
    if low.band == high.band:
        raise ValueError(f"N = {low.ratio} and {high.ratio} share band {low.band}, which gives the ladder no step")
    bands = high.band - low.band
    slope = (high.fine_gain - low.fine_gain) / bands
    gain = (math.log(high.f_center / low.f_center) - high.fine_gain * (high.fine_center - low.fine_center)) / bands
    if gain <= 0:
        raise ValueError(f"the ring is slower at band {high.band} than at band {low.band}")
    return RingLaw(low.f_center, low.band, low.fine_center, gain, low.fine_gain, slope)


def band_curve(codes, gain=None, curvature=None):
    """Level at mid code, LSB and curvature of ln f over one band's pinned codes.

    Three or more codes give the quadratic by least squares. With fewer, the curvature (and with one
    code the LSB too) is the one given, and the rest is solved through the codes."""
    offsets = np.array([code - FINE_CENTER for code in codes], dtype=float)
    logs = np.log(np.array([codes[code] for code in codes], dtype=float))
    if len(codes) >= 3:
        curvature, gain, level = np.polyfit(offsets, logs, 2)
        return float(level), float(gain), float(curvature)
    if curvature is None:
        raise ValueError("a band of fewer than three pinned codes needs a curvature")
    flattened = logs - curvature * offsets ** 2
    if len(codes) == 2:
        gain = float((flattened[1] - flattened[0]) / (offsets[1] - offsets[0]))
    elif gain is None:
        raise ValueError("a band of one pinned code needs an LSB")
    return float(np.mean(flattened - gain * offsets)), float(gain), float(curvature)


class PinnedLaw:
    """Free-running frequency of every band and fine code from static points of the transistor ring.

    ln f of each band is a quadratic in the fine code through that band's points. A band of two points
    takes the curvature of the nearest band of three or more, and a band of one point its LSB as well.
    A band without points lies on the line between the pinned bands on either side, or steps from the
    outermost pinned band by the ladder's band step.
    """

    def __init__(self, pins, ladder):
        self.pins = {band: dict(codes) for band, codes in sorted(pins.items()) if codes}
        self.ladder = ladder
        if not self.pins:
            raise ValueError("the ring law has no pinned band")
        for band, codes in self.pins.items():
            if not all(math.isfinite(f) and f > 0 for f in codes.values()):
                raise ValueError(f"band {band}: a pinned frequency is not positive")
        full = {band: band_curve(codes) for band, codes in self.pins.items() if len(codes) >= 3}
        sloped = {band for band, codes in self.pins.items() if len(codes) >= 2}

        def borrowed(band):
            if not full:
                return self.ladder.fine_gain_at(band), 0.0
            nearest = min(full, key=lambda known: (abs(known - band), known))
            return full[nearest][1], full[nearest][2]

        pinned = {}
        for band, codes in self.pins.items():
            if band in full:
                pinned[band] = full[band]
                continue
            gain, curvature = borrowed(band)
            pinned[band] = band_curve(codes, gain, curvature)
        # a one-point band takes the LSB of the nearest band that measured one
        for band, codes in self.pins.items():
            if len(codes) == 1 and sloped:
                nearest = min(sloped, key=lambda known: (abs(known - band), known))
                pinned[band] = band_curve(codes, pinned[nearest][1], pinned[nearest][2])
        self.curves = {}
        for band in range(16):
            if band in pinned:
                self.curves[band] = pinned[band]
                continue
            below = [known for known in pinned if known < band]
            above = [known for known in pinned if known > band]
            gain, curvature = borrowed(band)
            if below and above:
                low, high = max(below), min(above)
                share = (band - low) / (high - low)
                level = pinned[low][0] + share * (pinned[high][0] - pinned[low][0])
            else:
                edge = max(below) if below else min(above)
                level = pinned[edge][0] + self.ladder.band_gain * (band - edge)
            self.curves[band] = (level, gain, curvature)
        levels = [self.curves[band][0] for band in range(16)]
        if any(b <= a for a, b in zip(levels, levels[1:])):
            raise ValueError("the pinned ring law does not rise from band to band at mid code")
        self.f_center = self.ladder.f_center
        self.band_gain = float((self.curves[max(self.pins)][0] - self.curves[min(self.pins)][0])
                               / max(max(self.pins) - min(self.pins), 1)) if len(self.pins) > 1 else ladder.band_gain

    def fine_gain_at(self, band):
        return self.curves[int(band)][1]

    def frequency(self, band, code):
        level, gain, curvature = self.curves[int(band)]
        offset = code - FINE_CENTER
        return math.exp(level + gain * offset + curvature * offset ** 2)

    def code(self, band, frequency):
        """Fine code, not rounded, that puts one band at a frequency, on the rising side of its curve.

        A band whose curve turns over below the frequency gives the code on its tangent at mid code,
        which lies far outside the fine range, so that no band is chosen for a code it cannot reach."""
        level, gain, curvature = self.curves[int(band)]
        if gain <= 0:
            raise ValueError(f"the fine LSB at band {band} is not positive")
        target = math.log(frequency) - level
        discriminant = gain ** 2 + 4 * curvature * target
        if abs(curvature) < 1e-12 or discriminant < 0:
            return FINE_CENTER + target / gain
        return FINE_CENTER + (math.sqrt(discriminant) - gain) / (2 * curvature)

    def error(self, band, code, frequency):
        """Share by which the law runs above a measured frequency."""
        return self.frequency(band, code) / frequency - 1


def pinned_sources(law, band_code, fine_code, vdd):
    """Sources that hand the oscillator ln f of a pinned law, split into its band and fine parts.

    The oscillator then runs with unit gains about code 0, so each part passes its own filter as the
    codes did. Between whole band codes each coefficient moves linearly, as the code's edges pass."""
    def table(column):
        return ", ".join(f"{band}, {law.curves[band][column]:.9e}" for band in range(16))

    offset = math.log(law.f_center)
    levels = ", ".join(f"{band}, {law.curves[band][0] - offset:.9e}" for band in range(16))
    return [f"bband_index band_index 0 v=({band_code})/{vdd}",
            f"bfine_offset fine_offset 0 v=({fine_code})/{vdd} - {FINE_CENTER}",
            f"bband band_code 0 v=pwl(v(band_index), {levels})",
            f"bfine fine_code 0 v=pwl(v(band_index), {table(1)})*v(fine_offset)"
            f" + pwl(v(band_index), {table(2)})*v(fine_offset)*v(fine_offset)"]

def period_weight(ratio, low, high):
    """Share of the way from ratio low to ratio high, taken on the output period."""
    if low == high:
        raise ValueError(f"ratios {low} and {high} span no range")
    return (1 / ratio - 1 / low) / (1 / high - 1 / low)


def interpolated_blocks(low, high, ratio, law, f_target):
    """Blocks of a ratio between two measured ones, each figure linear in the output period.

    The pulse gate's chain and the injection scale with the stage delay, which the band current
    sets, so a figure measured at N = 8 and 15 is taken on the line between them. The ring starts
    from the first edge interpolated the same way, at the target frequency.
    """
    if ratio == low.ratio:
        return low
    if ratio == high.ratio:
        return high
    x = period_weight(ratio, low.ratio, high.ratio)

    def between(a, b):
        return a + x * (b - a)

    delays = {name: between(low.delays[name], high.delays[name]) for name in low.delays
              if name not in ("cycle_edge", "cycle_count")}
    delays["cycle_edge"] = between(first_ring_edge(low), first_ring_edge(high))
    delays["cycle_count"] = 0
    injection = {}
    for word in sorted(set(low.injection) & set(high.injection)):
        a, b = low.injection[word], high.injection[word]
        injection[word] = InjectionFit(*(between(getattr(a, name), getattr(b, name)) for name in
                                         ("coupling", "theta_center", "kappa", "shape", "retard", "shift")),
                                       max(a.rms, b.rms), between(a.opening, b.opening), between(a.close, b.close))
    band = min(range(16), key=lambda k: abs(law.code(k, f_target) - FINE_CENTER))
    code = law.code(band, f_target)
    advance = tuple(between(a, b) for a, b in zip(low.advance_range, high.advance_range))
    t_out = 1 / (ratio * F_REF)
    predicted = (delays["refs"] + delays["buffer"] + t_out / 2) % t_out - t_out / 2
    trim = int(np.clip(TRIM_CENTER - round(predicted / delays["trim_step"]), 0, 31))
    return RatioBlocks(ratio, band, int(math.floor(code * 256)), trim, f_target, f_target, code, law.fine_gain_at(band),
                       law.band_gain, low.tau_fine, delays, injection, t_out / 10, advance)


# static points of the pinned law

# The band search's short measurement counts ring cycles over 32 reference cycles. Two bands whose mid
# codes lie within 2 of its counts of equally near the target can go either way, so both are pinned.
SEARCH_SHORT_CYCLES = 32
NEAR_TIE_COUNTS = 2


def bracket(law, ratio):
    """Bands whose mid codes lie on either side of N x 50 MHz, or the end band the target lies beyond."""
    target = ratio * F_REF
    below = [band for band in range(16) if law.frequency(band, FINE_CENTER) <= target]
    if not below:
        return [0]
    return [max(below)] if max(below) == 15 else [max(below), max(below) + 1]


def chosen_bands(law, ratio):
    """Bands the band search can take for a ratio.

    It takes the band of the pair around N x 50 MHz whose mid code lies nearer, so both are kept when
    their distances differ by less than NEAR_TIE_COUNTS of its short count."""
    pair = bracket(law, ratio)
    if len(pair) == 1:
        return pair
    target = ratio * F_REF
    below, above = (law.frequency(band, FINE_CENTER) for band in pair)
    closer = ((above - target) - (target - below)) * SEARCH_SHORT_CYCLES / F_REF
    if abs(closer) < NEAR_TIE_COUNTS:
        return pair
    return pair[1:] if closer < 0 else pair[:1]


def pinned_law(blocks, low, high, ratios=range(8, 16)):
    """Ring law pinned on static points at every band and fine code the calibration of the ratios measures.

    The band search counts at mid code to pick a band, and at codes 0 and 63 of the chosen band and the
    ends of its neighbours for its word and band steps, so those points are taken from the transistor
    ring in the blocks' static-code session. Returns the law, the chosen bands and the points added."""
    ladder = ring_law(low, high)
    before = set(blocks.points)

    def known():
        pins = {}
        for (band, code), point in blocks.points.items():
            pins.setdefault(band, {})[code] = point.frequency
        return PinnedLaw(pins, ladder)

    def pin(band, code):
        if (band, code) in blocks.points:
            return
        guess = known().frequency(band, code)
        ratio = int(np.clip(round(guess / F_REF), min(ratios), max(ratios)))
        blocks.timed("law", blocks.point, band, code, ratio, guess)

    try:
        # pin mid code on both sides of every target
        for ratio in ratios:
            for _ in range(16):
                missing = [band for band in bracket(known(), ratio) if (band, FINE_CENTER) not in blocks.points]
                if not missing:
                    break
                for band in missing:
                    pin(band, FINE_CENTER)
            else:
                raise ngspice.SimulationError(f"N = {ratio}: the mid-code bands around the target moved on every pin")

        # pin both ends of every band that can be chosen, and the ends its band steps measure
        chosen = sorted({band for ratio in ratios for band in chosen_bands(known(), ratio)})
        for band in chosen:
            for step, code in ((0, 0), (0, 63), (1, 0), (-1, 63)):
                if 0 <= band + step <= 15:
                    pin(band + step, code)
    finally:
        blocks.timed("law", blocks.close)
    return known(), chosen, len(set(blocks.points) - before)


def lock_range(blocks):
    """Free-running frequencies whose slip in a reference cycle one injection can take back.

    A ring slow by more than c(delta)'s largest advance, or fast by more than its deepest retard,
    cannot be held.
    """
    least, largest = blocks.advance_range
    if not (math.isfinite(least) and math.isfinite(largest)) or not least < largest or largest <= 0:
        raise ValueError(f"N = {blocks.ratio}: c(delta) spans {least * 1e12:.1f} to {largest * 1e12:.1f} ps")
    n = blocks.ratio
    return n / (T_REF + largest), n / (T_REF + min(least, 0.0))


def table_errors(readback, stored, frequencies, ranges):
    """Ratios whose read-back codes differ from the stored entry, whose entry failed, or whose ring runs outside its lock range.

    readback: ratio -> (band, fine code, trim, end stop) from the register block; stored: ratio ->
    (failed, TableEntry) from the calibration; frequencies: ratio -> the transistor ring's frequency at
    the read-back codes; ranges: ratio -> (lowest, highest) frequency. Returns each wrong ratio with
    its reason.
    """
    wrong = {}
    for ratio in range(8, 16):
        if ratio not in readback or ratio not in stored or ratio not in frequencies or ratio not in ranges:
            raise ValueError(f"N = {ratio} has no read-back, stored entry, frequency or lock range")
        failed, entry = stored[ratio]
        band, code, trim, _ = readback[ratio]
        expected = (entry.band, min((entry.word + 128) >> 8, 63), entry.dly)
        lowest, highest = ranges[ratio]
        f = frequencies[ratio]
        if not math.isfinite(f):
            raise ValueError(f"N = {ratio}: the ring's frequency is not finite")
        if failed:
            wrong[ratio] = "the calibration stored the entry as failed"
        elif (band, code, trim) != expected:
            wrong[ratio] = f"the register block reads {(band, code, trim)}, not the stored {expected}"
        elif not lowest <= f <= highest:
            wrong[ratio] = f"{f / 1e6:.3f} MHz lies outside {lowest / 1e6:.3f} to {highest / 1e6:.3f} MHz"
    return wrong


# the sequencer's states of a calibration, by their codes in the wrapper's log
CALIBRATION_STATES = {1: "start", 2: "search", 3: "acquisition", 4: "move"}


def state_cycles(loop, until):
    """Reference cycles the sequencer spent in each state of a calibration before a time.

    loop holds the wrapper's rows of time, state, gear and word, one a refc edge from the reset's
    release, IDLE's first; another state before that time means the log is not a calibration's.
    """
    loop = np.asarray(loop, dtype=float)
    if loop.ndim != 2 or loop.shape[1] != 4 or not np.all(np.isfinite(loop)):
        raise ValueError("the sequencer log is not rows of four finite fields")
    states = loop[loop[:, 0] < until, 1].astype(int)
    states = states[np.argmax(states != 0):] if np.any(states != 0) else states[:0]
    if len(states) == 0:
        raise ValueError(f"the sequencer log holds no calibration before {until * 1e6:.3f} us")
    other = sorted(set(states.tolist()) - set(CALIBRATION_STATES))
    if other:
        raise ValueError(f"the sequencer takes state {other[0]} during the calibration")
    return {name: int(np.sum(states == code)) for code, name in CALIBRATION_STATES.items()}


def lock_margin(frequency, lock):
    """Share of f by which a frequency lies inside its lock range, negative outside."""
    lowest, highest = lock
    return min(frequency - lowest, highest - frequency) / frequency


# relock bench

def model_bench(name, runs, loop, work):
    """Measure the blocks, then run one bench's model runs, printing its CPU minutes however it ends."""
    start = cpu_seconds()
    try:
        core, blocks, measured, osdi = measured_blocks(loop, work, name)
        if blocks.failures:
            for ratio, failure in blocks.failures.items():
                say(f"N = {ratio} has no model at this corner, so the {name} bench's runs cannot be made: {failure}")
            return 1
        return runs(core, blocks, measured, osdi, work)
    except (ngspice.SimulationError, ValueError) as failure:
        say(str(failure))
        return 1
    finally:
        print(f"{name}_cpu_minutes = {(cpu_seconds() - start) / 60:.2f}")


def relock_bench(loop, work):
    return model_bench("relock", relock_runs, loop, work)


def table_bench(loop, work):
    return model_bench("table", table_runs, loop, work)


def relock_runs(core, blocks, measured, osdi, work):
    """Wakes from the standby pin and ratio steps of the model through molinj_logic, from preloaded entries."""
    law = ring_law(measured[8], measured[15])
    table = stored_entries(measured, law)

    # wake from the standby pin after a parked interval with a refresh, drifting each way
    part_start = cpu_seconds()
    worst = 0
    tracked = {}
    for ratio, block in measured.items():
        run_start = cpu_seconds()
        logic_model = LogicModel(block, core.vdd, work, osdi, blocks.standby_fit, MODEL_REFRESH_CYCLES)
        taken, tracked[ratio], _ = logic_model.wake_scenario(table[ratio - 8])
        print(f"relock_wake_n{ratio}_cpu_minutes = {(cpu_seconds() - run_start) / 60:.2f}")
        for drift, cycles in zip(WAKE_DRIFTS, taken):
            say(f"N = {ratio} wake from the pin after a drift of {drift * 100:+.3f} % while parked: {cycles} cycles")
            print(f"wake_lock_cycles_n{ratio}_{drift_suffix(drift)} = {cycles}")
        worst = max(worst, *taken)
    print(f"relock_wakes_cpu_minutes = {(cpu_seconds() - part_start) / 60:.2f}")
    print(f"wake_lock_cycles = {worst}")

    # step the ratio from 8 to 15 and back after each drift, from the words the wakes' loops tracked
    table = {k: tracked[15] if k == 7 else tracked[8] for k in range(8)}
    say(f"ring law through bands {measured[8].band} and {measured[15].band}: band step"
        f" {law.band_gain * 100:.3f} %, fine LSB {law.fine_gain * 100:.4f} % changing"
        f" {law.fine_gain_slope * 100:+.5f} % a band")
    stepper = LogicModel({8: measured[8], 15: measured[15]}, core.vdd, work, osdi, blocks.standby_fit,
                         START_REFRESH_CYCLES, law)
    rising = []
    part_start = cpu_seconds()
    for drift in STEP_DRIFTS:
        run_start = cpu_seconds()
        figures, _ = stepper.ratio_steps(table, drift)
        print(f"relock_steps_{drift_suffix(drift)}_cpu_minutes = {(cpu_seconds() - run_start) / 60:.2f}")
        for (before, after), (value, note) in figures.items():
            say(f"step from N = {before} to {after} after a drift of {drift * 100:+.1f} %: {value * 1e6:.3f} us, {note}")
            print(f"ratio_step_lock_us_{before}to{after}_{drift_suffix(drift)} = {value * 1e6:.3f}")
        rising.append(figures[8, 15][0])
    print(f"relock_steps_cpu_minutes = {(cpu_seconds() - part_start) / 60:.2f}")
    print(f"ratio_step_lock_us = {max(rising) * 1e6:.3f}")
    return 0


# table bench

def table_runs(core, blocks, measured, osdi, work):
    """The model's calibration of every ratio, its table read back and each entry run free on transistors."""
    low, high = measured[8], measured[15]

    # pin the ring law at every band and code the calibration can measure
    part_start = cpu_seconds()
    law, chosen, added = pinned_law(blocks, low, high)
    print(f"table_law_points = {added}")
    print(f"table_law_cpu_minutes = {(cpu_seconds() - part_start) / 60:.2f}")
    say(f"bands the calibration can choose for N = 8 to 15: {', '.join(str(band) for band in chosen)}")
    for band, codes in law.pins.items():
        level, gain, curvature = law.curves[band]
        residue = max(abs(law.error(band, code, f)) for code, f in codes.items())
        say(f"band {band} pinned at fine {', '.join(str(code) for code in sorted(codes))}:"
            f" {math.exp(level) / 1e6:.3f} MHz at mid code, LSB {gain * 100:.4f} %, curvature"
            f" {curvature * 1e6:+.3f} ppm a code squared, largest residue {residue * 100:.4f} %")
    every = {ratio: interpolated_blocks(low, high, ratio, law, blocks.f_target(ratio)) for ratio in range(8, 16)}
    for ratio, block in every.items():
        say(f"N = {ratio}: law band {block.band}, fine {block.fine_center:.2f}, trim {block.trim},"
            f" lock range from c(delta) {block.advance_range[0] * 1e12:+.1f} to {block.advance_range[1] * 1e12:+.1f} ps")

    # calibrate every ratio through the sequencer and read the table back
    part_start = cpu_seconds()
    calibration = LogicModel(every, core.vdd, work, osdi, blocks.standby_fit, START_REFRESH_CYCLES, law)
    run, readback = calibration.calibration()
    print(f"table_calibration_cpu_minutes = {(cpu_seconds() - part_start) / 60:.2f}")
    released = ref_edge_time(RESET_CYCLES) + T_REF / 2
    print(f"table_calibration_us = {(run.marks['cal_done'][0] - released) * 1e6:.3f}")
    previous = released
    for time, entry, failed, _, _ in sorted(write for write in run.stored if write[0] <= run.marks["cal_done"][0]
                                            + 1.5 * T_REF):
        print(f"table_calibration_n{entry + 8}_us = {(time - previous) * 1e6:.3f}")
        previous = time
    stored = {entry + 8: run.entries[entry] for entry in range(8) if entry in run.entries}
    for state, cycles in state_cycles(run.loop, run.marks["cal_done"][0]).items():
        print(f"table_calibration_{state}_cycles = {cycles}")

    # run the transistor ring free at each read-back code
    part_start = cpu_seconds()
    frequencies = {}
    shared = sum(1 for ratio in range(8, 16) if readback[ratio][:2] in blocks.points)
    try:
        for ratio in range(8, 16):
            band, code, _, _ = readback[ratio]
            frequencies[ratio] = blocks.point(band, code, ratio, ratio * F_REF).frequency
    finally:
        blocks.close()
    print(f"table_points_cpu_minutes = {(cpu_seconds() - part_start) / 60:.2f}")
    print(f"table_points_shared = {shared}")
    ranges = {ratio: lock_range(every[ratio]) for ratio in every}
    wrong = table_errors(readback, stored, frequencies, ranges)
    for ratio in range(8, 16):
        band, code, trim, end = readback[ratio]
        failed, entry = stored[ratio]
        lowest, highest = ranges[ratio]
        margin = lock_margin(frequencies[ratio], ranges[ratio])
        say(f"N = {ratio}: stored band {entry.band}, word {entry.word / 256:.3f}, trim {entry.dly}"
            f"{', failed' if failed else ''}; read back band {band}, fine {code}, trim {trim}"
            f"{' at an end stop' if end else ''}; the transistor ring runs {frequencies[ratio] / 1e6:.3f} MHz in"
            f" {lowest / 1e6:.3f} to {highest / 1e6:.3f} MHz{': ' + wrong[ratio] if ratio in wrong else ''}")
        print(f"table_band_n{ratio} = {band}")
        print(f"table_fine_n{ratio} = {code}")
        print(f"table_trim_n{ratio} = {trim}")
        print(f"table_free_mhz_n{ratio} = {frequencies[ratio] / 1e6:.3f}")
        print(f"table_lock_low_mhz_n{ratio} = {lowest / 1e6:.3f}")
        print(f"table_lock_high_mhz_n{ratio} = {highest / 1e6:.3f}")
        print(f"table_margin_pct_n{ratio} = {margin * 100:.3f}")
        print(f"table_law_error_pct_n{ratio} = {law.error(band, code, frequencies[ratio]) * 100:.3f}")
    print(f"band_table_errors = {len(wrong)}")
    return 0
