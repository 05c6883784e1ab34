#!/usr/bin/env python3
"""Bias DAC power-up bench."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import ngspice  # noqa: E402

# supply ramps from 0 and their largest time steps
RAMPS = {"fast": 1e-6, "slow": 100e-6}
MAX_STEP = {"fast": 20e-9, "slow": 50e-9}

# The supply holds for HOLD after its ramp. The reference has landed if nref, pfine and the
# reference current stay within the tolerances of the operating point from LANDED_BY after the
# ramp to the end. The tolerances tell the two states apart (they differ by 220 mV on nref at ff)
# and are not a calibration accuracy; the settle time is printed for that.
HOLD = 30e-6
LANDED_BY = 20e-6
TOLERANCE_V = 2e-3
TOLERANCE_CURRENT = 0.05

# band and fine code of each case
CASES = {"low": (0, 0), "high": (15, 63)}

# The state that source stepping, spice3 gmin stepping and the transient operating point reported
# at ff on an earlier run of the ring bench's core deck (band 0, fine 0), printed beside each
# landing there.
REPORTED_STATES = {"ff_n40C_1v89": {"nref": 0.363, "pfine": 1.817}}

NODES = {"nref": "xbias.nref", "pfine": "xbias.pfine"}
REFERENCE_DEVICE = "@m.xbias.xnref.xatom.msky130_fd_pr__nfet_01v8[id]"
QUANTITIES = ("nref", "pfine", "iref")
BENCH_CELLS = ["sky130_fd_sc_hd__conb_1"]


class BenchError(RuntimeError):
    """A run or an input that voids the bench."""


def say(text):
    print(f"powerup: {text}", file=sys.stderr, flush=True)


def supply_voltage(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("the header sets no .param vdd")
    return float(match.group(1))


def deviations(values, designed):
    """Distance of each quantity from a state: volts for the nodes, a share for the current."""
    result = {}
    for name in QUANTITIES:
        if name not in values or name not in designed:
            raise BenchError(f"no {name} to compare")
        if name == "iref":
            if designed[name] <= 0:
                raise BenchError(f"the operating point's reference current is {designed[name]:.3e} A")
            result[name] = np.abs(np.asarray(values[name]) / designed[name] - 1)
        else:
            result[name] = np.abs(np.asarray(values[name]) - designed[name])
    return result


def within(deviation):
    """Per sample, whether every quantity is inside its tolerance."""
    inside = None
    for name, distance in deviation.items():
        limit = TOLERANCE_CURRENT if name == "iref" else TOLERANCE_V
        ok = np.asarray(distance) <= limit
        inside = ok if inside is None else inside & ok
    return inside


def settle_time(time, inside, start):
    """Time after start from which every later sample is inside; None if the last one is not."""
    time = np.asarray(time)
    inside = np.asarray(inside, dtype=bool)
    if len(time) != len(inside) or len(time) < 2:
        raise BenchError("the record is empty or its columns differ in length")
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return 0.0
    return max(time[outside[-1] + 1] - start, 0.0)


def slowest(settles):
    """Name and settle time of the slowest run; a run that never settled is the slowest."""
    if not settles:
        raise BenchError("no runs to compare")
    never = [name for name, value in settles.items() if value is None]
    if never:
        return never[0], None
    name = max(settles, key=lambda key: settles[key])
    return name, settles[name]


def operating_point(log):
    """The operating point's nref, pfine and reference current from an op log."""
    found = ngspice.measures(log, [f"{name}_op" for name in QUANTITIES])
    return {name: found[f"{name}_op"] for name in QUANTITIES}


