#!/usr/bin/env python3
"""Fine DAC dither bench."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import ngspice  # noqa: E402

T_REF = 20e-9
CARRIES = (15, 31, 47)
DEFAULT_BAND = 9
# Each carry k/k+1 is run at one fraction on either side, words k + 182/256 and k + 1 + 182/256. From
# reset the second visits code k only at cycles 9 and 47, after 38 cycles on k+1 and above, as the
# loop's word 32.71 does at ff, N = 15.
WORD_FRACTIONS = ((0, 182), (1, 182))
DITHER_CYCLES = 60
# The poles are fitted to a step of bit 1 alone, from code k+1 to k+3, 30 cycles long.
STEP_CYCLES = 30
# The fine filter and diode start at the sequence's mean level, as the loop leaves them, and the
# excursion and the mean are taken from SKIP_CYCLES on.
SKIP_CYCLES = 4
CODE_START = 10e-9
CODE_EDGE = 100e-12
STEP = 50e-12
GRID = 100e-12
STATIC_STEP_LIMIT = 0.5
# fitted poles, the fine filter's and the fine diode's
POLE_BOUNDS = [(30e-9, 2e-6), (0.5e-9, 50e-9)]
BENCH_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__buf_2"]


def say(text):
    print(f"dither: {text}", file=sys.stderr, flush=True)


def supply_voltage(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ngspice.SimulationError("the header sets no .param vdd")
    return float(match.group(1))


def modulator_codes(word, cycles):
    """Fine codes of the delta-sigma modulator from reset, one a reference cycle.

    The same equations as the RTL modulator: MASH 1-1 on the 8-bit fraction, the first stage alone at
    whole codes 0 and 62, and the code held at a zero fraction or whole code 63."""
    if not 0 <= word < 1 << 14:
        raise ValueError(f"word {word} is outside 14 bits")
    whole, fraction = word >> 8, word & 255
    first = second = 128
    carry_held = 0
    fine = whole
    codes = []
    for _ in range(cycles):
        codes.append(fine)
        first_sum = first + fraction
        first_carry, first_residue = first_sum >> 8, first_sum & 255
        second_sum = second + first_residue
        second_carry, second_residue = second_sum >> 8, second_sum & 255
        hold = fraction == 0 or whole == 63
        edge_code = whole in (0, 62)
        if hold:
            fine = whole
        elif edge_code:
            fine = whole + first_carry
        else:
            fine = (whole + first_carry + second_carry - carry_held) & 63
        if not hold:
            first = first_residue
            if not edge_code:
                second = second_residue
                carry_held = second_carry
    return codes


def carry_words(carry):
    return [((carry + offset) << 8) + fraction for offset, fraction in WORD_FRACTIONS]


def mean_step(levels):
    """Mean static step per code over a dict of code to level, signed."""
    codes = sorted(levels)
    if len(codes) < 2:
        raise ValueError("fewer than two static codes")
    step = (levels[codes[-1]] - levels[codes[0]]) / (codes[-1] - codes[0])
    if not abs(step) > 0 or not np.isfinite(step):
        raise ValueError(f"the static codes {codes[0]} to {codes[-1]} give no step")
    steps = np.diff([levels[code] for code in codes]) / np.diff(codes)
    if np.any(np.sign(steps) != np.sign(step)):
        raise ValueError("the static levels are not monotonic in the code")
    return step


def step_errors(values):
    """Each code step of a full sweep against the mean step, in mean steps."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError("the sweep needs three or more finite levels")
    steps = np.diff(values)
    mean = steps.mean()
    if not abs(mean) > 0:
        raise ValueError("the sweep gives no mean step")
    return steps / mean - 1


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values, key=abs)


def start_level(codes, levels):
    """Mean static level of a code sequence, where the loop leaves the fine filter."""
    return float(np.mean([levels[code] for code in codes]))


def ideal_response(grid, codes, levels, poles, shift=0.0, start=None):
    """Two real poles driven by each code's static level, plus shift, from its code edge, both starting
    at start, by default the sequence's mean level."""
    slow, fast = poles
    if start is None:
        start = start_level(codes, levels)
    index = np.clip(np.floor((grid - CODE_START) / T_REF).astype(int), 0, len(codes) - 1)
    response = np.array([levels[code] for code in codes])[index] - start + shift
    for tau in (fast, slow):
        decay = np.exp(-GRID / tau)
        response = signal.lfilter([0, 1 - decay], [1, -decay], response)
    return response + start


def resample(time, trace, cycles):
    stop = CODE_START + cycles * T_REF
    if len(time) < 10 or time[-1] < stop - GRID:
        raise ngspice.SimulationError(f"the record ends at {time[-1]:.4e} s, before {stop:.4e} s")
    grid = np.arange(0.0, stop, GRID)
    return grid, np.interp(grid, time, trace)


