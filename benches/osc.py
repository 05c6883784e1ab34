#!/usr/bin/env python3
"""Drawn oscillator bench."""

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import measure, ngspice, tuning  # noqa: E402

# blocks that load the drawn ones, simulated from their schematics as in the core
NEXT_STAGES = ["biasdac", "sampler", "divider", "outbuf", "counter"]
BENCH_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4",
               "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__and2_1",
               "sky130_fd_sc_hd__dfrtp_1"]

# top of the band ladder, whose diode currents set the ring's bias
BAND = 15
FINE = 63
NBIAS_DIODE = "@m.xdac.xnbias.msky130_fd_pr__nfet_01v8[id]"
PBIAS_DIODE = "@m.xdac.xpbias.msky130_fd_pr__pfet_01v8[id]"

# The schematic core's band 15, fine 63 frequency at each process sizes the run only: the step
# gives 50 points a cycle at that frequency, and the run holds RUN_PERIODS of a ring 0.45 times
# as fast, the slowest that extraction is known to give.
SCHEMATIC_TOP_HZ = {"tt": 1583.2e6, "ss": 1239.1e6, "ff": 2043.1e6}
STEPS_PER_CYCLE = 50
SLOWEST_SHARE = 0.45
RUN_PERIODS = 30
MEASURE_PERIODS = 16
SETTLE_TOLERANCE = 3e-3

# The reference rests high, go rises, the reference falls to arm the release and rises to release
# run, as in the ring bench; each step is one period of the slowest ring.
GO_TIME = 0.1e-9
ARM_PERIODS = 2.5
REF_EDGE = 150e-12
CODE_EDGE = 100e-12

# core-level wires between blocks, as estimated in the core netlist
CORE_WIRES = {"r5": "3f", "r1": "2f", "r3": "2f", "r4": "2f", "pbias": "8f", "nbias": "8f", "refb": "3f",
              "refs": "2f", "refx": "3f", "win": "2f", "run": "3f", "clk_out": "3f", "clk_lag": "3f"}


def say(text):
    print(f"osc: {text}", file=sys.stderr, flush=True)


