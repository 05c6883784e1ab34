"""Jitter budget, estimated from simulated sensitivities and device noise."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from molinj import measure, ngspice

ROOT = Path(__file__).resolve().parent.parent

ESTIMATE = ("an estimate from simulated sensitivities and device noise: ngspice devices are silent in"
            " transient, so no run here shows random jitter, and the figures combine the ring's impulse"
            " sensitivity from charge kicks with .noise spectra at the cycle's bias points")

F_REF = 50e6
RATIO = 15
BAND_LOW = 10e3
BAND_HIGH = 25e6
INTEGRATION_POINTS = 600

# Injection slope at the lock point from the injection bench at tt_25C_1v80, N = 15, default word 8.
# That run stopped at N = 8, word 15, before printing its figures, so the slope is the bench's own
# local quadratic fit at the early sampler's instant applied to its saved c(delta) curve.
DEFAULT_SLOPE = 0.494

BAND_BITS = 4
FINE_BITS = 6
BANDS = 16
FINE_MIDDLE = 32
FINE_TOP = 63
# fine codes between the two runs that measure the fine LSB
LSB_SPAN = 8
# steps of the search for the code just below the target
CODE_TRIES = 8

# free-running runs of the code search
SEARCH_STEPS = 60
SETTLE_CYCLES = 24
MEASURE_CYCLES = 16
SETTLE_TOLERANCE = 1e-3
RAIL_OFFSET = 1e-3

# impulse sensitivity runs
ISF_STEPS = 200
KICKS = 30
KICK_CHARGE = 1e-15
KICK_WIDTH = 20e-12
KICK_EVERY = 3
# The ring's period is within 0.05 % of its last value at the first kick six cycles after the start
# (tt, band 11), and the kicks measure edge shifts against the same run without them.
LEAD_CYCLES = 6
LEAD_TOLERANCE = 1e-3
LINEARITY_NODE = "r5"
LINEARITY_TOLERANCE = 0.1
RING_NODES = ("r1", "r2", "r3", "r4", "r5")
RING_HELD = ("run", "pbias", "nbias") + RING_NODES

# bias points of the cycle
NOISE_PHASES = 30
NOISE_SWEEP = "dec 10 1e3 1e9"
RESISTOR_SWEEP = "dec 1 1e3 1e4"
WHITE_FROM = 1e8
CONTRIBUTION_AT = 1e5
PHASE_GRID = 400

START_DELAY = 1e-9
START_EDGE = 50e-12

# reference chain, ref pin to refx and refs, as (input net, output net, paths)
CHAIN_STAGES = [
    ("ref", "ref_bar", "refx refs"),
    ("ref_bar", "refb", "refx refs"),
    ("refb", "trim1", "refx refs"),
    ("trim1", "trim2", "refx refs"),
    ("trim2", "release", "refx refs"),
    ("release", "run_replica", "refx refs"),
    ("run_replica", "copy_r1", "refx refs"),
    ("copy_r1", "copy_r2", "refx refs"),
    ("copy_r2", "copy_r3", "refx refs"),
    ("copy_r3", "copy_r4", "refx refs"),
    ("copy_r4", "copy_r5", "refx refs"),
    ("copy_r5", "copy_r6", "refx refs"),
    ("copy_r6", "copy_r7", "refx refs"),
    ("copy_r7", "copy_r8", "refx refs"),
    ("copy_r8", "copy_r9", "refx refs"),
    ("copy_r9", "copy_r10", "refx"),
    ("copy_r10", "refx_early", "refx"),
    ("refx_early", "refx", "refx"),
    ("copy_r9", "refs", "refs"),
]
# middle trim word
TRIM_BITS = 6
CHAIN_TRIM = 32
# estimated loads outside the pulse gate
CHAIN_LOADS = [("c_refx_next", "refx", "35f", "injection array gates and wire"),
               ("c_refs_next", "refs", "5f", "early sampler clock and wire"),
               ("c_win_next", "win", "25f", "injection array and gates and wire"),
               ("c_refb_next", "refb", "5f", "lag sampler and wire")]
# ref edge at the kit clock buffer's input
REF_EDGE = 0.5e-9
REF_RISE = 100e-12

# output buffer, r5 to clk_out
BUFFER_STAGES = [("r5", "r5_bar"), ("r5_bar", "r5_true"), ("r5_true", "gate_out"), ("gate_out", "clk_out")]
BUFFER_LOAD = "200f"

# fine filter of the bias DAC, input and output nets
FINE_FILTER = ("pfine", "pfinef")

# A stage net is held by closing its resistor to a source, whose current then carries the stage's
# noise; released, the resistor leaves the net to its driver. One deck thus serves every stage.
HELD = 1e-3
FREE = 1e12

KIT_RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$", re.IGNORECASE)
# test current and plain resistor of the resistor noise deck
RESISTOR_CURRENT = 1e-9
PLAIN_RESISTOR = 1e6

KIT = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16"]

# images of each side summed into the sampled spectra, out to 3.2 GHz
ALIASES = 64

SOURCES = ("bias", "ring", "chain", "quantization", "ftl", "output_buffer")

# FTL in tracking gear
# early is resampled twice on refc, and the word and then the modulator's code each take one more
# edge, so a decision reaches the fine filter four cycles after its edge.
FTL_DELAY = 4
# grid of the early sampler's jitter
SAMPLER_LOW = 10.0
SAMPLER_POINTS = 1200


def say(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


# transfer functions

def unit_delay(frequency, f_ref=F_REF):
    return np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / f_ref)


def h_oscillator(frequency, slope, f_ref=F_REF):
    """Ring noise to the edge before injection, sampled once a reference cycle."""
    z1 = unit_delay(frequency, f_ref)
    return (1 - z1) / (1 - (1 - slope) * z1)


def h_reference(frequency, slope, f_ref=F_REF):
    """Timing noise of refx to the edge before injection."""
    z1 = unit_delay(frequency, f_ref)
    return slope * z1 / (1 - (1 - slope) * z1)


def bang_bang_gain(sigma):
    """Mean output of a +-1 decision on a Gaussian timing error, per second of that error."""
    if not sigma > 0:
        raise ValueError(f"a bang-bang gain needs a positive rms error, not {sigma}")
    return math.sqrt(2 / math.pi) / sigma


def white_alias_sum(frequency, f_ref=F_REF):
    """Sum over k != 0 of 1 / (2 pi (f + k f_ref))^2, the aliases of a white frequency noise."""
    frequency = np.asarray(frequency, dtype=float)
    x = np.pi * frequency / f_ref
    # 1/sin^2 x - 1/x^2 cancels badly for small x, so its series is taken there
    small = np.abs(x) < 0.05
    safe = np.where(small, 0.5, x)
    direct = 1 / np.sin(safe) ** 2 - 1 / safe ** 2
    series = 1 / 3 + x ** 2 / 15 + 2 * x ** 4 / 189
    return np.where(small, series, direct) * (np.pi / f_ref) ** 2 / (2 * np.pi) ** 2


class InjectionLoop:
    """Injection once a reference cycle, with the FTL around it, from each source to every clk_out edge.

    The pre-injection error x_m of the edge at reference edge m moves by (1 - s) x_m at injection
    and drifts with the ring's free-running excess time between injections. The FTL's word steps
    one LSB a cycle on the sign of x_m, d cycles later and through the fine pole, and the ring
    integrates the frequency it sets. The output is the injected staircase held over each cycle and
    the FTL's phase interpolated across it, so every edge of the cycle is counted. gain is the
    FTL's frequency step per second of x_m (0 leaves the FTL out).
    """

    def __init__(self, slope, gain=0.0, delay=4, pole=math.inf, f_ref=F_REF):
        if not 0 < slope < 2:
            raise ValueError(f"the injection slope must lie between 0 and 2, not {slope}")
        if gain < 0 or delay < 0:
            raise ValueError("the FTL needs a gain and a delay of zero or more")
        self.slope, self.gain, self.delay, self.pole, self.f_ref = slope, gain, delay, pole, f_ref

    def parts(self, frequency):
        """z^-1, the FTL's phase per unit of x_m (F), the loop's determinant, the hold and the ramp."""
        frequency = np.asarray(frequency, dtype=float)
        period = 1 / self.f_ref
        z1 = unit_delay(frequency, self.f_ref)
        hold = np.sinc(frequency * period) * np.exp(-1j * np.pi * frequency * period)
        ramp = np.sinc(frequency * period) ** 2
        pole = 1 / (1 + 1j * frequency / self.pole)
        with np.errstate(divide="ignore", invalid="ignore"):
            ftl = period * self.gain * pole * z1 ** (self.delay + 1) / (1 - z1) ** 2
        ftl = np.where(self.gain > 0, ftl, 0)
        determinant = (1 - z1) * (1 + ftl) + self.slope * z1
        return z1, ftl, determinant, hold, ramp

    def frequency_transfer(self, frequency):
        """M: clk_out excess time less the ring's own, per unit of the sampled free-running excess time."""
        z1, ftl, determinant, hold, ramp = self.parts(frequency)
        return -(ramp * ftl * (1 - z1) + hold * self.slope) / determinant

    def reference_transfer(self, frequency):
        """clk_out excess time per unit of refx timing error."""
        z1, ftl, determinant, hold, ramp = self.parts(frequency)
        return self.slope * (hold * (1 + ftl) - ramp * ftl * z1) / determinant

    def dither_transfer(self, frequency):
        """clk_out excess time per unit of the decision's residue, referred to x_m."""
        z1, ftl, determinant, hold, ramp = self.parts(frequency)
        return ftl * (hold * self.slope - ramp * ((1 - z1) + self.slope * z1)) / determinant

    def sampled_transfers(self, frequency):
        """x_m per unit of sampled excess time, of refx error and of the referred residue."""
        z1, ftl, determinant, _, _ = self.parts(frequency)
        return (1 - z1) / determinant, self.slope * z1 / determinant, -(1 - z1) * ftl / determinant

    def every_edge(self, frequency, own, folded):
        """Excess-time PSD at clk_out, every edge, of a free-running excess time and its aliases."""
        transfer = self.frequency_transfer(frequency)
        return np.abs(1 + transfer) ** 2 * own + np.abs(transfer) ** 2 * folded

    def sampled(self, frequency, own, folded):
        """PSD of x_m, the edge the early sampler reads, of a free-running excess time and its aliases."""
        return np.abs(self.sampled_transfers(frequency)[0]) ** 2 * (own + folded)


