#!/usr/bin/env python3
"""Pulse gate bench."""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import measure, ngspice  # noqa: E402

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
# The run goes on past the release edge's falling edge, by long enough for an edge to pass the whole
# chain at the slowest corner, so that any stage the falling edge reaches is seen, and for the ring
# to give three whole periods after its first edge at N = 8 (4 ns gave two on the extraction at tt).
FALL_EDGE = RELEASE_EDGE + T_REF / 2
AFTER_FALL = 8e-9
STEP = 20e-12

# The band and the whole fine code below the word that each ratio locks at. tt comes from the loop
# bench's presets on the drawn cells; ss and ff are still the schematic's, from the fresh-clone CI
# run of 2c24249, where the ss presets at N = 15 are not recorded and band 9, fine 49 is the ladder's
# estimate from band 2, fine 24 at N = 8. The run prints the ring's frequency to show how near each
# lies.
RATIOS = (8, 15)
CODES = {
    "tt": {8: (7, 13), 15: (12, 35)},
    "ss": {8: (2, 24), 15: (9, 49)},
    "ff": {8: (3, 58), 15: (9, 32)},
}
STRENGTH = 8
TRIM = 16
# the ring after the release may run this far from N times the reference
FREQUENCY_TOLERANCE = 0.05
# the first r5 edge must land between refs and half a stage delay after it
FIRST_EDGE_WINDOW = (0.0, 0.5)

BENCH_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__conb_1",
               "sky130_fd_sc_hd__buf_2"]
BENCH_BLOCKS = ["ring", "injarray", "pulsegate", "sampler", "biasdac", "divider", "outbuf", "counter"]
# The other blocks of the core load the pulse gate and bias it. signoff hands this bench only its
# own cells, so they come from the source tree.
REST_NETS = ["refs", "refx", "win", "run"]
# Starved stages inside the pulse gate, on the ring's bias rails: none may move while go is low, nor
# after the reference's falling edge.
CHAIN_NETS = ["xgate.trim1", "xgate.release", "xgate.copy_r1", "xgate.copy_r5", "xgate.refs_early",
              "xgate.refx_bar", "xgate.window_bar", "xgate.close2"]
# the enables of the group that the default word turns on
GATE_NET = "xinj.g3"
GATE_BAR_NET = "xinj.gb3"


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
    """PWL points of the reference: rising edges from FIRST_REF, half a cycle high."""
    points = ["0 0"]
    edge = FIRST_REF
    while edge <= RELEASE_EDGE:
        start = edge - EDGE / 2
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {vdd}",
                   f"{start + T_REF / 2:.6e} {vdd}", f"{start + T_REF / 2 + EDGE:.6e} 0"]
        edge += T_REF
    return f"pwl({' '.join(points)})"


