#!/usr/bin/env python3
"""Logic netlist to kit-cell SPICE."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

# Buses take the core's names where the two meet (div_p and count are divp and cnt there).
PORT_NAMES = {"div_p": "divp", "count": "cnt"}

TIE_CELL = "sky130_fd_sc_hd__conb_1"

OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO"}

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# Storage nodes of the kit's flops, as its SPICE names them: the slave latch's node that
# follows Q and the one that follows Q's complement.
FLOP_NODES = {
    "sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", "a_1283_21#"),
    "sky130_fd_sc_hd__dfstp_1": ("a_1032_413#", "a_1182_261#"),
    "sky130_fd_sc_hd__dfxtp_1": ("a_891_413#", "a_1059_315#"),
}

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", re.DOTALL)
DECLARATION = re.compile(r"^\s*(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(\\\S+|\w+)\s*;", re.MULTILINE)
ASSIGN = re.compile(r"^\s*assign\s+(.*?)\s*=\s*(.*?)\s*;\s*$", re.MULTILINE)
MODULE = re.compile(r"^\s*module\s+(\w+)\s*\(", re.MULTILINE)
TERM = re.compile(r"^(\\\S+|\w+)\s*(?:\[(\d+)(?::(\d+))?\])?$")
CONSTANT = re.compile(r"^(\d+)'([bh])([0-9a-fA-FxXzZ]+)$")


class NetlistError(RuntimeError):
    """A netlist that cannot be written as SPICE."""


def kit_pins(path=KIT_CELLS):
    """Pin order of every cell subcircuit in the kit's SPICE library."""
    pins = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt "):
            fields = line.split()
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no subcircuits in {path}")
    return pins


def split_top(text):
    """Split a comma list at depth zero of braces."""
    parts, depth, start = [], 0, 0
    for index, char in enumerate(text):
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char == "," and depth == 0:
            parts.append(text[start:index].strip())
            start = index + 1
    parts.append(text[start:].strip())
    return [part for part in parts if part]


class Netlist:
    """One flat Yosys module of kit cells."""

    def __init__(self, text):
        modules = MODULE.findall(text)
        if len(modules) != 1:
            raise NetlistError(f"expected one module, found {len(modules)}")
        self.name = modules[0]
        self.widths = {}
        self.directions = {}
        self.order = []
        for kind, high, low, name in DECLARATION.findall(text):
            name = name.strip()
            bits = (int(high), int(low)) if high else None
            if kind in ("input", "output"):
                self.directions[name] = kind
                self.order.append(name)
                self.widths[name] = bits
            else:
                self.widths.setdefault(name, bits)
        self.instances = []
        for cell, instance, body in INSTANCE.findall(text):
            connections = {}
            for pin, expression in CONNECTION.findall(body):
                bits = self.bits(expression)
                if len(bits) != 1:
                    raise NetlistError(f"{instance}.{pin} connects {len(bits)} bits")
                connections[pin] = bits[0]
            self.instances.append((cell, instance, connections))
        if not self.instances:
            raise NetlistError("no kit cells in the netlist")
        self.assigns = []
        for left, right in ASSIGN.findall(text):
            left_bits, right_bits = self.bits(left), self.bits(right)
            if len(left_bits) != len(right_bits):
                raise NetlistError(f"assign of {len(right_bits)} bits to {len(left_bits)}: {left}")
            self.assigns.extend(zip(left_bits, right_bits))

    def bits(self, expression):
        """Bits of an expression, most significant first, each a (name, index) or a constant."""
        expression = expression.strip()
        if expression.startswith("{"):
            if not expression.endswith("}"):
                raise NetlistError(f"unbalanced concatenation: {expression[:60]}")
            result = []
            for part in split_top(expression[1:-1]):
                result.extend(self.bits(part))
            return result
        constant = CONSTANT.match(expression)
        if constant:
            width, base, digits = int(constant.group(1)), constant.group(2), constant.group(3).lower()
            if "x" in digits or "z" in digits:
                return [("const", "x")] * width
            value = int(digits, 2 if base == "b" else 16)
            return [("const", (value >> k) & 1) for k in reversed(range(width))]
        term = TERM.match(expression)
        if not term:
            raise NetlistError(f"cannot read the expression {expression!r}")
        name, high, low = term.group(1), term.group(2), term.group(3)
        if name not in self.widths:
            raise NetlistError(f"undeclared net {name}")
        if high is None:
            span = self.widths[name]
            if span is None:
                return [(name, None)]
            high, low = span
        else:
            high = int(high)
            low = int(low) if low is not None else high
        step = -1 if high >= low else 1
        return [(name, index) for index in range(int(high), int(low) + step, step)]