def fail(text):
    print(f"osc: error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def supply_voltage(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError("the header sets no .param vdd")
    return float(match.group(1))


def bias_currents(log):
    """The two diode currents of the bias DAC's operating point, in amperes, from the log."""
    found = ngspice.measures(log, ("dac_nbias_current", "dac_pbias_current"))
    nbias, pbias = abs(found["dac_nbias_current"]), abs(found["dac_pbias_current"])
    for name, value in (("nbias", nbias), ("pbias", pbias)):
        if not 1e-6 < value < 10e-3:
            raise ValueError(f"the bias DAC's {name} diode carries {value:.3e} A, outside 1 uA to 10 mA")
    return nbias, pbias


def last_frequency(edges, start, periods, tolerance):
    """Frequency over the last periods of the edges after start, whose two halves must agree."""
    edges = [edge for edge in edges if edge > start]
    if len(edges) < periods + 2:
        raise ValueError(f"{len(edges)} edges after the release, {periods + 2} needed")
    skip = len(edges) - periods - 1
    frequency, drift = tuning.ring_frequency(edges, start, skip, periods)
    if drift > tolerance:
        raise ValueError(f"the period still moves by {drift * 100:.3f} % over the last {periods} periods")
    return frequency


def dac_deck(header, vdd):
    codes = {f"band{bit}": (BAND >> bit) & 1 for bit in range(4)}
    codes.update({f"fine{bit}": (FINE >> bit) & 1 for bit in range(6)})
    codes.update({"fast": 0, "low": 0})
    lines = ["bias DAC at the top band", f".include {header}", f".include {ROOT / 'spice/biasdac.spice'}",
             f"vdd vdd 0 {vdd}"]
    lines += [f"v_{pin} {pin} 0 {level * vdd}" for pin, level in codes.items()]
    pins = " ".join(codes)
    lines += [f"xdac {pins} dac_pbias dac_nbias vdd 0 biasdac", ".end", ""]
    return "\n".join(lines)


def ring_deck(header, netlist, vdd, kit_text, fall, release):
    lines = ["drawn ring with its array and pulse gate", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'spice' / f'{block}.spice'}" for block in NEXT_STAGES if block != "biasdac"]
    lines += [kit_text, f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}"]

    # feed copies of the DAC's diodes with its currents
    lines += ["i_nbias vdda nbias dc 0",
              "xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6",
              "i_pbias pbias 0 dc 0",
              "xpbias pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6"]

    # drive the reference and go through kit buffers
    ref = f"pulse({vdd} 0 {fall:.4e} {REF_EDGE:.4e} {REF_EDGE:.4e} {release - fall - REF_EDGE:.4e} 1)"
    go = f"pwl(0 0 {GO_TIME:.4e} 0 {GO_TIME + CODE_EDGE:.4e} {vdd})"
    lines += [f"vref ref_src 0 {ref}", "rref ref_src ref_in 100",
              "xref ref_in 0 0 vddd vddd ref sky130_fd_sc_hd__clkbuf_4",
              f"vgo go_src 0 {go}", "rgo go_src go_in 1k", "xgo go_in 0 0 vddd vddd go sky130_fd_sc_hd__buf_2"]

    # tie injection off, the trim shortest, the output on and the divider at its reset ratio
    low = ["str0", "str1", "str2", "str3", "dly0", "dly1", "dly2", "dly3", "dly4", "dly5"]
    high = ["oe", "divp0", "divp1", "divp2"]
    lines += [f"xtie_{net} 0 0 vddd vddd {net}_nc {net} sky130_fd_sc_hd__conb_1" for net in low]
    lines += [f"xtie_{net} 0 0 vddd vddd {net} {net}_nc sky130_fd_sc_hd__conb_1" for net in high]

    # instantiate the drawn blocks
    lines += ["xring run r1 r2 r3 r4 r5 pbias nbias vdda 0 ring",
              "xinj r5 refx win str0 str1 str2 str3 r1 pbias nbias vdda 0 injarray",
              "xgate ref dly0 dly1 dly2 dly3 dly4 dly5 go refb refs refx win run refc pbias nbias vdda 0 pulsegate"]

    # load them with their next stages as in the core
    lines += ["xsamp r5 refs early clk_lag refb lag vdda 0 sampler",
              "xdiv r3 divp0 divp1 divp2 run fdiv vdda 0 divider",
              "xout r5 oe run clk_out clk_lag vdda 0 outbuf",
              "xcnt r4 refs run cnt0 cnt1 cnt2 cnt3 cnt4 vdda 0 counter"]
    for net in ["early", "lag", "fdiv", "refc", "cnt0", "cnt1", "cnt2", "cnt3", "cnt4"]:
        lines.append(f"xload_{net} {net} 0 0 vddd vddd {net}_load sky130_fd_sc_hd__buf_2")
    lines += ["xload_clk_out clk_out 0 0 vddd vddd clk_out_load sky130_fd_sc_hd__clkbuf_16",
              "cload_clk_out clk_out_load 0 200f"]
    lines += [f"cw_{net} {net} 0 {value}" for net, value in CORE_WIRES.items()]
    lines += [".end", ""]
    return "\n".join(lines)


def main():
    started = time.process_time()
    try:
        header, netlist = ngspice.signoff_paths()
        vdd = supply_voltage(header.read_text())
    except (ngspice.SimulationError, ValueError) as error:
        fail(str(error))
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in SCHEMATIC_TOP_HZ:
        fail(f"no run sizing for process '{process}'")
    work = ngspice.work_dir("build/sim/osc")
    text = netlist.read_text()
    for cell in ("ring", "injarray", "pulsegate"):
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
            fail(f"{netlist} defines no .subckt {cell}")
    missing = [cell for cell in BENCH_CELLS if not re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE)]

    # size the run
    fastest = SCHEMATIC_TOP_HZ[process]
    period = 1 / (SLOWEST_SHARE * fastest)
    step = 1 / (STEPS_PER_CYCLE * fastest)
    fall = GO_TIME + CODE_EDGE + ARM_PERIODS * period
    release = fall + ARM_PERIODS * period
    stop = release + RUN_PERIODS * period

    # One session: the DAC's operating point, then the ring deck fed with its diode currents.
    (work / "ring.cir").write_text(ring_deck(header.resolve(), netlist.resolve(), vdd,
                                             ngspice.kit_cells(missing) if missing else "", fall, release))
    control = [".control", "set num_threads=1", "op",
               f"let nbias_current = {NBIAS_DIODE}", f"let pbias_current = {PBIAS_DIODE}",
               "echo dac_nbias_current = $&nbias_current", "echo dac_pbias_current = $&pbias_current",
               "set nbias_value = $&nbias_current", "set pbias_value = $&pbias_current",
               "remcirc", "source ring.cir", "option method=trap klu",
               "alter i_nbias dc = $nbias_value", "alter i_pbias dc = $pbias_value",
               f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "wrdata osc.dat v(r5) v(ref)", "quit", ".endc"]
    deck = dac_deck(header.resolve(), vdd).replace(".end\n", "\n".join(control) + "\n.end\n")
    say(f"{process}: bias DAC at band {BAND}, fine {FINE}, then {stop * 1e9:.1f} ns of the ring at {step * 1e12:.2f} ps steps")
    try:
        log = ngspice.run(deck, work, "osc")
        nbias, pbias = bias_currents(log)
        say(f"diode currents {nbias * 1e6:.2f} uA on nbias and {pbias * 1e6:.2f} uA on pbias"
            f" (Iu {nbias / 6 * 1e6:.2f} and {pbias / 6 * 1e6:.2f} uA)")
        times, (r5, ref) = ngspice.read_wrdata(work / "osc.dat", 2)
        rises = measure.rising_edges(times, ref, vdd)
        if len(rises) != 1:
            raise ValueError(f"{len(rises)} rising reference edges, not the release alone")
        edges = measure.rising_edges(times, r5, vdd)
        frequency = last_frequency(edges, rises[0], MEASURE_PERIODS, SETTLE_TOLERANCE)
    except (ngspice.SimulationError, ValueError) as error:
        fail(str(error))
    children = os.times()
    say(f"ngspice used {(children.children_user + children.children_system) / 60:.2f} CPU minutes,"
        f" the bench {(time.process_time() - started) / 60:.2f}")
    print(f"bias_nbias_ua = {nbias * 1e6:.3f}")
    print(f"bias_pbias_ua = {pbias * 1e6:.3f}")
    print(f"ring_top_mhz = {frequency / 1e6:.2f}")


if __name__ == "__main__":
    main()
