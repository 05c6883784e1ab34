"""Pulse gate bench measurement tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches/pulsegate.py"
spec = importlib.util.spec_from_file_location("pulsegate_bench", BENCH)
pulsegate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pulsegate)

VDD = 1.8
EDGE = 40e-12
RELEASE = 10e-9


def pulse(time, rise, fall):
    """0/VDD wave high from rise to fall, each edge an EDGE-long ramp centred on its instant."""
    corners = [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return np.interp(time, [t for t, _ in corners], [v for _, v in corners])


def release_waves(ratio, first_r5, gate=(12.3e-9, 13.1e-9)):
    """Waves of one release edge at RELEASE, with refs at 12.0 ns and refx at 12.5 ns."""
    time = np.linspace(0, 30e-9, 30001)
    waves = {
        "run": pulse(time, 10.5e-9, 29e-9),
        "refs": pulse(time, 12.0e-9, 20e-9),
        "refx": pulse(time, 12.5e-9, 14e-9),
        "win": pulse(time, 12.2e-9, 13.0e-9),
        pulsegate.GATE_NET: pulse(time, *gate),
        pulsegate.GATE_BAR_NET: VDD - pulse(time, gate[0] + 0.3e-9, gate[1] + 0.05e-9),
        # a ring edge of the stopped ring before run, which must not count
        "r5": pulse(time, first_r5, first_r5 + 0.5e-9) + pulse(time, 9e-9, 9.2e-9),
    }
    return time, waves


def test_release_timing_in_stage_delays():
    print("release edge at N = 8: first r5 edge 100 ps after refs")
    time, waves = release_waves(8, 12.1e-9)
    timing = pulsegate.release_timing(time, waves, VDD, 8, RELEASE)
    assert timing["tau"] == pytest.approx(250e-12)
    assert timing["first_refs_tau"] == pytest.approx(0.4, abs=1e-3)
    assert timing["first_refx_tau"] == pytest.approx(-1.6, abs=1e-3)
    assert timing["gate_open_tau"] == pytest.approx(-0.8, abs=1e-3)
    assert timing["gate_close_tau"] == pytest.approx(2.4, abs=1e-3)
    assert timing["gate_bar_tau"] == pytest.approx(0.4, abs=1e-3)
    assert timing["window_ps"] == pytest.approx(800, abs=0.5)
    assert timing["delays"]["run"] == pytest.approx(0.5e-9, abs=1e-12)
    assert timing["delays"]["refx"] == pytest.approx(2.5e-9, abs=1e-12)


def test_release_timing_scales_with_the_ratio_and_keeps_its_sign():
    print("release edge at N = 15: first r5 edge 100 ps before refs")
    time, waves = release_waves(15, 11.9e-9)
    timing = pulsegate.release_timing(time, waves, VDD, 15, RELEASE)
    tau = 1 / (50e6 * 150)
    assert timing["first_refs_tau"] == pytest.approx(-0.1e-9 / tau, abs=1e-3)
    assert timing["first_refs_tau"] < 0
    assert timing["gate_open_tau"] == pytest.approx(-0.2e-9 / tau, abs=1e-3)


def test_release_timing_fails_on_a_window_that_never_closes():
    print("g that stays open to the end of the record")
    time, waves = release_waves(8, 12.1e-9, gate=(12.3e-9, 31e-9))
    with pytest.raises(ValueError, match="xinj.g3"):
        pulsegate.release_timing(time, waves, VDD, 8, RELEASE)


def test_release_timing_fails_on_a_late_edge_and_a_missing_trace():
    print("refx half a reference cycle late, then no refs trace")
    time, waves = release_waves(8, 12.1e-9)
    waves["refx"] = pulse(time, 21e-9, 22e-9)
    with pytest.raises(ValueError, match="refx"):
        pulsegate.release_timing(time, waves, VDD, 8, RELEASE)
    time, waves = release_waves(8, 12.1e-9)
    del waves["refs"]
    with pytest.raises(ValueError, match="refs"):
        pulsegate.release_timing(time, waves, VDD, 8, RELEASE)


def test_ring_frequency_counts_whole_periods():
    print("400 MHz square wave from 5 to 25 ns")
    time = np.linspace(0, 30e-9, 60001)
    rises = np.arange(5e-9, 25e-9, 2.5e-9)
    r5 = sum(pulse(time, rise, rise + 1.25e-9) for rise in rises)
    assert pulsegate.ring_frequency(time, r5, VDD, 4e-9, 26e-9) == pytest.approx(400e6, rel=1e-6)
    with pytest.raises(ValueError, match="r5 rising edges"):
        pulsegate.ring_frequency(time, r5, VDD, 4e-9, 8e-9)


def test_corner_codes_by_header_name():
    print("codes at tt and ff, and a corner the table lacks")
    assert pulsegate.corner_codes("tt_25C_1v80") == pulsegate.CODES["tt"]
    assert pulsegate.corner_codes("ff_n40C_1v89") == pulsegate.CODES["ff"]
    assert pulsegate.CODES["tt"] != pulsegate.CODES["ff"]
    with pytest.raises(ValueError, match="nokit"):
        pulsegate.corner_codes("nokit_25C_1v80")


def test_release_timing_keeps_a_gb_that_never_falls():
    print("gb held high through the window, as at ss, N = 15")
    time, waves = release_waves(15, 11.9e-9)
    waves[pulsegate.GATE_BAR_NET] = np.full_like(time, VDD)
    timing = pulsegate.release_timing(time, waves, VDD, 15, RELEASE)
    assert timing["gate_bar_tau"] is None
    assert timing["gate_open_tau"] == pytest.approx(-0.2e-9 * 50e6 * 150, abs=1e-3)
