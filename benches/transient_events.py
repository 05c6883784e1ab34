#!/usr/bin/env python3
"""Wake and ratio step on transistors."""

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

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from molinj import measure, model, ngspice  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
WRAPPER = ROOT / "benches/lib/event_logic.sv"
# The reference starts once the operating point has settled, and the reset is released in the
# low phase of the third cycle, as in the model's logic runs.
REF_START = 2e-9
REF_EDGE = 150e-12
RESET_TIME = REF_START + 3.5 * T_REF
# The bias codes are held at the loaded entry's band and rounded fine code, with low off, until the
# sequencer has loaded that entry and begun its restart (about cycle 11). The operating point then
# finds the bias DAC at those codes, as a calibration leaves it. Without the hold, the logic's reset
# codes (band 0, low high) came first, and the ring ran 819 to 836 MHz after its release in place of
# the static point's 750 MHz at band 12, fine 37 (tt, N = 15), too fast for the FTL to acquire.
HOLD_TIME = REF_START + 12.5 * T_REF
TOLERANCE = model.WAKE_TOLERANCE
JUDGED = model.SWEEP_JUDGED
# cycles of lock before the event, parked cycles, and cycles of lock after it before the run ends
HOLD_CYCLES = 3
PARKED_CYCLES = 4
AFTER_CYCLES = 14
# Hard limits on the record, in reference cycles from the start (TRANSIENT_CYCLES sets a shorter one
# to time a run). At tt, N = 15 the ring was released at cycle 18 and, from the loop bench's preset
# word, the FTL's first gear slewed until cycle 60 before early reversed, so the first lock came at
# cycle 66 and the wake's pin fell at cycle 74.5. The logic bench's ratio changes lock 45 to 51
# cycles after the change, to which the acquisition at N = 8 adds its own slew.
LIMIT_CYCLES = {"wake": 110, "ratio-step": 200}
# 40 steps an output period at N = 15 in both runs, as the loop bench's locked run
STEPS_PER_PERIOD = 40
TRUNCATION_TOLERANCE = loop.TRUNCATION_TOLERANCE
POLL_SECONDS = 30
COUNT_NETS = loop.COUNT_NETS
INPUTS = ["refc", "early", "lag"]
OUTPUT_PINS = (["lock", "fast", "low", "go", "oe"] + [f"band{k}" for k in (3, 2, 1, 0)]
               + [f"fine{k}" for k in range(5, -1, -1)] + [f"str{k}" for k in (3, 2, 1, 0)]
               + [f"dly{k}" for k in range(model.TRIM_BITS - 1, -1, -1)] + [f"divp{k}" for k in (2, 1, 0)] + ["done"])
# logic outputs that no core pin takes
UNBUFFERED = {"lock", "done"}
VECTORS = (["v(ref_pin)", "v(clk_out)", "v(xcore.run)", "v(xcore.xbias.pfinef)", "v(xcore.r5)", "v(early)", "v(refc)"]
           + [f"v({net})" for net in COUNT_NETS])
PRESET_NAMES = ("preset_band", "preset_word", "preset_dly", "fine_lsb_pct")
# the pause that ends a run on its done pin
STOP_LINES = ("doAnalyses: pause requested", "tran simulation interrupted")


def say(text):
    print(f"transient_events: {text}", file=sys.stderr, flush=True)


def cpu_minutes(since=0.0):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60 - since


# presets