class Bench:
    """Bias DAC with the stopped ring as its load, codes tied, the supply from a source."""

    def __init__(self, header, netlists, work, corner):
        self.header = Path(header).resolve()
        self.netlists = [Path(path).resolve() for path in netlists]
        self.work = Path(work)
        self.corner = corner
        self.vdd = supply_voltage(self.header.read_text())
        text = "\n".join(path.read_text() for path in self.netlists)
        for cell in ("ring", "biasdac"):
            if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
                raise BenchError(f"no netlist defines .subckt {cell}")
        self.kit = ngspice.kit_cells(BENCH_CELLS)

    def circuit(self, title, band, fine, supply):
        # The ring is stopped, as during reset, where go and so run are low. The codes come from
        # tie cells on the same supply, as from the logic's flops.
        codes = ["hi" if (band >> bit) & 1 else "lo" for bit in range(4)]
        codes += ["hi" if (fine >> bit) & 1 else "lo" for bit in range(6)]
        lines = [title, f".include {self.header}"] + [f".include {path}" for path in self.netlists]
        lines += [self.kit, "* supply", f"vsupply vdd 0 {supply}", "",
                  "* codes and controls", "xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1",
                  "* bias and its load",
                  f"xbias {' '.join(codes)} lo lo pbias nbias vdd 0 biasdac",
                  "xring lo r1 r2 r3 r4 r5 pbias nbias vdd 0 ring"]
        return lines

    def operating_points(self, case):
        """The operating point by ngspice's default gmin stepping and by source stepping."""
        band, fine = CASES[case]
        points = {}
        for method, option in (("gmin", ""), ("source", "option gminsteps=0")):
            name = f"op_{case}_{method}"
            lines = self.circuit(f"power-up bench, {name}", band, fine, f"dc {self.vdd}")
            lines += [".control", "set num_threads=1", "option klu", option, "op",
                      f"let nref_op = v({NODES['nref']})", f"let pfine_op = v({NODES['pfine']})",
                      f"let iref_op = {REFERENCE_DEVICE}", "print nref_op pfine_op iref_op",
                      "quit", ".endc", ".end", ""]
            log = ngspice.run("\n".join(lines), self.work, name)
            points[method] = operating_point(log)
            values = points[method]
            say(f"{case} band {band} fine {fine}, op by {method} stepping: nref {values['nref']:.4f} V,"
                f" pfine {values['pfine']:.4f} V, reference {values['iref'] * 1e9:.1f} nA")
        return points

    def ramp(self, case, ramp):
        band, fine = CASES[case]
        rise = RAMPS[ramp]
        stop = rise + HOLD
        name = f"ramp_{ramp}_{case}"
        lines = self.circuit(f"power-up bench, {name}", band, fine, f"pwl(0 0 {rise:.4e} {self.vdd})")
        step = MAX_STEP[ramp]
        vectors = f"v({NODES['nref']}) v({NODES['pfine']}) {REFERENCE_DEVICE}"
        lines += [".control", "set num_threads=1", "option method=trap klu", f"save {vectors}",
                  f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
                  "let points = length(time)", "print points",
                  f"wrdata {name}.dat {vectors}", "quit", ".endc", ".end", ""]
        say(f"running {name}, {rise * 1e6:g} us ramp and {HOLD * 1e6:g} us hold")
        log = ngspice.run("\n".join(lines), self.work, name)
        points = ngspice.measures(log, ["points"])["points"]
        time, (nref, pfine, iref) = ngspice.read_wrdata(self.work / f"{name}.dat", 3)
        if time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name}: the record ends at {time[-1]:.4e} s, before {stop:.4e} s")
        return time, {"nref": nref, "pfine": pfine, "iref": iref}, int(points)


def landing(time, values, designed, rise):
    """Final values, settle time after the ramp and whether the reference landed by LANDED_BY."""
    inside = within(deviations(values, designed))
    settle = settle_time(time, inside, rise)
    final = {name: float(np.asarray(values[name])[-1]) for name in QUANTITIES}
    return final, settle, settle is not None and settle <= LANDED_BY


