#!/usr/bin/env python3
"""Pulse gate bench."""

import os
import re
import resource
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import measure, ngspice  # noqa: E402

Codes = namedtuple("Codes", "band fine trim word")

T_REF = 20e-9
EDGE = 150e-12
# reference rising edges: two cycles with go low, the cycle go rises before, the release edge
FIRST_REF = 5e-9
REST_CYCLES = 2
SETTLE_EDGE = FIRST_REF + REST_CYCLES * T_REF
RELEASE_EDGE = SETTLE_EDGE + T_REF
# go rises in the low phase before the settle edge, so it leads the release edge by over a cycle
GO_LEAD = 1e-9
GO_TIME = SETTLE_EDGE - GO_LEAD
# refs, refx and win have followed the release edge by then at the slowest corner
AFTER_RELEASE = 6e-9
# The output period is read over r5 periods after the restart's first ones, and the run ends a
# nominal period after the last edge that needs.
SKIPPED_PERIODS = 3
MEASURED_PERIODS = 4
STEP = 20e-12

# Codes that the model's calibration gave the loop bench in the fresh-clone CI run of e7890ff
# (calibrated_band, calibrated_word, calibrated_trim), by corner and ratio. The bias DAC takes the
# word's rounded code.
RATIOS = (8, 15)
CALIBRATED = {
    "tt_25C_1v80": {8: (7, 13.6719, 31), 15: (12, 37.1094, 31)},
    "ss_125C_1v71": {8: (6, 23.9883, 31), 15: (13, 28.4062, 31)},
    "ff_n40C_1v89": {8: (7, 14.6484, 31), 15: (11, 55.7656, 31)},
}
STRENGTH = 8
TRIM_BITS = 6

BENCH_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__conb_1",
               "sky130_fd_sc_hd__buf_2"]
BENCH_BLOCKS = ["ring", "injarray", "pulsegate", "sampler", "biasdac", "divider", "outbuf", "counter"]
# The other blocks of the core load the pulse gate and bias it. signoff hands this bench only its
# own cells, so they come from the source tree.
REST_NETS = ["refs", "refx", "win", "run"]
# inside the pulse gate, logged to show where an edge stops
CHAIN_NETS = ["xgate.release", "xgate.copy_r5", "xgate.window_bar"]
# g = win and str[k] of each group inside the array, named alike in its schematic and its extraction
GROUP_NETS = [f"xinj.g{k}" for k in range(4)]


def say(text):
    print(f"pulsegate: {text}", file=sys.stderr, flush=True)


def fail(text):
    print(f"pulsegate: error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def supply_voltage(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        fail("the header sets no .param vdd")
    return float(match.group(1))


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def tie(pin, level):
    high, low = (pin, f"{pin}_nc") if level else (f"{pin}_nc", pin)
    return f"xtie_{pin} 0 0 vdda vdda {high} {low} sky130_fd_sc_hd__conb_1"


def reference_source(vdd):
    """PWL points of the reference: rising edges from FIRST_REF, half a cycle high, then high from the release edge."""
    # Hold the reference high after the release edge. Its falling ramp there began 26 ps after an
    # r5 edge at ss, N = 8, and ngspice stopped on a time step too small at that breakpoint; the
    # period tau is taken from is then the ring's own, not one the falling edge shortens through the
    # chain on the ring's rails.
    points = ["0 0"]
    for k in range(REST_CYCLES + 2):
        start = FIRST_REF + k * T_REF - EDGE / 2
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {vdd}"]
        if k < REST_CYCLES + 1:
            points += [f"{start + T_REF / 2:.6e} {vdd}", f"{start + T_REF / 2 + EDGE:.6e} 0"]
    return f"pwl({' '.join(points)})"


def defines(text, cell):
    return re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE) is not None


def kit_cells_used(netlist_text):
    """Kit cells the bench and the netlist's blocks need that the netlist lacks."""
    used = set(BENCH_CELLS) | set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", netlist_text, re.MULTILINE))
    return sorted(cell for cell in used if not defines(netlist_text, cell))


