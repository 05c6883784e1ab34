"""Loop model fit tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from molinj import model  # noqa: E402

F_RING = 750e6
TAU = 1 / F_RING / 10
CLOSE = 2.5 * TAU


# ring ladder

def test_log_linear_fit_recovers_the_ladder():
    codes = np.array([10, 32, 50])
    frequencies = 700e6 * np.exp(0.0017 * (codes - 32))
    centre, gain = model.log_linear_fit(codes, frequencies, 32)
    assert centre == pytest.approx(700e6, rel=1e-9)
    assert gain == pytest.approx(0.0017, rel=1e-6)


def test_log_linear_fit_keeps_the_sign_of_the_slope():
    codes = np.array([0, 63])
    _, gain = model.log_linear_fit(codes, 600e6 * np.exp(-0.002 * codes), 0)
    assert gain == pytest.approx(-0.002, rel=1e-6)


@pytest.mark.parametrize("codes, frequencies", [
    ([32], [700e6]),
    ([10, 32], [700e6, math.nan]),
    ([10, 32], [700e6, -1.0]),
    ([32, 32], [700e6, 710e6]),
    ([10, 32, 50], [700e6, 710e6]),
])
def test_log_linear_fit_refuses_bad_points(codes, frequencies):
    with pytest.raises(ValueError):
        model.log_linear_fit(codes, frequencies, 32)


# bias filter

def test_pole_fit_recovers_the_time_constant():
    time = np.linspace(0, 1.5e-6, 1501)
    start = 50e-9
    signal = np.where(time < start, 0.9, 0.8 + 0.1 * np.exp(-(time - start) / 200e-9))
    assert model.pole_fit(time, signal, start) == pytest.approx(200e-9, rel=0.01)


def test_pole_fit_refuses_a_flat_record():
    time = np.linspace(0, 1e-6, 200)
    with pytest.raises(ValueError):
        model.pole_fit(time, np.full_like(time, 0.8), 50e-9)


def test_pole_fit_refuses_a_record_with_nan():
    time = np.linspace(0, 1e-6, 200)
    signal = 0.8 + 0.1 * np.exp(-time / 100e-9)
    signal[50] = math.nan
    with pytest.raises(ValueError):
        model.pole_fit(time, signal, 0.0)


# samplers

def test_sampler_instant_lies_between_the_flipping_offsets():
    offsets = np.arange(-60e-12, 60.1e-12, 3e-12)
    decisions = offsets < 7e-12
    assert model.sampler_instant(offsets, decisions) == pytest.approx(7.5e-12, abs=1e-15)


@pytest.mark.parametrize("decisions", [
    [1, 1, 0, 1, 0, 0],
    [0, 0, 0, 1, 1, 1],
    [1, 1, 1, 1, 1, 1],
])
def test_sampler_instant_refuses_anything_but_one_flip(decisions):
    with pytest.raises(ValueError):
        model.sampler_instant(np.arange(6) * 1e-12, decisions)


# injection

def test_weak_injection_advances_by_the_integral_of_the_sensitivity():
    coupling, centre, kappa = 1e8, 0.3, 40.0
    # with shape 1 the sensitivity is a von Mises bump, whose integral is known
    omega = 2 * math.pi * F_RING
    _, advance = model.injection_advance(np.array([0.0]), F_RING, coupling, centre, kappa, CLOSE)
    expected = coupling / omega ** 2 * 2 * math.pi * math.exp(-kappa) * np.i0(kappa)
    assert advance[0] == pytest.approx(expected, rel=0.02)


def test_injection_only_advances_edges_inside_the_window():
    delta = np.array([-3 * TAU, 0.0, 4 * TAU])
    _, advance = model.injection_advance(delta, F_RING, 5e9, 0.3, 50.0, CLOSE)
    assert advance[1] > 20e-12
    assert abs(advance[0]) < 1e-15
    assert abs(advance[2]) < 1e-15


def synthetic_curve(coupling, centre, kappa, shape=2.5, retard=0.0, shift=0.0):
    delta = np.arange(-2.25, 3.01, 0.125) * TAU
    edge, advance = model.injection_advance(delta, F_RING, coupling, centre, kappa, CLOSE, shape, retard, shift)
    return edge, advance


def test_fit_injection_recovers_known_parameters():
    coupling, centre, kappa, shape = 6e9, 0.6, 8.0, 2.5
    delta, advance = synthetic_curve(coupling, centre, kappa, shape)
    fit = model.fit_injection(delta, advance, F_RING, CLOSE)
    assert fit.coupling == pytest.approx(coupling, rel=0.02)
    assert fit.theta_center == pytest.approx(centre, abs=0.01)
    assert fit.kappa == pytest.approx(kappa, rel=0.05)
    assert fit.shape == pytest.approx(shape, rel=0.05)
    assert fit.retard < 0.01
    assert fit.rms < 0.2e-12


def test_fit_injection_recovers_a_retarding_lobe():
    coupling, centre, kappa, shape, retard, shift = 6e9, 0.6, 8.0, 1.5, 0.1, 0.8
    delta, advance = synthetic_curve(coupling, centre, kappa, shape, retard, shift)
    assert advance.min() < -3e-12
    fit = model.fit_injection(delta, advance, F_RING, CLOSE)
    assert fit.retard == pytest.approx(retard, rel=0.1)
    assert fit.shift == pytest.approx(shift, rel=0.05)
    assert fit.rms < 0.5e-12
    # the one-bump term cannot make the retarded edges
    plain = model.injection_advance(delta, F_RING, fit.coupling, fit.theta_center, fit.kappa, CLOSE, fit.shape)[1]
    assert plain.min() > -0.5e-12


def test_fit_injection_tells_a_doubled_curve_apart():
    delta, advance = synthetic_curve(3e9, 0.6, 8.0)
    single = model.fit_injection(delta, advance, F_RING, CLOSE)
    double = model.fit_injection(delta, 2 * advance, F_RING, CLOSE)
    assert double.coupling > 1.7 * single.coupling


@pytest.mark.parametrize("garble", ["reversed", "nan", "flat", "short"])
def test_fit_injection_refuses_a_garbled_curve(garble):
    delta, advance = synthetic_curve(6e9, 0.6, 8.0)
    if garble == "reversed":
        delta = delta[::-1]
    elif garble == "nan":
        advance = advance.copy()
        advance[5] = math.nan
    elif garble == "flat":
        advance = np.zeros_like(advance)
    else:
        delta, advance = delta[:4], advance[:4]
    with pytest.raises(ValueError):
        model.fit_injection(delta, advance, F_RING, CLOSE)


def test_lock_cycles_counts_from_the_release_edge():
    table = [(15, 300e-12), (15, 120e-12), (14, 60e-12), (15, 40e-12)] + [(15, 10e-12)] * 12
    cycles, settled = model.lock_cycles(table, 15)
    assert settled == pytest.approx(10e-12)
    assert cycles == 4


def test_lock_cycles_is_one_for_a_run_locked_from_the_start():
    table = [(8, 20e-12), (8, -20e-12)] * 8
    assert model.lock_cycles(table, 8)[0] == 1


def test_lock_cycles_catches_a_late_slip_and_a_wandering_end():
    slipped = [(15, 0.0)] * 20 + [(16, 0.0)] + [(15, 0.0)] * 9
    assert model.lock_cycles(slipped, 15)[0] is None
    drifting = [(15, k * 12e-12) for k in range(30)]
    assert model.lock_cycles(drifting, 15)[0] is None


def test_lock_cycles_refuses_a_short_table():
    with pytest.raises(ValueError):
        model.lock_cycles([(15, 0.0)] * 5, 15)


def test_step_response_error_ignores_a_constant_offset():
    first = [0.0, 0.0, 100e-12, 60e-12, 30e-12, 10e-12]
    second = [value + 40e-12 for value in first]
    assert model.step_response_error(first, second, 2, 4, 100e-12) == pytest.approx(0.0, abs=1e-12)


def test_step_response_error_finds_the_largest_difference_in_either_order():
    first = [5e-12, 5e-12, 105e-12, 65e-12, 35e-12, 15e-12]
    second = [0.0, 0.0, 100e-12, 80e-12, 30e-12, 10e-12]
    assert model.step_response_error(first, second, 2, 4, 100e-12) == pytest.approx(0.20)
    assert model.step_response_error(second, first, 2, 4, 100e-12) == pytest.approx(0.20)


def test_step_response_error_refuses_a_short_or_garbled_record():
    with pytest.raises(ValueError):
        model.step_response_error([0.0] * 5, [0.0] * 8, 2, 4, 100e-12)
    with pytest.raises(ValueError):
        model.step_response_error([0.0, 0.0, float("nan"), 0.0, 0.0, 0.0], [0.0] * 6, 2, 4, 100e-12)
    with pytest.raises(ValueError):
        model.step_response_error([0.0] * 6, [0.0] * 6, 2, 4, 0.0)
