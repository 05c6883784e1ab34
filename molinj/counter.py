"""Counter read measurements."""

import math

import numpy as np

BITS = 5
# a bit read between these shares of the supply is neither 0 nor 1
LOW_SHARE = 0.2
HIGH_SHARE = 0.8


def gray_decode(bits):
    """Binary value of a Gray code given as bits, lowest first."""
    bits = list(bits)
    if not bits:
        raise ValueError("no bits to decode")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"bits must be 0 or 1, not {bits}")
    value = 0
    running = 0
    for bit in reversed(bits):
        running ^= bit
        value = (value << 1) | running
    return value


def gray_encode(value, width=BITS):
    """Gray code of a value as bits, lowest first."""
    if not (0 <= value < 1 << width):
        raise ValueError(f"{value} does not fit in {width} bits")
    code = value ^ (value >> 1)
    return [(code >> k) & 1 for k in range(width)]


def _record(time, waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("time must be one-dimensional with at least 2 samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ValueError("time must be finite and strictly increasing")
    waves = [np.asarray(wave, dtype=float) for wave in waves]
    if len(waves) != BITS:
        raise ValueError(f"{len(waves)} waves given, not {BITS}")
    for wave in waves:
        if wave.shape != time.shape:
            raise ValueError(f"a wave has {wave.shape} samples against {time.shape} times")
        if not np.all(np.isfinite(wave)):
            raise ValueError("a wave holds NaN or inf")
    return time, waves


def _instants(time, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or len(instants) == 0:
        raise ValueError("no read instants")
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise ValueError("a read instant lies outside the record")
    return instants


def read_codes(time, waves, instants, vdd):
    """Decoded counts at each instant; a bit between the logic levels is an error."""
    time, waves = _record(time, waves)
    instants = _instants(time, instants)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, not {vdd}")
    counts = []
    for instant in instants:
        bits = []
        for index, wave in enumerate(waves):
            level = float(np.interp(instant, time, wave))
            if LOW_SHARE * vdd < level < HIGH_SHARE * vdd:
                raise ValueError(f"cnt{index} is at {level:.3f} V at {instant * 1e9:.3f} ns")
            bits.append(1 if level >= vdd / 2 else 0)
        counts.append(gray_decode(bits))
    return counts


def settled_before(time, waves, instants, vdd):
    """Time from the last mid-supply crossing of any bit to each instant (record start if none)."""
    time, waves = _record(time, waves)
    instants = _instants(time, instants)
    last = np.full(len(instants), time[0])
    for wave in waves:
        above = wave > vdd / 2
        index = np.nonzero(above[:-1] != above[1:])[0]
        t0, t1 = time[index], time[index + 1]
        v0, v1 = wave[index], wave[index + 1]
        crossings = t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)
        for k, instant in enumerate(instants):
            before = crossings[crossings < instant]
            if len(before):
                last[k] = max(last[k], before[-1])
    return instants - last


def expected_reads(sample_edges, clock_edges):
    """Tap rising edges each read should hold: the last full window closed before each clock edge.

    sample_edges are the rising tap edges that end the windows, each with the count of rising
    edges since the one before; the first window is partial, so a read of it is None.
    """
    closes = np.asarray([edge for edge, _ in sample_edges], dtype=float)
    if len(closes) == 0 or np.any(np.diff(closes) <= 0):
        raise ValueError("window ends must be given in time order")
    expected = []
    for clock in clock_edges:
        index = int(np.searchsorted(closes, clock)) - 1
        expected.append(None if index < 1 else sample_edges[index][1])
    return expected


def count_errors(reads, expected):
    """Reads that differ from the expected counts; None entries are not judged."""
    if len(reads) != len(expected):
        raise ValueError(f"{len(reads)} reads against {len(expected)} expected")
    judged = [(read, want) for read, want in zip(reads, expected) if want is not None]
    if not judged:
        raise ValueError("no read can be judged")
    return sum(1 for read, want in judged if read != want)