def deck(header, netlist, kit_text, vdd, stop, vectors, ratio, codes):
    levels = {f"band{k}": bit for k, bit in enumerate(bits(codes.band, 4))}
    levels.update({f"fine{k}": bit for k, bit in enumerate(bits(codes.fine, 6))})
    levels.update({f"str{k}": bit for k, bit in enumerate(bits(STRENGTH, 4))})
    levels.update({f"dly{k}": bit for k, bit in enumerate(bits(codes.trim, TRIM_BITS))})
    levels.update({f"divp{k}": bit for k, bit in enumerate(bits(ratio - 8, 3))})
    levels.update(fast=0, low=0, oe=1)
    ties = "\n".join(tie(pin, level) for pin, level in levels.items())
    band = " ".join(f"band{k}" for k in range(4))
    fine = " ".join(f"fine{k}" for k in range(6))
    strength = " ".join(f"str{k}" for k in range(4))
    trim = " ".join(f"dly{k}" for k in range(TRIM_BITS))
    divider = " ".join(f"divp{k}" for k in range(3))
    return f"""pulse gate bench at N = {ratio}
.include {header}
.include {netlist}
{kit_text}
.options method=trap

* supplies
* the pulse gate alone on vgate, so its current is measured apart from the blocks it drives
vdda vdda 0 {vdd}
vgate vgate 0 {vdd}

* static codes
{ties}

* reference through a kit clock buffer
vref ref_src 0 {reference_source(vdd)}
rref ref_src ref_in 100
xref ref_in 0 0 vdda vdda ref_pin sky130_fd_sc_hd__clkbuf_4

* go through a kit buffer
vgo go_src 0 pwl(0 0 {GO_TIME:.6e} 0 {GO_TIME + 100e-12:.6e} {vdd})
rgo go_src go_in 1k
xgo go_in 0 0 vdda vdda go sky130_fd_sc_hd__buf_2

* pulse gate and the blocks it drives, connected as in the core
xgate ref_pin {trim} go refb refs refx win run refc pbias nbias vgate 0 pulsegate
xbias {band} {fine} fast low pbias nbias vdda 0 biasdac
xring run r1 r2 r3 r4 r5 pbias nbias vdda 0 ring
xinj r5 refx win {strength} r1 pbias nbias vdda 0 injarray
xsamp r5 refs early clk_lag refb lag vdda 0 sampler
xdiv r3 {divider} run fdiv vdda 0 divider
xout r5 oe run clk_out clk_lag vdda 0 outbuf
xcnt r4 refs run cnt0 cnt1 cnt2 cnt3 cnt4 vdda 0 counter

* core wire loads
cw_r5 r5 0 3f
cw_r1 r1 0 2f
cw_r3 r3 0 2f
cw_r4 r4 0 2f
cw_pbias pbias 0 8f
cw_nbias nbias 0 8f
cw_refb refb 0 3f
cw_refs refs 0 2f
cw_refx refx 0 3f
cw_win win 0 2f
cw_run run 0 3f
cw_clk_out clk_out 0 3f
cw_clk_lag clk_lag 0 3f

* next stages outside the core
* refc drives the logic's clock root, clk_out its load as in the loop bench
xrefc_root refc 0 0 vdda vdda refc_tree sky130_fd_sc_hd__clkbuf_4
xload clk_out 0 0 vdda vdda clk_load sky130_fd_sc_hd__clkbuf_16
cload clk_load 0 200f
xbuf_fdiv fdiv 0 0 vdda vdda fdiv_buf sky130_fd_sc_hd__buf_2
xbuf_cnt0 cnt0 0 0 vdda vdda cnt0_buf sky130_fd_sc_hd__buf_2
cw_cnt0 cnt0 0 10f
xbuf_cnt1 cnt1 0 0 vdda vdda cnt1_buf sky130_fd_sc_hd__buf_2
cw_cnt1 cnt1 0 10f
xbuf_cnt2 cnt2 0 0 vdda vdda cnt2_buf sky130_fd_sc_hd__buf_2
cw_cnt2 cnt2 0 10f
xbuf_cnt3 cnt3 0 0 vdda vdda cnt3_buf sky130_fd_sc_hd__buf_2
cw_cnt3 cnt3 0 10f
xbuf_cnt4 cnt4 0 0 vdda vdda cnt4_buf sky130_fd_sc_hd__buf_2
cw_cnt4 cnt4 0 10f

.control
set num_threads=1
tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}
wrdata pulsegate_n{ratio}.dat {' '.join(vectors)}
quit
.endc
.end
"""


