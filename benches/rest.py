#!/usr/bin/env python3
"""FTL rest bench."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dither  # noqa: E402
import loop  # noqa: E402
from molinj import measure, model, ngspice  # noqa: E402

F_REF = loop.F_REF
T_REF = loop.T_REF
CYCLES = 40
# phase over the last 10 cycles, the spur and the lock over the last 20
PHASE_CYCLES = 10
SPUR_CYCLES = 20
# Largest time step, in steps an output period. At 40 (33 ps at N = 15) the ring runs slow enough
# that the injection moves the phase by over 100 ps, and halving 130 (10.3 ps) still moved the phase
# by 12 ps and the spur by 1.3 dB at tt. A round step such as 10 or 8 ps stopped ngspice on a time
# step too small at a reference ramp's corner, so the step is a whole fraction of the period.
STEPS_PER_PERIOD = int(os.environ.get("REST_STEPS", "260"))
# the fine code moves this long after each reference edge, as the logic's refc path gives it
CODE_DELAY = 1e-9
# the search's first guess of the margin's slope (tt, N = 15, development runs), its largest move and
# the bracket it stops at, in fine codes
PHASE_SLOPE = -80e-12
MAX_MOVE = 2.0
BRACKET = 0.25
MAX_RUNS = 7
# settled cycles hold N output edges and a phase within this of their mean, as the lock rows count them
SETTLE_TOLERANCE = 25e-12


def say(text):
    print(f"rest: {text}", file=sys.stderr, flush=True)


@dataclass
class Run:
    word: int
    early: list
    lag: list
    phase: float
    spur: float
    settled: int
    margin: float
    advance: float

    @property
    def side(self):
        """1 when early read 1 over every judged cycle, 0 when it read 0, None when it moved."""
        if all(self.early):
            return 1
        if not any(self.early):
            return 0
        return None


class RestBench(loop.Bench):
    """The core from static codes, the fine code from the modulator, the FTL open."""

    def __init__(self, ratio, work, steps=STEPS_PER_PERIOD):
        super().__init__(ratio, work)
        self.step = self.t_out / steps

    def fine_codes(self, word, edges):
        codes = dither.modulator_codes(word, len(edges) + 1)
        lines = []
        for bit in range(6):
            levels = [(code >> bit) & 1 for code in codes]
            lines.append(self.driven(f"fine{bit}", [edge + CODE_DELAY for edge in edges], levels))
        return "\n".join(lines)

    def deck(self, band, word, voltages, trim, strength, name):
        edges = [loop.FIRST_EDGE + k * T_REF for k in range(CYCLES + 2)]
        codes = self.static_codes(band, strength, 0)
        codes.update(zip([f"dly{k}" for k in range(5)], loop.bits(trim, 5)))
        parts = [self.preamble("molinj FTL rest, the fine code from the modulator"), self.ties(codes),
                 self.fine_codes(word, edges), self.reference(edges),
                 self.core([f"fine{k}" for k in range(6)], [f"dly{k}" for k in range(5)]), self.release(),
                 ".ic " + " ".join(f"{node}={value:.6f}" for node, value in zip(loop.FINE_NODES, voltages))]
        stop = edges[CYCLES] + 0.6 * T_REF
        vectors = ["v(ref_pin)", "v(clk_out)", "v(early)", "v(lag)", "v(xcore.r5)", "v(xcore.refs)"]
        # Save only the traces read, because at 260 steps a period every node's trace took 3.3 GB.
        parts.append("\n".join([
            ".save " + " ".join(vectors),
            ".control",
            "set num_threads=1",
            f"option method={loop.METHOD} {loop.SOLVER}",
            f"tran {self.step:.4e} {stop:.4e} 0 {self.step:.4e}",
            f"wrdata {name}.dat {' '.join(vectors)}",
            "quit",
            ".endc",
            ".end",
            "",
        ]))
        return "\n".join(parts), vectors

    def preset_run(self, band, word, voltages, trim, strength, name):
        deck, vectors = self.deck(band, word, voltages, trim, strength, name)
        say(f"running {name} at word {word / 256:.4f}")
        ngspice.run(deck, self.work, name)
        time, (ref, clk, early, lag, r5, refs) = self.edges(name, len(vectors))
        (self.work / f"{name}.dat").unlink()
        self.check_start(time, r5)
        return judge(time, ref, clk, early, lag, r5, refs, self.vdd, self.ratio, self.f_out, word)


def judge(time, ref, clk, early, lag, r5, refs, vdd, ratio, f_out, word):
    """Early and lag over the last cycles, phase, spur, settled cycles and r5's margin after refs."""
    ref_edges = measure.rising_edges(time, ref, vdd)
    ref_edges = ref_edges[ref_edges > loop.GO_TIME]
    if len(ref_edges) < CYCLES + 1:
        raise ngspice.SimulationError(f"only {len(ref_edges)} reference edges in the record")
    cycles = ref_edges[1:CYCLES + 1]
    out_edges = measure.rising_edges(time, clk, vdd)
    phase = measure.phase_error(cycles, out_edges, CYCLES - PHASE_CYCLES - 1, CYCLES - 1)
    settled = measure.settled_cycles(cycles, out_edges, ratio, (CYCLES - SPUR_CYCLES - 1, CYCLES - 1),
                                     SETTLE_TOLERANCE)
    spur = measure.reference_spur(time, clk, F_REF, f_out, ref_edges[CYCLES - SPUR_CYCLES], ref_edges[CYCLES])

    # early as the flop holds it half a reference cycle after each judged edge
    judged = ref_edges[CYCLES - PHASE_CYCLES + 1:CYCLES + 1]
    readings = [int(np.interp(edge + T_REF / 2, time, early) > vdd / 2) for edge in judged]
    lags = [int(np.interp(edge + T_REF / 2, time, lag) > vdd / 2) for edge in judged]

    # r5 against refs at each judged edge, the sampler's own offset left out
    r5_edges = measure.rising_edges(time, r5, vdd)
    refs_edges = measure.rising_edges(time, refs, vdd)
    margins = []
    for edge in judged:
        sample = measure.first_edge_after(refs_edges, edge, "refs")
        nearest = r5_edges[np.argmin(np.abs(r5_edges - sample))]
        margins.append(nearest - sample)
    return Run(word, readings, lags, phase, spur, settled, float(np.mean(margins)),
               injection_advance(r5_edges, ref_edges[CYCLES - SPUR_CYCLES:CYCLES + 1], ratio))