def fit_poles(time, filtered, low, high, cycles):
    """The fine path's two poles from pfinef's step from the settled level low to the static level high."""
    if not abs(high - low) > 0:
        raise ValueError("the step has no height")
    grid, trace = resample(time, filtered, cycles)
    levels = {0: low, 1: high}
    codes = [0] + [1] * (cycles - 1)

    def misfit(logs):
        return float(np.mean((trace - ideal_response(grid, codes, levels, np.exp(logs), start=low)) ** 2))

    fit = optimize.minimize(misfit, np.log([200e-9, 10e-9]), method="Nelder-Mead", bounds=np.log(POLE_BOUNDS),
                            options={"xatol": 1e-4, "fatol": 1e-18, "maxiter": 600})
    if not fit.success:
        raise ValueError(f"the pole fit did not converge: {fit.message}")
    return tuple(np.exp(fit.x))


def dither_figures(time, filtered, codes, levels, poles):
    """The residual's largest excursion and the steady shift of the drive, the dithered DAC's mean
    error, by least squares, both in codes of the static step's sign."""
    missing = sorted(set(codes) - set(levels))
    if missing:
        raise ValueError(f"no static level for codes {missing}")
    step = mean_step({code: levels[code] for code in sorted(set(codes))})
    grid, trace = resample(time, filtered, len(codes))
    window = grid >= CODE_START + SKIP_CYCLES * T_REF
    base = (trace - ideal_response(grid, codes, levels, poles))[window]
    unit = (ideal_response(grid, codes, levels, poles, shift=1.0) - ideal_response(grid, codes, levels, poles))[window]
    shift = float(np.dot(base, unit) / np.dot(unit, unit))
    left = base - shift * unit
    excursion = float(left[np.argmax(np.abs(left))] / step)
    mean = shift / step
    if not (np.isfinite(excursion) and np.isfinite(mean)):
        raise ValueError("the dither figures are not finite")
    return excursion, mean