def aliased(frequency, spectrum, white=0.0, aliases=ALIASES, f_ref=F_REF):
    """Free-running excess-time PSD of a fractional frequency noise at f, and the sum of its aliases.

    spectrum(f) is the one-sided PSD (1/Hz) less its white level, whose aliases are summed in
    closed form; the rest is summed over the first aliases images on each side.
    """
    frequency = np.asarray(frequency, dtype=float)
    own = excess_time(spectrum(frequency) + white, frequency)
    folded = white * white_alias_sum(frequency, f_ref)
    for k in range(1, aliases + 1):
        for image in (frequency + k * f_ref, np.abs(frequency - k * f_ref)):
            folded = folded + excess_time(spectrum(image), image)
    return own, folded


def settle_bang_bang(frequency, sampled, step, slope, delay, pole, f_ref=F_REF, iterations=60, tolerance=1e-6):
    """FTL gain and rms x_m at which the bang-bang linearization holds its own jitter.

    sampled is the PSD of x_m from every source but the FTL, on a log frequency grid up to half
    the reference rate, taken with the FTL at each trial gain by the caller's function
    sampled(loop). step is the fractional frequency of one word LSB. The decision's residue is
    white with variance 1 - 2/pi, referred to x_m through the gain.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = InjectionLoop(slope, 0.0, delay, pole, f_ref)
    variance = band_power(frequency, sampled(loop))
    for _ in range(iterations):
        sigma = math.sqrt(variance)
        gain = bang_bang_gain(sigma) * step
        loop = InjectionLoop(slope, gain, delay, pole, f_ref)
        residue = 2 * (1 - 2 / math.pi) / f_ref * sigma ** 2 * math.pi / 2
        share = band_power(frequency, np.abs(loop.sampled_transfers(frequency)[2]) ** 2 * residue) / variance
        if share >= 1:
            raise ValueError("the FTL's decisions would carry all of the sampled jitter; no linear solution")
        updated = band_power(frequency, sampled(loop)) / (1 - share)
        if abs(updated - variance) <= tolerance * variance:
            return loop, sigma, residue
        variance = updated
    raise ValueError(f"the FTL's gain did not settle in {iterations} iterations")


def band_power(frequency, psd):
    """Integral of a one-sided PSD over its grid, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    integrand = np.asarray(psd, dtype=float) * frequency
    return float(np.sum(np.diff(np.log(frequency)) * (integrand[1:] + integrand[:-1]) / 2))


def quantization_spectrum(frequency, lsb_share, f_pole, f_ref=F_REF):
    """Fractional frequency PSD (1/Hz) of the second-order modulator's code error through the fine pole."""
    frequency = np.asarray(frequency, dtype=float)
    ntf = (2 * np.sin(np.pi * frequency / f_ref)) ** 4
    codes = ntf / 12 * 2 / f_ref
    hold = np.sinc(frequency / f_ref) ** 2
    pole = 1 / (1 + (frequency / f_pole) ** 2)
    return lsb_share ** 2 * codes * hold * pole


def excess_time(frequency_noise, frequency):
    """Excess-time PSD (s^2/Hz) of a fractional frequency PSD."""
    return np.asarray(frequency_noise) / (2 * np.pi * np.asarray(frequency)) ** 2


def phase_noise_dbc(s_x, f_out):
    """Single-sideband phase noise of a one-sided excess-time PSD."""
    return 10 * np.log10((2 * np.pi * f_out) ** 2 * np.asarray(s_x) / 2)


def integrated_rms(frequency, s_x, low=BAND_LOW, high=BAND_HIGH):
    """rms of a one-sided PSD between two offsets, trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    s_x = np.asarray(s_x, dtype=float)
    if frequency.shape != s_x.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise ValueError("frequency and PSD must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(s_x)) and np.all(s_x >= 0)):
        raise ValueError("the PSD holds negative, NaN or inf values")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency is not strictly increasing")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the PSD covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, s = frequency[inside], s_x[inside]
    integrand = s * f
    return math.sqrt(float(np.sum(np.diff(np.log(f)) * (integrand[1:] + integrand[:-1]) / 2)))


def offset_grid(low=BAND_LOW, high=BAND_HIGH, points=INTEGRATION_POINTS):
    return np.geomspace(low, high, points)


def log_interpolate(frequency, known_frequency, known_value):
    """Interpolate a positive spectrum in log-log, flat beyond its ends."""
    known_value = np.asarray(known_value, dtype=float)
    if np.any(known_value <= 0) or not np.all(np.isfinite(known_value)):
        raise ValueError("a spectrum to interpolate must be positive and finite")
    return np.exp(np.interp(np.log(frequency), np.log(known_frequency), np.log(known_value)))


def tabulated(frequency, known_frequency, known_value):
    """Interpolate a tabulated spectrum that may hold zeros, in log-log above a floor."""
    known_value = np.asarray(known_value, dtype=float)
    floor = max(float(np.max(known_value)), 1e-300) * 1e-12
    return log_interpolate(frequency, known_frequency, np.maximum(known_value, floor))


# device noise

def split_white_flicker(frequency, psd, white_from=WHITE_FROM):
    """White floor and the low-frequency excess over it, tabulated.

    The kit's flicker noise falls as 1/f^0.8 to 1/f^1.0 by device, so the excess is kept as
    simulated rather than fitted with one slope. The floor is the lowest density at or above
    white_from, where the excess is below a percent.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if len(frequency) < 4 or frequency.shape != psd.shape:
        raise ValueError("a noise spectrum needs four or more points of frequency and PSD")
    if not (np.all(np.isfinite(psd)) and np.all(psd > 0)):
        raise ValueError("the noise spectrum holds zero, negative, NaN or inf values")
    high = frequency >= white_from
    if np.count_nonzero(high) < 2 or np.count_nonzero(~high) < 2:
        raise ValueError(f"the noise spectrum must reach below and above {white_from:.3g} Hz")
    white = float(np.min(psd[high]))
    return white, np.maximum(psd - white, 0.0)


def stage_jitter(delay, white, flicker, current):
    """Per-edge white variance (s^2) and delay flicker spectrum (s^2/Hz) of one starved stage."""
    if delay <= 0 or current <= 0:
        raise ValueError(f"a stage needs a positive delay and current, not {delay:.3g} s and {current:.3g} A")
    return delay * white / (2 * current ** 2), delay ** 2 * np.asarray(flicker) / current ** 2


def edge_train_spectrum(variance, flicker, edge_rate):
    """One-sided excess-time PSD of per-edge timing noise: white over 0 to half the edge rate, plus flicker."""
    return 2 * variance / edge_rate + np.asarray(flicker)


# impulse sensitivity

