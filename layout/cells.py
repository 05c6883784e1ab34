# Drawn oscillator cells

import os
import sys
from pathlib import Path

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# source and drain strip width between gates, and contact pitch along a strip
STRIP = 0.36
PITCH = 0.36
CUT = 0.17
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, datatype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    # draw via stacks, each landing with its own enclosures
    def mcon(self, x, y):
        self.square("mcon", x, y, CUT)
        self.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.square("met1", x, y, 0.32)

    def via1(self, x, y):
        self.square("via", x, y, 0.15)
        self.rect("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.rect("met2", x - 0.16, y - 0.185, x + 0.16, y + 0.185)
        self.square("met3", x, y, 0.4)

    def wire(self, layer, x1, y1, x2, y2, width):
        """Draw a straight wire along x or y between two centre points."""
        half = width / 2
        if abs(y1 - y2) < 1e-9:
            self.rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        else:
            self.rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)

    def contacts(self, x1, x2, y):
        """Draw a row of licons from x1 to x2 at height y; return their span."""
        count = max(1, int((x2 - x1 - CUT) / PITCH + 1e-6) + 1)
        start = (x1 + x2) / 2 - (count - 1) * PITCH / 2
        for index in range(count):
            self.square("licon", start + index * PITCH, y, CUT)
        return start - CUT / 2, start + (count - 1) * PITCH + CUT / 2

    def transistor(self, kind, x0, y0, width, length, fingers, gate="top", source=None, drain=None, pad="left"):
        """Draw a multi-finger MOSFET with gates along y and return its terminals.

        The gate bar lies on the `gate` side, its pad at the `pad` end. Source strips
        (even) reach the bar y-range `source`, drain strips (odd) reach `drain`.
        """
        up = 1 if gate == "top" else -1
        near = y0 + width if up > 0 else y0
        far = y0 if up > 0 else y0 + width
        total = fingers * length + (fingers + 1) * STRIP

        # draw diffusion and implant
        self.rect("diff", x0, y0, x0 + total, y0 + width)
        implant = "nsdm" if kind == "n" else "psdm"
        self.rect(implant, x0 - 0.125, y0 - 0.125, x0 + total + 0.125, y0 + width + 0.125)

        # draw gates and their bar
        bar_inner = near + up * 0.13
        bar_outer = near + up * 0.52
        for index in range(fingers):
            left = x0 + STRIP + index * (length + STRIP)
            self.rect("poly", left, far - up * 0.13, left + length, bar_inner)
        self.rect("poly", x0, bar_inner, x0 + total, bar_outer)
        # Keep the gate contacts 0.265 um off the diffusion to clear the pfet's implant.
        contact_y = near + up * 0.35
        low, high = self.contacts(x0 + 0.1, x0 + total - 0.1, contact_y)
        self.rect("npc", low - 0.1, contact_y - 0.185, high + 0.1, contact_y + 0.185)
        if pad == "left":
            pad_x = x0 - 0.44
            self.rect("li", pad_x - 0.085, contact_y - 0.085, high + 0.08, contact_y + 0.085)
        else:
            pad_x = x0 + total + 0.44
            self.rect("li", low - 0.08, contact_y - 0.085, pad_x + 0.085, contact_y + 0.085)
        self.mcon(pad_x, contact_y)

        # contact source and drain strips
        span = width - 0.12 - CUT
        count = max(1, int(span / PITCH + 1e-6) + 1)
        middle = y0 + width / 2
        first = snap(middle - (count - 1) * PITCH / 2)
        last = first + (count - 1) * PITCH
        for index in range(fingers + 1):
            centre = x0 + index * (length + STRIP) + STRIP / 2
            for row in range(count):
                self.square("licon", centre, first + row * PITCH, CUT)
                self.square("mcon", centre, first + row * PITCH, CUT)
            self.rect("li", centre - 0.085, first - 0.165, centre + 0.085, last + 0.165)
            top, bottom = last + 0.145, first - 0.145
            target = source if index % 2 == 0 else drain
            if target is not None:
                top = max(top, target[1])
                bottom = min(bottom, target[0])
            self.rect("met1", centre - 0.115, bottom, centre + 0.115, top)

        # join the strips with bars
        centres = [x0 + index * (length + STRIP) + STRIP / 2 for index in range(fingers + 1)]
        if source is not None:
            self.rect("met1", centres[0] - 0.115, source[0], centres[-2 if fingers % 2 else -1] + 0.115, source[1])
        if drain is not None:
            odd = centres[1::2]
            self.rect("met1", odd[0] - 0.115, drain[0], odd[-1] + 0.115, drain[1])
        return {"gate": (pad_x, contact_y), "right": x0 + total, "drains": centres[1::2], "sources": centres[0::2]}

    def tap(self, kind, x1, x2, y):
        """Draw a substrate or well tap strip under a met1 rail centred at y."""
        self.rect("tap", x1, y - 0.205, x2, y + 0.205)
        implant = "psdm" if kind == "p" else "nsdm"
        self.rect(implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        low, high = self.contacts(x1 + 0.12, x2 - 0.12, y)
        self.rect("li", low - 0.08, y - 0.085, high + 0.08, y + 0.085)
        count = int((high - low - CUT) / PITCH + 1e-6) + 1
        for index in range(count):
            self.square("mcon", low + CUT / 2 + index * PITCH, y, CUT)
        self.rect("met1", x1, y - 0.24, x2, y + 0.24)


# ring

# units of Iu per stage and switch widths (nfet, pfet), each switch in two fingers
RING_STAGES = {
    1: {"units": 6, "nfet": 1.8, "pfet": 3.6},
    2: {"units": 6, "nfet": 1.8, "pfet": 3.6},
    3: {"units": 8, "nfet": 2.4, "pfet": 4.8},
    4: {"units": 10, "nfet": 3.0, "pfet": 6.0},
    5: {"units": 17, "nfet": 6.8, "pfet": 7.6},
}

# Stages are interleaved so that no link crosses more than one stage, with stage 1 at the
# left end beside the injection array. Each input is contacted on the side nearer its driver.
RING_ORDER = (1, 5, 2, 4, 3)
INPUT_SIDE = {1: "right", 5: "right", 2: "left", 4: "right", 3: "left"}

# rows, bottom up
VSS_Y = 0.0
PULL_DOWN = (2.2, 2.5)
RUN_STACK = (5.7, 6.0)
OUTPUT = (10.2, 10.5)
PULL_UP = (15.25, 15.55)
HOLD_DRAIN = (20.68, 20.98)
VDD_Y = 22.6
TRACKS = {5: 6.2, 2: 7.0, 3: 7.8, 4: 8.6, 1: 9.4}
VDD_RAIL = (VDD_Y - 0.24, VDD_Y + 0.24)
VSS_RAIL = (VSS_Y - 0.24, VSS_Y + 0.24)


def ring_stage(drawing, stage, x0):
    """Draw one starved stage with its left edge at x0; return its pins."""
    spec = RING_STAGES[stage]
    units = spec["units"]
    side = INPUT_SIDE[stage]
    pins = {}

    # place the starving devices
    bias_n = drawing.transistor("n", x0, 0.6, 1.0, 0.5, units, "top", source=VSS_RAIL, drain=PULL_DOWN)
    bias_p = drawing.transistor("p", x0, 16.0, 6.0, 0.5, units, "bottom", source=VDD_RAIL, drain=PULL_UP)
    pins["nbias"] = bias_n["gate"]
    pins["pbias"] = bias_p["gate"]
    right = bias_p["right"]

    # add stage 1's run stack
    switch_source = PULL_DOWN
    if stage == 1:
        run_n = drawing.transistor("n", x0, 2.7, 2.4, 0.3, 2, "top", source=PULL_DOWN, drain=RUN_STACK)
        pins["run_low"] = run_n["gate"]
        switch_source = RUN_STACK

    # place the switch pair at the end nearer its driver
    switch_x = x0 if side == "left" else right - (2 * 0.15 + 3 * STRIP)
    switch_n = drawing.transistor("n", switch_x, 6.2, spec["nfet"] / 2, 0.15, 2, "top", source=switch_source, drain=OUTPUT, pad=side)
    switch_p = drawing.transistor("p", switch_x, 11.25, spec["pfet"] / 2, 0.15, 2, "bottom", source=PULL_UP, drain=OUTPUT, pad=side)
    pins["input"] = switch_p["gate"]
    pins["input_low"] = switch_n["gate"]

    # join the stacked devices across the stage
    for bar in (PULL_DOWN, RUN_STACK, PULL_UP) if stage == 1 else (PULL_DOWN, PULL_UP):
        drawing.rect("met1", x0 + 0.065, bar[0], right - 0.065, bar[1])
    drawing.rect("met1", x0 + 0.065, OUTPUT[0], right - 0.065, OUTPUT[1])
    pins["output_span"] = (x0 + 0.3, right - 0.3)

    # add stage 1's run pull-up, its drain taken to r1 on met2
    if stage == 1:
        hold = drawing.transistor("p", right + 1.0, 21.58, 0.42, 0.3, 1, "bottom", source=VDD_RAIL, drain=HOLD_DRAIN)
        pins["run_high"] = hold["gate"]
        pins["hold_drain"] = (hold["drains"][0], sum(HOLD_DRAIN) / 2)
        right = hold["right"]

    pins["left"] = x0
    pins["right"] = right
    return pins


def draw_ring():
    drawing = Drawing("ring")
    gap = 1.4
    x = 1.6
    pins = {}
    for stage in RING_ORDER:
        pins[stage] = ring_stage(drawing, stage, x)
        x = pins[stage]["right"] + gap
    left, right = 0.0, x - gap + 0.6

    # draw rails, taps and well
    drawing.tap("p", left, right, VSS_Y)
    drawing.tap("n", left, right, VDD_Y)
    drawing.rect("nwell", left - 0.2, 10.4, right + 0.2, VDD_Y + 0.4)
    drawing.label("met1", "vss", left + 0.3, VSS_Y)
    drawing.label("met1", "vdd", left + 0.3, VDD_Y)

    # Run both bias buses on met3, at the heights the pulse gate's chain uses, so that the two
    # cells share them when placed side by side.
    for name in ("nbias", "pbias"):
        points = [pins[stage][name] for stage in RING_ORDER]
        for point in points:
            drawing.via1(*point)
            drawing.via2(*point)
        drawing.wire("met3", points[0][0], points[0][1], points[-1][0], points[0][1], 0.4)
        drawing.label("met3", name, points[0][0], points[0][1])

    # link each output to the next input on met3, tapped where its bar is nearest
    links = {}
    for stage in RING_ORDER:
        following = stage % 5 + 1
        in_x, in_y = pins[following]["input"]
        low, high = pins[stage]["output_span"]
        out_x = min(max(in_x, low), high)
        links[stage] = (out_x, in_x)
    track_lengths = {stage: abs(out_x - in_x) for stage, (out_x, in_x) in links.items()}
    longest = max(track_lengths.values())
    print("ring: link tracks " + ", ".join(f"r{stage} {length:.2f}" for stage, length in track_lengths.items()) + " um")

    for stage, (out_x, in_x) in links.items():
        following = stage % 5 + 1
        track = TRACKS[stage]
        out_y = sum(OUTPUT) / 2
        in_y = pins[following]["input"][1]
        drawing.via1(out_x, out_y)
        drawing.wire("met2", out_x, out_y, out_x, track, 0.32)
        drawing.via2(out_x, track)
        drawing.via1(in_x, in_y)
        low_y = pins[following]["input_low"][1]
        drawing.via1(in_x, low_y)
        drawing.wire("met2", in_x, in_y, in_x, min(track, low_y), 0.32)
        drawing.via2(in_x, track)

        # Extend every track past its input to the longest one, so that the five links
        # carry equal metal.
        extra = longest - track_lengths[stage]
        direction = 1 if in_x >= out_x else -1
        start_x, end_x = out_x, in_x + direction * extra
        if not left + 0.3 < end_x < right - 0.3:
            start_x, end_x = out_x - direction * extra, in_x
        drawing.wire("met3", start_x, track, end_x, track, 0.3)
        drawing.label("met3", f"r{stage}", out_x, track)

    # drop the hold drain to the r1 link
    hold_x, hold_y = pins[1]["hold_drain"]
    drawing.via1(hold_x, hold_y)
    drawing.wire("met2", hold_x, hold_y, hold_x, TRACKS[1], 0.32)
    drawing.via2(hold_x, TRACKS[1])
    out_x = links[1][0]
    drawing.wire("met3", min(out_x, hold_x), TRACKS[1], max(out_x, hold_x), TRACKS[1], 0.3)

    # route run to both stage 1 devices, left of every link
    high = pins[1]["run_high"]
    low = pins[1]["run_low"]
    run_x = left + 0.3
    drawing.via1(*high)
    drawing.via1(*low)
    drawing.wire("met2", high[0], high[1], run_x, high[1], 0.32)
    drawing.wire("met2", run_x, high[1], run_x, low[1], 0.32)
    drawing.wire("met2", run_x, low[1], low[0], low[1], 0.32)
    drawing.label("met2", "run", run_x, (high[1] + low[1]) / 2)
    return drawing.cell


# injection array

ARRAY_UNITS = (1, 2, 4, 8)
AND_CELLS = ("sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__and2_2", "sky130_fd_sc_hd__and2_4")
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# contact points on the li1 pins A, B and X, from the kit's LEF
AND_PINS = {
    "sky130_fd_sc_hd__and2_1": {"A": (0.44, 1.2), "B": (1.165, 1.2), "X": (2.09, 1.2)},
    "sky130_fd_sc_hd__and2_2": {"A": (0.44, 1.2), "B": (1.17, 1.2), "X": (2.09, 1.2)},
    "sky130_fd_sc_hd__and2_4": {"A": (0.28, 1.3), "B": (0.79, 1.16), "X": (2.995, 1.19)},
}

# unit rows (y0, width per finger), bottom up, and the bars between them
UNIT_ROWS = {
    "starve_n": (0.6, 1.0), "r5_n": (2.8, 0.5), "refx_n": (4.5, 0.42), "g": (6.12, 0.42),
    "r5_p": (8.24, 0.42), "gb": (9.86, 0.42), "refx_p": (11.48, 0.42), "starve_p": (13.1, 1.0),
}
N3, N2, N1, R1 = (2.3, 2.6), (4.0, 4.3), (5.62, 5.92), (7.24, 7.54)
P1, P2, P3 = (8.86, 9.16), (10.48, 10.78), (12.1, 12.4)
ARRAY_VDD_Y = 14.7

# logic rows above the channel, relative to its vss rail
LOGIC = {"n1": 0.6, "n2": 2.64, "p1": 5.18, "p2": 7.22}
STACK_N, OUT, STACK_P, LOGIC_VDD = (2.14, 2.44), (4.18, 4.48), (6.22, 6.52), 8.66


def length_of(fingers, length):
    return fingers * length + (fingers + 1) * STRIP


def kit_cells(names=AND_CELLS + (TAP_CELL,)):
    library = gdstk.read_gds(str(KIT_GDS))
    cells = {}
    for cell in library.cells:
        if cell.name in names:
            copy = cell.copy(cell.name)
            for label in list(copy.labels):
                copy.remove(label)
            cells[cell.name] = copy
    return cells


def array_unit(drawing, units, x0):
    """Draw one group's stacks at x0; return its pads and right edge."""
    short = length_of(units, 0.15)
    long = length_of(units, 0.5)
    vss_rail = (-0.24, 0.24)
    vdd_rail = (ARRAY_VDD_Y - 0.24, ARRAY_VDD_Y + 0.24)
    pads = {}

    def row(name, kind, x, length, gate, source, drain, pad="left"):
        y0, width = UNIT_ROWS[name]
        device = drawing.transistor(kind, x, y0, width, length, units, gate, source=source, drain=drain, pad=pad)
        pads[name] = device["gate"]

    # stack the pull-down, the enable next to r1
    row("starve_n", "n", x0, 0.5, "top", vss_rail, N3)
    row("r5_n", "n", x0, 0.15, "top", N3, N2)
    row("refx_n", "n", x0, 0.15, "top", N2, N1)
    row("g", "n", x0 + 0.5, 0.15, "top", N1, R1, pad="right")
    reset_x = x0 + max(long, short + 0.5) + 0.8
    y0, width = UNIT_ROWS["refx_n"]
    reset = drawing.transistor("n", reset_x, y0, width, 0.15, units, "top", source=vss_rail, drain=N1, pad="right")
    pads["reset"] = reset["gate"]

    # stack the pull-up, r5 next to r1
    row("r5_p", "p", x0, 0.15, "bottom", P1, R1)
    row("gb", "p", x0, 0.15, "bottom", P2, P1, pad="right")
    row("refx_p", "p", x0, 0.15, "bottom", P3, P2)
    row("starve_p", "p", x0, 0.5, "bottom", vdd_rail, P3)

    # join the stacked devices
    drawing.rect("met1", x0 + 0.065, N3[0], x0 + long - 0.065, N3[1])
    drawing.rect("met1", x0 + 0.065, N2[0], x0 + short - 0.065, N2[1])
    drawing.rect("met1", x0 + 0.065, N1[0], reset_x + short - 0.065, N1[1])
    drawing.rect("met1", x0 + 0.065, P1[0], x0 + short - 0.065, P1[1])
    drawing.rect("met1", x0 + 0.065, P2[0], x0 + short - 0.065, P2[1])
    drawing.rect("met1", x0 + 0.065, P3[0], x0 + long - 0.065, P3[1])
    return pads, reset_x + short + 0.6


def logic_device(drawing, kind, x, row, width, length, source, drain, pad, base):
    shift = lambda bar: (bar[0] + base, bar[1] + base)
    gate = "top" if kind == "n" else "bottom"
    return drawing.transistor(kind, x, base + LOGIC[row], width, length, 1, gate, source=shift(source), drain=shift(drain), pad=pad)["gate"]


def logic_block(drawing, group, x, base, cells, top_cell):
    """Draw one group's delay pair, nand, nor and and gate from x; return pads by net and the right edge."""
    vss = (-0.24, 0.24)
    vdd = (LOGIC_VDD - 0.24, LOGIC_VDD + 0.24)
    out_y = base + sum(OUT) / 2
    nets = {}

    def add(net, point):
        nets.setdefault(net, []).append(point)

    def output_bar(x0, x1):
        drawing.rect("met1", x0 + 0.065, base + OUT[0], x1 - 0.065, base + OUT[1])

    # draw the delay pair, L = 0.5
    for source_net, target_net in (("g", "a"), ("a", "late")):
        x0 = x + 0.6
        low = logic_device(drawing, "n", x0, "n1", 0.42, 0.5, vss, OUT, "left", base)
        high = logic_device(drawing, "p", x0, "p1", 0.84, 0.5, vdd, OUT, "left", base)
        span = length_of(1, 0.5)
        output_bar(x0, x0 + span)
        add(source_net, (high, [low]))
        add(target_net, ((x0 + 0.9, out_y), []))
        x = x0 + span + 0.8

    # draw the gb nand, the late input next to the output
    x0 = x + 0.6
    span = length_of(1, 0.15)
    low = logic_device(drawing, "n", x0, "n1", 0.84, 0.15, vss, STACK_N, "left", base)
    late_low = logic_device(drawing, "n", x0, "n2", 0.84, 0.15, STACK_N, OUT, "right", base)
    late_high = logic_device(drawing, "p", x0, "p1", 0.84, 0.15, vdd, OUT, "right", base)
    g_high = logic_device(drawing, "p", x0 + span + 1.2, "p1", 0.84, 0.15, vdd, OUT, "right", base)
    drawing.rect("met1", x0 + 0.065, base + STACK_N[0], x0 + span - 0.065, base + STACK_N[1])
    output_bar(x0, x0 + 2 * span + 1.2)
    add("g", (low, []))
    add("g", (g_high, []))
    add("late", (late_high, [late_low]))
    add("gb", ((x0 + 0.3, out_y), []))
    x = x0 + 2 * span + 1.2 + 0.8

    # draw the n1 reset nor
    x0 = x + 0.6
    win_low = logic_device(drawing, "n", x0, "n1", 0.42, 0.15, vss, OUT, "left", base)
    g_low = logic_device(drawing, "n", x0 + span + 1.2, "n1", 0.42, 0.15, vss, OUT, "left", base)
    g_high = logic_device(drawing, "p", x0 + span + 1.2, "p1", 0.84, 0.15, STACK_P, OUT, "left", base)
    win_high = logic_device(drawing, "p", x0, "p2", 0.84, 0.15, vdd, STACK_P, "left", base)
    drawing.rect("met1", x0 + 0.065, base + STACK_P[0], x0 + 2 * span + 1.2 - 0.065, base + STACK_P[1])
    output_bar(x0, x0 + 2 * span + 1.2)
    add("win", (win_high, [win_low]))
    add("g", (g_high, [g_low]))
    add("reset", ((x0 + 0.7, out_y), []))
    x = x0 + 2 * span + 1.2 + 0.8

    # place the and gate and a tap cell on rails of their own height
    name = AND_CELLS[group]
    top_cell.add(gdstk.Reference(cells[TAP_CELL], (x, base)))
    top_cell.add(gdstk.Reference(cells[name], (x + 0.46, base)))
    width = cells[name].bounding_box()[1][0] - 0.19
    drawing.rect("met1", x, base + 2.48, x + 0.46 + width, base + 2.96)
    drawing.rect("met1", x, base - 0.24, x + 0.46 + width, base + 0.24)
    drawing.rect("met1", x, base + 2.48, x + 0.46, base + LOGIC_VDD + 0.24)
    pins = {}
    for pin, (px, py) in AND_PINS[name].items():
        point = (x + 0.46 + px, base + py)
        drawing.square("mcon", *point, CUT)
        drawing.square("met1", *point, 0.32)
        pins[pin] = point
    add("win", (pins["A"], []))
    add("g", (pins["X"], []))
    return nets, pins["B"], (x - 0.8, x + 0.46 + width + 0.8), x + 0.46 + width + 0.8


def draw_injarray():
    drawing = Drawing("injarray")
    cells = kit_cells()

    # place the unit groups side by side, r1 bar across them
    x = 3.0
    unit_pads = []
    for units in ARRAY_UNITS:
        pads, x = array_unit(drawing, units, x)
        unit_pads.append(pads)
        x += 0.8
    units_right = x
    drawing.rect("met1", 3.0 + 0.065, R1[0], units_right - 1.4, R1[1])
    drawing.label("met1", "r1", 3.3, sum(R1) / 2)

    # run buses along the unit rows, r5 and refx joined at the left
    buses = {"starve_n": "nbias", "r5_n": "r5", "refx_n": "refx", "r5_p": "r5", "refx_p": "refx", "starve_p": "pbias"}
    join_x = {"r5": 1.6, "refx": 0.8}
    for row, net in buses.items():
        points = [pads[row] for pads in unit_pads]
        for point in points:
            drawing.via1(*point)
            drawing.via2(*point)
        start = join_x.get(net, points[0][0])
        drawing.wire("met3", start, points[0][1], points[-1][0], points[0][1], 0.4)
        if net in join_x:
            drawing.via2(start, points[0][1])
        if row in ("starve_n", "r5_n", "refx_n", "starve_p"):
            drawing.label("met3", net, start, points[0][1])
    for net, (low_row, high_row) in {"r5": ("r5_n", "r5_p"), "refx": ("refx_n", "refx_p")}.items():
        drawing.wire("met2", join_x[net], unit_pads[0][low_row][1], join_x[net], unit_pads[0][high_row][1], 0.32)

    # raise the units' enables into the channel
    rising = []
    for group, pads in enumerate(unit_pads):
        for row, net in (("g", "g"), ("gb", "gb"), ("reset", "reset")):
            drawing.via1(*pads[row])
            rising.append((f"{net}{group}", pads[row]))
    rising_x = [point[0] for _, point in rising]

    # place the logic blocks above the channel
    lower_count, upper_count = 2, 8
    base = 15.6 + 0.8 * (lower_count + upper_count) + 0.5
    falling = []
    str_pins = []
    skip_tap = []
    x = 0.0
    for group in range(len(ARRAY_UNITS)):
        nets, str_pin, std_span, x = logic_block(drawing, group, x, base, cells, drawing.cell)
        skip_tap.append(std_span)
        str_pins.append(str_pin)
        for net, points in nets.items():
            name = net if net == "win" else f"{net}{group}"
            for point, others in points:
                drawing.via1(*point)
                for other in others:
                    drawing.via1(*other)
                falling.append((name, point))
    right = max(x, units_right) + 1.6

    # Drops from the logic end on the upper tracks and rises from the units on the lower
    # ones, so the two never share a stretch of met2. Each rise climbs to its upper track
    # at the nearest x that is clear of every drop and of the other rises.
    falling_x = [point[0] for _, point in falling]
    joins = {}
    for name, point in rising:
        for step in range(400):
            candidate = point[0] + (0.6 + step // 2 * 0.1) * (1 if step % 2 else -1) if step else point[0]
            clear = all(abs(candidate - other) > 0.6 for other in falling_x)
            clear = clear and all(abs(candidate - other[1][0]) > 0.6 for other in rising if other[0] != name)
            clear = clear and all(abs(candidate - other) > 0.6 for other in joins.values())
            if clear:
                joins[name] = candidate
                break
        else:
            raise SystemExit(f"injarray: no clear rise for {name}")

    def assign(spans, first, count):
        tracks, used = {}, []
        for name in sorted(spans, key=lambda net: (net != "win", min(spans[net]))):
            low, high = min(spans[name]) - 0.6, max(spans[name]) + 0.6
            for index in range(first, first + count):
                if all(not (low < other_high and other_low < high) for other_low, other_high, other in used if other == index):
                    tracks[name] = index
                    used.append((low, high, index))
                    break
            else:
                raise SystemExit(f"injarray: no channel track left for {name}")
        return {name: 15.6 + 0.8 * index for name, index in tracks.items()}

    upper_spans = {}
    for name, point in falling:
        upper_spans.setdefault(name, []).append(point[0])
    for name, join in joins.items():
        upper_spans[name].append(join)
    lower_spans = {name: [point[0], joins[name]] for name, point in rising if abs(joins[name] - point[0]) > 1e-6}
    upper = assign(upper_spans, lower_count, upper_count)
    lower = assign(lower_spans, 0, lower_count)
    print(f"injarray: {len(set(lower.values()))} lower and {len(set(upper.values()))} upper channel tracks used")

    for name, point in falling:
        drawing.wire("met2", point[0], point[1], point[0], upper[name], 0.32)
        drawing.via2(point[0], upper[name])
    for name, point in rising:
        join = joins[name]
        if name in lower:
            drawing.wire("met2", point[0], point[1], point[0], lower[name], 0.32)
            drawing.via2(point[0], lower[name])
            drawing.wire("met3", point[0], lower[name], join, lower[name], 0.3)
            drawing.via2(join, lower[name])
            drawing.wire("met2", join, lower[name], join, upper[name], 0.32)
        else:
            drawing.wire("met2", point[0], point[1], point[0], upper[name], 0.32)
        drawing.via2(join, upper[name])
    for name, xs in upper_spans.items():
        drawing.wire("met3", min(xs), upper[name], max(xs), upper[name], 0.3)
    drawing.label("met3", "win", min(upper_spans["win"]), upper["win"])
    for group, pin in enumerate(str_pins):
        drawing.via1(*pin)
        drawing.label("met2", f"str{group}", *pin)

    # draw rails, taps and wells of both sections
    drawing.tap("p", 0.0, right, 0.0)
    drawing.tap("n", 0.0, right, ARRAY_VDD_Y)
    drawing.rect("nwell", -0.2, 7.3, right + 0.2, ARRAY_VDD_Y + 0.4)
    edges = [0.0] + [edge for span in skip_tap for edge in span] + [right]
    for start, end in zip(edges[0::2], edges[1::2]):
        drawing.tap("p", start, end, base)
    drawing.rect("met1", 0.0, base - 0.24, right, base + 0.24)
    drawing.tap("n", 0.0, right, base + LOGIC_VDD)
    drawing.rect("nwell", -0.2, base + 4.3, right + 0.2, base + LOGIC_VDD + 0.4)
    drawing.label("met1", "vss", 0.3, 0.0)
    drawing.label("met1", "vdd", 0.3, ARRAY_VDD_Y)

    # join both sections' supplies at the right edge
    for x_join, low, high in ((right - 0.4, 0.0, base), (right - 1.2, ARRAY_VDD_Y, base + LOGIC_VDD)):
        drawing.via1(x_join, low)
        drawing.via1(x_join, high)
        drawing.wire("met2", x_join, low, x_join, high, 0.32)

    drawing.cell.flatten()
    return drawing.cell


# pulse gate

# main row bars and rows, as in the ring
GATE_MID = (13.25, 13.55)
# raised from the ring's so that it clears the run device's pad on the right
STACK = (5.76, 6.06)
ROW_A, ROW_B, ROW_C, ROW_C2 = 2.7, 6.2, 11.25, 14.25
SWITCH_SPAN = length_of(2, 0.15)

# contact points on the li1 pins of the kit cells, from the kit's LEF (RESET_B lands on its met1)
CELL_PINS = {
    "sky130_fd_sc_hd__clkbuf_4": {"A": (0.6, 1.04), "X": (2.45, 1.16)},
    "sky130_fd_sc_hd__inv_1": {"A": (0.485, 1.195), "Y": (0.935, 1.2)},
    "sky130_fd_sc_hd__nor2_1": {"B": (0.25, 1.2), "Y": (0.69, 1.2), "A": (1.13, 1.2)},
    "sky130_fd_sc_hd__nand2_1": {"B": (0.26, 1.19), "Y": (0.685, 1.2), "A": (1.11, 1.2)},
    "sky130_fd_sc_hd__dfrbp_1": {"CLK": (0.265, 1.5), "D": (1.645, 0.75), "RESET_B": (7.19, 1.05),
                                 "Q": (8.84, 0.8), "Q_N": (10.33, 1.1)},
    "sky130_fd_sc_hd__a21oi_2": {"A2": (0.395, 1.265), "A1": (1.12, 1.16), "Y": (2.465, 1.45), "B1": (2.94, 1.3)},
}
CELL_WIDTH = {"sky130_fd_sc_hd__clkbuf_4": 2.76, "sky130_fd_sc_hd__inv_1": 1.38, "sky130_fd_sc_hd__nor2_1": 1.38,
              "sky130_fd_sc_hd__nand2_1": 1.38, "sky130_fd_sc_hd__dfrbp_1": 10.58, "sky130_fd_sc_hd__a21oi_2": 3.22,
              TAP_CELL: 0.46}


class Row:
    """Columns on the main row's rails; pins collects the channel pins as (net, x, y)."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.pins = []
        self.nbias = []
        self.pbias = []
        self.x = 1.6
        self.after_bank = False

    def pin(self, net, x, y, lower=None):
        """A channel pin at a gate pad or bar, joined on met2 to a second pad below it."""
        self.drawing.via1(x, y)
        if lower is not None:
            self.drawing.via1(x, lower)
            self.drawing.wire("met2", x, lower, x, y, 0.32)
        self.pins.append((net, x, y))

    def bias(self, units):
        x0 = self.x
        bias_n = self.drawing.transistor("n", x0, 0.6, 1.0, 0.5, units, "top", source=VSS_RAIL, drain=PULL_DOWN)
        bias_p = self.drawing.transistor("p", x0, 16.0, 6.0, 0.5, units, "bottom", source=VDD_RAIL, drain=PULL_UP)
        self.nbias.append(bias_n["gate"])
        self.pbias.append(bias_p["gate"])
        right = bias_p["right"]
        for bar in (PULL_DOWN, PULL_UP):
            self.drawing.rect("met1", x0 + 0.065, bar[0], right - 0.065, bar[1])
        return right

    def close(self, extent):
        self.x = extent + 1.4
        self.after_bank = False

    def stage(self, units, wn, wp, net_in, net_out, run=None, hold=None, output_at=None, side="right"):
        """A starved inverter, or with run a nand whose run device sits under the switch and whose hold
        pfet pulls the output up while run is low.

        With side "left" the switch and its input sit at the left end and the output is tapped at the
        right end, for a link from the column before that stays in the row.
        """
        d, x0 = self.drawing, self.x
        right = self.bias(units)
        switch_x = right - SWITCH_SPAN if side == "right" else x0
        if side == "left" and output_at is None:
            output_at = right - x0 - 0.35
        source = PULL_DOWN
        if run is not None:
            device = d.transistor("n", x0, ROW_A, 2.4, 0.3, 2, "top", source=PULL_DOWN, drain=STACK, pad="right")
            d.rect("met1", x0 + 0.065, STACK[0], right - 0.065, STACK[1])
            self.pin(run, *device["gate"])
            source = STACK
        # Raise the switch nfet to just under the well, which shortens the output's drain strip and the input's join.
        low = d.transistor("n", switch_x, max(ROW_B, 9.5 - wn / 2), wn / 2, 0.15, 2, "top", source=source, drain=OUTPUT, pad=side)
        high = d.transistor("p", switch_x, ROW_C, wp / 2, 0.15, 2, "bottom", source=PULL_UP, drain=OUTPUT, pad=side)
        self.pin(net_in, high["gate"][0], high["gate"][1], low["gate"][1])
        d.rect("met1", x0 + 0.065, OUTPUT[0], right - 0.065, OUTPUT[1])
        self.pin(net_out, x0 + (output_at if output_at is not None else (right - x0) / 2), sum(OUTPUT) / 2)
        extent = right + 0.6
        # Set the hold pfet in the switch row with its drain on the output bar, to keep a climb off the output.
        if hold is not None:
            device = d.transistor("p", right + 1.6, ROW_C, 0.42, 0.3, 1, "bottom", source=VDD_RAIL, drain=OUTPUT)
            d.rect("met1", right - 0.3, OUTPUT[0], device["drains"][0] + 0.115, OUTPUT[1])
            self.pin(hold, *device["gate"])
            extent = device["right"] + 0.3
        self.close(extent)

    def close_gate(self, net_in, armed_bar, net_out):
        d, x0 = self.drawing, self.x
        right = self.bias(6)
        switch_x = right - SWITCH_SPAN
        low = d.transistor("n", switch_x, ROW_B, 0.9, 0.15, 2, "top", source=PULL_DOWN, drain=OUTPUT, pad="right")
        high = d.transistor("p", switch_x, ROW_C, 1.8, 0.15, 2, "bottom", source=GATE_MID, drain=OUTPUT, pad="right")
        armed = d.transistor("p", right - length_of(4, 0.15), ROW_C2, 0.45, 0.15, 4, "bottom", source=PULL_UP, drain=GATE_MID)
        clamp = d.transistor("n", right + 1.0, ROW_B, 0.42, 0.15, 1, "top", source=VSS_RAIL, drain=OUTPUT, pad="right")
        d.rect("met1", right - length_of(4, 0.15) + 0.065, GATE_MID[0], right - 0.065, GATE_MID[1])
        d.rect("met1", x0 + 0.065, OUTPUT[0], clamp["right"] - 0.065, OUTPUT[1])
        self.pin(net_in, high["gate"][0], high["gate"][1], low["gate"][1])
        self.pin(armed_bar, *armed["gate"])
        self.pin(armed_bar, *clamp["gate"])
        self.pin(net_out, x0 + 1.2, sum(OUTPUT) / 2)
        self.close(clamp["gate"][0] + 0.3)

    def window(self, net_open, net_close, net_out):
        d, x0 = self.drawing, self.x
        right = self.bias(6)
        open_x = right - SWITCH_SPAN
        close_x = open_x - 1.6 - SWITCH_SPAN
        close_low = d.transistor("n", close_x, ROW_A, 1.5, 0.15, 2, "top", source=PULL_DOWN, drain=STACK)
        open_low = d.transistor("n", open_x, ROW_B, 1.5, 0.15, 2, "top", source=STACK, drain=OUTPUT, pad="right")
        open_high = d.transistor("p", open_x, ROW_C, 1.5, 0.15, 2, "bottom", source=PULL_UP, drain=OUTPUT, pad="right")
        close_high = d.transistor("p", close_x, ROW_C, 1.5, 0.15, 2, "bottom", source=PULL_UP, drain=OUTPUT)
        d.rect("met1", x0 + 0.065, STACK[0], right - 0.065, STACK[1])
        d.rect("met1", x0 + 0.065, OUTPUT[0], right - 0.065, OUTPUT[1])
        self.pin(net_open, open_high["gate"][0], open_high["gate"][1], open_low["gate"][1])
        self.pin(net_close, close_high["gate"][0], close_high["gate"][1], close_low["gate"][1])
        self.pin(net_out, open_x - 0.8, sum(OUTPUT) / 2)
        self.close(right + 0.6)

    def inverter(self, wn, wp, fingers, net_in, net_out):
        """A plain inverter on the rails, with no starving devices."""
        d, x0 = self.drawing, self.x + 0.6
        low = d.transistor("n", x0, max(ROW_B, 9.5 - wn / fingers), wn / fingers, 0.15, fingers, "top", source=VSS_RAIL, drain=OUTPUT, pad="right")
        high = d.transistor("p", x0, ROW_C, wp / fingers, 0.15, fingers, "bottom", source=VDD_RAIL, drain=OUTPUT, pad="right")
        right = low["right"]
        d.rect("met1", x0 + 0.065, OUTPUT[0], right - 0.065, OUTPUT[1])
        self.pin(net_in, high["gate"][0], high["gate"][1], low["gate"][1])
        self.pin(net_out, x0 + 0.3, sum(OUTPUT) / 2)
        self.close(high["gate"][0] + 0.3)

    def caps(self, devices):
        """MOS capacitors, each (kind, width, fingers, net), its channel and body on the rail.

        An nfet followed by a pfet on the same net shares a column with it, the pfet above.
        """
        d = self.drawing
        x = self.x + 0.2
        index = 0
        while index < len(devices):
            column = [devices[index]]
            following = devices[index + 1] if index + 1 < len(devices) else None
            if following and column[0][0] == "n" and following[0] == "p" and following[3] == column[0][3]:
                column.append(following)
            pads = []
            for kind, width, fingers, net in column:
                if kind == "n":
                    device = d.transistor("n", x, ROW_B, width, 0.15, fingers, "top", source=VSS_RAIL, drain=VSS_RAIL, pad="right")
                else:
                    device = d.transistor("p", x, ROW_C, width, 0.15, fingers, "bottom", source=VDD_RAIL, drain=VDD_RAIL, pad="right")
                self.pin(net, *device["gate"])
                pads.append(device["gate"][0])
            x = max(pads) + 0.6 + 0.3
            index += len(column)
        self.close(x - 0.6)

    def drains(self, width_n, width_p, fingers, net):
        """Drains of off devices on net, as the injection stacks load r1: gate and source on the rails."""
        d, x0 = self.drawing, self.x + 0.2

        # raise the nfet to just under the well to keep its drain strips short
        low = d.transistor("n", x0, 9.5 - width_n, width_n, 0.15, fingers, "top", source=VSS_RAIL, drain=OUTPUT, pad="right")
        high = d.transistor("p", x0, ROW_C, width_p, 0.15, fingers, "bottom", source=VDD_RAIL, drain=OUTPUT, pad="right")
        pad_x = low["gate"][0]
        d.rect("met1", pad_x - 0.16, VSS_Y, pad_x + 0.16, low["gate"][1])
        d.rect("met1", pad_x - 0.16, high["gate"][1], pad_x + 0.16, VDD_Y)
        d.rect("met1", x0 + 0.065, OUTPUT[0], low["right"] - 0.065, OUTPUT[1])
        self.pin(net, x0 + 0.3, sum(OUTPUT) / 2)
        self.close(pad_x + 0.3)

    def bank(self, node, enable, enable_bar, switch_width, loads):
        """A transmission gate from node to its bank of nfet loads."""
        # pull a bank in to 0.6 um from the bank before it
        d, x0 = self.drawing, self.x + (-0.2 if self.after_bank else 0.6)
        fingers = 1 if switch_width < 1.5 else 2
        width = switch_width / fingers

        # Raise the nfet to just under the well and take the node side of both devices to short
        # bars beside their diffusion. The node on the rails' bars had put trim1 at 32 fF, against 19 fF so.
        low_y = min(8.6, 9.5 - width)
        node_low = (low_y - 0.55, low_y - 0.25)
        node_high = (ROW_C + width + 0.25, ROW_C + width + 0.55)
        low = d.transistor("n", x0, low_y, width, 0.15, fingers, "top", source=node_low, drain=OUTPUT, pad="right")
        high = d.transistor("p", x0, ROW_C, width, 0.15, fingers, "bottom", source=node_high, drain=OUTPUT, pad="left")
        span = low["right"] - x0
        d.rect("met1", x0 + 0.065, node_low[0], x0 + span - 0.065, node_low[1])
        d.rect("met1", x0 + 0.065, node_high[0], x0 + span - 0.065, node_high[1])
        self.pin(enable, *low["gate"])
        self.pin(enable_bar, *high["gate"])
        self.pin(node, x0 + span / 2, sum(node_high) / 2, sum(node_low) / 2)

        # Stack the loads in up to three tiers under the switch, their gates joined at the left,
        # so that a bank is no wider than its switch or a third of its loads.
        tiers = 1 if loads <= 2 else 2 if loads <= 4 else 3
        counts = [loads // tiers + (1 if index < loads % tiers else 0) for index in range(tiers)]
        for index, count in enumerate(counts):
            load = d.transistor("n", x0, ROW_B - 2.2 * index, 0.42, 0.15, count, "top", source=VSS_RAIL, drain=VSS_RAIL, pad="left")
        pad_x, pad_y = load["gate"]
        d.rect("met1", pad_x - 0.16, pad_y, pad_x + 0.16, OUTPUT[1])
        d.rect("met1", pad_x - 0.16, OUTPUT[0], x0 + span - 0.065, OUTPUT[1])
        self.close(max(low["gate"][0], x0 + length_of(counts[0], 0.15)) + 0.3)
        self.after_bank = True


def cell_row(drawing, cells, placements, base, targets=None):
    """Kit cells on their own rails, a tap cell before each; return their pins as (net, x, y).

    A cell moves right to sit over the row pins of its nets (targets, by net), or abuts the one before.
    """
    pins = []
    x = 1.6
    for name, nets in placements:
        # Leave a gap of 1.4 um or none, which keeps the cells' wells apart or merged.
        places = [x_pin for net in nets.values() for x_pin in (targets or {}).get(net, [])]
        if places:
            wanted = sum(places) / len(places) - (CELL_WIDTH[name] + CELL_WIDTH[TAP_CELL]) / 2
            if wanted > x + 1.4:
                x = snap(round(wanted / 0.46) * 0.46)
        print(f"pulsegate: {name[16:]} for {'/'.join(sorted(set(nets.values())))} at x = {x:.2f} um")
        for cell_name in (TAP_CELL, name):
            drawing.cell.add(gdstk.Reference(cells[cell_name], (x, base)))
            if cell_name == name:
                for pin, net in nets.items():
                    px, py = CELL_PINS[name][pin]
                    point = (x + px, base + py)
                    if pin != "RESET_B":
                        drawing.square("mcon", *point, CUT)
                    drawing.rect("met1", point[0] - 0.13, point[1] - 0.16, point[0] + 0.13, point[1] + 0.16)
                    drawing.square("via", *point, 0.15)
                    drawing.rect("met2", point[0] - 0.13, point[1] - 0.16, point[0] + 0.13, point[1] + 0.16)
                    pins.append((net, *point))
            x += CELL_WIDTH[cell_name]
    drawing.cell.add(gdstk.Reference(cells[TAP_CELL], (x, base)))
    x += CELL_WIDTH[TAP_CELL]
    drawing.rect("met1", 1.6, base - 0.24, x, base + 0.24)
    drawing.rect("met1", 1.6, base + 2.48, x, base + 2.96)
    return pins, x


def route_channel(drawing, below, above, bottom, lower_count, upper_count):
    """Route each net between pins below the channel (rising) and above it (falling) on met3 tracks.

    Rises end on lower tracks and drops on upper ones, so the two never share met2; a net with
    both climbs from its lower track to its upper one at an x clear of every other vertical.
    """
    width = 0.28
    for group, name in ((below, "below"), (above, "above")):
        for index, (net, x, _) in enumerate(group):
            for other, x_other, _ in group[index + 1:]:
                if other != net and abs(x - x_other) < 0.42:
                    raise SystemExit(f"pulsegate: pins {net} and {other} {name} the channel are {abs(x - x_other):.2f} um apart")
    below_nets = {net for net, _, _ in below}
    above_nets = {net for net, _, _ in above}
    taken = [x for _, x, _ in below] + [x for _, x, _ in above]
    joins = {}
    for net in sorted(below_nets & above_nets):
        seed = next(x for name, x, _ in below if name == net)
        own = [x for name, x, _ in below + above if name == net]
        for step in range(2000):
            candidate = seed + (0.5 + step // 2 * 0.05) * (1 if step % 2 else -1)
            if all(abs(candidate - x) > 0.5 for x in taken) and all(abs(candidate - x) > 0.5 for x in joins.values()):
                joins[net] = candidate
                break
        else:
            raise SystemExit(f"pulsegate: no clear climb for {net}")

    def assign(spans, first, count):
        tracks, used = {}, []
        for net in sorted(spans, key=lambda name: min(spans[name])):
            low, high = min(spans[net]) - 0.7, max(spans[net]) + 0.7
            for index in range(first, first + count):
                if all(not (low < other_high and other_low < high) for other_low, other_high, other in used if other == index):
                    tracks[net] = bottom + 0.8 * index
                    used.append((low, high, index))
                    break
            else:
                raise SystemExit(f"pulsegate: no channel track left for {net}")
        return tracks

    lower_spans, upper_spans = {}, {}
    for net, x, _ in below:
        lower_spans.setdefault(net, []).append(x)
    for net, x, _ in above:
        upper_spans.setdefault(net, []).append(x)
    for net, x in joins.items():
        lower_spans[net].append(x)
        upper_spans[net].append(x)
    lower = assign(lower_spans, 0, lower_count)
    upper = assign(upper_spans, lower_count, upper_count)
    print(f"pulsegate: {len(set(lower.values()))} lower and {len(set(upper.values()))} upper channel tracks used")

    def via2(x, y):
        drawing.square("via2", x, y, 0.2)
        drawing.rect("met2", x - width / 2, y - 0.185, x + width / 2, y + 0.185)
        drawing.square("met3", x, y, 0.4)

    for net, x, y in below:
        drawing.wire("met2", x, y, x, lower[net], width)
        via2(x, lower[net])
    for net, x, y in above:
        drawing.wire("met2", x, y, x, upper[net], width)
        via2(x, upper[net])
    for net, x in joins.items():
        via2(x, lower[net])
        drawing.wire("met2", x, lower[net], x, upper[net], width)
        via2(x, upper[net])
    for spans, tracks in ((lower_spans, lower), (upper_spans, upper)):
        for net, xs in spans.items():
            middle = (min(xs) + max(xs)) / 2
            start, end = min(min(xs), middle - 0.5), max(max(xs), middle + 0.5)
            drawing.wire("met3", start, tracks[net], end, tracks[net], 0.4)
    return {net: (min(xs), tracks[net]) for spans, tracks in ((lower_spans, lower), (upper_spans, upper)) for net, xs in spans.items()}


# met3 tracks inside the main row, between the switch pads and the pbias bus
ROW_TRACKS = (11.45, 12.15, 12.85, 13.55, 14.25, 14.95)


def route_row(drawing, pins, keep):
    """Join each net's pins in the main row on a met3 track of its own; return the pins left for the channel.

    A net in keep also climbs to the channel, from the one pin nearest the place it goes there.
    """
    width = 0.28
    nets = {}
    for net, x, y in pins:
        nets.setdefault(net, []).append((x, y))
    local = {net: points for net, points in nets.items() if len(points) > 1 and "_tie" not in net}

    # assign tracks, leftmost net first
    tracks, used = {}, []
    for net in sorted(local, key=lambda name: min(x for x, _ in local[name])):
        xs = [x for x, _ in local[net]]
        low, high = min(xs) - 0.7, max(xs) + 0.7
        for track in ROW_TRACKS:
            if all(not (low < other_high and other_low < high) for other_low, other_high, other in used if other == track):
                tracks[net] = track
                used.append((low, high, track))
                break
        else:
            raise SystemExit(f"pulsegate: no row track left for {net}")
    print(f"pulsegate: {len(tracks)} nets joined in the row on {len(set(tracks.values()))} tracks")
    print("pulsegate: row tracks " + ", ".join(f"{net} {track}" for net, track in tracks.items()))

    # draw the drops and the tracks
    for net, points in local.items():
        track = tracks[net]
        for x, y in points:
            drawing.wire("met2", x, y, x, track, width)
            drawing.square("via2", x, track, 0.2)
            drawing.rect("met2", x - width / 2, track - 0.185, x + width / 2, track + 0.185)
            drawing.square("met3", x, track, 0.4)
        xs = [x for x, _ in points]
        drawing.wire("met3", min(xs), track, max(xs), track, 0.3)
        length = max(xs) - min(xs) + sum(abs(track - y) for _, y in points)
        print(f"pulsegate: {net} joined in the row with {length:.1f} um of met2 and met3")

    # keep one climb for each net that leaves the row
    remaining = []
    for net, points in nets.items():
        if net not in local:
            remaining += [(net, x, y) for x, y in points]
        elif net in keep:
            targets = keep[net] or [points[0][0]]
            x, y = min(points, key=lambda point: min(abs(point[0] - target) for target in targets))
            remaining.append((net, x, y))
    return remaining


def draw_pulsegate():
    drawing = Drawing("pulsegate")
    row = Row(drawing)

    # draw the receiver
    row.inverter(0.65, 1.3, 1, "ref", "ref_bar")
    row.inverter(1.3, 2.6, 1, "ref_bar", "refb")

    # draw the trim chain and its banks
    row.stage(6, 1.8, 3.6, "refb", "trim1", run="go", hold="go")
    row.bank("trim1", "dly0", "dly0_bar", 0.42, 1)
    row.bank("trim1", "dly1", "dly1_bar", 0.42, 2)
    row.bank("trim1", "dly2", "dly2_bar", 0.84, 4)
    row.bank("trim1", "coarse1", "coarse1_bar", 1.68, 8)
    row.bank("trim1", "vdd_tie1", "vss_tie1", 0.84, 4)
    row.bank("trim1", "vdd_tie2", "vss_tie2", 0.42, 2)
    row.stage(6, 1.8, 3.6, "trim1", "trim2", side="left")
    row.bank("trim2", "vdd_tie3", "vss_tie3", 0.42, 1)
    row.stage(10, 3.0, 6.0, "trim2", "release", side="left")
    row.bank("release", "dly4", "coarse2_bar", 2.73, 13)
    row.bank("release", "coarse3", "coarse3_bar", 2.73, 13)

    # draw the run release stage
    row.stage(3, 0.9, 1.8, "release", "hold_clock")

    # copy the ring with its outside loads
    row.caps([("n", 0.42, 1, "run_replica"), ("p", 1.68, 1, "run_replica")])
    row.stage(6, 1.8, 3.6, "vdd_tie4", "copy_r1", run="run_replica", hold="run_replica")
    load_r3 = [("n", 0.42, 1, "{}"), ("p", 0.84, 1, "{}")]
    load_r5 = [("n", 0.5, 15, "{}"), ("p", 0.42, 15, "{}"), ("n", 0.42, 1, "{}"), ("p", 1.0, 1, "{}"),
               ("n", 0.65, 1, "{}"), ("p", 1.3, 1, "{}")]
    fill = lambda devices, net: [(kind, width, fingers, net) for kind, width, fingers, _ in devices]
    row.drains(0.5, 0.42, 15, "copy_r1")
    row.stage(6, 1.8, 3.6, "copy_r1", "copy_r2", side="left")
    row.stage(8, 2.4, 4.8, "copy_r2", "copy_r3", side="left")
    row.caps(fill(load_r3, "copy_r3"))
    row.stage(10, 3.0, 6.0, "copy_r3", "copy_r4", side="left")
    row.stage(17, 6.8, 7.6, "copy_r4", "copy_r5", side="left")
    row.caps(fill(load_r5, "copy_r5"))
    row.stage(6, 1.8, 3.6, "copy_r5", "copy_r6", run="vdd_tie5", hold="vdd_tie6")
    row.drains(0.5, 0.42, 15, "copy_r6")
    row.stage(6, 1.8, 3.6, "copy_r6", "copy_r7", side="left")
    row.stage(8, 2.4, 4.8, "copy_r7", "copy_r8", side="left")
    row.caps(fill(load_r3, "copy_r8"))

    # open and close the window beside copy_r8, which drives it
    row.stage(3, 0.9, 1.8, "copy_r8", "close1", side="left")
    row.caps([("n", 2.2, 1, "close1")])
    row.stage(3, 0.9, 1.8, "close1", "close2", side="left")
    row.caps([("n", 2.2, 1, "close2")])
    row.close_gate("close2", "armed_bar", "window_close")
    row.window("copy_r8", "window_close", "window_bar")
    row.caps([("n", 2.0, 1, "window_bar")])
    row.inverter(2.0, 4.0, 2, "window_bar", "win")

    # finish the copy's second pass
    row.stage(10, 3.0, 6.0, "copy_r8", "copy_r9", side="left")
    row.stage(17, 6.8, 7.6, "copy_r9", "copy_r10", side="left")
    row.caps(fill(load_r5, "copy_r10"))

    # drive the sampler clock and injection reference
    row.stage(6, 1.8, 3.6, "copy_r9", "refs", side="left")
    row.stage(17, 6.8, 7.6, "copy_r10", "refx_early", side="left")
    row.inverter(2.5, 5.0, 2, "refx_early", "refx")
    right = row.x

    # run the bias buses on met3, draw taps and well
    for name, points in (("nbias", row.nbias), ("pbias", row.pbias)):
        for point in points:
            drawing.via1(*point)
            drawing.via2(*point)
        drawing.wire("met3", points[0][0], points[0][1], points[-1][0], points[0][1], 0.4)
        drawing.label("met3", name, points[0][0], points[0][1])
    drawing.tap("p", 0.0, right, VSS_Y)
    drawing.tap("n", 0.0, right, VDD_Y)
    drawing.rect("nwell", -0.2, 10.4, right + 0.2, VDD_Y + 0.4)

    below = list(row.pins)

    # place the kit cells: clock buffer, trim decoder, run gates, arm and hold flops
    cells = kit_cells(tuple(CELL_WIDTH))
    lower_count, upper_count = 3, 7
    bottom = 23.8
    base = bottom + 0.8 * (lower_count + upper_count) + 0.6
    placements = [
        ("sky130_fd_sc_hd__clkbuf_4", {"A": "refb", "X": "refc"}),
        ("sky130_fd_sc_hd__inv_1", {"A": "dly0", "Y": "dly0_bar"}),
        ("sky130_fd_sc_hd__inv_1", {"A": "dly1", "Y": "dly1_bar"}),
        ("sky130_fd_sc_hd__inv_1", {"A": "dly2", "Y": "dly2_bar"}),
        ("sky130_fd_sc_hd__nor2_1", {"A": "dly3", "B": "dly4", "Y": "coarse1_bar"}),
        ("sky130_fd_sc_hd__inv_1", {"A": "coarse1_bar", "Y": "coarse1"}),
        ("sky130_fd_sc_hd__inv_1", {"A": "dly4", "Y": "coarse2_bar"}),
        ("sky130_fd_sc_hd__nand2_1", {"A": "dly3", "B": "dly4", "Y": "coarse3_bar"}),
        ("sky130_fd_sc_hd__inv_1", {"A": "coarse3_bar", "Y": "coarse3"}),
        ("sky130_fd_sc_hd__a21oi_2", {"A1": "release", "A2": "vdd_tie7", "B1": "vss_tie7", "Y": "run_replica"}),
        ("sky130_fd_sc_hd__a21oi_2", {"A1": "release", "A2": "held_bar", "B1": "armed_bar", "Y": "run"}),
        ("sky130_fd_sc_hd__dfrbp_1", {"CLK": "release", "D": "go", "RESET_B": "go", "Q": "armed", "Q_N": "armed_bar"}),
        ("sky130_fd_sc_hd__dfrbp_1", {"CLK": "hold_clock", "D": "armed", "RESET_B": "go", "Q": "held", "Q_N": "held_bar"}),
    ]
    # Place the cells by their timing nets only: go is static and armed_bar settles long before close2.
    targets = {}
    for net, x, _ in below:
        if net not in ("go", "armed_bar"):
            targets.setdefault(net, []).append(x)
    above, cells_right = cell_row(drawing, cells, placements, base, targets)
    right = max(right, cells_right)

    # join the row's own nets locally so that no timing node climbs the channel
    ports = ("ref", "dly0", "dly1", "dly2", "dly3", "dly4", "go", "refb", "refs", "refx", "win", "run", "refc")
    keep = {net: [] for net in ports}
    for net, x, _ in above:
        keep.setdefault(net, []).append(x)
    row_pins = below
    below = route_row(drawing, below, keep)

    # Tie each supply input to the nearest rail: vdd from the main row's, vss from the cell row's,
    # at the nearest x that no other vertical on that side uses.
    def free_x(x, pins):
        for step in range(400):
            candidate = x + (0.5 + step // 2 * 0.05) * (1 if step % 2 else -1)
            if all(abs(candidate - other) > 0.5 for _, other, _ in pins):
                return candidate
        raise SystemExit(f"pulsegate: no free rail contact near {x:.2f}")

    for net in sorted({net for net, _, _ in above + below if net.startswith("vss_tie")}):
        x = next(x for name, x, _ in above + row_pins if name == net)
        x = free_x(x, above)
        drawing.via1(x, base)
        above.append((net, x, base))
    for net in sorted({net for net, _, _ in above + below if net.startswith("vdd_tie")}):
        x = next(x for name, x, _ in row_pins + above if name == net)
        x = free_x(x, row_pins)
        drawing.via1(x, VDD_Y)
        below.append((net, x, VDD_Y))
    ends = route_channel(drawing, below, above, bottom, lower_count, upper_count)

    # label the ports on their tracks
    for port in ports:
        x, y = ends[port]
        drawing.label("met3", port, x, y)
    drawing.label("met1", "vss", 0.3, VSS_Y)
    drawing.label("met1", "vdd", 0.3, VDD_Y)

    # join the cell row's supplies to the main row's at the right
    for x_join, low, high in ((right + 0.4, VSS_Y, base), (right + 1.2, VDD_Y, base + 2.72)):
        drawing.rect("met1", right - 0.1, low - 0.24, x_join + 0.3, low + 0.24)
        drawing.rect("met1", cells_right - 0.1, high - 0.24, x_join + 0.3, high + 0.24)
        drawing.via1(x_join, low)
        drawing.via1(x_join, high)
        drawing.wire("met2", x_join, low, x_join, high, 0.32)

    drawing.cell.flatten()
    return drawing.cell


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    target.mkdir(parents=True, exist_ok=True)
    for builder in (draw_ring, draw_injarray, draw_pulsegate):
        cell = builder()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = target / f"{cell.name}.gds"
        library.write_gds(path)
        print(f"layout: wrote {path}")


if __name__ == "__main__":
    main()
