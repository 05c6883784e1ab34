"""Ring bench tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402


def settling_edges(period, count, excess, ratio, start=1e-9):
    """Rising edges of a ring whose period starts excess long and settles by ratio a cycle."""
    periods = period * (1 + excess * ratio ** np.arange(count))
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_steady_ring_is_read_after_the_least_skip():
    edges = settling_edges(1e-9, 20, 0.0, 0.5)
    frequency, drift, used = ring.settled_window(edges, 0.5e-9)
    assert used == ring.SKIP_CYCLES
    assert frequency == pytest.approx(1e9, rel=1e-12)
    assert drift == pytest.approx(0.0, abs=1e-12)


def test_settling_ring_is_read_on_its_earliest_settled_window():
    edges = settling_edges(1e-9, 30, 0.05, 0.6)
    frequency, drift, used = ring.settled_window(edges, 0.5e-9)
    assert drift <= ring.SETTLE_TOLERANCE
    # the window one cycle earlier must not have settled
    _, earlier = ring.tuning.ring_frequency(edges, 0.5e-9, used - 1, ring.MEASURE_CYCLES)
    assert used > ring.SKIP_CYCLES and earlier > ring.SETTLE_TOLERANCE
    assert frequency == pytest.approx(1e9, rel=2e-3)


def test_unsettled_record_returns_its_last_window():
    edges = settling_edges(1e-9, 12, 0.05, 0.9)
    _, drift, used = ring.settled_window(edges, 0.5e-9)
    assert drift > ring.SETTLE_TOLERANCE
    assert used == 12 - ring.MEASURE_CYCLES


def test_short_record_is_refused():
    edges = settling_edges(1e-9, ring.SKIP_CYCLES + ring.MEASURE_CYCLES - 1, 0.0, 0.5)
    with pytest.raises(ValueError, match="needed"):
        ring.settled_window(edges, 0.5e-9)


def test_static_core_pins_are_all_driven():
    pins = ring.subckt_pins(ring.CORE.read_text(), ring.CORE_CELL)
    assert "r3" not in pins and "fdiv" not in pins
    assert all(pin in ring.CORE_PINS for pin in pins)


def test_static_core_keeps_the_analog_level_of_the_whole_core():
    analog = "molinj_analog.spice"
    assert f".include {analog}" in ring.CORE.read_text()
    assert f".include {analog}" in (ROOT / "spice/molinj_core.spice").read_text()


def test_sweep_starts_at_the_first_point():
    assert ring.FIRST_POINT[:2] == (ring.BANDS[0], ring.FINE_CODES[0])
