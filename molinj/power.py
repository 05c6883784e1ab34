"""Supply power from simulated currents."""

from pathlib import Path

import numpy as np


class PowerError(ValueError):
    """A current record or a count that cannot give a power."""


def cycle_energies(time, current, vdd, edges):
    """Energy drawn from a supply in each interval between successive edges, in J.

    The current is the ngspice branch current of the supply's source, which is negative while the
    source delivers power, so the energy is -vdd times its integral.
    """
    time, current, edges = checked_record(time, current, edges)

    # integrate by trapezoids with the edges inserted as points
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    at_edges = np.interp(edges, time, charge)
    return -vdd * np.diff(at_edges)


def checked_record(time, current, edges):
    """A current record and its edges as arrays, refused if they cannot be integrated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise PowerError("time and current must be equal vectors of two points or more")
    if not np.all(np.isfinite(current)) or not np.all(np.isfinite(time)):
        raise PowerError("the current record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise PowerError("time must rise at every point")
    if len(edges) < 2 or np.any(np.diff(edges) <= 0):
        raise PowerError("at least two rising edge times are needed")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise PowerError(f"edges {edges[0]:.4e} to {edges[-1]:.4e} s fall outside the record")
    return time, current, edges


def mean_power(energies, period):
    """Mean power of whole cycles of equal length, in W."""
    energies = np.asarray(energies, dtype=float)
    if energies.size == 0:
        raise PowerError("no cycles to average")
    if period <= 0:
        raise PowerError("the period must be positive")
    return float(np.mean(energies) / period)


def standby_power(parked_power, parked_cycle_energy, refresh_cycle_energy, refresh_cycles, interval_cycles,
                  period):
    """Parked power plus one refresh's extra energy spread over its interval, in W.

    During a refresh the parked draw is replaced by the refresh's own, so only the difference of
    the two per-cycle energies is added.
    """
    if interval_cycles <= 0 or refresh_cycles < 0 or refresh_cycles > interval_cycles:
        raise PowerError(f"a refresh of {refresh_cycles} cycles does not fit an interval of {interval_cycles}")
    if period <= 0:
        raise PowerError("the period must be positive")
    extra = refresh_cycles * (refresh_cycle_energy - parked_cycle_energy)
    return parked_power + extra / (interval_cycles * period)


def read_state(text, flop_names):
    """States of a gate-level run's dump: each state's ports and flops, the refresh and the relock.

    Every state must hold each named flop exactly once at 0 or 1, so a dump from another netlist
    or a cut-off file is refused.
    """
    states, current, refresh, relock = {}, None, None, None
    wanted = set(flop_names)
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind == "state" and len(fields) == 3 and current is None:
            current = fields[1]
            if current in states:
                raise PowerError(f"line {number}: state {current} appears twice")
            try:
                states[current] = {"ports": {}, "flops": {}, "time": float(fields[2])}
            except ValueError:
                raise PowerError(f"line {number}: bad time {fields[2]}") from None
        elif kind == "end" and len(fields) == 2 and current == fields[1]:
            missing = wanted - set(states[current]["flops"])
            if missing:
                raise PowerError(f"state {current} lacks {len(missing)} flops, {sorted(missing)[0]} among them")
            current = None
        elif kind == "port" and len(fields) == 3 and current is not None and fields[2].isdigit():
            states[current]["ports"][fields[1]] = int(fields[2])
        elif kind == "flop" and len(fields) == 3 and current is not None and fields[2] in ("0", "1"):
            if fields[1] not in wanted:
                raise PowerError(f"line {number}: flop {fields[1]} is not in the netlist")
            if fields[1] in states[current]["flops"]:
                raise PowerError(f"line {number}: flop {fields[1]} appears twice")
            states[current]["flops"][fields[1]] = int(fields[2])
        elif kind == "refresh" and len(fields) == 4 and all(field.isdigit() for field in fields[1:]):
            refresh = {"start": int(fields[1]), "cycles": int(fields[2]), "interval": int(fields[3])}
        elif kind == "relock" and len(fields) == 2 and fields[1].isdigit():
            relock = int(fields[1])
        else:
            raise PowerError(f"line {number} cannot be read: {line.strip()[:60]}")
    if current is not None:
        raise PowerError(f"state {current} has no end line")
    if not states:
        raise PowerError("the dump holds no state")
    if refresh is None:
        raise PowerError("the dump holds no refresh line")
    return states, refresh, relock


def nearest_code(table, target):
    """The (band, fine) whose frequency in a ring table {band: [frequency at each fine code]} lies nearest the target."""
    best = None
    for band, values in sorted(table.items()):
        for fine, value in enumerate(values):
            if not value > 0:
                raise PowerError(f"band {band}, fine {fine} has no frequency")
            if best is None or abs(value - target) < best[0]:
                best = (abs(value - target), band, fine)
    if best is None:
        raise PowerError("the ring table is empty")
    if not min(values[0] for values in table.values()) <= target <= max(values[-1] for values in table.values()):
        raise PowerError(f"the ring table does not reach {target:g}")
    return best[1], best[2]


def clock_rises(changes):
    """Times at which a clock's level rises, from its changes."""
    return [time for (time, value), (_, before) in zip(changes[1:], changes) if value == 1 and before == 0]