def injection_advance(r5_edges, ref_edges, ratio):
    """Mean advance the injection gives r5 each reference cycle, against the ring's own period.

    The first two r5 periods after each reference edge hold the injection; the others stand for the
    free-running period, so the advance is N of them less the reference period. It is positive
    where the ring free-runs below N x 50 MHz. Cycles with another count than N are left out."""
    advances = []
    for start, stop in zip(ref_edges[:-1], ref_edges[1:]):
        edges = r5_edges[(r5_edges > start) & (r5_edges <= stop)]
        if len(edges) != ratio:
            continue
        following = r5_edges[r5_edges > stop]
        if len(following) == 0:
            raise ValueError("no r5 edge after the last judged reference edge")
        periods = np.diff(np.append(edges, following[0]))
        advances.append(ratio * np.mean(periods[2:]) - (stop - start))
    if not advances:
        raise ValueError(f"no judged reference cycle holds {ratio} r5 edges")
    return float(np.mean(advances))


def report(run, tag):
    say(f"word {run.word / 256:.4f}: early {''.join(map(str, run.early))}, lag {''.join(map(str, run.lag))},"
        f" phase {run.phase * 1e12:+.1f} ps, r5 after refs {run.margin * 1e12:+.1f} ps,"
        f" advance {run.advance * 1e12:+.1f} ps, spur {run.spur:.2f} dBc, {run.settled} settled")
    figures = {"word": f"{run.word / 256:.4f}", "early_ones": sum(run.early), "lag_ones": sum(run.lag),
               "phase_error_ps": f"{run.phase * 1e12:.2f}", "r5_after_refs_ps": f"{run.margin * 1e12:.2f}",
               "injection_advance_ps": f"{run.advance * 1e12:.2f}", "ref_spur_dbc": f"{run.spur:.2f}",
               "settled_cycles": run.settled}
    print("\n".join(f"{tag}_{name} = {value}" for name, value in figures.items()), flush=True)