def corner_codes(corner):
    """Band, fine code and trim of each ratio at a corner, with the calibrated word."""
    if corner not in CALIBRATED:
        raise ValueError(f"no calibrated codes for corner {corner}")
    codes = {}
    for ratio, (band, word, trim) in CALIBRATED[corner].items():
        codes[ratio] = Codes(band, round(word), trim, word)
        if not (0 <= band < 16 and 0 <= codes[ratio].fine < 64 and 0 <= trim < 2 ** TRIM_BITS):
            raise ValueError(f"codes {codes[ratio]} at {corner}, N = {ratio} do not fit the DAC and the trim")
    return codes


def enabled_groups(strength):
    return [GROUP_NETS[k] for k, bit in enumerate(bits(strength, 4)) if bit]


def window_edges(time, waves, vdd, pin_edge, nets):
    """Opening and closing of each g on one reference edge, from that edge's refx rise, in s.

    A g that does not rise within half a reference cycle of the pin edge opened no window there
    and is left out."""
    refx = measure.first_edge_after(measure.rising_edges(time, waves["refx"], vdd), pin_edge, "refx")
    if refx >= pin_edge + T_REF / 2:
        raise ValueError(f"refx rose {(refx - pin_edge) * 1e9:.2f} ns after the ref pin, past half a cycle")
    windows = {}
    for net in nets:
        rises = measure.rising_edges(time, waves[net], vdd)
        rises = rises[(rises > pin_edge) & (rises < pin_edge + T_REF / 2)]
        if len(rises) == 0:
            continue
        close = measure.first_edge_after(measure.falling_edges(time, waves[net], vdd), rises[0], net)
        windows[net] = (rises[0] - refx, close - refx)
    return windows


def first_edge(time, waves, vdd, release_pin):
    """The first r5 rising edge after the release edge, and its distance from refs and from refx."""
    edges = {net: measure.first_edge_after(measure.rising_edges(time, waves[net], vdd), release_pin, net)
             for net in ("r5", "refs", "refx")}
    return edges["r5"], edges["r5"] - edges["refs"], edges["r5"] - edges["refx"]