class Bench:
    """Bias DAC loaded by the stopped ring, the fine code held or driven by a code sequence."""

    def __init__(self, header, netlists, work, band):
        self.header = Path(header).resolve()
        self.netlists = [Path(path).resolve() for path in netlists]
        self.work = Path(work)
        self.band = band
        self.vdd = supply_voltage(self.header.read_text())
        text = "\n".join(path.read_text() for path in self.netlists)
        for cell in ("ring", "biasdac"):
            if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
                raise ngspice.SimulationError(f"no netlist defines .subckt {cell}")
        missing = [cell for cell in BENCH_CELLS
                   if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
        self.kit = ngspice.kit_cells(missing) if missing else ""

    def fine_source(self, bit, codes):
        """PWL level of one fine bit for a sequence of codes, one a reference cycle from CODE_START."""
        level = [self.vdd * ((code >> bit) & 1) for code in codes]
        points = [f"0 {level[0]}"]
        for k in range(1, len(codes)):
            if level[k] != level[k - 1]:
                edge = CODE_START + k * T_REF
                points += [f"{edge:.4e} {level[k - 1]}", f"{edge + CODE_EDGE:.4e} {level[k]}"]
        return f"pwl({' '.join(points)})"

    def circuit(self, title, sources):
        lines = [title, f".include {self.header}"] + [f".include {path}" for path in self.netlists]
        lines += [self.kit, "* supply", f"vsupply vdd 0 {self.vdd}", "",
                  "* band code and control", "xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1"]
        band_nets = ["hi" if (self.band >> k) & 1 else "lo" for k in range(4)]

        # drive each fine bit through a kit buffer behind 1 kohm
        lines.append("* fine code")
        for bit in range(6):
            lines += [f"v_fine{bit} fine{bit}_src 0 {sources[bit]}",
                      f"r_fine{bit} fine{bit}_src fine{bit}_in 1k",
                      f"x_fine{bit} fine{bit}_in 0 0 vdd vdd fine{bit} sky130_fd_sc_hd__buf_2"]

        # Hold the ring stopped, so that its starving gates load pbias and nbias without the 30 ps
        # steps a running ring needs.
        lines += ["* bias and stopped ring", "xrun lo 0 0 vdd vdd run sky130_fd_sc_hd__buf_2",
                  f"xbias {' '.join(band_nets)} {' '.join(f'fine{k}' for k in range(6))} lo lo pbias nbias vdd 0 biasdac",
                  "xring run r1 r2 r3 r4 r5 pbias nbias vdd 0 ring"]
        return lines

    def static_levels(self, codes, name):
        """pfinef and the nbias diode's current at each code, from operating points in one session."""
        lines = self.circuit(name, ["dc 0"] * 6)
        lines += [".control", "set num_threads=1", "option klu"]
        for code in codes:
            lines += [f"alter v_fine{bit} dc={self.vdd * ((code >> bit) & 1)}" for bit in range(6)]
            lines += ["op", "let current = @m.xbias.xnbias.msky130_fd_pr__nfet_01v8[id]",
                      f"echo static {code} $&v(xbias.pfinef) $&current", "destroy all"]
        lines += ["quit", ".endc", ".end", ""]
        say(f"running {name}, {len(codes)} operating points")
        log = ngspice.run("\n".join(lines), self.work, name)
        found = {}
        for match in re.finditer(r"^static (\d+) (\S+) (\S+)\s*$", log, re.MULTILINE):
            found[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
        if sorted(found) != sorted(codes):
            raise ngspice.SimulationError(f"{name}: {len(found)} of {len(codes)} operating points in the log")
        return found

    def transient(self, name, codes, start=None):
        lines = self.circuit(name, [self.fine_source(bit, codes) for bit in range(6)])
        if start is not None:
            lines.append(f".ic v(xbias.pfinef)={start:.6f} v(xbias.pfine)={start:.6f}")
        stop = CODE_START + len(codes) * T_REF
        lines += [".control", "set num_threads=1", "option method=trap klu reltol=1e-4",
                  f"tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}", f"wrdata {name}.dat v(xbias.pfinef)", "quit",
                  ".endc", ".end", ""]
        ngspice.run("\n".join(lines), self.work, name)
        time, (filtered,) = ngspice.read_wrdata(self.work / f"{name}.dat", 1)
        return time, filtered

    def poles(self, low, high, levels):
        """Fit the fine path's poles to a step of bit 1 alone from the settled code low."""
        name = f"step_{low}_{high}"
        say(f"running {name}")
        time, filtered = self.transient(name, [low] + [high] * (STEP_CYCLES - 1))
        poles = fit_poles(time, filtered, levels[low], levels[high], STEP_CYCLES)
        say(f"codes {low} to {high}: poles {poles[0] * 1e9:.1f} and {poles[1] * 1e9:.2f} ns")
        return poles

    def dither(self, word, levels, poles):
        codes = modulator_codes(word, DITHER_CYCLES)
        name = f"dither_{word >> 8}_{word & 255:03d}"
        say(f"running {name}, word {word / 256:.4f}, codes {min(codes)} to {max(codes)}")
        time, filtered = self.transient(name, codes, start_level(codes, levels))
        excursion, mean = dither_figures(time, filtered, codes, levels, poles)
        say(f"word {word / 256:.4f}: excursion {excursion:+.3f} codes, mean error {mean:+.3f} codes")
        return excursion, mean


def cpu_minutes(started):
    ended = os.times()
    return (ended.children_user + ended.children_system - started.children_user - started.children_system) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25C_1v80", help="corner, for a header at build/header_CORNER.spice")
    parser.add_argument("--header", help="corner header, default build/header_CORNER.spice")
    parser.add_argument("--netlist", action="append", help="cell netlist (repeat)")
    parser.add_argument("--work", help="run folder")
    parser.add_argument("--band", type=int, default=DEFAULT_BAND)
    parser.add_argument("--static-only", action="store_true", help="run the static sweep alone")
    args = parser.parse_args()

    header = Path(args.header or ROOT / f"build/header_{args.corner}.spice")
    netlists = args.netlist or [str(ROOT / "spice/biasdac.spice"), str(ROOT / "spice/ring.spice")]
    work = Path(args.work or ROOT / f"build/sim/dither_{args.corner}")
    started = os.times()
    figures = {}
    try:
        if not header.is_file():
            raise ngspice.SimulationError(f"no corner header at {header}")
        bench = Bench(header, netlists, work, args.band)
        say(f"corner {args.corner}, band {args.band}, header {header}")

        # sweep every code
        static = bench.static_levels(list(range(64)), f"static_band{args.band:02d}")
        currents = [static[code][1] for code in range(64)]
        errors = step_errors(currents)
        figures["fine_step_nbias_na"] = (currents[-1] - currents[0]) / 63 * 1e9
        figures["fine_step_error_lsb"] = worst(errors)
        say(f"band {args.band}: mean step {figures['fine_step_nbias_na']:.3f} nA in the nbias diode (6 Iu),"
            f" worst step {figures['fine_step_error_lsb']:+.3f}"
            f" LSB at code {int(np.argmax(np.abs(errors))) + 1}")
        say(f"static sweep: {cpu_minutes(started):.2f} CPU minutes")

        # run each carry's two words
        if not args.static_only:
            levels = {code: static[code][0] for code in range(64)}
            for carry in CARRIES:
                poles = bench.poles(carry + 1, carry + 3, levels)
                results = [bench.dither(word, levels, poles) for word in carry_words(carry)]
                figures[f"dither_excursion_{carry}"] = worst(excursion for excursion, _ in results)
                figures[f"dither_error_{carry}"] = worst(mean for _, mean in results)
                say(f"after carry {carry}/{carry + 1}: {cpu_minutes(started):.2f} CPU minutes")
    except (ngspice.SimulationError, ValueError, OSError) as failure:
        print(f"dither: {failure}", file=sys.stderr)
        return 1
    say(f"ngspice used {cpu_minutes(started):.2f} CPU minutes")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if abs(figures["fine_step_error_lsb"]) > STATIC_STEP_LIMIT:
        say(f"a code step is off the mean step by more than {STATIC_STEP_LIMIT} LSB")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