def spice_name(bit):
    """A SPICE node name for one bit."""
    name, index = bit
    text = name.lstrip("\\")
    text = re.sub(r"[^A-Za-z0-9]+", "_", text).strip("_")
    if index is not None:
        text = f"{text}_{index}"
    # A node of digits alone could read as a number, and 0 is ground.
    if not text[:1].isalpha():
        text = f"n{text}"
    return text.lower()


def port_nodes(netlist):
    """Port nodes in declaration order, buses least significant bit first with a bare bit suffix."""
    ports = []
    for name in netlist.order:
        base = PORT_NAMES.get(name, name)
        span = netlist.widths[name]
        if span is None:
            ports.append(((name, None), base))
            continue
        high, low = span
        for index in range(min(high, low), max(high, low) + 1):
            ports.append(((name, index), f"{base}{index}"))
    return ports


class WireLoad:
    """A Liberty wire-load model: capacitance a unit length and length by fanout."""

    def __init__(self, capacitance, slope, lengths):
        self.capacitance = capacitance
        self.slope = slope
        self.lengths = dict(lengths)

    @classmethod
    def from_liberty(cls, text):
        """The library's default wire-load model, in pF and um as the kit's Liberty gives them."""
        default = re.search(r'default_wire_load\s*:\s*"(\w+)"', text)
        if not default:
            raise NetlistError("the Liberty names no default wire load")
        block = re.search(r'wire_load\s*\(\s*"' + default.group(1) + r'"\s*\)\s*\{(.*?)\}', text, re.DOTALL)
        if not block:
            raise NetlistError(f"the Liberty has no wire_load {default.group(1)}")
        body = block.group(1)
        capacitance = re.search(r"capacitance\s*:\s*([-+0-9.eE]+)", body)
        slope = re.search(r"slope\s*:\s*([-+0-9.eE]+)", body)
        lengths = re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([-+0-9.eE]+)\s*\)", body)
        if not capacitance or not slope or not lengths:
            raise NetlistError(f"wire_load {default.group(1)} lacks capacitance, slope or lengths")
        return cls(float(capacitance.group(1)) * 1e-12, float(slope.group(1)),
                   [(int(fanout), float(length)) for fanout, length in lengths])

    def farads(self, fanout):
        """Wire capacitance of a net with this many cell inputs, beyond the table by its slope."""
        if fanout <= 0:
            return 0.0
        if fanout in self.lengths:
            return self.lengths[fanout] * self.capacitance
        largest = max(self.lengths)
        if fanout > largest:
            return (self.lengths[largest] + self.slope * (fanout - largest)) * self.capacitance
        below = max(key for key in self.lengths if key < fanout)
        above = min(key for key in self.lengths if key > fanout)
        share = (fanout - below) / (above - below)
        return (self.lengths[below] + share * (self.lengths[above] - self.lengths[below])) * self.capacitance


class Nets:
    """Nets of a netlist joined through its assigns, each with one SPICE node name, ports first."""

    def __init__(self, netlist):
        self.netlist = netlist
        self.ports = port_nodes(netlist)
        self.parent = {}
        self.constants = {}
        for left, right in netlist.assigns:
            if right[0] == "const":
                self.constants[left] = right[1]
                continue
            root_left, root_right = self.find(left), self.find(right)
            if root_left != root_right:
                self.parent[root_left] = root_right
        self.names, self.taken = {}, set()
        for bit, node in self.ports:
            root = self.find(bit)
            if root in self.names:
                raise NetlistError(f"ports {self.names[root]} and {node} are one net")
            self.names[root] = node
            self.taken.add(node)
        # name the rest in netlist order, so every slice of the netlist agrees on them
        for _, _, connections in netlist.instances:
            for bit in connections.values():
                if bit[0] != "const":
                    self.node(bit)

    def find(self, bit):
        while self.parent.get(bit, bit) != bit:
            bit = self.parent[bit]
        return bit

    def node(self, bit):
        if bit[0] == "const":
            raise NetlistError("constant on a cell pin; map it with hilomap")
        root = self.find(bit)
        if root not in self.names:
            base = spice_name(root)
            candidate, suffix = base, 1
            while candidate in self.taken or candidate in ("vdd", "vss", "0"):
                suffix += 1
                candidate = f"{base}_{suffix}"
            self.names[root] = candidate
            self.taken.add(candidate)
        return self.names[root]

    def ties(self, read):
        """Constant nets among the read roots, as (node, value)."""
        ties = []
        for bit, value in sorted(self.constants.items(), key=lambda item: spice_name(item[0])):
            if self.find(bit) not in read:
                continue
            if value == "x":
                raise NetlistError(f"the unknown constant on {spice_name(bit)} is read")
            ties.append((self.node(bit), value))
        return ties

    def cell_line(self, pins, cell, instance, connections):
        if cell not in pins:
            raise NetlistError(f"{cell} is not in the kit's SPICE library")
        extra = set(connections) - set(pins[cell])
        if extra:
            raise NetlistError(f"{instance} connects pins {sorted(extra)} that {cell} lacks")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                nodes.append(self.node(connections[pin]))
            else:
                nodes.append(f"{spice_name((instance, None))}_{pin.lower()}_open")
        return f"x{spice_name((instance, None))} " + " ".join(nodes) + f" {cell}"