def output_period(edges, first, skipped=SKIPPED_PERIODS, measured=MEASURED_PERIODS):
    """Mean period of measured r5 periods that start skipped periods after the first edge."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= first]
    if len(edges) < skipped + measured + 1:
        raise ValueError(f"r5 holds {max(len(edges) - 1, 0)} periods from its first edge, not"
                         f" {skipped + measured}")
    return float(edges[skipped + measured] - edges[skipped]) / measured


def run_ratio(paths, kit_text, vdd, work, ratio, codes):
    """One run of the core at a ratio's codes.

    Returns its figures as printed, named without the ratio, and the problems found."""
    header, netlist = paths
    gates = enabled_groups(STRENGTH)
    stop = RELEASE_EDGE + AFTER_RELEASE + (SKIPPED_PERIODS + MEASURED_PERIODS + 1) * T_REF / ratio
    nets = ["ref_pin", "go", *REST_NETS, "r5", *CHAIN_NETS, *gates]
    vectors = [f"v({net})" for net in nets] + ["i(vgate)"]
    say(f"N = {ratio}: band {codes.band}, fine {codes.fine} (word {codes.word:.4f}), trim {codes.trim},"
        f" strength {STRENGTH}, divider {ratio - 8}")
    say(f"N = {ratio}: go low to {GO_TIME * 1e9:.1f} ns, settle edge {SETTLE_EDGE * 1e9:.1f} ns,"
        f" release edge {RELEASE_EDGE * 1e9:.1f} ns, stop {stop * 1e9:.1f} ns")
    ngspice.run(deck(header, netlist, kit_text, vdd, stop, vectors, ratio, codes), work, f"pulsegate_n{ratio}")
    time, traces = ngspice.read_wrdata(work / f"pulsegate_n{ratio}.dat", len(vectors))
    wave = dict(zip(nets, traces))
    current = traces[-1]

    # count edges while go is low
    rest = {net: measure.edge_count(time, wave[net], vdd, 0.0, GO_TIME) for net in REST_NETS}
    chain = {net: measure.edge_count(time, wave[net], vdd, 0.0, GO_TIME) for net in CHAIN_NETS}
    say("edges while go is low: " + ", ".join(f"{net} {count}" for net, count in {**rest, **chain}.items()))

    # power over whole reference cycles while go is low
    power_start = FIRST_REF - T_REF / 8
    standby = measure.supply_power(time, current, vdd, power_start, power_start + REST_CYCLES * T_REF)

    # the ring must not move before the release edge
    ref_edges = measure.rising_edges(time, wave["ref_pin"], vdd)
    release_pin = measure.first_edge_after(ref_edges, RELEASE_EDGE - T_REF / 4, "ref_pin")
    settle_pin = measure.first_edge_after(ref_edges, SETTLE_EDGE - T_REF / 4, "ref_pin")
    early_r5 = measure.edge_count(time, wave["r5"], vdd, 0.0, release_pin)
    early_run = measure.edge_count(time, wave["run"], vdd, 0.0, release_pin)
    settle_windows = measure.edge_count(time, wave["win"], vdd, GO_TIME, release_pin)
    say(f"win edges between go rising and the release edge: {settle_windows}")

    # delays from the ref pin on the settle and release edges
    delays = {}
    for label, pin_edge in (("settle", settle_pin), ("release", release_pin)):
        for net in ("refs", "refx", "win", "run") if label == "release" else ("refs", "refx"):
            edge = measure.first_edge_after(measure.rising_edges(time, wave[net], vdd), pin_edge, net)
            delays[label, net] = edge - pin_edge
    for label in ("settle", "release"):
        say(f"{label} edge: " + ", ".join(f"{net} {delay * 1e12:.1f} ps"
                                         for (which, net), delay in delays.items() if which == label))
    run_edge = release_pin + delays["release", "run"]
    win_open = release_pin + delays["release", "win"]
    win_close = measure.first_edge_after(measure.falling_edges(time, wave["win"], vdd), win_open, "win")
    say(f"release edge: window open {(win_close - win_open) * 1e12:.1f} ps")

    # output period after the restart, which tau is taken from
    edge, from_refs, from_refx = first_edge(time, wave, vdd, release_pin)
    period = output_period(measure.rising_edges(time, wave["r5"], vdd), edge)
    tau = period / 10
    nominal = T_REF / ratio
    say(f"output period {period * 1e12:.1f} ps over r5 periods {SKIPPED_PERIODS + 1} to"
        f" {SKIPPED_PERIODS + MEASURED_PERIODS} after the first edge, {(nominal / period - 1) * 100:+.2f} %"
        f" from {1 / nominal / 1e6:.0f} MHz; tau {tau * 1e12:.2f} ps")

    # windows of the enabled groups on both edges
    windows = {"release": window_edges(time, wave, vdd, release_pin, gates),
               "settle": window_edges(time, wave, vdd, settle_pin, gates)}
    shut = [net for net in gates if net not in windows["release"]]
    if shut:
        raise ValueError(f"{', '.join(shut)} opened no window on the release edge")
    for net in gates:
        if net not in windows["settle"]:
            say(f"settle edge: {net} opened no window")

    figures = {
        "rest_edges": f"{sum(rest.values())}",
        "early_r5_edges": f"{early_r5}",
        "standby_uw": f"{standby * 1e6:.3f}",
        "release_delay_ps": f"{delays['release', 'run'] * 1e12:.1f}",
        "refs_delay_ps": f"{delays['release', 'refs'] * 1e12:.1f}",
        "refx_delay_ps": f"{delays['release', 'refx'] * 1e12:.1f}",
        "win_delay_ps": f"{delays['release', 'win'] * 1e12:.1f}",
        "period_ps": f"{period * 1e12:.1f}",
        "tau_ps": f"{tau * 1e12:.2f}",
    }
    for label, found in windows.items():
        for net, (opened, closed) in found.items():
            group = net.split(".")[-1]
            say(f"{label} edge: {group} opens {opened / tau:+.3f} tau ({opened * 1e12:+.1f} ps) and closes"
                f" {closed / tau:+.3f} tau ({closed * 1e12:+.1f} ps) from refx")
            for name, value in (("open", opened), ("close", closed)):
                figures[f"{label}_{group}_{name}_tau"] = f"{value / tau:.3f}"
                figures[f"{label}_{group}_{name}_ps"] = f"{value * 1e12:.1f}"
    say(f"first r5 edge {from_refs / tau:+.3f} tau ({from_refs * 1e12:+.1f} ps) from refs,"
        f" {from_refx / tau:+.3f} tau ({from_refx * 1e12:+.1f} ps) from refx")
    for name, value in (("refs", from_refs), ("refx", from_refx)):
        figures[f"first_r5_{name}_tau"] = f"{value / tau:.3f}"
        figures[f"first_r5_{name}_ps"] = f"{value * 1e12:.1f}"

    # judge the rest and the release
    problems = []
    if sum(rest.values()):
        problems.append(f"{sum(rest.values())} edges on {', '.join(REST_NETS)} while go was low")
    if early_run:
        problems.append(f"run moved {early_run} times before the release edge")
    if early_r5:
        problems.append(f"r5 moved {early_r5} times before the release edge")
    if not release_pin < run_edge < release_pin + T_REF / 2:
        problems.append(f"run rose {(run_edge - release_pin) * 1e9:.2f} ns after the release edge")
    return figures, [f"N = {ratio}: {problem}" for problem in problems]


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    try:
        header, netlist = ngspice.signoff_paths()
    except ngspice.SimulationError as error:
        fail(str(error))
    work = ngspice.work_dir()
    corner = os.environ.get("SIGNOFF_CORNER", header.stem)
    say(f"corner {corner}, header {header}, netlist {netlist}, work {work}")
    vdd = supply_voltage(header.read_text())
    text = netlist.read_text()
    for cell in BENCH_BLOCKS:
        if not defines(text, cell):
            fail(f"{netlist} defines no .subckt {cell}")
    missing = kit_cells_used(text)
    try:
        codes = corner_codes(corner)
        kit_text = ngspice.kit_cells(missing) if missing else ""
    except (ValueError, ngspice.SimulationError) as error:
        fail(str(error))

    # one run a ratio, its figures printed as it ends
    problems, totals = [], {"rest_edges": 0, "early_r5_edges": 0}
    for ratio in RATIOS:
        start = cpu_minutes()
        try:
            figures, found = run_ratio((header.resolve(), netlist.resolve()), kit_text, vdd, work, ratio,
                                       codes[ratio])
        except (ngspice.SimulationError, ValueError) as error:
            fail(f"N = {ratio}: {error} (after {cpu_minutes() - start:.2f} CPU minutes)")
        minutes = cpu_minutes() - start
        say(f"N = {ratio}: ngspice took {minutes:.2f} CPU minutes")
        for name, value in figures.items():
            if name in totals:
                totals[name] += int(value)
            print(f"{name}_n{ratio} = {value}")
        print(f"cpu_minutes_n{ratio} = {minutes:.2f}")
        problems += found

    for name, value in totals.items():
        print(f"{name} = {value}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    for problem in problems:
        print(f"pulsegate: {problem}", file=sys.stderr, flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
