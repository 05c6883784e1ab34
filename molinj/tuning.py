"""Tuning figures of the ring and bias DAC."""

import math

import numpy as np


def ring_frequency(edges, start, skip, count):
    """Frequency over count periods of the edges after start, skipping the first skip periods.

    Returns the frequency and the drift: the relative difference of the two halves' periods.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite one-dimensional record")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    if skip < 0 or count < 2 or count % 2:
        raise ValueError(f"skip {skip} and count {count} do not make a window of two halves")
    edges = edges[edges > start]
    if len(edges) < skip + count + 1:
        raise ValueError(f"{len(edges)} edges after {start:.4e} s, {skip + count + 1} needed")

    # period of each half
    first, middle, last = edges[skip], edges[skip + count // 2], edges[skip + count]
    half = count // 2
    one, two = (middle - first) / half, (last - middle) / half
    period = (last - first) / count
    return 1 / period, abs(one - two) / period


def band_figures(frequency, bands, low_code, high_code):
    """Lowest and highest frequency and each adjacent pair's overlap in % of the lower band's span."""
    overlaps = []
    for band in bands[:-1]:
        span = frequency[band, high_code] - frequency[band, low_code]
        if not span > 0:
            raise ValueError(f"band {band}: the fine span is not positive ({span:.6g} Hz)")
        overlaps.append((frequency[band, high_code] - frequency[band + 1, low_code]) / span * 100)
    return frequency[bands[0], low_code], frequency[bands[-1], high_code], overlaps


def lsb_share(low, high, codes):
    """Mean fine step between two codes codes apart, as a share of the lower frequency."""
    if codes <= 0 or not low > 0:
        raise ValueError("the codes must be apart and the frequency positive")
    return (high / low) ** (1 / codes) - 1


def dither_error(static_low, static_high, dithered):
    """Error of the dithered mean against the mean of the two static codes, in codes of the upper one's sign."""
    step = static_high - static_low
    if not abs(step) > 0:
        raise ValueError(f"the two static codes give one level ({static_low:.6g})")
    error = (dithered - (static_low + static_high) / 2) / step
    if not math.isfinite(error):
        raise ValueError("the dither error is not finite")
    return error


def band_near(frequency, bands, low_code, high_code, target):
    """The band whose fine span holds target nearest its middle, by frequency ratio."""
    best, distance = None, math.inf
    for band in bands:
        low, high = frequency[band, low_code], frequency[band, high_code]
        if low <= target <= high:
            off = abs(math.log(target / math.sqrt(low * high)))
            if off < distance:
                best, distance = band, off
    if best is None:
        raise ValueError(f"no band's fine span holds {target:.6g} Hz")
    return best
