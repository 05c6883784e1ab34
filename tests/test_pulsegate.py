"""Pulse gate bench tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pulsegate  # noqa: E402

VDD = 1.8
EDGE = 40e-12
PIN = 10e-9
GATE = "xinj.g3"


def pulse(time, rise, fall):
    """0 to VDD and back, each edge an EDGE-long ramp centred on its instant."""
    corners = [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return np.interp(time, [t for t, _ in corners], [v for _, v in corners])


def clock(time, first, period, count):
    """count rising edges from first, each period apart, high for half of it."""
    return sum(pulse(time, first + k * period, first + (k + 0.5) * period) for k in range(count))


def release_waves(gate=(12.3e-9, 13.1e-9), first_r5=12.1e-9, period=2.5e-9):
    """One release edge at PIN: refs at 12.0 ns, refx at 12.5 ns and r5 from first_r5."""
    time = np.linspace(0, 40e-9, 40001)
    waves = {
        "refs": pulse(time, 12.0e-9, 20e-9),
        "refx": pulse(time, 12.5e-9, 14e-9),
        GATE: pulse(time, *gate),
        "r5": clock(time, first_r5, period, 10),
    }
    return time, waves


def test_window_is_timed_from_refx_of_its_own_edge():
    print("g3 opens 0.2 ns before refx and closes 0.6 ns after it")
    time, waves = release_waves()
    windows = pulsegate.window_edges(time, waves, VDD, PIN, [GATE])
    opened, closed = windows[GATE]
    assert opened == pytest.approx(-0.2e-9, abs=1e-13)
    assert closed == pytest.approx(0.6e-9, abs=1e-13)


def test_window_that_does_not_open_is_left_out():
    print("g3 low on the settle edge, then open only a cycle later")
    time, waves = release_waves()
    waves[GATE] = np.zeros_like(time)
    assert pulsegate.window_edges(time, waves, VDD, PIN, [GATE]) == {}
    waves[GATE] = pulse(time, 31e-9, 32e-9)
    assert pulsegate.window_edges(time, waves, VDD, PIN, [GATE]) == {}


def test_window_that_never_closes_is_refused():
    print("g3 open to the end of the record")
    time, waves = release_waves(gate=(12.3e-9, 45e-9))
    with pytest.raises(ValueError, match="xinj.g3"):
        pulsegate.window_edges(time, waves, VDD, PIN, [GATE])


def test_missing_or_late_refx_is_refused():
    print("no refx, then refx half a reference cycle late")
    time, waves = release_waves()
    waves["refx"] = np.zeros_like(time)
    with pytest.raises(ValueError, match="refx"):
        pulsegate.window_edges(time, waves, VDD, PIN, [GATE])
    waves["refx"] = pulse(time, 21e-9, 22e-9)
    with pytest.raises(ValueError, match="past half a cycle"):
        pulsegate.window_edges(time, waves, VDD, PIN, [GATE])


def test_first_edge_from_refs_and_refx_keeps_its_sign():
    print("first r5 edge 100 ps after refs, then 100 ps before it")
    time, waves = release_waves()
    edge, from_refs, from_refx = pulsegate.first_edge(time, waves, VDD, PIN)
    assert edge == pytest.approx(12.1e-9, abs=1e-13)
    assert from_refs == pytest.approx(0.1e-9, abs=1e-13)
    assert from_refx == pytest.approx(-0.4e-9, abs=1e-13)
    time, waves = release_waves(first_r5=11.9e-9)
    _, from_refs, _ = pulsegate.first_edge(time, waves, VDD, PIN)
    assert from_refs == pytest.approx(-0.1e-9, abs=1e-13)


def test_first_edge_needs_a_ring_edge_after_the_release():
    print("r5 still after the release edge")
    time, waves = release_waves()
    waves["r5"] = pulse(time, 5e-9, 6e-9)
    with pytest.raises(ValueError, match="r5"):
        pulsegate.first_edge(time, waves, VDD, PIN)


def test_output_period_leaves_out_the_restart():
    print("four slow restart periods, then 2.5 ns periods")
    periods = [3.0e-9, 2.8e-9, 2.6e-9] + [2.5e-9] * 6
    edges = 12e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    assert pulsegate.output_period(edges, edges[0]) == pytest.approx(2.5e-9, rel=1e-12)
    assert pulsegate.output_period(edges, edges[0], skipped=0, measured=4) == pytest.approx(2.725e-9, rel=1e-12)


def test_output_period_refuses_a_short_record():
    print("one period fewer than the skipped and measured ones")
    count = pulsegate.SKIPPED_PERIODS + pulsegate.MEASURED_PERIODS
    edges = 12e-9 + 2.5e-9 * np.arange(count)
    with pytest.raises(ValueError, match=f"{count - 1} periods"):
        pulsegate.output_period(edges, edges[0])


def test_calibrated_codes_round_the_word():
    print("codes at tt and ff, and a corner the table lacks")
    codes = pulsegate.corner_codes("tt_25C_1v80")
    assert codes[8] == (7, 14, 31, 13.6719)
    assert codes[15].fine == 37
    assert pulsegate.corner_codes("ff_n40C_1v89")[15].fine == 56
    with pytest.raises(ValueError, match="nokit"):
        pulsegate.corner_codes("nokit_25C_1v80")


def test_enabled_groups_follow_the_strength_word():
    print("words 8, 5 and 0")
    assert pulsegate.enabled_groups(8) == ["xinj.g3"]
    assert pulsegate.enabled_groups(5) == ["xinj.g0", "xinj.g2"]
    assert pulsegate.enabled_groups(0) == []


def test_reference_rises_at_the_release_edge_and_stays_high():
    print("reference PWL from the first edge to the release edge")
    values = [float(word) for word in pulsegate.reference_source(VDD)[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    time = np.linspace(0, pulsegate.RELEASE_EDGE + 20e-9, 200001)
    wave = np.interp(time, times, levels)
    rises = pulsegate.measure.rising_edges(time, wave, VDD)
    falls = pulsegate.measure.falling_edges(time, wave, VDD)
    assert rises == pytest.approx(pulsegate.FIRST_REF + pulsegate.T_REF * np.arange(pulsegate.REST_CYCLES + 2))
    assert rises[-1] == pytest.approx(pulsegate.RELEASE_EDGE)
    assert len(falls) == pulsegate.REST_CYCLES + 1 and falls[-1] < pulsegate.RELEASE_EDGE
