"""Injection bench measurement tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("injection_bench", ROOT / "benches/injection.py")
injection = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(injection)

VDD = 1.8
TAU = 250e-12
EDGE = 40e-12


def ramp_wave(time, rises, falls):
    """0/VDD wave with EDGE-long linear ramps centred on each rise and fall."""
    corners = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        corners += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD), (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    corners.append((time[-1] + 1e-9, 0.0))
    return np.interp(time, *zip(*corners))


def slope_curve(slope, plateau, dip=0.0, dip_at=-3.0):
    """c(delta) that rises linearly from delta = 0 with the given slope to a plateau, with an optional dip."""
    curve = injection.Curve(TAU)
    delta = np.arange(-3.5, 3.01, 0.125) * TAU
    advance = np.clip(slope * (delta + 2 * TAU), 0, plateau)
    advance -= dip * np.exp(-((delta / TAU - dip_at) / 0.2) ** 2)
    curve.add(delta, advance, np.zeros_like(delta))
    return curve


def window(delta, conducting, close=2.0 * TAU):
    count = len(delta)
    return {"open": np.full(count, -1.3 * TAU), "settled": np.full(count, -1.1 * TAU),
            "close": np.full(count, close), "gb_lead": np.full(count, 22e-12), "conducting": np.array(conducting),
            "placement": np.full(count, 0.2e-12), "delta": np.array(delta)}


def test_crossings_interpolate_both_senses():
    print("crossings of a triangle wave")
    time = np.linspace(0, 4e-9, 401)
    wave = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, VDD, 0, VDD, 0])
    assert injection.crossings(time, wave, VDD / 2) == pytest.approx([0.5e-9, 2.5e-9], abs=1e-15)
    assert injection.crossings(time, wave, VDD / 2, rising=False) == pytest.approx([1.5e-9, 3.5e-9], abs=1e-15)


@pytest.mark.parametrize("slope", [0.15, 0.3])
def test_slope_and_lock_point_of_a_known_curve(slope):
    print(f"slope {slope} from delta = -2 tau")
    curve = slope_curve(slope, 0.8 * TAU)
    lock = curve.rising_crossing(0.1 * TAU)
    assert lock / TAU == pytest.approx(-2 + 0.1 / slope, abs=1e-6)
    assert curve.slope(lock) == pytest.approx(slope, rel=0.05)
    assert curve.foot(lock) / TAU == pytest.approx(-2 + 2e-12 / (slope * TAU), abs=1e-3)


def test_plateau_ignores_one_outlier_and_the_edges_past_the_close():
    print("plateau at 0.8 tau with an outlier and a higher point after the close")
    curve = slope_curve(0.6, 0.8 * TAU)
    curve.advance[np.argmin(np.abs(curve.delta - 0.5 * TAU))] = 2 * TAU
    curve.advance[curve.delta > 2.2 * TAU] = 1.5 * TAU
    assert curve.plateau(2.0 * TAU) == pytest.approx(0.8 * TAU, rel=1e-6)


@pytest.mark.parametrize("first, second", [(30e-12, 10e-12), (10e-12, 30e-12)])
def test_retard_finds_the_deepest_retarded_edge_in_either_order(first, second):
    print(f"retarded edges of {first * 1e12:.0f} and {second * 1e12:.0f} ps")
    curve = slope_curve(0.6, 0.8 * TAU)
    curve.advance[np.argmin(np.abs(curve.delta + 3.0 * TAU))] = -first
    curve.advance[np.argmin(np.abs(curve.delta + 2.5 * TAU))] = -second
    lock = curve.rising_crossing(0.1 * TAU)
    depth, where = curve.retard(curve.foot(lock))
    assert depth == pytest.approx(max(first, second))
    assert where / TAU == pytest.approx(-3.0 if first > second else -2.5)


def test_retard_is_zero_without_retarded_edges():
    curve = slope_curve(0.6, 0.8 * TAU)
    lock = curve.rising_crossing(0.1 * TAU)
    assert curve.retard(curve.foot(lock))[0] == 0.0


def test_curve_figures_of_a_known_curve():
    print("figures of a curve with slope 0.4, plateau 0.8 tau, window closing at 2 tau")
    curve = slope_curve(0.4, 0.8 * TAU, dip=20e-12)
    delta = curve.delta
    figures = injection.curve_figures(curve, window(delta, np.zeros(len(delta))))
    assert figures["kinj_tau"] == pytest.approx(0.8, rel=1e-6)
    assert figures["slope_lock"] == pytest.approx(0.4, rel=0.05)
    assert figures["lock_delta_tau"] == pytest.approx(-1.75, abs=1e-6)
    assert figures["retard_ps"] == pytest.approx(20, rel=0.01)
    assert figures["g_open_tau"] == pytest.approx(-1.3)
    assert figures["g_close_tau"] == pytest.approx(2.0)


def test_curve_without_a_slope_fails():
    curve = injection.Curve(TAU)
    delta = np.arange(-3, 3, 0.125) * TAU
    curve.add(delta, np.full(len(delta), 1e-12), np.zeros(len(delta)))
    with pytest.raises(injection.ngspice.SimulationError):
        injection.curve_figures(curve, window(delta, np.zeros(len(delta))))


def test_window_timing_sees_the_pull_up_conduct_only_while_r5_is_low():
    print("gb falls 100 ps before refx: r5 high then in the first injection, low in the second")
    time = np.arange(0, 20e-9, 1e-12)
    arrivals = np.array([5e-9, 15e-9])
    refx = ramp_wave(time, arrivals, arrivals + 3e-9)
    g = ramp_wave(time, arrivals - 300e-12, arrivals + 500e-12)
    gb = VDD - ramp_wave(time, arrivals - 100e-12, arrivals + 600e-12)
    r5 = ramp_wave(time, [4e-9, 15.2e-9], [6e-9, 16e-9])
    result = injection.window_timing(time, g, gb, refx, r5, arrivals, VDD, True, "test")
    assert result["open"] == pytest.approx([-300e-12, -300e-12], abs=0.5e-12)
    assert result["close"] == pytest.approx([500e-12, 500e-12], abs=0.5e-12)
    assert result["gb_lead"] == pytest.approx([100e-12, 100e-12], abs=0.5e-12)
    assert result["conducting"][0] == 0
    assert result["conducting"][1] == pytest.approx(100e-12, abs=3e-12)


def test_window_timing_fails_on_a_missing_window():
    time = np.arange(0, 20e-9, 1e-12)
    arrivals = np.array([5e-9, 15e-9])
    refx = ramp_wave(time, arrivals, arrivals + 3e-9)
    g = ramp_wave(time, arrivals[:1] - 300e-12, arrivals[:1] + 500e-12)
    gb = np.full_like(time, VDD)
    with pytest.raises(injection.ngspice.SimulationError):
        injection.window_timing(time, g, gb, refx, refx, arrivals, VDD, True, "test")


def test_window_timing_fails_on_a_window_with_word_zero():
    time = np.arange(0, 10e-9, 1e-12)
    arrivals = np.array([5e-9])
    refx = ramp_wave(time, arrivals, arrivals + 3e-9)
    g = ramp_wave(time, arrivals - 300e-12, arrivals + 500e-12)
    with pytest.raises(injection.ngspice.SimulationError):
        injection.window_timing(time, g, np.full_like(time, VDD), refx, refx, arrivals, VDD, False, "test")


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_pull_up_check_fails_left_of_the_lock_point(order):
    delta = np.array([-1.0, 0.5]) * TAU
    conducting = np.array([0.0, 1e-12])[list(order)]
    lock = -0.5 * TAU
    if order == (0, 1):
        assert injection.pull_up_check(window(delta, conducting), lock) == pytest.approx(0.5 * TAU)
    else:
        with pytest.raises(injection.ngspice.SimulationError):
            injection.pull_up_check(window(delta, conducting), lock)


def test_parse_words():
    assert injection.parse_words("0-15") == list(range(16))
    assert injection.parse_words("8, 2,4,2") == [8, 2, 4]
    for text in ("16", "1-16", "eight", "", "4-"):
        with pytest.raises(ValueError):
            injection.parse_words(text)


def test_gate_ports_must_match():
    ports = " ".join(injection.GATE_PORTS)
    injection.gate_ports(f"* cell\n.subckt pulsegate {ports}\n.ends\n")
    with pytest.raises(injection.ngspice.SimulationError):
        injection.gate_ports(f".subckt pulsegate {ports.replace('win ', '')}\n.ends\n")
    with pytest.raises(injection.ngspice.SimulationError):
        injection.gate_ports(".subckt ring run r1 r2 r3 r4 r5 pbias nbias vdd vss\n.ends\n")


def test_kit_cells_missing_lists_used_cells_the_netlist_lacks():
    text = (".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
            "xa a b vss vss vdd vdd y sky130_fd_sc_hd__and2_1\nxb a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n")
    assert injection.kit_cells_missing(text, ["sky130_fd_sc_hd__buf_2"]) == ["sky130_fd_sc_hd__and2_1",
                                                                           "sky130_fd_sc_hd__buf_2"]


def test_ref_spacing_refuses_a_pass_that_overlaps_the_last():
    injection.ref_spacing([(1e-9, 4e-9), (10e-9, 13e-9)], 2e-9, TAU)
    with pytest.raises(injection.ngspice.SimulationError):
        injection.ref_spacing([(1e-9, 4e-9), (6e-9, 9e-9)], 2e-9, TAU)


def test_less_subtracts_word_zero_at_each_delta():
    print("a curve less a word-0 curve sampled at other deltas")
    curve = slope_curve(0.3, 0.8 * TAU)
    off = injection.Curve(TAU)
    shifted = curve.delta[::2]
    off.add(shifted, -3e-12 + 1e-12 * shifted / TAU, np.full(len(shifted), -4e-12))
    net = curve.less(off)
    assert net.advance - curve.advance == pytest.approx(3e-12 - 1e-12 * curve.delta / TAU, abs=1e-18)
    assert net.later == pytest.approx(np.full(len(curve.delta), 4e-12))


def test_slope_on_the_coarse_grid_and_too_far_from_any_point():
    print("slope 0.2 on the bench's own grid, left of -2.75 tau where it is coarse")
    delta = np.array(injection.rising_targets(TAU))
    curve = injection.Curve(TAU)
    curve.add(delta, 0.2 * (delta + 4 * TAU), np.zeros(len(delta)))
    assert curve.slope(-2.9 * TAU) == pytest.approx(0.2, rel=1e-6)
    with pytest.raises(injection.ngspice.SimulationError):
        curve.slope(-6 * TAU)