def read_presets(text):
    """Band, fine word, trim and fine LSB from a loop bench log or this script's preset file."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in PRESET_NAMES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable preset line {line.strip()!r}") from None
    missing = [name for name in PRESET_NAMES if name not in found]
    if missing:
        raise ValueError(f"the presets lack {', '.join(missing)}")
    band, dly, word, lsb = found["preset_band"], found["preset_dly"], found["preset_word"], found["fine_lsb_pct"]
    if band != int(band) or not 0 <= band <= 15:
        raise ValueError(f"preset band {band} is not a band")
    if dly != int(dly) or not 0 <= dly < 2 ** model.TRIM_BITS:
        raise ValueError(f"preset trim {dly} is not a trim code")
    if not 0 <= word < 64:
        raise ValueError(f"preset word {word} lies outside the fine codes")
    if not 0 < lsb < 10:
        raise ValueError(f"fine LSB of {lsb} % is not a fine step")
    return {"band": int(band), "word": word, "dly": int(dly), "lsb": lsb / 100}


def table_entry(presets, band_step=loop.BAND_STEP):
    """A calibration table entry from the presets, its band step in 1/256 codes from the fine LSB."""
    step = round(256 * math.log(band_step) / math.log(1 + presets["lsb"]))
    step = int(np.clip(step, 1, 2 ** 14 - 1))
    word = int(np.clip(round(presets["word"] * 256), 0, 2 ** 14 - 1))
    return model.TableEntry(presets["band"], word, presets["dly"], step, step)


# measurements

def settling(ref_edges, out_edges, start, ratio, tolerance=TOLERANCE, judged=JUDGED):
    """Seconds from start until every later cycle counts ratio with its phase within tolerance of the settled phase.

    The cycles are those of the reference edges after start. Returns None for a record that has
    not settled over its last judged cycles, with the settled phase (the mean of those cycles).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    edges = ref_edges[ref_edges > start]
    if len(edges) < judged + 1:
        raise ValueError(f"{len(edges)} reference edges after {start * 1e6:.3f} us hold no {judged} judged cycles")
    table = measure.cycle_table(edges, out_edges)
    taken, settled = model.lock_cycles(table, ratio, tolerance, judged)
    if taken is None:
        return None, settled
    return edges[taken - 1] - start, settled


def event_figures(ref_edges, out_edges, lock_changes, start, end, ratio):
    """Cycles from start to the last rise of lock, to the settled phase, and the later of the two.

    A lock that has not risen, or a phase that has not settled, by the end of the record reads None.
    """
    settled_after, phase = settling(ref_edges, out_edges, start, ratio)
    rise = model.last_rise(lock_changes, start, end)
    lock_cycles = None if rise is None else (rise - start) / T_REF
    settle_cycles = None if settled_after is None else settled_after / T_REF
    taken = None
    if lock_cycles is not None and settle_cycles is not None:
        taken = int(math.ceil(max(lock_cycles, settle_cycles) - 1e-9))
    return {"lock_cycles": lock_cycles, "settle_cycles": settle_cycles, "cycles": taken, "phase": phase}


def change_time(changes, value, after=0.0):
    """Time of the first change of a logged signal to value after a time."""
    for when, level in changes:
        if when > after and level == value:
            return when
    raise ValueError(f"the log holds no change to {value} after {after * 1e6:.3f} us")


def stopped_cleanly(text):
    """Whether a run ended on its done pin, and the log without the pause lines that doing so prints."""
    if "condition met" not in text:
        return False, text
    kept = [line for line in text.splitlines() if not any(stop in line for stop in STOP_LINES)]
    return True, "\n".join(kept)


# decks