def defines(text, cell):
    return re.search(rf"^\s*\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE) is not None


def kit_cells_used(netlist_text):
    """Kit cells the bench and the netlist's blocks need that the netlist lacks."""
    used = set(BENCH_CELLS) | set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", netlist_text, re.MULTILINE))
    return sorted(cell for cell in used if not defines(netlist_text, cell))


def deck(header, netlist, kit_text, vdd, stop, vectors, ratio, band, fine):
    codes = {f"band{k}": bit for k, bit in enumerate(bits(band, 4))}
    codes.update({f"fine{k}": bit for k, bit in enumerate(bits(fine, 6))})
    codes.update({f"str{k}": bit for k, bit in enumerate(bits(STRENGTH, 4))})
    codes.update({f"dly{k}": bit for k, bit in enumerate(bits(TRIM, 5))})
    codes.update({f"divp{k}": bit for k, bit in enumerate(bits(ratio - 8, 3))})
    codes.update(fast=0, low=0, oe=1)
    ties = "\n".join(tie(pin, level) for pin, level in codes.items())
    band = " ".join(f"band{k}" for k in range(4))
    fine = " ".join(f"fine{k}" for k in range(6))
    strength = " ".join(f"str{k}" for k in range(4))
    trim = " ".join(f"dly{k}" for k in range(5))
    divider = " ".join(f"divp{k}" for k in range(3))
    return f"""pulse gate bench at N = {ratio}
.include {header}
.include {netlist}
{kit_text}
* trap stopped with a time step too small where the reference starts to fall at ss
.options method=gear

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
wrdata pulsegate_{ratio}.dat {' '.join(vectors)}
quit
.endc
.end
"""


def corner_codes(corner):
    """Band and fine code of each ratio at a corner named as the header names it."""
    kind = corner.split("_")[0].lower()
    if kind not in CODES:
        raise ValueError(f"no codes for corner {corner}")
    return CODES[kind]


def release_timing(time, waves, vdd, ratio, release_pin):
    """Where the release edge puts run, refs, refx, g and the first r5 edge, in s and in stage delays.

    tau is a tenth of the output period at N times the reference, the stage delay of a locked ring.
    """
    tau = T_REF / (10 * ratio)
    limit = release_pin + T_REF / 2
    missing = [net for net in ("run", "refs", "refx", "win", GATE_NET, GATE_BAR_NET, "r5") if net not in waves]
    if missing:
        raise ValueError(f"no trace of {', '.join(missing)}")

    def rising(net):
        return measure.first_edge_after(measure.rising_edges(time, waves[net], vdd), release_pin, net)

    edges = {net: rising(net) for net in ("run", "refs", "refx", "win", GATE_NET)}
    edges["r5"] = measure.first_edge_after(measure.rising_edges(time, waves["r5"], vdd), edges["run"], "r5")
    edges["win_close"] = measure.first_edge_after(measure.falling_edges(time, waves["win"], vdd), edges["win"],
                                                  "win")
    edges["gate_close"] = measure.first_edge_after(measure.falling_edges(time, waves[GATE_NET], vdd),
                                                   edges[GATE_NET], GATE_NET)
    # At ss, N = 15 the window closes before gb can fall, so that half of the array stays off.
    gate_bar = measure.falling_edges(time, waves[GATE_BAR_NET], vdd)
    gate_bar = gate_bar[(gate_bar > release_pin) & (gate_bar < limit)]
    late = [net for net, edge in edges.items() if edge >= limit]
    if late:
        raise ValueError(f"{', '.join(late)} did not follow the release edge within half a reference cycle")
    return {
        "tau": tau,
        "first_edge": edges["r5"],
        "delays": {net: edges[net] - release_pin for net in ("run", "refs", "refx", "win")},
        "window_ps": (edges["win_close"] - edges["win"]) * 1e12,
        "first_refs_tau": (edges["r5"] - edges["refs"]) / tau,
        "first_refx_tau": (edges["r5"] - edges["refx"]) / tau,
        "gate_open_tau": (edges[GATE_NET] - edges["refx"]) / tau,
        "gate_close_tau": (edges["gate_close"] - edges["refx"]) / tau,
        "gate_bar_tau": (gate_bar[0] - edges["refx"]) / tau if len(gate_bar) else None,
    }


def ring_frequency(time, r5, vdd, start, stop):
    """Mean r5 frequency over the whole periods inside [start, stop]."""
    edges = measure.rising_edges(time, r5, vdd)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise ValueError(f"{len(edges)} r5 rising edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def run_ratio(paths, kit_text, vdd, work, ratio, band, fine):
    """One run of the core at a ratio's codes: figures and the problems found."""
    header, netlist = paths
    stop = FALL_EDGE + AFTER_FALL
    nets = ["ref_pin", "go", *REST_NETS, "r5", GATE_NET, GATE_BAR_NET, *CHAIN_NETS]
    vectors = [f"v({net})" for net in nets] + ["i(vgate)"]
    say(f"N = {ratio}, band {band}, fine {fine}: go low to {GO_TIME * 1e9:.1f} ns, settle edge"
        f" {SETTLE_EDGE * 1e9:.1f} ns, release edge {RELEASE_EDGE * 1e9:.1f} ns, stop {stop * 1e9:.1f} ns")
    ngspice.run(deck(header, netlist, kit_text, vdd, stop, vectors, ratio, band, fine), work, f"pulsegate_{ratio}")
    time, traces = ngspice.read_wrdata(work / f"pulsegate_{ratio}.dat", len(vectors))
    wave = dict(zip(nets, traces))
    current = traces[-1]

    # count edges while go is low
    rest = {net: measure.edge_count(time, wave[net], vdd, 0.0, GO_TIME) for net in REST_NETS + CHAIN_NETS}
    say("edges while go is low: " + ", ".join(f"{net} {count}" for net, count in rest.items()))

    # power over whole reference cycles while go is low
    power_start = FIRST_REF - T_REF / 8
    standby = measure.supply_power(time, current, vdd, power_start, power_start + REST_CYCLES * T_REF)

    # the ring must not move before the release edge, nor a window open on it
    ref_edges = measure.rising_edges(time, wave["ref_pin"], vdd)
    release_pin = measure.first_edge_after(ref_edges, RELEASE_EDGE - T_REF / 4, "ref_pin")
    settle_pin = measure.first_edge_after(ref_edges, SETTLE_EDGE - T_REF / 4, "ref_pin")
    fall_pin = measure.first_edge_after(measure.falling_edges(time, wave["ref_pin"], vdd), release_pin, "ref_pin")
    early_r5 = measure.edge_count(time, wave["r5"], vdd, 0.0, release_pin)
    early_run = measure.edge_count(time, wave["run"], vdd, 0.0, release_pin)
    settle_windows = sum(measure.edge_count(time, wave[net], vdd, GO_TIME, release_pin) for net in ("win", GATE_NET))
    say(f"win and g edges between go rising and the release edge: {settle_windows}")

    # the settle edge passes the chain
    settle = {net: measure.first_edge_after(measure.rising_edges(time, wave[net], vdd), settle_pin, net) - settle_pin
              for net in ("refs", "refx")}
    say("settle edge: " + ", ".join(f"{net} {delay * 1e12:.1f} ps" for net, delay in settle.items()))

    # release edge in stage delays
    timing = release_timing(time, wave, vdd, ratio, release_pin)
    say("release edge: " + ", ".join(f"{net} {delay * 1e12:.1f} ps" for net, delay in timing["delays"].items())
        + f", window open {timing['window_ps']:.1f} ps")
    gate_bar = "gb stays high" if timing["gate_bar_tau"] is None else f"gb falls {timing['gate_bar_tau']:+.3f} tau from it"
    say(f"first r5 edge {timing['first_refs_tau']:+.3f} tau from refs, {timing['first_refx_tau']:+.3f} tau from refx;"
        f" g opens {timing['gate_open_tau']:+.3f} tau and closes {timing['gate_close_tau']:+.3f} tau from refx, {gate_bar}")

    # the falling edge must stop short of the chain
    falling = {net: measure.edge_count(time, wave[net], vdd, fall_pin, time[-1]) for net in CHAIN_NETS}
    say("edges after the falling reference edge: " + ", ".join(f"{net} {count}" for net, count in falling.items()))

    # the ring's frequency from its second edge to the end
    period = T_REF / ratio
    frequency = ring_frequency(time, wave["r5"], vdd, timing["first_edge"] + period / 2, time[-1])
    say(f"ring {frequency / 1e6:.2f} MHz after the release, {(frequency / (ratio / T_REF) - 1) * 100:+.2f} %"
        f" from {ratio / T_REF / 1e6:.0f} MHz")

    figures = {
        "rest_edges": sum(rest.values()),
        "early_r5_edges": early_r5,
        "settle_windows": settle_windows,
        "falling_chain_edges": sum(falling.values()),
        "standby_uw": standby * 1e6,
        "release_delay_ps": timing["delays"]["run"] * 1e12,
        "refs_delay_ps": timing["delays"]["refs"] * 1e12,
        "refx_delay_ps": timing["delays"]["refx"] * 1e12,
        "win_delay_ps": timing["delays"]["win"] * 1e12,
        "first_edge_refs_tau": timing["first_refs_tau"],
        "first_edge_refx_tau": timing["first_refx_tau"],
        "g_open_refx_tau": timing["gate_open_tau"],
        "g_close_refx_tau": timing["gate_close_tau"],
        "ring_mhz": frequency / 1e6,
        "gb_falls_count": 0 if timing["gate_bar_tau"] is None else 1,
    }
    if timing["gate_bar_tau"] is not None:
        figures["gb_fall_refx_tau"] = timing["gate_bar_tau"]

    # judge
    problems = []
    if figures["rest_edges"]:
        problems.append(f"{figures['rest_edges']} edges on {', '.join(REST_NETS + CHAIN_NETS)} while go was low")
    if early_run:
        problems.append(f"run moved {early_run} times before the release edge")
    if early_r5:
        problems.append(f"r5 moved {early_r5} times before the release edge")
    if settle_windows:
        problems.append(f"win and g moved {settle_windows} times on the stopped ring")
    if not timing["delays"]["run"] < T_REF / 2:
        problems.append(f"run rose {timing['delays']['run'] * 1e9:.2f} ns after the release edge")
    low, high = FIRST_EDGE_WINDOW
    if not low <= timing["first_refs_tau"] <= high:
        problems.append(f"the first r5 edge lands {timing['first_refs_tau']:+.3f} tau from refs, outside {low} to {high}")
    if figures["falling_chain_edges"]:
        problems.append(f"the falling reference edge moved the chain {figures['falling_chain_edges']} times")
    if abs(frequency * T_REF / ratio - 1) > FREQUENCY_TOLERANCE:
        problems.append(f"band {band}, fine {fine} run the ring at {frequency / 1e6:.1f} MHz, not near"
                        f" {ratio / T_REF / 1e6:.0f} MHz")
    return figures, [f"N = {ratio}: {problem}" for problem in problems]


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

    # one run a ratio
    figures, problems = {}, []
    for ratio in RATIOS:
        band, fine = codes[ratio]
        try:
            figures[ratio], found = run_ratio((header.resolve(), netlist.resolve()), kit_text, vdd, work, ratio,
                                              band, fine)
        except (ngspice.SimulationError, ValueError) as error:
            fail(f"N = {ratio}: {error}")
        problems += found
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        say(f"ngspice has taken {(cpu.ru_utime + cpu.ru_stime) / 60:.2f} CPU minutes")

    # print
    print(f"rest_edges = {sum(f['rest_edges'] for f in figures.values())}")
    print(f"early_r5_edges = {sum(f['early_r5_edges'] for f in figures.values())}")
    print(f"falling_chain_edges = {sum(f['falling_chain_edges'] for f in figures.values())}")
    for ratio, values in figures.items():
        for name, value in values.items():
            if name in ("rest_edges", "early_r5_edges", "falling_chain_edges", "settle_windows"):
                continue
            digits = 3 if name.endswith("_tau") else (3 if name == "standby_uw" else (0 if name.endswith("_count") else 1))
            base, unit = name.rsplit("_", 1)
            print(f"{base}_n{ratio}_{unit} = {value:.{digits}f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")

    for problem in problems:
        print(f"pulsegate: {problem}", file=sys.stderr, flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