def run_corner(bench):
    figures = {}
    settles = {}
    passed = True
    reported = REPORTED_STATES.get(bench.corner)
    for case in CASES:
        points = bench.operating_points(case)
        designed = points["gmin"]
        gap = deviations(points["source"], designed)
        if not within(gap).all():
            say(f"{case}: source stepping finds another DC solution (nref {points['source']['nref']:.4f} V);"
                " the ramps are judged against gmin stepping's")
        figures[f"op_{case}_nref_v"] = designed["nref"]
        figures[f"op_{case}_pfine_v"] = designed["pfine"]
        figures[f"op_{case}_iref_na"] = designed["iref"] * 1e9
        figures[f"op_{case}_methods_agree"] = int(within(gap).all())
        for ramp, rise in RAMPS.items():
            time, values, count = bench.ramp(case, ramp)
            final, settle, landed = landing(time, values, designed, rise)
            run = f"{ramp}_{case}"
            settles[run] = settle
            passed &= landed
            held = "never" if settle is None else f"{settle * 1e6:.1f} us"
            say(f"{run}: {count} time points; after {HOLD * 1e6:g} us nref {final['nref']:.4f} V"
                f" (op {designed['nref']:.4f}), pfine {final['pfine']:.4f} V (op {designed['pfine']:.4f}),"
                f" reference {final['iref'] * 1e9:.1f} nA (op {designed['iref'] * 1e9:.1f});"
                f" within tolerance {held} after the ramp, {'landed' if landed else 'NOT landed'}")
            if reported:
                say(f"{run}: {final['nref'] - reported['nref']:+.4f} V on nref and"
                    f" {final['pfine'] - reported['pfine']:+.4f} V on pfine from the reported second state")
            figures[f"{run}_nref_v"] = final["nref"]
            figures[f"{run}_pfine_v"] = final["pfine"]
            figures[f"{run}_iref_na"] = final["iref"] * 1e9
            figures[f"{run}_settle_us"] = -1 if settle is None else settle * 1e6
            figures[f"{run}_landed"] = int(landed)
            figures[f"{run}_time_points"] = count
    name, settle = slowest(settles)
    say(f"slowest run {name}: {'never settled' if settle is None else f'{settle * 1e6:.1f} us'}")
    figures["settle_us"] = -1 if settle is None else settle * 1e6
    figures["landed"] = int(passed)
    return figures, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_25C_1v80", help="corner, for a header at build/header_CORNER.spice")
    parser.add_argument("--header", help="corner header, default build/header_CORNER.spice")
    parser.add_argument("--netlist", action="append", help="cell netlist (repeat)")
    parser.add_argument("--work", help="run folder")
    args = parser.parse_args(argv)

    header = Path(args.header or ROOT / f"build/header_{args.corner}.spice")
    netlists = args.netlist or [str(ROOT / "spice/biasdac.spice"), str(ROOT / "spice/ring.spice")]
    work = Path(args.work or ROOT / f"build/sim/powerup_{args.corner}")
    started = os.times()
    try:
        if not header.is_file():
            raise BenchError(f"no corner header at {header}")
        if f"* {args.corner}" != header.read_text().splitlines()[0].strip():
            raise BenchError(f"{header} is not the header of {args.corner}")
        bench = Bench(header, netlists, work, args.corner)
        say(f"corner {args.corner}, vdd {bench.vdd:g} V, header {header}")
        figures, passed = run_corner(bench)
    except (BenchError, ngspice.SimulationError, ValueError, OSError) as failure:
        print(f"powerup: error: {failure}", file=sys.stderr)
        return 1
    ended = os.times()
    minutes = (ended.children_user + ended.children_system - started.children_user - started.children_system) / 60
    say(f"ngspice used {minutes:.2f} CPU minutes")
    for name, value in figures.items():
        print(f"powerup_{name} = {value:.6g}")
    print(f"powerup_cpu_minutes = {minutes:.2f}")
    if not passed:
        print(f"powerup: {args.corner}: the reference did not land within {LANDED_BY * 1e6:g} us of the supply"
              " in every run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