class EventBench:
    """The analog core with the whole molinj_logic through d_cosim, started the product's way."""

    def __init__(self, scenario, entries, first_ratio, second_ratio, work, cycles):
        self.scenario = scenario
        self.entries = entries
        self.first_ratio = first_ratio
        self.second_ratio = second_ratio
        self.work = work
        self.core = loop.Bench(first_ratio, work)
        self.vdd = self.core.vdd
        self.step = 1 / (max(first_ratio, second_ratio) * F_REF) / STEPS_PER_PERIOD
        self.cycles = cycles
        self.stop = REF_START + cycles * T_REF
        self.name = scenario.replace("-", "_")

    def compile_logic(self):
        vvp = self.work / f"{self.name}.vvp"

        def packed(field, width):
            return sum(getattr(self.entries[k], field) << (width * k) for k in range(8))

        parameters = {"SCENARIO": 0 if self.scenario == "wake" else 1, "FIRST_RATIO": self.first_ratio,
                      "SECOND_RATIO": self.second_ratio, "HOLD_CYCLES": HOLD_CYCLES,
                      "PARKED_CYCLES": PARKED_CYCLES, "AFTER_CYCLES": AFTER_CYCLES,
                      "PRELOAD_BAND": packed("band", 4), "PRELOAD_WORD": packed("word", 14),
                      "PRELOAD_DLY": packed("dly", model.TRIM_BITS), "PRELOAD_STEP_UP": packed("step_up", 14),
                      "PRELOAD_STEP_DOWN": packed("step_down", 14)}
        command = ["iverilog", "-g2012", "-s", "event_logic", "-o", str(vvp),
                   *(f"-Pevent_logic.{key}={value}" for key, value in parameters.items()),
                   f'-Pevent_logic.EVENTS="{self.name}.events"',
                   str(WRAPPER), *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise ngspice.SimulationError(f"iverilog failed: {result.stderr.strip()}")
        return vvp

    def logic(self, vvp):
        lines = ["* molinj_logic through d_cosim", "* input loads"]
        for net in INPUTS:
            lines.append(f"xin_{net} {net} 0 0 vddd vddd {net}_in sky130_fd_sc_hd__buf_2")
            lines.append(f"c_{net}_in {net}_in 0 1f")
        # d_cosim starts rst_n at 0 without an event, so a kit flop holds it low until the first
        # refc edge after the pin rises, which the asynchronous reset then sees.
        lines += [
            f"v_rst rst_src 0 pwl(0 0 {RESET_TIME:.4e} 0 {RESET_TIME + 100e-12:.4e} {{vdd}})",
            "r_rst rst_src rst_in 1k",
            "x_rst rst_in 0 0 vddd vddd rst_pin sky130_fd_sc_hd__buf_2",
            "xreset_release refc_in vddd rst_pin 0 0 vddd vddd rst_held sky130_fd_sc_hd__dfrtp_1",
            "c_rst_held rst_held 0 1f",
        ]
        lines += [
            f"v_start start 0 pwl(0 0 {HOLD_TIME:.4e} 0 {HOLD_TIME + 100e-12:.4e} {{vdd}})",
            "a_start [start] [d_start] event_adc",
            "a_start_bar d_start d_start_bar event_inverter",
            ".model event_inverter d_inverter(rise_delay=1p fall_delay=1p)",
            ".model event_and d_and(rise_delay=1p fall_delay=1p)",
            ".model event_or d_or(rise_delay=1p fall_delay=1p)",
        ]
        for pin, level in self.held_codes().items():
            if level:
                lines.append(f"a_hold_{pin} [q_{pin} d_start_bar] h_{pin} event_or")
            else:
                lines.append(f"a_hold_{pin} [q_{pin} d_start] h_{pin} event_and")
        analog = ["refc_in", "rst_held", "early_in", "lag_in", "fdiv_buf"] + [f"{net}_buf" for net in reversed(COUNT_NETS)]
        digital = [f"d_{node}" for node in analog]
        # One threshold, because a gap between in_low and in_high passes every edge through X.
        lines += [
            f"a_inputs [{' '.join(analog)}] [{' '.join(digital)}] event_adc",
            f".model event_adc adc_bridge(in_low={self.vdd / 2} in_high={self.vdd / 2} rise_delay=1p fall_delay=1p)",
            f"a_logic [{' '.join(digital)}] [{' '.join('q_' + pin for pin in OUTPUT_PINS)}] event_logic",
            f".model event_logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp.name}\"] delay=1p",
            f"a_outputs [{' '.join(self.driven_by(pin) for pin in OUTPUT_PINS)}]"
            f" [{' '.join(pin if pin in UNBUFFERED else pin + '_drive' for pin in OUTPUT_PINS)}] event_dac",
            f".model event_dac dac_bridge(out_low=0 out_high={self.vdd} out_undef={self.vdd / 2} input_load=1f"
            " t_rise=50p t_fall=50p)",
            "* output wires and buffers",
        ]
        for pin in OUTPUT_PINS:
            if pin in UNBUFFERED:
                lines.append(f"c_{pin} {pin} 0 1f")
            else:
                lines.append(f"c_{pin}_drive {pin}_drive 0 1f")
                lines.append(f"xout_{pin} {pin}_drive 0 0 vddd vddd {pin} sky130_fd_sc_hd__buf_2")
        return "\n".join(lines) + "\n"

    def held_codes(self):
        """Levels of the bias code pins until the hold ends: the first entry's band and rounded fine code, low off."""
        entry = self.entries[self.first_ratio - 8]
        fine = min(63, (entry.word + 128) >> 8)
        levels = {f"band{k}": (entry.band >> k) & 1 for k in range(4)}
        levels.update({f"fine{k}": (fine >> k) & 1 for k in range(6)})
        levels["low"] = 0
        return levels

    def driven_by(self, pin):
        return f"h_{pin}" if pin in self.held_codes() else f"q_{pin}"

    def reference(self):
        points = ["0 0"]
        for k in range(self.cycles + 1):
            start = REF_START + k * T_REF - REF_EDGE / 2
            points += [f"{start:.6e} 0", f"{start + REF_EDGE:.6e} {self.vdd}",
                       f"{start + T_REF / 2:.6e} {self.vdd}", f"{start + T_REF / 2 + REF_EDGE:.6e} 0"]
        return ("* reference through a kit clock buffer\n"
                f"vref ref_src 0 pwl({' '.join(points)})\n"
                "rref ref_src ref_in 100\n"
                "xref ref_in 0 0 vddd vddd ref_pin sky130_fd_sc_hd__clkbuf_4\n")

    def deck(self, vvp):
        title = f"molinj {self.scenario} on transistors, N = {self.first_ratio} to {self.second_ratio}"
        parts = [self.core.preamble(title), self.reference(),
                 self.core.core([f"fine{k}" for k in range(6)], [f"dly{k}" for k in range(model.TRIM_BITS)]),
                 self.logic(vvp),
                 ".control",
                 "set num_threads=1",
                 # ngspice lowers trtol to 1 once an XSPICE device is in the circuit, as in the loop bench
                 f"set xtrtol={TRUNCATION_TOLERANCE}",
                 f"option method={loop.METHOD} {loop.SOLVER}",
                 # keep only the traces the bench reads, or every node of the core is held in memory
                 f"save {' '.join(VECTORS)} v(done)",
                 "stop when v(done) > 0.9",
                 f"tran {self.step:.3e} {self.stop:.4e} 0 {self.step:.3e}",
                 "rusage time",
                 f"wrdata {self.name}.dat {' '.join(VECTORS)}",
                 "quit", ".endc", ".end", ""]
        return "\n".join(parts)

    def simulate(self):
        vvp = self.compile_logic()
        deck_path = self.work / f"{self.name}.sp"
        log_path = self.work / f"{self.name}.log"
        events_path = self.work / f"{self.name}.events"
        deck_path.write_text(self.deck(vvp))
        events_path.unlink(missing_ok=True)
        say(f"running {deck_path.name}, at most {self.cycles} reference cycles")
        shown = 0
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=self.work, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            # report the logic's events as the run goes
            while process.poll() is None:
                clock.sleep(POLL_SECONDS)
                if events_path.is_file():
                    lines = [line for line in events_path.read_text().splitlines()
                             if line.split()[:1] in (["lock"], ["standby"], ["ratio"], ["go"], ["oe"])]
                    for line in lines[shown:]:
                        kind, when, level = line.split()
                        say(f"{kind} {level} at {int(when) * 1e-6:.4f} us (reference cycle"
                            f" {(int(when) * 1e-12 - REF_START) / T_REF:.1f})")
                    shown = len(lines)
        text = log_path.read_text(errors="replace")
        if process.returncode != 0:
            raise ngspice.SimulationError(f"ngspice exited {process.returncode} on {deck_path}; see {log_path}")
        ended, checked = stopped_cleanly(text)
        ngspice.check_output(checked, deck_path, log_path)
        if f"Override trtol to {TRUNCATION_TOLERANCE}" not in text:
            raise ngspice.SimulationError(f"ngspice did not confirm trtol {TRUNCATION_TOLERANCE} for the XSPICE devices")
        if not ended:
            say(f"the run reached its limit of {self.cycles} cycles before its done pin")
        events = model.read_events(events_path)
        if any(events.entries.get(k) != (0, self.entries[k]) for k in range(8)):
            raise ngspice.SimulationError(f"{self.name}: the logic's table is not the one loaded")
        sim_time, traces = ngspice.read_wrdata(self.work / f"{self.name}.dat", len(VECTORS))
        return events, sim_time, traces, ended


def print_figure(name, value, unit_format):
    if value is None:
        say(f"{name} not reached in the record")
    else:
        print(f"{name} = {unit_format.format(value)}")


def run_event(scenario, presets_paths, work):
    start = cpu_minutes()
    presets = {}
    for path in presets_paths:
        found = read_presets(Path(path).read_text())
        named = re.search(r"presets_n(\d+)", Path(path).name)
        if not named:
            raise ValueError(f"{path} is not named presets_nN.txt after its ratio")
        ratio = int(named.group(1))
        presets[ratio] = found
        say(f"N = {ratio}: band {found['band']}, word {found['word']:.4f}, trim {found['dly']} from {path}")
    if scenario == "wake":
        first, second = 15, 15
    else:
        first, second = 8, 15
    for ratio in {first, second}:
        if ratio not in presets:
            raise ValueError(f"no presets for N = {ratio}")
    entries = {k: table_entry(presets[second]) for k in range(8)}
    entries[first - 8] = table_entry(presets[first])
    for ratio in sorted({first, second}):
        entry = entries[ratio - 8]
        print(f"{scenario.replace('-', '_')}_table_n{ratio} = {entry.band}")
        say(f"table entry N = {ratio}: band {entry.band}, word {entry.word / 256:.4f}, trim {entry.dly},"
            f" band step {entry.step_up / 256:.2f} codes")
    cycles = LIMIT_CYCLES[scenario]
    if os.environ.get("TRANSIENT_CYCLES"):
        cycles = int(os.environ["TRANSIENT_CYCLES"])
        say(f"the record is cut to {cycles} reference cycles")
    bench = EventBench(scenario, entries, first, second, work, cycles)
    events, sim_time, (ref, clk, *_), ended = bench.simulate()
    minutes = cpu_minutes(start)
    print(f"{bench.name}_cpu_minutes = {minutes:.2f}")
    end = sim_time[-1]
    print(f"{bench.name}_record_cycles = {(end - REF_START) / T_REF:.1f}")
    ref_edges = measure.rising_edges(sim_time, ref, bench.vdd)
    out_edges = measure.rising_edges(sim_time, clk, bench.vdd)
    lock = events.changes.get("lock", [])
    first_lock = change_time(lock, 1)
    say(f"first lock at N = {first} after {(first_lock - RESET_TIME) / T_REF:.1f} cycles from the reset")
    if scenario == "wake":
        pin_fall = change_time(events.changes.get("standby", []), 0, change_time(events.changes.get("standby", []), 1))
        parked = change_time(events.changes.get("go", []), 0, first_lock)
        say(f"go fell at {parked * 1e6:.4f} us, the standby pin at {pin_fall * 1e6:.4f} us")
        figures = event_figures(ref_edges, out_edges, lock, pin_fall, end, second)
        print_figure("wake_transistor_lock_cycles", figures["lock_cycles"], "{:.2f}")
        print_figure("wake_transistor_settle_cycles", figures["settle_cycles"], "{:.2f}")
        print_figure("wake_transistor_cycles", figures["cycles"], "{}")
        print_figure("wake_transistor_phase_error_ps", None if figures["settle_cycles"] is None
                     else figures["phase"] * 1e12, "{:.2f}")
        origin = pin_fall
    else:
        change = change_time(events.changes.get("ratio", []), second)
        figures = event_figures(ref_edges, out_edges, lock, change, end, second)
        print_figure("ratio_step_transistor_lock_us", None if figures["lock_cycles"] is None
                     else figures["lock_cycles"] * T_REF * 1e6, "{:.3f}")
        print_figure("ratio_step_transistor_settle_us", None if figures["settle_cycles"] is None
                     else figures["settle_cycles"] * T_REF * 1e6, "{:.3f}")
        print_figure("ratio_step_transistor_cycles", figures["cycles"], "{}")
        print_figure("ratio_step_transistor_phase_error_ps", None if figures["settle_cycles"] is None
                     else figures["phase"] * 1e12, "{:.2f}")
        origin = change

    # cycle table from the event on
    edges = ref_edges[ref_edges > origin]
    rows = ["cycle,edges,phase_ps"]
    for k, (count, phase) in enumerate(measure.cycle_table(edges, out_edges), start=1):
        say(f"cycle {k:2d} after the event: {count:2d} edges, phase {phase * 1e12:9.1f} ps")
        rows.append(f"{k},{count},{phase * 1e12:.2f}")
    (work / f"{bench.name}_cycles.csv").write_text("\n".join(rows) + "\n")
    if figures["cycles"] is None or not ended:
        return 1
    return 0


def run_presets(work):
    ratio = round(float(os.environ.get("SIGNOFF_RATIO", "15")))
    bench = loop.Bench(ratio, work)
    start = cpu_minutes()
    band, word, _, free_running, lsb, dly = bench.find_presets()
    lines = [f"preset_band = {band}", f"preset_word = {word / 256:.4f}", f"preset_dly = {dly}",
             f"fine_lsb_pct = {lsb * 100:.4f}",
             f"preset_detuning_pct = {(free_running / bench.f_out - 1) * 100:.4f}",
             f"presets_cpu_minutes = {cpu_minutes(start):.2f}"]
    (work / f"presets_n{ratio}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["presets", "wake", "ratio-step"])
    args = parser.parse_args()
    work = ngspice.work_dir().resolve()
    try:
        if args.mode == "presets":
            return run_presets(work)
        paths = os.environ.get("TRANSIENT_PRESETS", "").split()
        if not paths:
            raise ValueError("TRANSIENT_PRESETS names no preset files")
        return run_event(args.mode, paths, work)
    except (ngspice.SimulationError, ValueError) as failure:
        say(str(failure))
        return 1


if __name__ == "__main__":
    sys.exit(main())