def isf_from_edges(reference_edges, kicked_edges, kick_times, charge, width):
    """Gamma (s/C) at the phase of each kick, from rising-edge times with and without the kicks.

    Each kick's shift is the edge-time difference settled before the next kick minus the one
    before the kick; returns phase (0 to 1 from a rising edge), gamma and the settling error
    (s/C) between the last two edges before the next kick.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if len(reference_edges) != len(kicked_edges):
        raise ValueError(f"the kicked run has {len(kicked_edges)} rising edges, the reference {len(reference_edges)}")
    period = float(np.median(np.diff(reference_edges)))
    difference = kicked_edges - reference_edges
    if np.any(np.abs(difference) > period / 4):
        raise ValueError("a kicked edge moved by more than a quarter period, so the edges cannot be paired")
    starts = kick_times - width / 2
    ends = np.append(starts[1:], reference_edges[-1] + period)
    phases, gammas, settling = [], [], []
    for start, end, centre in zip(starts, ends, kick_times):
        before = np.nonzero(reference_edges < start)[0]
        after = np.nonzero(reference_edges < end)[0]
        if len(before) == 0 or len(after) == 0 or after[-1] < before[-1] + 3:
            raise ValueError(f"the kick at {centre * 1e9:.3f} ns has no edge before it or too few after it")
        first, last = before[-1], after[-1]
        local = reference_edges[first + 1] - reference_edges[first]
        phases.append(((centre - reference_edges[first]) / local) % 1.0)
        gammas.append((difference[last] - difference[first]) / charge)
        settling.append((difference[last] - difference[last - 1]) / charge)
    return np.array(phases), np.array(gammas), np.array(settling)


def settling_error(edges, instant):
    """Relative difference of the period around an instant from the median of the last ten periods."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 12 or not edges[0] <= instant < edges[-1]:
        raise ValueError("the settling check needs twelve edges or more around the instant")
    periods = np.diff(edges)
    final = float(np.median(periods[-10:]))
    return abs(float(periods[np.searchsorted(edges, instant, side="right") - 1]) - final) / final


def code_below(frequency_at, fine, target, lsb, tries=CODE_TRIES):
    """Highest fine code whose frequency is at or below target, searched from a predicted code.

    Each step is predicted from the LSB of the last two codes run, because a band's LSB can differ
    from the one it was predicted with: on the drawn ring at tt band 13 steps 0.39 % a code from
    fine 3 to 7, where band 12's 0.22 % put the first guess more than four codes low."""
    here = frequency_at(fine)
    for _ in range(tries):
        if here > target and fine > 0:
            step = min(-1, math.floor(math.log(target / here) / math.log1p(lsb)))
        elif fine < FINE_TOP and frequency_at(fine + 1) <= target:
            step = max(1, math.floor(math.log(target / here) / math.log1p(lsb)))
        else:
            return fine
        code = min(max(fine + step, 0), FINE_TOP)
        there = frequency_at(code)
        if there > 0 and here > 0 and (there - here) * (code - fine) > 0:
            lsb = (there / here) ** (1 / (code - fine)) - 1
        fine, here = code, there
    raise ngspice.SimulationError(f"no fine code found below {target / 1e6:.3f} MHz in {tries} steps")