def delay_outputs(changes, rises, flop_delay, output_delay):
    """A net's changes with those that follow a clock rise within flop_delay moved to output_delay after it.

    The gate-level run's flops switch flop_delay after refc, and the replay gives them output_delay
    instead. A net that also changes between the two instants of one cycle would lose the order of
    its changes, so it is refused. Times are in the changes' unit.
    """
    if not 0 < flop_delay < output_delay:
        raise PowerError(f"the output delay {output_delay} must exceed the flop delay {flop_delay}")
    rises = np.asarray(sorted(rises), dtype=float)
    moved = []
    for number, (time, value) in enumerate(changes):
        latest = np.searchsorted(rises, time, side="left") - 1
        since = time - rises[latest] if latest >= 0 else None
        if number == 0 or since is None or not 0 < since <= output_delay:
            moved.append((time, value))
        elif since <= flop_delay:
            moved.append((rises[latest] + output_delay, value))
        elif any(0 < earlier - rises[latest] <= flop_delay for earlier, _ in changes[:number]):
            raise PowerError(f"a change at {time} falls between a flop's switch and its replayed delay")
        else:
            moved.append((time, value))
    if any(later < earlier for (earlier, _), (later, _) in zip(moved, moved[1:])):
        raise PowerError("the delayed changes are out of order")
    return moved


def replay_points(changes, start, vdd, edge, shortest):
    """PWL points of a logic level from its changes, with the deck's time 0 at start.

    Times are in the changes' unit (ps) and the points in seconds. Pulses shorter than shortest,
    the unit-delay glitches of a gate-level run, are dropped, and an unknown level is refused.
    """
    if not changes or changes[0][0] > start:
        raise PowerError("no level at the window's start")
    kept = []
    for time, value in changes:
        if value is None:
            raise PowerError(f"unknown level at {time}")
        if kept and time - kept[-1][0] < shortest and len(kept) > 1:
            kept.pop()
            continue
        if kept and kept[-1][1] == value:
            continue
        kept.append((max(time, start), value))
    points = [(0.0, vdd * kept[0][1])]
    for (time, value), (_, before) in zip(kept[1:], kept):
        centre = (time - start) * 1e-12
        points += [(centre - edge / 2, vdd * before), (centre + edge / 2, vdd * value)]
    return points


def inline_includes(path):
    """A netlist's text with each .include of a file named relative to it replaced by that file's text."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2:
                raise PowerError(f"{path.name}: cannot read the include {line.strip()}")
            included = path.parent / fields[1]
            if not included.is_file():
                raise PowerError(f"{path.name}: there is no included file {included}")
            lines.append(inline_includes(included).rstrip("\n"))
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def split_supplies(text, supply="vdd"):
    """A netlist's instances each on a supply of their own behind a 0 V source, and their cell names.

    Every instance line must name the supply node exactly once, so a block that a later netlist
    puts on another rail is refused rather than left out of the parts. Returns the new text and
    {instance: cell}; the source in front of instance x is v_x, and the current it reads is the
    instance's draw.
    """
    lines, cells = [], {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            lines.append(line)
            continue
        instance, nodes, cell = fields[0].lower(), fields[1:-1], fields[-1]
        if any("=" in field for field in fields) or len(fields) < 3:
            raise PowerError(f"line {number}: cannot read the instance {line.strip()[:60]}")
        if nodes.count(supply) != 1:
            raise PowerError(f"line {number}: {instance} names {supply} {nodes.count(supply)} times")
        own = f"{supply}_{instance}"
        lines.append(" ".join([fields[0], *(own if node == supply else node for node in nodes), cell]))
        lines.append(f"v_{instance} {supply} {own} 0")
        cells[instance] = cell
    if not cells:
        raise PowerError("the netlist holds no instance")
    return "\n".join(lines) + "\n", cells


def charging_energies(time, current, vdd, edges):
    """Energy a supply spends charging a load in each interval, from the current into the load, in J.

    Only the charge into the load draws on the supply; the charge it gives back flows to ground.
    Each step's charge is taken before its sign, because a trapezoidal integrator's current rings
    from point to point after an edge, and clipped points read 5 to 22 % high.
    """
    time, current, edges = checked_record(time, current, edges)
    steps = np.clip(np.diff(time) * (current[1:] + current[:-1]) / 2, 0.0, None)
    rising = np.concatenate(([0.0], np.cumsum(steps)))
    return vdd * np.diff(np.interp(edges, time, rising))


def first_rise(changes):
    """The time at which a level first rises from 0 to 1, from its changes."""
    for (time, value), (_, before) in zip(changes[1:], changes):
        if value == 1 and before == 0:
            return time
    raise PowerError("the level never rises")