def tie_lines(ties):
    lines = []
    for index, (net, value) in enumerate(ties):
        high, low = (net, f"tie{index}_open") if value else (f"tie{index}_open", net)
        lines.append(f"xtie{index} vss vss vdd vdd {high} {low} {TIE_CELL}")
    return lines


def write_spice(netlist, pins, source="build/synth/molinj_logic.v", wire_load=None):
    """The module as one subcircuit of kit cells with supply pins vdd and vss."""
    nets = Nets(netlist)
    read = {nets.find(bit) for _, _, connections in netlist.instances for bit in connections.values()}
    read |= {nets.find(bit) for bit, _ in nets.ports}
    ties = nets.ties(read)

    lines = [
        f"* {netlist.name} in kit cells",
        f"* Written by scripts/logic_spice.py from {source}.",
        "",
        f".subckt {netlist.name} " + " ".join(name for _, name in nets.ports) + " vdd vss",
    ]
    for cell, instance, connections in netlist.instances:
        lines.append(nets.cell_line(pins, cell, instance, connections))
    lines += tie_lines(ties)

    # estimated wires from the fanout of each net
    if wire_load is not None:
        fanout = {}
        for _, _, connections in netlist.instances:
            for pin, bit in connections.items():
                if pin not in OUTPUT_PINS:
                    fanout[nets.node(bit)] = fanout.get(nets.node(bit), 0) + 1
        lines.append("* wire loads from the Liberty's default wire-load model by fanout")
        for index, (net, count) in enumerate(sorted(fanout.items())):
            lines.append(f"cw{index} {net} vss {wire_load.farads(count):.4e}")
    lines += [".ends", ""]
    return "\n".join(lines)


def slices(netlist, transistors, per_cell):
    """Runs of cells in netlist order, each of about the given number of transistors."""
    groups, current, count = [], [], 0
    for index, (cell, _, _) in enumerate(netlist.instances):
        if current and count + per_cell[cell] > transistors:
            groups.append(current)
            current, count = [], 0
        current.append(index)
        count += per_cell[cell]
    if current:
        groups.append(current)
    return groups


def write_slice(netlist, pins, cells, wire_load, pin_caps, port_load, name="logic_slice"):
    """Some of the cells as one subcircuit, every net they read but do not drive as a pin.

    A net that a slice cell drives gets its wire and, as capacitors, the Liberty input capacitance
    of every reader outside the slice, so the driver's supply sees its whole load; an output port of
    the module gets port_load for the block it feeds. Returns the text and the pins before vdd vss.
    """
    nets = Nets(netlist)
    chosen = set(cells)
    outputs = {nets.find((name_, index)) for (name_, index), _ in nets.ports
               if netlist.directions.get(name_) == "output"}
    driven, read_inside, outside_load, fanout = set(), set(), {}, {}
    for position, (cell, _, connections) in enumerate(netlist.instances):
        for pin, bit in connections.items():
            root = nets.find(bit)
            if pin in OUTPUT_PINS:
                if position in chosen:
                    driven.add(root)
                continue
            fanout[root] = fanout.get(root, 0) + 1
            if position in chosen:
                read_inside.add(root)
            else:
                outside_load.setdefault(root, []).append((cell, pin))
    ties = nets.ties(read_inside - driven)
    tied = {net for net, _ in ties}
    inputs = sorted({nets.node(root) for root in read_inside - driven if root[0] != "const"} - tied)

    lines = [f".subckt {name} " + " ".join(inputs) + " vdd vss"]
    for position in cells:
        cell, instance, connections = netlist.instances[position]
        lines.append(nets.cell_line(pins, cell, instance, connections))
    lines += tie_lines(ties)
    lines.append("* wires of the nets driven here, and the pins that read them elsewhere")
    for index, root in enumerate(sorted(driven, key=nets.node)):
        load = wire_load.farads(fanout.get(root, 0))
        for cell, pin in outside_load.get(root, []):
            if cell not in pin_caps or pin not in pin_caps[cell]:
                raise NetlistError(f"the Liberty gives no capacitance for {cell} pin {pin}")
            load += pin_caps[cell][pin]
        if root in outputs:
            load += port_load
        if load > 0:
            lines.append(f"cw{index} {nets.node(root)} vss {load:.4e}")
    lines += [".ends", ""]
    return "\n".join(lines), inputs