def lsb_partner(fine, simulated):
    """Fine code to measure the LSB against: one already simulated in the band at least half a span away, or a new one."""
    near = [code for code in simulated if abs(code - fine) >= LSB_SPAN // 2 and abs(code - fine) <= 2 * LSB_SPAN]
    if near:
        return min(near, key=lambda code: (abs(abs(code - fine) - LSB_SPAN), code))
    return fine - LSB_SPAN if fine >= LSB_SPAN else fine + LSB_SPAN


def periodic_resample(phase, value, grid):
    order = np.argsort(phase)
    return np.interp(grid, np.asarray(phase)[order], np.asarray(value)[order], period=1.0)


def ring_frequency_noise(gamma, white, flicker, rising):
    """White (1/Hz) and flicker (1/Hz at each tabulated frequency) parts of the ring's frequency noise.

    gamma, white and rising hold one row a node on a uniform phase grid, flicker one row a node
    and one column a frequency behind the phase. The white part is the cycle mean of
    gamma^2 S_w; the flicker part takes the pull-up and pull-down networks of each stage as
    independent sources, each weighted by gamma over the phases where its node rises or falls.
    """
    white_part = float(np.sum(np.mean(gamma ** 2 * white, axis=1)))
    root = gamma[:, :, None] * np.sqrt(flicker)
    up = np.mean(root * rising[:, :, None], axis=1) ** 2
    down = np.mean(root * ~rising[:, :, None], axis=1) ** 2
    return white_part, np.sum(up + down, axis=0)


# netlist handling

def subckt_body(text, name):
    """Ports and element lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\s*\.ends", joined,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ngspice.SimulationError(f"the netlist defines no .subckt {name}")
    ports = [word for word in match.group(1).split() if "=" not in word]
    lines = [line for line in match.group(2).splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return ports, lines


def body_nets(lines):
    nets = set()
    for line in lines:
        words = line.split()
        for word in words[1:]:
            if "=" in word:
                break
            nets.add(word.lower())
    return nets


def instance_parts(line):
    """Name, nodes, model and parameter text of a subcircuit instance line."""
    words = line.split()
    count = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if count < 4:
        raise ngspice.SimulationError(f"the instance line '{line.strip()}' has too few nodes")
    return words[0], words[1:count - 1], words[count - 1], " ".join(words[count:])


def kit_resistors(text):
    """Every kit resistor instance in every .subckt of a netlist, as (cell, name, nodes, model, parameters)."""
    found = []
    cell = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1].lower()
        elif keyword.startswith(".ends"):
            cell = None
        elif keyword.startswith("x") and any(KIT_RESISTOR.match(word) for word in words):
            name, nodes, model, parameters = instance_parts(line)
            if not KIT_RESISTOR.match(model):
                raise ngspice.SimulationError(f"cannot read the kit resistor line '{line.strip()}'")
            found.append((cell, name, nodes, model.lower(), parameters))
    return found


def generator_resistance(resistance, kit_share):
    """Plain resistor whose short-circuit noise current supplies the thermal noise a kit model leaves out.

    kit_share is the kit model's own noise power as a share of 4kT/R; None means that the model
    carries its full thermal noise.
    """
    if not (resistance > 0 and math.isfinite(resistance)):
        raise ValueError(f"a kit resistor measured {resistance} ohm")
    if not (math.isfinite(kit_share) and -0.01 <= kit_share <= 1.05):
        raise ValueError(f"a kit resistor's own noise is {kit_share:.3g} of 4kT/R, which no resistor gives")
    if kit_share >= 0.99:
        return None
    return resistance / (1 - max(kit_share, 0.0))


def with_generators(text, generators):
    """The netlist with a thermal noise generator across every kit resistor that needs one.

    generators maps (model, parameters) to the generator's resistance or None. The generator is a
    plain resistor held at 0 V by its own source, whose current a CCCS puts across the kit
    resistor. It carries no current at the operating point and in transient, so only .noise sees it.
    """
    lines = []
    cell = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        lines.append(line)
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1].lower()
        elif keyword.startswith(".ends"):
            cell = None
        elif keyword.startswith("x") and any(KIT_RESISTOR.match(word) for word in words):
            name, nodes, model, parameters = instance_parts(line)
            key = (model.lower(), parameters)
            if key not in generators:
                raise ngspice.SimulationError(f"no noise figure for the kit resistor {name} in {cell or 'the top level'}")
            value = generators[key]
            if value is not None:
                lines += [f"r_thermal_{name} thermal_{name} 0 {value:.6e}", f"v_thermal_{name} thermal_{name} 0 dc 0",
                          f"f_thermal_{name} {nodes[0]} {nodes[1]} v_thermal_{name} 1"]
    return "\n".join(lines) + "\n"


def anchored_includes(text, folder):
    """The netlist with each relative .include or .lib path made absolute from the netlist's folder."""
    def anchor(match):
        path = match.group(3).strip("'\"")
        if Path(path).is_absolute():
            return match.group(0)
        return f"{match.group(1)}{match.group(2)}{(Path(folder) / path).resolve()}{match.group(4)}"

    return re.sub(r"^(\s*\.(?:include|inc|lib)\b)(\s+)(\S+)(.*)$", anchor, text, flags=re.MULTILINE | re.IGNORECASE)


def supply_voltage(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ngspice.SimulationError(f"the header {header} sets no .param vdd")
    return float(match.group(1))


# The ring's loads in this budget's own ring deck, estimated as capacitors: the ring bench now
# measures the ring inside the core on its real loads, but the kicked runs here need the ring alone.
RING_LOADS = [
    ("c_r5_next", "r5", "60f", "injection array, early sampler and output buffer inputs with core wiring"),
    ("c_r1_next", "r1", "18f", "injection array output with core wiring"),
    ("c_r3_next", "r3", "5f", "divider input with core wiring"),
]


def noise_spectrum(session, output, name, workdir, sweep=NOISE_SWEEP):
    """Run one .noise and return frequency and output noise PSD."""
    session.command(f"noise v({output}) v_noise_input {sweep}")
    session.command("setplot previous")
    session.command(f"wrdata {name}.dat onoise_spectrum")
    session.command("destroy all")
    frequency, (density,) = ngspice.read_wrdata(Path(workdir) / f"{name}.dat", 1)
    return frequency, density ** 2


def device_shares(path):
    """Shares of the output noise power by device and mechanism, largest first, from an ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    try:
        names = [line.split()[1] for line in lines[lines.index("Variables:") + 1:lines.index("Values:")]]
        values = [float(word) for word in " ".join(lines[lines.index("Values:") + 1:]).split()[1:len(names) + 1]]
    except (ValueError, IndexError) as error:
        raise ngspice.SimulationError(f"{path} is not a noise summary: {error}") from None
    if len(values) != len(names) or "onoise_spectrum" not in names:
        raise ngspice.SimulationError(f"{path} holds no output noise spectrum")
    total = values[names.index("onoise_spectrum")] ** 2
    # a device vector without a mechanism suffix repeats the sum of its mechanisms
    parts = [(name, value ** 2 / total) for name, value in zip(names, values)
             if name.startswith("onoise") and name != "onoise_spectrum"
             and re.search(r"\.(1overf|id|thermal)$|_1overf$|_thermal$", name)]
    return sorted(parts, key=lambda part: -part[1])


def operating_current(session, source):
    output = session.command(f"op\nprint i({source})")
    match = re.search(rf"i\({re.escape(source)}\)\s*=\s*([-+0-9.eE]+)", output, re.IGNORECASE)
    session.command("destroy all")
    if not match:
        raise ngspice.SimulationError(f"no current of {source} in the operating point")
    return float(match.group(1))


class Budget:
    """The decks of the budget at one corner, run one after another."""

    def __init__(self, header, netlist, work, ratio=RATIO):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.work = Path(work).resolve()
        self.work.mkdir(parents=True, exist_ok=True)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ngspice.SimulationError(f"{path} does not exist")
        self.vdd = supply_voltage(self.header)
        self.text = self.netlist.read_text()
        for cell in ("ring", "biasdac", "pulsegate", "outbuf"):
            subckt_body(self.text, cell)
        used = set(KIT) | {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", self.text)}
        defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", self.text, re.MULTILINE | re.IGNORECASE)}
        missing = sorted(used - defined)
        self.kit = ngspice.kit_cells(missing) if missing else ""
        self.f_target = ratio * F_REF
        self.figures = {}
        self.runs = 0
        self.stage_frequency = None
        self.resistors = kit_resistors(self.text)
        self.noise_text = self.text
        self.noise_netlist = self.netlist

    def preamble(self, title, netlist=None):
        # .noise needs an input with an AC value; this one drives nothing
        return (f"{title}\n.include {self.header}\n.include {netlist or self.netlist}\n{self.kit}\nv_supply vdd 0 {self.vdd}\n"
                f"v_noise_input noise_input 0 dc 0 ac 1\n")

    # kit resistors

    def thermal_generators(self):
        """Measure each kit resistor's own noise against 4kT/R and write the netlist for the noise decks."""
        kinds = sorted({(model, parameters, len(nodes)) for _, _, nodes, model, parameters in self.resistors})
        generators = {}
        if kinds:
            cells = "\n".join(f"i_resistor{k} 0 resistor{k} dc {RESISTOR_CURRENT:g}\n"
                              f"x_resistor{k} resistor{k} {' '.join(['0'] * (count - 1))} {model} {parameters}"
                              for k, (model, parameters, count) in enumerate(kinds))
            deck = f"""{self.preamble('noise budget kit resistors')}
* a plain resistor, whose noise gives 4kT at the deck's temperature
i_plain 0 plain dc 0
r_plain plain 0 {PLAIN_RESISTOR:g}
* each kit resistor alone at a small current
{cells}
.end
"""
            with ngspice.Session(deck, self.work, "resistors") as session:
                names = " ".join(f"v(resistor{k})" for k in range(len(kinds)))
                output = session.command(f"op\nprint {names}")
                session.command("destroy all")
                voltages = [float(value) for value in
                            re.findall(r"v\(resistor\d+\)\s*=\s*([-+0-9.eE]+)", output, re.IGNORECASE)]
                if len(voltages) != len(kinds):
                    raise ngspice.SimulationError("the kit resistor deck printed no voltage for every resistor")
                _, plain = noise_spectrum(session, "plain", "resistor_plain", self.work, RESISTOR_SWEEP)
                self.runs += 1
                thermal = plain[0] / PLAIN_RESISTOR
                for k, ((model, parameters, _), voltage) in enumerate(zip(kinds, voltages)):
                    resistance = voltage / RESISTOR_CURRENT
                    _, own = noise_spectrum(session, f"resistor{k}", f"resistor{k}", self.work, RESISTOR_SWEEP)
                    self.runs += 1
                    share = own[0] / (thermal * resistance)
                    generators[model, parameters] = generator_resistance(resistance, share)
                    say(f"{model} {parameters}: {resistance / 1e3:.2f} kohm, its model's noise {share * 100:.1f} % of 4kT/R,"
                        f" {'no generator' if generators[model, parameters] is None else 'generator added'}")
        for cell, name, _, model, parameters in self.resistors:
            say(f"{cell or 'top level'} {name}: {'thermal noise from the kit model' if generators[model, parameters] is None else 'thermal noise generator'}")
        # The copy lives in the work folder, so its includes are anchored where the netlist was.
        self.noise_text = with_generators(anchored_includes(self.text, self.netlist.parent), generators)
        self.noise_netlist = self.work / "cells_thermal.spice"
        self.noise_netlist.write_text(f"* cells with thermal noise generators on the kit resistors, written by molinj.noise\n{self.noise_text}")
        self.figures["thermal_generators"] = sum(generators[model, parameters] is not None
                                                 for _, _, _, model, parameters in self.resistors)
        return generators

    def code_sources(self, band, fine):
        bits = [(band >> k) & 1 for k in range(BAND_BITS)] + [(fine >> k) & 1 for k in range(FINE_BITS)]
        names = [f"band{k}" for k in range(BAND_BITS)] + [f"fine{k}" for k in range(FINE_BITS)]
        lines = [f"v_{name} {name} 0 dc {self.vdd * bit}" for name, bit in zip(names, bits)]
        return "\n".join(lines + ["v_fast fast 0 dc 0", "v_low low 0 dc 0"]) + "\n", " ".join(names)

    # ring and bias DAC

    def ring_deck(self, band, fine, kicks=None):
        sources, pins = self.code_sources(band, fine)
        loads = "\n".join(f"* {about}\n{name} {node} 0 {value}" for name, node, value, about in RING_LOADS)
        kick = ""
        if kicks is not None:
            def waveform(times):
                points = ["0 0"]
                for centre in times:
                    points += [f"{centre - KICK_WIDTH / 2:.6e} 0", f"{centre:.6e} 1", f"{centre + KICK_WIDTH / 2:.6e} 0"]
                return " ".join(points)

            kick = f"* kick waveform, one volt at each peak\nv_kick kick 0 pwl({waveform(kicks)})\n"
            kick += "".join(f"g_kick_{node} 0 {node} kick 0 0\n" for node in RING_NODES)
            kick += (f"* the first half of the kicks alone, for the linearity run\n"
                     f"v_kick_half kick_half 0 pwl({waveform(kicks[:len(kicks) // 2])})\n"
                     f"g_kick_half 0 {LINEARITY_NODE} kick_half 0 0\n")
        return f"""{self.preamble('noise budget ring run')}
* codes
{sources}
* start
vstart start 0 pwl(0 0 {START_DELAY:.4g} 0 {START_DELAY + START_EDGE:.4g} {self.vdd})
xrun start 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

* bias and ring, with offset sources on the rails
xbias {pins} fast low pbias_dac nbias_dac vdd 0 biasdac
v_pbias_offset pbias pbias_dac dc 0
v_nbias_offset nbias nbias_dac dc 0
xring run r1 r2 r3 r4 r5 pbias nbias vdd 0 ring

* loads
{loads}
{kick}
.end
"""

    def free_run(self, session, band, fine, pbias_offset=0.0, nbias_offset=0.0):
        """Free-running frequency at a code, the run sized for the target frequency."""
        for bit in range(BAND_BITS):
            session.command(f"alter v_band{bit} dc={self.vdd * ((band >> bit) & 1)}")
        for bit in range(FINE_BITS):
            session.command(f"alter v_fine{bit} dc={self.vdd * ((fine >> bit) & 1)}")
        session.command(f"alter v_pbias_offset dc={pbias_offset}")
        session.command(f"alter v_nbias_offset dc={nbias_offset}")
        period = 1 / self.f_target
        step = period / SEARCH_STEPS
        stop = START_DELAY + (SETTLE_CYCLES + MEASURE_CYCLES + 2) * period / 0.9
        name = f"free_b{band}_f{fine}_p{pbias_offset * 1e3:+.0f}_n{nbias_offset * 1e3:+.0f}"
        session.command(f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
        session.command(f"wrdata {name}.dat v(r5)")
        session.command("destroy all")
        self.runs += 1
        time, (r5,) = ngspice.read_wrdata(self.work / f"{name}.dat", 1)
        edges = measure.rising_edges(time, r5, self.vdd)
        edges = edges[edges > START_DELAY]
        if len(edges) < SETTLE_CYCLES + MEASURE_CYCLES + 1:
            if len(edges) < 4:
                raise ngspice.SimulationError(f"band {band} fine {fine}: the ring gave {len(edges)} edges")
            # too slow to fill the window, so below the target by ten percent or more
            frequency = (len(edges) - 2) / (edges[-1] - edges[1])
            say(f"band {band} fine {fine}: {frequency / 1e6:.1f} MHz (short window)")
            return frequency
        window = edges[SETTLE_CYCLES:SETTLE_CYCLES + MEASURE_CYCLES + 1]
        half = MEASURE_CYCLES // 2
        first = (window[half] - window[0]) / half
        second = (window[-1] - window[half]) / (MEASURE_CYCLES - half)
        if abs(first - second) / first > SETTLE_TOLERANCE:
            raise ngspice.SimulationError(f"band {band} fine {fine}: the period still moves by "
                                          f"{abs(first - second) / first * 100:.2f} % after {SETTLE_CYCLES} cycles")
        frequency = MEASURE_CYCLES / (window[-1] - window[0])
        say(f"band {band} fine {fine} rails {pbias_offset * 1e3:+.0f}/{nbias_offset * 1e3:+.0f} mV: {frequency / 1e6:.3f} MHz")
        return frequency

    def operating_code(self):
        """Static band and fine code just below the target, fine LSB and the rails' gains."""
        with ngspice.Session(self.ring_deck(0, FINE_MIDDLE), self.work, "search") as session:
            session.command("option method=trap")
            points = {}

            def at(band, fine):
                if (band, fine) not in points:
                    points[band, fine] = self.free_run(session, band, fine)
                return points[band, fine]

            # search the band at the middle fine code
            band = 0
            for bit in (8, 4, 2, 1):
                if at(band + bit, FINE_MIDDLE) <= self.f_target:
                    band += bit
            if at(band, FINE_MIDDLE) > self.f_target:
                raise ngspice.SimulationError(f"band 0 fine {FINE_MIDDLE} already runs above {self.f_target / 1e6:.0f} MHz")

            # measure the fine LSB in that band
            lsb = (at(band, FINE_MIDDLE + LSB_SPAN) / at(band, FINE_MIDDLE)) ** (1 / LSB_SPAN) - 1
            if not 0 < lsb < 0.02:
                raise ngspice.SimulationError(f"band {band}: fine LSB of {lsb * 100:.3f} % of f")

            # predict the fine code, then step to the last code below the target
            fine = FINE_MIDDLE + math.floor(math.log(self.f_target / at(band, FINE_MIDDLE)) / math.log1p(lsb))
            if fine > FINE_TOP:
                if band + 1 >= BANDS:
                    raise ngspice.SimulationError(f"band {band} fine {FINE_TOP} cannot reach {self.f_target / 1e6:.0f} MHz")
                band += 1
                fine = FINE_MIDDLE + math.floor(math.log(self.f_target / at(band, FINE_MIDDLE)) / math.log1p(lsb))
            fine = code_below(lambda code: at(band, code), min(max(fine, 0), FINE_TOP), self.f_target, lsb)
            f0 = at(band, fine)
            if f0 > self.f_target or f0 < self.f_target * (1 - 3 * lsb):
                raise ngspice.SimulationError(f"no code within three LSB below the target: band {band} fine {fine} at {f0 / 1e6:.3f} MHz")

            # measure the fine LSB at the operating code
            other = lsb_partner(fine, [code for code_band, code in points if code_band == band])
            lsb = (max(at(band, fine), at(band, other)) / min(at(band, fine), at(band, other))) ** (1 / abs(fine - other)) - 1

            # measure the ring's gain on each rail
            gains = {}
            for rail in ("pbias", "nbias"):
                offsets = {f"{rail}_offset": RAIL_OFFSET}
                high = self.free_run(session, band, fine, **offsets)
                offsets = {f"{rail}_offset": -RAIL_OFFSET}
                low = self.free_run(session, band, fine, **offsets)
                gains[rail] = (high - low) / (2 * RAIL_OFFSET)
        say(f"operating code band {band} fine {fine}: {f0 / 1e6:.3f} MHz, fine LSB {lsb * 100:.4f} % of f,"
            f" gains {gains['pbias'] / 1e9:.3f} and {gains['nbias'] / 1e9:.3f} MHz/mV on pbias and nbias")
        return band, fine, f0, lsb, gains

    def impulse_sensitivity(self, band, fine, f0):
        """Gamma of each ring node, and the unkicked cycle's waveforms at the noise phases."""
        period = 1 / f0
        kicks = np.array([START_DELAY + (LEAD_CYCLES + KICK_EVERY * k + k / KICKS) * period for k in range(KICKS)])
        stop = kicks[-1] + (KICK_EVERY + 1) * period
        step = period / ISF_STEPS
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        result = {}
        with ngspice.Session(self.ring_deck(band, fine, kicks), self.work, "isf") as session:
            session.command("option method=trap")

            def run(name, node=None, half=False, end=stop):
                for each in RING_NODES:
                    session.command(f"alter g_kick_{each} gain={peak if each == node else 0}")
                session.command(f"alter g_kick_half gain={peak / 2 if half else 0}")
                vectors = [f"v({net})" for net in RING_HELD]
                session.command(f"tran {step:.4e} {end:.4e} 0 {step:.4e}")
                session.command(f"wrdata {name}.dat {' '.join(vectors)}")
                session.command("destroy all")
                self.runs += 1
                time, values = ngspice.read_wrdata(self.work / f"{name}.dat", len(vectors))
                waves = dict(zip(RING_HELD, values))
                edges = measure.rising_edges(time, waves["r5"], self.vdd)
                # an edge near the end may leave the record in one run and not the other
                return time, waves, edges[(edges > START_DELAY) & (edges < end - period / 10)]

            say("running the unkicked reference")
            time, waves, reference = run("isf_reference")
            lead = settling_error(reference, kicks[0])
            self.figures["isf_lead_settling"] = lead
            if lead > LEAD_TOLERANCE:
                raise ngspice.SimulationError(f"the ring's period is still {lead * 100:.3f} % off at the first kick;"
                                              f" raise LEAD_CYCLES")
            for node in RING_NODES:
                say(f"kicking {node} with {KICK_CHARGE * 1e15:.2f} fC {KICKS} times")
                _, _, kicked = run(f"isf_{node}", node)
                phase, gamma, settling = isf_from_edges(reference, kicked, kicks, KICK_CHARGE, KICK_WIDTH)
                worst = float(np.max(np.abs(settling)) / np.max(np.abs(gamma)))
                if worst > 0.05:
                    raise ngspice.SimulationError(f"{node}: kicks not settled, {worst * 100:.1f} % of the largest shift"
                                                  f" still moving before the next kick")
                result[node] = (phase, gamma)
                say(f"{node}: gamma from {gamma.min() * 1e12 / 1e15:.3f} to {gamma.max() * 1e12 / 1e15:.3f} ps/fC")

            # check linearity at half the charge over the first half of the kicks
            count = KICKS // 2
            end = kicks[count - 1] + (KICK_EVERY + 1) * period
            _, _, kicked = run("isf_half", half=True, end=end)
            early = reference[reference < end - period / 10]
            _, half, _ = isf_from_edges(early, kicked, kicks[:count], KICK_CHARGE / 2, KICK_WIDTH)
            full = result[LINEARITY_NODE][1][:count]
            deviation = float(np.sqrt(np.mean((half - full) ** 2)) / np.sqrt(np.mean(full ** 2)))
            self.figures["isf_linearity_error"] = deviation
            say(f"{LINEARITY_NODE} at half the charge: gamma differs by {deviation * 100:.1f} % rms")
            if deviation > LINEARITY_TOLERANCE:
                raise ngspice.SimulationError(f"the kicks are not small: gamma at half the charge differs by {deviation * 100:.1f} %")

        # sample the last unkicked cycle
        first, last = reference[-2], reference[-1]
        instants = first + np.arange(NOISE_PHASES) / NOISE_PHASES * (last - first)
        points = {net: np.interp(instants, time, waves[net]) for net in RING_HELD}
        slopes = {net: np.interp(instants, time, np.gradient(waves[net], time)) for net in RING_NODES}

        # keep r5 from a quarter period before its rising edge to the next one, for the buffer
        segment = (time >= first - (last - first) / 4) & (time <= last)
        return result, points, slopes, (time[segment], waves["r5"][segment])

    def ring_noise(self, points):
        """White and flicker noise current into each ring node at each phase."""
        held = "\n".join(f"v_{net} {net} 0 dc {points[net][0]:.6f}" for net in RING_HELD)
        probes = "\n".join(f"h_{node} probe_{node} 0 v_{node} 1" for node in RING_NODES)
        deck = f"""{self.preamble('noise budget ring stages at the cycle bias points', self.noise_netlist)}
* every ring node and rail held at one phase of the unkicked cycle
{held}
* output current of each stage
{probes}
xring run r1 r2 r3 r4 r5 pbias nbias vdd 0 ring
.end
"""
        white = np.zeros((len(RING_NODES), NOISE_PHASES))
        flicker = None
        with ngspice.Session(deck, self.work, "ring_noise") as session:
            for phase in range(NOISE_PHASES):
                for net in RING_HELD:
                    session.command(f"alter v_{net} dc={points[net][phase]:.6f}")
                for row, node in enumerate(RING_NODES):
                    frequency, psd = noise_spectrum(session, f"probe_{node}", f"ring_noise_{node}", self.work)
                    self.runs += 1
                    if flicker is None:
                        flicker = np.zeros((len(RING_NODES), NOISE_PHASES, len(frequency)))
                    elif len(frequency) != flicker.shape[2]:
                        raise ngspice.SimulationError(f"{node}: a noise run returned {len(frequency)} frequencies")
                    white[row, phase], flicker[row, phase] = split_white_flicker(frequency, psd)
        at = int(np.argmin(np.abs(frequency - 1e6)))
        say(f"ring noise at {NOISE_PHASES} phases: white {white.mean() * 1e24:.3g} pA^2/Hz mean,"
            f" flicker {flicker[:, :, at].mean() * 1e24:.3g} pA^2/Hz mean at {frequency[at] / 1e6:.2f} MHz")
        return frequency, white, flicker

    def bias_noise(self, band, fine, f0, gains, kit_models=False):
        """Fractional frequency noise of the bias DAC through the ring's gain on each rail.

        kit_models leaves out the thermal noise generators, to show what they add.
        """
        sources, pins = self.code_sources(band, fine)
        name = "bias_noise_kit" if kit_models else "bias_noise"
        deck = f"""{self.preamble('noise budget bias DAC', self.netlist if kit_models else self.noise_netlist)}
* codes
{sources}
* the stopped ring as the load on the rails
v_run run 0 dc 0
xbias {pins} fast low pbias nbias vdd 0 biasdac
xring run r1 r2 r3 r4 r5 pbias nbias vdd 0 ring

* fractional frequency from the rails
e_pbias_share weighted 0 pbias 0 {gains['pbias'] / f0:.6e}
e_nbias_share frequency weighted nbias 0 {gains['nbias'] / f0:.6e}
.end
"""
        with ngspice.Session(deck, self.work, name) as session:
            frequency, psd = noise_spectrum(session, "frequency", f"{name}_spectrum", self.work)
            self.runs += 1
            if kit_models:
                return frequency, psd

            # list the largest device contributions at one offset
            session.command("set filetype=ascii")
            session.command(f"noise v(frequency) v_noise_input dec 1 {CONTRIBUTION_AT:g} {10 * CONTRIBUTION_AT:g} 1")
            session.command("setplot previous")
            session.command("write bias_noise_devices.raw")
            session.command("destroy all")
            self.runs += 1
        say(f"bias noise: {math.sqrt(psd[0]) * 1e6:.3g} ppm/rtHz at {frequency[0]:.0f} Hz,"
            f" {math.sqrt(psd[-1]) * 1e9:.3g} ppb/rtHz at {frequency[-1]:.3g} Hz")
        shares = device_shares(self.work / "bias_noise_devices.raw")
        for device_name, share in shares[:6]:
            device = re.sub(r"^onoise(_r)?\.(m\.)?|\.msky130_fd_pr__\w+", "", device_name)
            say(f"bias noise at {CONTRIBUTION_AT / 1e3:.0f} kHz: {share * 100:.1f} % from {device}")
        self.figures["bias_largest_share_pct"] = shares[0][1] * 100
        self.figures["bias_generator_share_pct"] = 100 * sum(share for device_name, share in shares if "thermal_" in device_name)
        return frequency, psd

    def fine_pole(self, band, fine):
        """Pole of the fine filter from an AC run of the flattened bias DAC."""
        _, lines = subckt_body(self.text, "biasdac")
        nets = body_nets(lines)
        for net in FINE_FILTER:
            if net not in nets:
                raise ngspice.SimulationError(f"the bias DAC has no net {net}, so the fine pole cannot be measured")
        sources, _ = self.code_sources(band, fine)
        deck = f"""{self.preamble('noise budget fine filter pole')}
v_ground vss 0 0
{sources}
* the bias DAC, flattened
{chr(10).join(lines)}
i_probe 0 {FINE_FILTER[0]} dc 0 ac 1
.end
"""
        with ngspice.Session(deck, self.work, "fine_pole") as session:
            session.command("ac dec 40 1e3 1e9")
            session.command(f"let ratio = mag(v({FINE_FILTER[1]}) / v({FINE_FILTER[0]}))")
            session.command("wrdata fine_pole.dat ratio")
            session.command("destroy all")
            self.runs += 1
        frequency, (ratio,) = ngspice.read_wrdata(self.work / "fine_pole.dat", 1)
        below = np.nonzero(ratio < 1 / math.sqrt(2))[0]
        if len(below) == 0 or below[0] == 0 or abs(ratio[0] - 1) > 0.02:
            raise ngspice.SimulationError("the fine filter shows no single pole between 1 kHz and 1 GHz")
        k = below[0]
        pole = float(np.exp(np.interp(1 / math.sqrt(2), [ratio[k], ratio[k - 1]],
                                      [math.log(frequency[k]), math.log(frequency[k - 1])])))
        say(f"fine filter pole {pole / 1e6:.3f} MHz")
        return pole

    # stage decks for the reference chain and the output buffer

    def stage_timing(self, name, deck, probes, stages, stop, step, start):
        vectors = [probes[net] for net in probes]
        ngspice.run(deck + f"""
.control
set num_threads=1
option method=trap
tran {step:.3e} {stop:.4e} 0 {step:.3e}
wrdata {name}.dat {' '.join(vectors)}
.endc
.end
""", self.work, name)
        self.runs += 1
        time, values = ngspice.read_wrdata(self.work / f"{name}.dat", len(vectors))
        waves = dict(zip(probes, values))
        half = self.vdd / 2
        timing = {}
        for source, target in stages:
            t_in = self.first_crossing(time, waves[source], half, start, f"{name} {source}")
            t_out = self.first_crossing(time, waves[target], half, t_in, f"{name} {target}")
            timing[source, target] = (t_out - t_in, float(np.interp(t_out, time, waves[source])))
        return timing

    @staticmethod
    def first_crossing(time, signal, level, after, label):
        found = []
        for direction in ("rise", "fall"):
            edges = measure.crossings(time, signal, level, direction)
            found += list(edges[edges > after])
        if not found:
            raise ngspice.SimulationError(f"{label}: no crossing after {after * 1e9:.3f} ns")
        return min(found)

    def stage_noise(self, name, cell, fixed, timing):
        """Per-stage white and flicker noise current and current at each stage's switching point."""
        _, lines = subckt_body(self.noise_text, cell)
        nets = body_nets(lines)
        stage_nets = sorted({net for pair in timing for net in pair})
        for net in stage_nets:
            if net not in nets:
                raise ngspice.SimulationError(f"{cell} has no net {net}; update the stage list")
        holds = "\n".join(f"r_hold_{net} {net} hold_{net} {FREE:g}\nv_hold_{net} hold_{net} 0 dc {self.vdd}\n"
                          f"h_probe_{net} probe_{net} 0 v_hold_{net} 1" for net in stage_nets)
        deck = f"""{self.preamble(f'noise budget {cell} stages', self.noise_netlist)}
v_ground vss 0 0
{fixed}
* a hold on each stage net, released at {FREE:g} ohm and closed at {HELD:g} ohm
{holds}
* {cell}, flattened
{chr(10).join(lines)}
.end
"""
        result = {}
        with ngspice.Session(deck, self.work, name) as session:
            for (source, target), (delay, v_in) in timing.items():
                session.command(f"alter v_hold_{source} dc={v_in:.6f}")
                session.command(f"alter v_hold_{target} dc={self.vdd / 2:.6f}")
                session.command(f"alter r_hold_{source} = {HELD:g}")
                session.command(f"alter r_hold_{target} = {HELD:g}")
                current = abs(operating_current(session, f"v_hold_{target}"))
                frequency, psd = noise_spectrum(session, f"probe_{target}", f"{name}_{target}", self.work)
                self.runs += 1
                white, flicker = split_white_flicker(frequency, psd)
                for net in (source, target):
                    session.command(f"alter r_hold_{net} = {FREE:g}")
                    session.command(f"alter v_hold_{net} dc={self.vdd}")
                variance, flicker_time = stage_jitter(delay, white, flicker, current)
                result[source, target] = (delay, current, white, flicker, variance, flicker_time)
                corner = frequency[np.nonzero(flicker > white)[0][-1]] if np.any(flicker > white) else frequency[0]
                say(f"{cell} {source} to {target}: {delay * 1e12:.1f} ps at {current * 1e6:.2f} uA,"
                    f" {math.sqrt(variance) * 1e15:.1f} fs rms an edge, flicker corner {corner / 1e6:.3g} MHz")
        self.stage_frequency = frequency
        return result

    def reference_chain(self, rails):
        """Per-edge white variance and flicker coefficient of the refx path, and of refs."""
        ports, _ = subckt_body(self.text, "pulsegate")
        trim_pins = [f"dly{k}" for k in range(TRIM_BITS)]
        expected = ["ref", *trim_pins, "go", "refb", "refs", "refx", "win", "run", "refc", "pbias", "nbias", "vdd", "vss"]
        if [port.lower() for port in ports] != expected:
            raise ngspice.SimulationError(f"the pulse gate's ports changed to {' '.join(ports)}")
        trim = "\n".join(f"v_dly{k} dly{k} 0 dc {self.vdd * ((CHAIN_TRIM >> k) & 1)}" for k in range(TRIM_BITS))
        fixed = f"""v_go go 0 dc {self.vdd}
v_pbias pbias 0 dc {rails['pbias']:.6f}
v_nbias nbias 0 dc {rails['nbias']:.6f}
{trim}
"""
        loads = "\n".join(f"* {about}\n{name} {node} 0 {value}" for name, node, value, about in CHAIN_LOADS)
        ref = (f"v_ref_source ref_source 0 pwl(0 0 {REF_EDGE:.4e} 0 {REF_EDGE + REF_RISE:.4e} {self.vdd})\n"
               f"x_ref_buffer ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4\n")
        deck = f"""{self.preamble('noise budget reference chain timing')}
{fixed}
* ref through a kit clock buffer
{ref}
xpg ref {' '.join(trim_pins)} go refb refs refx win run refc pbias nbias vdd 0 pulsegate
{loads}
"""
        stages = [(source, target) for source, target, _ in CHAIN_STAGES]
        probes = {}
        for net in {net for pair in stages for net in pair}:
            probes[net] = f"v({net})" if net in expected else f"v(xpg.{net})"
        timing = self.stage_timing("chain_timing", deck, probes, stages, REF_EDGE + 6e-9, 2e-12, REF_EDGE)
        stages_noise = self.stage_noise("chain_noise", "pulsegate", fixed, timing)
        paths = {}
        for path in ("refx", "refs"):
            members = [(s, t) for s, t, on in CHAIN_STAGES if path in on.split()]
            delay = sum(stages_noise[m][0] for m in members)
            variance = sum(stages_noise[m][4] for m in members)
            flicker = sum(stages_noise[m][5] for m in members)
            paths[path] = (delay, variance, flicker)
            say(f"ref to {path}: {len(members)} stages, {delay * 1e9:.3f} ns, white {math.sqrt(variance) * 1e15:.0f} fs rms an edge")
        return paths, stages_noise

    def output_buffer(self, r5_time, r5_wave):
        """Per-edge white variance and flicker coefficient of the buffer from r5 to clk_out."""
        ports, _ = subckt_body(self.text, "outbuf")
        if [port.lower() for port in ports] != ["r5", "oe", "run", "clk_out", "clk_lag", "vdd", "vss"]:
            raise ngspice.SimulationError(f"the output buffer's ports changed to {' '.join(ports)}")
        # the unkicked cycle's r5, moved to start after a settled operating point
        shifted = r5_time - r5_time[0] + START_DELAY
        points = f"0 {r5_wave[0]:.5f} " + " ".join(f"{t:.6e} {v:.5f}" for t, v in zip(shifted, r5_wave))
        fixed = f"v_oe oe 0 dc {self.vdd}\nv_run run 0 dc {self.vdd}\n"
        # The retiming flop can take either state at the operating point, and one r5 cycle may not
        # clock oe through, so both latches start as oe high leaves them in lock (the master holds
        # oe inverted).
        deck = f"""{self.preamble('noise budget output buffer timing')}
{fixed}
.ic v(xbuf.master)=0 v(xbuf.enable)={self.vdd}
* r5 as the ring drives it in the unkicked cycle
v_r5 r5 0 pwl({points})
xbuf r5 oe run clk_out clk_lag vdd 0 outbuf
* a kit buffer on clk_lag for the lag sampler's receiver
xlag clk_lag 0 0 vdd vdd lag_load sky130_fd_sc_hd__buf_2
* the kit's clkbuf_16 with 200 fF on its output
xload clk_out 0 0 vdd vdd load_out sky130_fd_sc_hd__clkbuf_16
c_load load_out 0 {BUFFER_LOAD}
"""
        probes = {net: (f"v({net})" if net in ("r5", "clk_out") else f"v(xbuf.{net})")
                  for net in {net for pair in BUFFER_STAGES for net in pair}}
        timing = self.stage_timing("buffer_timing", deck, probes, BUFFER_STAGES, shifted[-1], 1e-12, START_DELAY)
        held = fixed + f"* the held enable high, as in lock\nv_enable enable 0 dc {self.vdd}\n"
        stages_noise = self.stage_noise("buffer_noise", "outbuf", held, timing)
        delay = sum(value[0] for value in stages_noise.values())
        variance = sum(value[4] for value in stages_noise.values())
        flicker = sum(value[5] for value in stages_noise.values())
        say(f"r5 to clk_out: {delay * 1e12:.1f} ps, white {math.sqrt(variance) * 1e15:.0f} fs rms an edge")
        return delay, variance, flicker


def jitter_budget(header, netlist, work, ratio=RATIO, slope=DEFAULT_SLOPE):
    """Jitter of clk_out from 10 kHz to 25 MHz by source, ps rms, over every clk_out edge.

    The figures are an estimate from simulated sensitivities and device noise: ngspice devices are
    silent in transient, so the ring's impulse sensitivity comes from small charge kicks and the
    sources from .noise at the cycle's bias points, with a thermal noise generator on each kit
    resistor whose model leaves it out. The injection, the FTL (linearized about its own sampled
    jitter) and the hold between injections are applied to each source. Returns a dict with
    jitter_rms_ps, sources (ps rms each), figures (the measured parameters), the phase-noise curves
    by source (dBc/Hz against offset) and the CPU minutes of the run.

    Left out: the injection array's own noise, the reference chain's noise on the early sampler's
    decisions, the alignment loop (held by its dead band), and the bias rails' noise on the chain's
    delay, which adds coherently to the bias term about s times the chain's delay over a reference
    period (6 % at tt).
    """
    if not 0 < slope < 2:
        raise ValueError(f"the injection slope must lie between 0 and 2, not {slope}")
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    started_self = resource.getrusage(resource.RUSAGE_SELF)
    wall = clock.time()
    budget = Budget(header, netlist, work, ratio)
    figures = budget.figures

    # add the kit resistors' thermal noise
    budget.thermal_generators()

    # find the operating code
    band, fine, f0, lsb, gains = budget.operating_code()
    figures.update(band=band, fine=fine, f_ring_mhz=f0 / 1e6, fine_lsb_pct=lsb * 100,
                   gain_pbias_mhz_per_mv=gains["pbias"] / 1e9, gain_nbias_mhz_per_mv=gains["nbias"] / 1e9)

    # measure the impulse sensitivity
    isf, points, slopes, r5_cycle = budget.impulse_sensitivity(band, fine, f0)
    grid = np.arange(PHASE_GRID) / PHASE_GRID
    phases = np.arange(NOISE_PHASES) / NOISE_PHASES
    gamma = np.array([periodic_resample(*isf[node], grid) for node in RING_NODES])

    # read the device noise at the cycle's bias points
    noise_frequency, white, flicker = budget.ring_noise(points)
    white_grid = np.array([periodic_resample(phases, row, grid) for row in white])
    flicker_grid = np.stack([np.column_stack([periodic_resample(phases, column, grid) for column in node.T])
                             for node in flicker])
    rising = np.array([periodic_resample(phases, slopes[node], grid) > 0 for node in RING_NODES])
    ring_white, ring_flicker = ring_frequency_noise(gamma, white_grid, flicker_grid, rising)
    figures["ring_white_per_hz"] = ring_white

    # measure the bias DAC's noise, with and without the generators, and the fine pole
    bias_frequency, bias_psd = budget.bias_noise(band, fine, f0, gains)
    kit_frequency, kit_psd = budget.bias_noise(band, fine, f0, gains, kit_models=True)
    pole = budget.fine_pole(band, fine)
    figures["fine_pole_mhz"] = pole / 1e6

    # time the reference chain and the output buffer
    rails = {rail: float(np.mean(points[rail])) for rail in ("pbias", "nbias")}
    paths, _ = budget.reference_chain(rails)
    figures.update(refx_delay_ns=paths["refx"][0] * 1e9, refs_delay_ns=paths["refs"][0] * 1e9)
    buffer_delay, buffer_variance, buffer_flicker = budget.output_buffer(*r5_cycle)
    figures["buffer_delay_ps"] = buffer_delay * 1e12

    # spectra of the free-running ring by source, with their aliases
    f = offset_grid()
    sampler = np.geomspace(SAMPLER_LOW, F_REF / 2, SAMPLER_POINTS)
    stage_frequency = budget.stage_frequency
    _, refx_variance, refx_flicker = paths["refx"]
    frequency_sources = {
        "bias": (lambda x: log_interpolate(x, bias_frequency, bias_psd), 0.0),
        "ring": (lambda x: tabulated(x, noise_frequency, ring_flicker), ring_white),
        "quantization": (lambda x: quantization_spectrum(x, lsb, pole), 0.0),
    }
    folded = {name: aliased(f, *source) for name, source in frequency_sources.items()}
    folded_sampler = {name: aliased(sampler, *source) for name, source in frequency_sources.items()}
    chain = edge_train_spectrum(refx_variance, tabulated(f, stage_frequency, refx_flicker), F_REF)
    chain_sampler = edge_train_spectrum(refx_variance, tabulated(sampler, stage_frequency, refx_flicker), F_REF)

    # settle the FTL on the jitter its early sampler reads
    def sampled(loop):
        total = np.abs(loop.sampled_transfers(sampler)[1]) ** 2 * chain_sampler
        return total + sum(loop.sampled(sampler, *pair) for pair in folded_sampler.values())

    loop, sigma, residue = settle_bang_bang(sampler, sampled, lsb / 256, slope, FTL_DELAY, pole)
    figures.update(early_sigma_ps=sigma * 1e12, ftl_gain_per_s=loop.gain)
    say(f"FTL: x at the early sampler {sigma * 1e12:.2f} ps rms, bang-bang gain {loop.gain:.4g} /s of frequency a second")

    # sum the excess time at clk_out by source
    spectra = {name: loop.every_edge(f, *folded[name]) for name in frequency_sources}
    spectra["chain"] = np.abs(loop.reference_transfer(f)) ** 2 * chain
    spectra["ftl"] = np.abs(loop.dither_transfer(f)) ** 2 * residue
    spectra["output_buffer"] = edge_train_spectrum(buffer_variance, tabulated(f, stage_frequency, buffer_flicker), f0)
    sources = {name: integrated_rms(f, spectra[name]) * 1e12 for name in SOURCES}
    total = math.sqrt(sum(value ** 2 for value in sources.values()))

    # split the ring and chain, and show what each correction moved
    open_loop = InjectionLoop(slope, 0.0, FTL_DELAY, pole)
    figures["jitter_ring_white_ps"] = integrated_rms(f, loop.every_edge(f, *aliased(f, lambda x: 0 * x, ring_white))) * 1e12
    figures["jitter_ring_flicker_ps"] = integrated_rms(f, loop.every_edge(f, *aliased(f, frequency_sources["ring"][0]))) * 1e12
    figures["jitter_chain_white_ps"] = integrated_rms(f, np.abs(loop.reference_transfer(f)) ** 2 * 2 * refx_variance / F_REF) * 1e12
    figures["refx_edge_white_fs"] = math.sqrt(refx_variance) * 1e15
    figures["jitter_bias_kit_models_ps"] = integrated_rms(
        f, loop.every_edge(f, *aliased(f, lambda x: log_interpolate(x, kit_frequency, kit_psd)))) * 1e12
    without_ftl = {name: open_loop.every_edge(f, *folded[name]) for name in frequency_sources}
    without_ftl["chain"] = np.abs(open_loop.reference_transfer(f)) ** 2 * chain
    figures["jitter_without_ftl_ps"] = math.sqrt(sum(integrated_rms(f, value) ** 2 for value in without_ftl.values())
                                                 + sources["output_buffer"] ** 2 * 1e-24) * 1e12
    h_osc = np.abs(h_oscillator(f, slope)) ** 2
    before = [integrated_rms(f, excess_time(source(f) + white_level, f) * h_osc) for source, white_level in frequency_sources.values()]
    before.append(integrated_rms(f, np.abs(h_reference(f, slope)) ** 2 * chain))
    figures["jitter_edge_before_injection_ps"] = math.sqrt(sum(value ** 2 for value in before)
                                                           + sources["output_buffer"] ** 2 * 1e-24) * 1e12
    for row, node in enumerate(RING_NODES):
        part = slice(row, row + 1)
        node_white, node_flicker = ring_frequency_noise(gamma[part], white_grid[part], flicker_grid[part], rising[part])
        node_spectrum = loop.every_edge(f, *aliased(f, lambda x: tabulated(x, noise_frequency, node_flicker), node_white))
        figures[f"jitter_ring_{node}_ps"] = integrated_rms(f, node_spectrum) * 1e12

    # collect the phase-noise curves
    curves = {"offset_hz": f, "ring_free_running": phase_noise_dbc(folded["ring"][0], f0)}
    curves.update({name: phase_noise_dbc(np.maximum(spectra[name], 1e-60), f0) for name in SOURCES})
    curves["total"] = phase_noise_dbc(sum(spectra.values()), f0)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime) / 60
    itself = resource.getrusage(resource.RUSAGE_SELF)
    cpu += (itself.ru_utime + itself.ru_stime - started_self.ru_utime - started_self.ru_stime) / 60
    say(f"{budget.runs} analyses, {cpu:.2f} CPU minutes, {(clock.time() - wall) / 60:.2f} minutes of wall time")
    figures.update(slope=slope, ratio=ratio, analyses=budget.runs)
    return {"jitter_rms_ps": total, "sources": sources, "figures": figures, "curves": curves,
            "cpu_minutes": cpu, "note": ESTIMATE}


def write_curves(curves, path):
    names = list(curves)
    table = np.column_stack([curves[name] for name in names])
    np.savetxt(path, table, delimiter=",", header=",".join(names), comments="", fmt="%.6e")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter budget of clk_out, " + ESTIMATE)
    parser.add_argument("--ratio", type=int, default=RATIO)
    parser.add_argument("--slope", type=float, default=DEFAULT_SLOPE)
    parser.add_argument("--plot", action="append", default=[],
                        help="a further copy of the phase-noise plot, which is always written in the work folder")
    parser.add_argument("--command", default=" ".join(["python3 -m molinj.noise"] + sys.argv[1:]),
                        help="the command named on the plot")
    args = parser.parse_args(argv)
    try:
        header, netlist = ngspice.signoff_paths()
        work = ngspice.work_dir("build/work/noise")
        say(f"header {header}, netlist {netlist}, work {work}")
        say(ESTIMATE)
        result = jitter_budget(header, netlist, work, args.ratio, args.slope)
    except (ngspice.SimulationError, ValueError, OSError) as failure:
        print(f"noise: error: {failure}", file=sys.stderr, flush=True)
        return 1

    # report by source
    print(f"jitter_rms_ps = {result['jitter_rms_ps']:.4f}")
    for name, value in result["sources"].items():
        print(f"jitter_{name}_ps = {value:.4f}")
    print(f"noise_cpu_minutes = {result['cpu_minutes']:.2f}")
    for name, value in result["figures"].items():
        say(f"{name} = {value:.6g}")
    say("these figures are " + ESTIMATE)

    # plot the curves
    table = Path(work) / "phase_noise.csv"
    write_curves(result["curves"], table)
    corner = os.environ.get("SIGNOFF_CORNER") or Path(header).stem
    title = (f"clk_out at {result['figures']['f_ring_mhz']:.0f} MHz, {corner}, schematic, slope {args.slope:g}:"
             f" {result['jitter_rms_ps']:.2f} ps rms over every edge (estimate)")
    for plot in [Path(work) / "phase_noise.png"] + [Path(path) for path in args.plot]:
        command = [sys.executable, str(ROOT / "scripts" / "plot_noise.py"), str(table), str(plot),
                   "--title", title, "--command", args.command]
        if subprocess.run(command).returncode != 0:
            print("noise: error: the phase-noise plot failed", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