def next_words(runs, instant):
    """The next round's preset words, none once early reads both ways within BRACKET of each other.

    A round aims a pair of words BRACKET apart at the word where r5 trails refs by the early flop's
    instant, from the slope of the margin over the runs nearest it (PHASE_SLOPE before there are
    two), and bisects once early has read both ways."""
    if any(run.side is None for run in runs):
        moved = next(run for run in runs if run.side is None)
        raise ngspice.SimulationError(f"early moved over the judged cycles at word {moved.word / 256:.4f}")
    fast = [run.word for run in runs if run.side == 1]
    slow = [run.word for run in runs if run.side == 0]
    if fast and slow:
        low, high = max(slow), min(fast)
        if high <= low:
            raise ngspice.SimulationError(f"early reads 1 at word {high / 256:.4f} but 0 at {low / 256:.4f}")
        return [] if high - low <= BRACKET * 256 else [(low + high) // 2]
    nearest = sorted(runs, key=lambda run: abs(run.margin - instant))[:2]
    slope = PHASE_SLOPE / 256
    if len(nearest) == 2 and nearest[0].word != nearest[1].word:
        measured = (nearest[0].margin - nearest[1].margin) / (nearest[0].word - nearest[1].word)
        if measured < 0:
            slope = measured
    step = float(np.clip((instant - nearest[0].margin) / slope, -MAX_MOVE * 256, MAX_MOVE * 256))
    centre = round(nearest[0].word + step)
    return [centre - round(BRACKET * 128), centre + round(BRACKET * 128)]


def zero_advance_word(blocks, band, word, ratio, f_out):
    """The word at which the ring free-runs at N x 50 MHz, from two static points at the bench's step.

    The calibrated word comes from static points at 40 steps an output period, at which the ring
    reads slow, so the word is taken again at the bench's own step from the two codes below it."""
    blocks.steps_per_period = STEPS_PER_PERIOD
    high_code = min(word >> 8, 63)
    low_code = max(high_code - 2, 0)
    try:
        low = blocks.point(band, low_code, ratio, f_out)
        high = blocks.point(band, high_code, ratio, f_out)
    finally:
        blocks.close()
    gain = math.log(high.frequency / low.frequency) / (high_code - low_code)
    if not gain > 0:
        raise ngspice.SimulationError(f"band {band}: the ring does not speed up from code {low_code} to {high_code}")
    code = low_code + math.log(f_out / low.frequency) / gain
    say(f"band {band}: {low.frequency / 1e6:.3f} MHz at code {low_code}, {high.frequency / 1e6:.3f} MHz at"
        f" {high_code}, so {f_out / 1e6:.1f} MHz at {code:.3f}")
    return int(np.clip(round(code * 256), 0, 63 * 256))


def rest_pair(runs):
    """The runs nearest the balance on each side: the highest word early reads 0 at, the lowest it reads 1 at."""
    fast = [run for run in runs if run.side == 1]
    slow = [run for run in runs if run.side == 0]
    if not fast or not slow:
        raise ngspice.SimulationError("the preset words did not put early on both sides")
    return max(slow, key=lambda run: run.word), min(fast, key=lambda run: run.word)


def rest_figures(low, high):
    """The FTL's rest between the two runs: the worse spur of the pair, the mean phase and the fewer settled cycles."""
    return {
        "rest_word_low": f"{low.word / 256:.4f}",
        "rest_word_high": f"{high.word / 256:.4f}",
        "rest_phase_error_ps": f"{(low.phase + high.phase) / 2 * 1e12:.2f}",
        "rest_injection_advance_ps": f"{(low.advance + high.advance) / 2 * 1e12:.2f}",
        "rest_settled_cycles": min(low.settled, high.settled),
        "ref_spur_dbc": f"{max(low.spur, high.spur):.2f}",
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", help="band,word,trim to start from instead of the model's calibration")
    parser.add_argument("--words", default=os.environ.get("REST_WORDS"),
                        help="comma-separated preset words to run side by side, no search (or REST_WORDS)")
    args = parser.parse_args()
    jobs = int(os.environ.get("REST_JOBS", "1"))
    ratio = round(float(os.environ.get("SIGNOFF_RATIO", "15")))
    started = model.cpu_seconds()
    try:
        bench = RestBench(ratio, ngspice.work_dir())
        blocks = model.Blocks(bench, loop.injection_module(), bench.work, loop.FIRST_EDGE, loop.GO_TIME,
                              loop.LOCK_CORRECTION, (loop.BAND_ZERO_HZ, loop.BAND_STEP))
        if args.codes:
            band, word, trim = args.codes.split(",")
            band, word, trim = int(band), round(float(word) * 256), int(trim)
            say(f"codes given: band {band}, word {word / 256:.4f}, trim {trim}")
        else:
            codes = loop.product_codes(bench)
            band, word, trim = codes.band, codes.word, codes.trim
            say(f"codes from the model's calibration: band {band}, word {word / 256:.4f}, trim {trim}")
        print(f"band = {band}")
        print(f"calibrated_word = {word / 256:.4f}")
        print(f"trim = {trim}")
        print(f"time_step_ps = {bench.step * 1e12:.2f}")

        def round_of(presets, first):
            voltages = {preset: blocks.fine_voltages(band, preset, ratio) for preset in presets}

            # report each run as it ends, so a failed one leaves the others' figures
            def one(index_preset):
                index, preset = index_preset
                run = bench.preset_run(band, preset, voltages[preset], trim, loop.DEFAULT_WORD_STRENGTH,
                                       f"rest_{index}")
                report(run, f"run{index}")
                return run

            start = model.cpu_seconds()
            with ThreadPoolExecutor(max_workers=jobs) as pool:
                done = list(pool.map(one, enumerate(presets, start=first)))
            say(f"{len(done)} preset runs took {(model.cpu_seconds() - start) / 60:.1f} CPU minutes")
            return done

        # run the given words, or search from the word where the ring free-runs at N x 50 MHz
        if args.words:
            runs = round_of([round(float(text) * 256) for text in args.words.split(",")], 0)
        else:
            instant = blocks.sampler_instants()["early"]
            print(f"early_instant_ps = {instant * 1e12:.2f}")
            zero = zero_advance_word(blocks, band, word, ratio, bench.f_out)
            print(f"zero_advance_word = {zero / 256:.4f}")
            runs = round_of([zero - round(BRACKET * 128), zero + round(BRACKET * 128)], 0)
            while presets := next_words(runs, instant):
                if len(runs) + len(presets) > MAX_RUNS:
                    raise ngspice.SimulationError(f"early did not balance within {MAX_RUNS} preset words")
                runs += round_of(presets, len(runs))
        low, high = rest_pair(runs)
        if high.word - low.word > round(BRACKET * 256):
            raise ngspice.SimulationError(f"early reads 0 at word {low.word / 256:.4f} and 1 at {high.word / 256:.4f},"
                                          f" further apart than {BRACKET} fine LSB")
        say(f"early balances between words {low.word / 256:.4f} (reads 0) and {high.word / 256:.4f} (reads 1)")
        for name, value in rest_figures(low, high).items():
            print(f"{name} = {value}")
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"rest: {failure}", file=sys.stderr)
        print(f"rest_cpu_minutes = {(model.cpu_seconds() - started) / 60:.2f}")
        return 1
    print(f"rest_cpu_minutes = {(model.cpu_seconds() - started) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