def pin_capacitance(text):
    """Input pin capacitance of every cell in a Liberty file, in F (the kit's unit is pF)."""
    caps = {}
    cells = list(re.finditer(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', text, re.MULTILINE))
    for number, match in enumerate(cells):
        body = text[match.end():cells[number + 1].start() if number + 1 < len(cells) else len(text)]
        pins = list(re.finditer(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)', body, re.MULTILINE))
        for index, pin in enumerate(pins):
            segment = body[pin.end():pins[index + 1].start() if index + 1 < len(pins) else len(body)]
            direction = re.search(r"direction\s*:\s*\"?(\w+)", segment)
            value = re.search(r"^\s*capacitance\s*:\s*([-+0-9.eE]+)", segment, re.MULTILINE)
            if direction and direction.group(1) == "input" and value:
                caps.setdefault(match.group(1), {})[pin.group(1)] = float(value.group(1)) * 1e-12
    if not caps:
        raise NetlistError("no input pin capacitance in the Liberty")
    return caps


def input_loads(netlist, pin_caps, wire_load):
    """Load on each input port of the module: its readers' Liberty capacitance and its wire, in F."""
    nets = Nets(netlist)
    inputs = {nets.find(bit): node for bit, node in nets.ports if netlist.directions.get(bit[0]) == "input"}
    loads, fanout = {node: 0.0 for node in inputs.values()}, {}
    for cell, _, connections in netlist.instances:
        for pin, bit in connections.items():
            root = nets.find(bit)
            if pin in OUTPUT_PINS or root not in inputs:
                continue
            if cell not in pin_caps or pin not in pin_caps[cell]:
                raise NetlistError(f"the Liberty gives no capacitance for {cell} pin {pin}")
            loads[inputs[root]] += pin_caps[cell][pin]
            fanout[root] = fanout.get(root, 0) + 1
    for root, node in inputs.items():
        loads[node] += wire_load.farads(fanout.get(root, 0))
    return loads


def per_cell_transistors(kit_path=KIT_CELLS):
    """Transistors in each of the kit's cell subcircuits."""
    per_cell, current = {}, None
    for line in Path(kit_path).read_text().splitlines():
        lower = line.lower()
        if lower.startswith(".subckt "):
            current = line.split()[1]
            per_cell[current] = 0
        elif lower.startswith(".ends"):
            current = None
        elif current and lower.startswith("x") and "sky130_fd_pr__" in lower:
            per_cell[current] += 1
    return per_cell


def flops(netlist):
    """Every flop instance with its cell, in netlist order."""
    return [(instance, cell) for cell, instance, _ in netlist.instances if cell in FLOP_NODES]


def device_count(netlist, kit_path=KIT_CELLS):
    """Transistors in the netlist's cells, from the kit's own subcircuits."""
    per_cell = per_cell_transistors(kit_path)
    return sum(per_cell[cell] for cell, _, _ in netlist.instances)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys write_verilog output")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--liberty", type=Path, default=LIBERTY, help="Liberty whose wire-load model sets the wires")
    parser.add_argument("--no-wires", action="store_true", help="leave the wire loads out")
    args = parser.parse_args()

    print(f"logic_spice: reading {args.netlist}", file=sys.stderr)
    netlist = Netlist(args.netlist.read_text())
    wire_load = None if args.no_wires else WireLoad.from_liberty(args.liberty.read_text())
    text = write_spice(netlist, kit_pins(), source=str(args.netlist), wire_load=wire_load)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"logic_spice: {len(netlist.instances)} cells, {device_count(netlist)} transistors in {args.out}",
          file=sys.stderr)


if __name__ == "__main__":
    main()
