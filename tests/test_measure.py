"""Clock measurement tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from molinj import measure  # noqa: E402

VDD = 1.8
F_REF = 50e6
T_REF = 1 / F_REF
RATIO = 15
F_OUT = RATIO * F_REF
T_OUT = 1 / F_OUT
EDGE = 60e-12
FIRST_REF = 5e-9
REF_EDGES = 41
JUDGED = (30, 40)


def sample_times(stop, step, seed):
    """Non-uniform simulator-like time points from 0 to stop."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def pulse_train(time, rises, falls):
    """Piecewise-linear 0/VDD wave with EDGE-long ramps centred on the given crossings."""
    corners = [(edge - EDGE / 2, 0.0) for edge in rises] + [(edge + EDGE / 2, VDD) for edge in rises]
    corners += [(edge - EDGE / 2, VDD) for edge in falls] + [(edge + EDGE / 2, 0.0) for edge in falls]
    corners.sort()
    return np.interp(time, [t for t, _ in corners], [v for _, v in corners])


def clock(time, period, first, duty=0.5):
    """Pulse train of one period whose rises start at first, covering the record."""
    first = first - period * math.floor((first - time[0] - EDGE) / period)
    rises = np.arange(first, time[-1] - EDGE, period)
    return pulse_train(time, rises, rises + duty * period)


def reference_and_output(delay, seed=1):
    """A 50 MHz reference and a clean 750 MHz output delayed from it."""
    stop = FIRST_REF + (REF_EDGES - 1) * T_REF + T_REF / 4
    time = sample_times(stop, 10e-12, seed)
    ref = clock(time, T_REF, FIRST_REF)
    out = clock(time, T_OUT, FIRST_REF + delay)
    return time, ref, out


def locked_train(phases, ratio=RATIO):
    """Reference edges and output edges whose aligned edge in cycle k sits phases[k] from it."""
    ref = FIRST_REF + T_REF * np.arange(len(phases))
    out = [ref[0] + phases[0] - j * T_OUT for j in range(3, 0, -1)]
    for edge, phase in zip(ref, phases):
        out += [edge + phase + j * T_OUT for j in range(ratio)]
    return ref, np.array(out)


def bessel(order, x, terms=12):
    return sum((-1) ** k / (math.factorial(k) * math.factorial(k + order)) * (x / 2) ** (2 * k + order)
               for k in range(terms))


def modulated(time, beta, depth=0.0, harmonics=()):
    """750 MHz clock with 50 MHz sinusoidal phase and amplitude modulation, and phase tones at k x 50 MHz."""
    reference = 2 * np.pi * F_REF * time
    phase = 2 * np.pi * F_OUT * time + beta * np.sin(reference)
    for order, index in harmonics:
        phase = phase + index * np.sin(order * reference)
    swing = np.clip(np.sin(phase) / (np.pi * F_OUT * EDGE), -1, 1)
    return VDD / 2 * (1 + (1 + depth * np.cos(reference)) * swing)


def spur_record(beta, depth=0.0, start=2.3e-9, cycles=10, seed=3, harmonics=()):
    stop = start + cycles * T_REF
    time = sample_times(stop + 1e-9, 8e-12, seed)
    return time, modulated(time, beta, depth, harmonics), start, stop


# crossings

def test_crossings_interpolate_both_directions():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    signal = [0.0, 2.0, 0.0, 4.0, 3.0]
    np.testing.assert_allclose(measure.crossings(time, signal, 1.0, "rise"), [0.5, 2.25])
    np.testing.assert_allclose(measure.crossings(time, signal, 1.0, "fall"), [1.5])
    np.testing.assert_allclose(measure.crossings(time, signal, 3.5, "fall"), [3.5])


def test_crossings_count_a_touch_once_each_way():
    time = [0.0, 1.0, 2.0]
    signal = [0.0, 1.0, 0.0]
    assert list(measure.crossings(time, signal, 1.0, "rise")) == [1.0]
    assert list(measure.crossings(time, signal, 1.0, "fall")) == [1.0]


def test_rising_and_falling_edges_of_a_40_percent_clock():
    time = sample_times(40e-9, 10e-12, 5)
    expected = 3e-9 + T_OUT * np.arange(-2, 27)
    signal = pulse_train(time, expected, expected + 0.4 * T_OUT)
    rises = measure.rising_edges(time, signal, VDD)
    falls = measure.falling_edges(time, signal, VDD)
    np.testing.assert_allclose(rises, expected, rtol=0, atol=1e-15)
    np.testing.assert_allclose(falls, expected + 0.4 * T_OUT, rtol=0, atol=1e-15)


@pytest.mark.parametrize("time, signal, direction", [
    ([], [], "rise"),
    ([0.0], [1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0], "rise"),
    ([0.0, math.inf, 2.0], [0.0, 1.0, 2.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], "fall"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], "up"),
])
def test_crossings_reject_garbled_records(time, signal, direction):
    with pytest.raises(ValueError):
        measure.crossings(time, signal, 0.5, direction)


# cycle table and phase error

@pytest.mark.parametrize("delay", [40e-12, -40e-12, 300e-12, -300e-12])
def test_phase_error_of_a_delayed_clock(delay):
    time, ref, out = reference_and_output(delay)
    ref_edges = measure.rising_edges(time, ref, VDD)
    out_edges = measure.rising_edges(time, out, VDD)
    assert len(ref_edges) == REF_EDGES
    table = measure.cycle_table(ref_edges, out_edges)
    assert [count for count, _ in table] == [RATIO] * (REF_EDGES - 1)
    np.testing.assert_allclose([phase for _, phase in table], delay, rtol=0, atol=1e-15)
    assert measure.phase_error(ref_edges, out_edges, *JUDGED) == pytest.approx(delay, abs=1e-15)
    assert measure.settled_cycles(ref_edges, out_edges, RATIO, JUDGED, 25e-12) == REF_EDGES - 1


@pytest.mark.parametrize("offset", [-0.2e-9, 0.2e-9, -0.6e-9, 0.6e-9])
def test_nearest_edge_on_either_side(offset):
    ref, out = locked_train([offset] * 11)
    table = measure.cycle_table(ref, out)
    assert [count for count, _ in table] == [RATIO] * 10
    np.testing.assert_allclose([phase for _, phase in table], offset, rtol=0, atol=1e-18)


def test_nearest_edge_before_the_reference_edge():
    # The median spacing is 2.95, so the windows start 1.475 before each aligned edge and the last
    # window closes from the second cycle's phase, taking in the edge at 25.0.
    table = measure.cycle_table([10.0, 20.0, 30.0], [9.3, 10.5, 19.5, 20.3, 25.0])
    assert table == [(2, pytest.approx(0.5)), (3, pytest.approx(0.3))]
    table = measure.cycle_table([10.0, 20.0, 30.0], [9.7, 10.5, 19.6, 20.5, 25.0])
    assert table == [(2, pytest.approx(-0.3)), (3, pytest.approx(-0.4))]


def test_nearest_edge_at_the_ends_of_the_record():
    out = [1.05, 1.25, 1.45, 1.65, 1.85, 2.05, 2.25, 2.45, 2.65, 2.85, 2.95]
    table = measure.cycle_table([1.0, 2.0, 3.0, 4.0], out)
    # windows from 0.95, 1.95, 2.85 and, from the third cycle's phase, 3.85
    assert table == [(5, pytest.approx(0.05)), (4, pytest.approx(0.05)), (2, pytest.approx(-0.05))]


def test_cycle_counts_include_the_start_edge_only():
    table = measure.cycle_table([0.0, 10.0, 20.0], [-5.0, 0.0, 5.0, 10.0, 15.0, 25.0])
    assert table == [(2, 0.0), (2, 0.0)]


def test_phase_error_window_follows_range():
    phases = np.zeros(42)
    phases[30:40] = 10e-12
    phases[40] = 500e-12
    phases[29] = -500e-12
    ref, out = locked_train(phases)
    assert measure.phase_error(ref, out, 30, 40) == pytest.approx(10e-12, abs=1e-18)
    assert measure.phase_error(ref, out, 39, 40) == pytest.approx(10e-12, abs=1e-18)
    assert measure.phase_error(ref, out, 29, 31) == pytest.approx(-245e-12, abs=1e-18)


@pytest.mark.parametrize("ref, out", [
    ([], [1.0, 2.0]),
    ([1.0, 2.0], []),
    ([1.0], [0.5, 1.5]),
    ([1.0, 3.0, 2.0], [0.0, 1.0, 2.0, 3.0, 4.0]),
    ([1.0, 2.0, 3.0], [0.0, 2.0, 1.0, 3.0, 4.0]),
    ([1.0, 2.0, 2.0], [0.0, 1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [0.0, math.nan, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.7, 2.7, 3.7]),
    ([1.0, 2.0, 3.0], [1.5, 2.5, 3.5]),
    ([1.0, 2.0, 3.0], [0.3, 1.3]),
    ([1.0, 2.0, 3.0], [1.1]),
])
def test_cycle_table_rejects_bad_edges(ref, out):
    with pytest.raises(ValueError):
        measure.cycle_table(ref, out)


@pytest.mark.parametrize("first, last", [(30, 41), (35, 35), (36, 35), (-1, 10)])
def test_phase_error_rejects_windows_outside_the_record(first, last):
    ref, out = locked_train([0.0] * 41)
    with pytest.raises(ValueError):
        measure.phase_error(ref, out, first, last)


# settled cycles

def test_settled_cycles_stop_at_a_missing_edge():
    ref, out = locked_train([20e-12] * 41)
    missing = np.argmin(np.abs(out - (ref[33] + 7 * T_OUT)))
    out = np.delete(out, missing)
    table = measure.cycle_table(ref, out)
    assert table[33][0] == RATIO - 1
    assert measure.settled_cycles(ref, out, RATIO, JUDGED, 25e-12) == 6


def test_settled_cycles_stop_at_an_extra_edge():
    ref, out = locked_train([20e-12] * 41)
    out = np.sort(np.append(out, ref[36] + 7.5 * T_OUT))
    assert measure.cycle_table(ref, out)[36][0] == RATIO + 1
    assert measure.settled_cycles(ref, out, RATIO, JUDGED, 25e-12) == 3


@pytest.mark.parametrize("jitter", [1e-12, 3e-12])
def test_counts_of_an_edge_that_sits_on_its_reference_edge(jitter):
    # The aligned edge crosses its reference edge from cycle to cycle, as a locked loop with no phase
    # error does; a window that started at the reference edge counted N - 1 and N + 1 here.
    phases = jitter * np.where(np.arange(41) % 2 == 0, 1.0, -1.0)
    ref, out = locked_train(phases)
    assert [count for count, _ in measure.cycle_table(ref, out)] == [RATIO] * 40
    assert measure.settled_cycles(ref, out, RATIO, JUDGED, 25e-12) == 40


def test_settled_cycles_need_the_exact_ratio():
    ref, out = locked_train([20e-12] * 41)
    assert measure.settled_cycles(ref, out, RATIO, JUDGED, 25e-12) == 40
    assert measure.settled_cycles(ref, out, RATIO - 1, JUDGED, 25e-12) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_cycles_of_a_wandering_phase(sign):
    phases = sign * (1e-12 + 3e-12 * (39 - np.minimum(np.arange(41.0), 39)))
    ref, out = locked_train(phases)

    # mean 14.5 ps over cycles 30..39, cycles 27..39 within 25 ps of it
    assert measure.phase_error(ref, out, *JUDGED) == pytest.approx(sign * 14.5e-12, abs=1e-18)
    assert measure.settled_cycles(ref, out, RATIO, JUDGED, 25e-12) == 13
    assert measure.settled_cycles(ref, out, RATIO, JUDGED, 12.5e-12) == 0


def test_settled_cycles_stop_at_one_outlier():
    phases = np.zeros(41)
    phases[35] = 40e-12
    ref, out = locked_train(phases)
    assert measure.settled_cycles(ref, out, RATIO, JUDGED, 25e-12) == 4


def test_settled_cycles_reject_a_long_window():
    ref, out = locked_train([0.0] * 31)
    with pytest.raises(ValueError):
        measure.settled_cycles(ref, out, RATIO, JUDGED, 25e-12)


# reference spur

def test_spur_of_phase_modulation_at_35_dbc():
    beta = 0.0356
    expected = 20 * math.log10(bessel(1, beta) / bessel(0, beta))
    assert expected == pytest.approx(-35, abs=0.02)
    time, signal, start, stop = spur_record(beta)
    spur = measure.reference_spur(time, signal, F_REF, F_OUT, start, stop)
    assert spur == pytest.approx(expected, abs=0.3)


def test_spur_of_a_clean_clock():
    time, signal, start, stop = spur_record(0.0)
    assert measure.reference_spur(time, signal, F_REF, F_OUT, start, stop) < -80


@pytest.mark.parametrize("beta", [0.02, -0.02])
def test_spur_takes_the_larger_sideband(beta):
    # AM of depth m adds m/2 to both sidebands while PM adds +beta/2 above and -beta/2 below
    depth = 0.03
    common = depth / 2 * (bessel(0, abs(beta)) + bessel(2, abs(beta)))
    larger = (bessel(1, abs(beta)) + common) / bessel(0, abs(beta))
    smaller = (common - bessel(1, abs(beta))) / bessel(0, abs(beta))
    assert 20 * math.log10(larger / smaller) > 10
    time, signal, start, stop = spur_record(beta, depth)
    spur = measure.reference_spur(time, signal, F_REF, F_OUT, start, stop)
    assert spur == pytest.approx(20 * math.log10(larger), abs=0.3)


@pytest.mark.parametrize("order", [2, RATIO - 1])
def test_spur_takes_the_largest_order(order):
    # a tone at k x f_ref three times the first one's index must set the spur
    first, tone = 0.01, 0.03
    time, signal, start, stop = spur_record(first, harmonics=[(order, tone)])
    spur = measure.reference_spur(time, signal, F_REF, F_OUT, start, stop)
    assert spur == pytest.approx(20 * math.log10(bessel(1, tone) / bessel(0, tone)), abs=0.3)
    orders, levels = measure.reference_sidebands(time, signal, F_REF, F_OUT, start, stop)
    assert list(orders) == list(range(1, RATIO))
    assert levels[0].max() == pytest.approx(20 * math.log10(bessel(1, first) / bessel(0, first)), abs=0.3)


def test_spur_ignores_harmonics_of_the_carrier():
    # a tone at N x f_ref lands on DC and 2 f_out, which are no reference sidebands
    time, signal, start, stop = spur_record(0.0, harmonics=[(RATIO, 0.05)])
    assert measure.reference_spur(time, signal, F_REF, F_OUT, start, stop) < -80


def test_spur_rejects_an_output_off_the_reference_grid():
    time, signal, start, stop = spur_record(0.0356)
    with pytest.raises(ValueError):
        measure.reference_spur(time, signal, F_REF, F_OUT + 0.4 * F_REF, start, stop)


def test_spur_accepts_a_near_whole_record():
    time, signal, start, stop = spur_record(0.0356)
    measure.reference_spur(time, signal, F_REF, F_OUT, start, stop + 0.0005 * T_REF)


@pytest.mark.parametrize("shift_start, shift_stop", [
    (0.0, 0.002 * T_REF),
    (0.0, 0.5 * T_REF),
    (0.0, T_REF),
    (-2.4e-9, -2.4e-9),
    (0.0, -10 * T_REF),
])
def test_spur_rejects_bad_windows(shift_start, shift_stop):
    time, signal, start, stop = spur_record(0.0356)
    with pytest.raises(ValueError):
        measure.reference_spur(time, signal, F_REF, F_OUT, start + shift_start, stop + shift_stop)


def test_spur_rejects_a_garbled_record():
    time, signal, start, stop = spur_record(0.0356)
    signal[1000] = math.nan
    with pytest.raises(ValueError):
        measure.reference_spur(time, signal, F_REF, F_OUT, start, stop)
    with pytest.raises(ValueError):
        measure.reference_spur(time[::-1], signal, F_REF, F_OUT, start, stop)


# duty cycle

@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty_cycle(duty):
    time = sample_times(60e-9, 10e-12, 7)
    signal = clock(time, T_OUT, 1e-9, duty)
    assert measure.duty_cycle(time, signal, VDD, 10e-9, 50e-9) == pytest.approx(100 * duty, abs=1e-6)


@pytest.mark.parametrize("early, late", [(0.4, 0.6), (0.6, 0.4)])
def test_duty_cycle_uses_only_the_window(early, late):
    time = sample_times(60e-9, 10e-12, 8)
    rises = 1e-9 + T_OUT * np.arange(40)
    falls = rises + np.where(rises < 30e-9, early, late) * T_OUT
    signal = pulse_train(time, rises, falls)
    assert measure.duty_cycle(time, signal, VDD, 30e-9, 50e-9) == pytest.approx(100 * late, abs=1e-6)
    assert measure.duty_cycle(time, signal, VDD, 1e-9, 28e-9) == pytest.approx(100 * early, abs=1e-6)


def test_duty_cycle_rejects_a_window_without_a_whole_period():
    time = sample_times(60e-9, 10e-12, 9)
    signal = clock(time, T_OUT, 1e-9)
    with pytest.raises(ValueError):
        measure.duty_cycle(time, signal, VDD, 10e-9, 10e-9 + 0.9 * T_OUT)
    with pytest.raises(ValueError):
        measure.duty_cycle(time, signal[:-1], VDD, 10e-9, 50e-9)


# edge counts, delays and supply power

def test_edge_count_takes_both_directions_inside_the_window():
    time = sample_times(60e-9, 10e-12, 10)
    signal = pulse_train(time, [10e-9, 30e-9], [20e-9, 40e-9])
    assert measure.edge_count(time, signal, VDD, 0.0, 60e-9) == 4
    assert measure.edge_count(time, signal, VDD, 15e-9, 35e-9) == 2
    assert measure.edge_count(time, signal, VDD, 41e-9, 60e-9) == 0


def test_edge_count_ignores_a_runt_below_half_supply():
    time = sample_times(20e-9, 10e-12, 11)
    signal = 0.4 * VDD * pulse_train(time, [5e-9], [6e-9]) / VDD
    assert measure.edge_count(time, signal, VDD, 0.0, 20e-9) == 0


def test_edge_count_rejects_an_empty_window():
    time = sample_times(20e-9, 10e-12, 12)
    with pytest.raises(ValueError):
        measure.edge_count(time, np.zeros_like(time), VDD, 5e-9, 5e-9)


def test_first_edge_after_an_instant():
    assert measure.first_edge_after([1e-9, 2e-9, 3e-9], 2e-9) == pytest.approx(3e-9)
    with pytest.raises(ValueError):
        measure.first_edge_after([1e-9, 2e-9], 2e-9)


def test_supply_power_of_a_steady_current():
    time = sample_times(40e-9, 10e-12, 13)
    current = np.full_like(time, -50e-6)
    assert measure.supply_power(time, current, VDD, 2e-9, 32e-9) == pytest.approx(90e-6, rel=1e-9)


def test_supply_power_of_one_charge_a_cycle():
    time = np.linspace(0, 40e-9, 40001)
    pulses = sum(np.where(np.abs(time - edge) < 0.5e-9, -100e-6, 0.0) for edge in (5e-9, 25e-9))
    assert measure.supply_power(time, pulses, VDD, 0.0, 40e-9) == pytest.approx(100e-15 * VDD / 20e-9, rel=1e-2)


def test_supply_power_rejects_a_window_outside_the_record():
    time = sample_times(20e-9, 10e-12, 14)
    with pytest.raises(ValueError):
        measure.supply_power(time, np.zeros_like(time), VDD, 5e-9, 30e-9)


# pulse widths

def test_pulse_widths_of_a_40_percent_clock():
    time = sample_times(30e-9, 10e-12, 10)
    signal = clock(time, T_OUT, 1e-9, 0.4)
    highs, lows = measure.pulse_widths(time, signal, VDD, 5e-9, 25e-9)
    assert len(highs) > 10 and len(lows) > 10
    assert highs == pytest.approx(np.full(len(highs), 0.4 * T_OUT), abs=1e-15)
    assert lows == pytest.approx(np.full(len(lows), 0.6 * T_OUT), abs=1e-15)


@pytest.mark.parametrize("short_high_first", [True, False])
def test_pulse_widths_keep_a_short_high_and_a_short_low_apart(short_high_first):
    rises = 1e-9 + T_OUT * np.arange(20)
    falls = rises + T_OUT / 2
    high_at, low_at = (5, 12) if short_high_first else (12, 5)
    falls[high_at] = rises[high_at] + 150e-12
    rises[low_at + 1] = falls[low_at] + 250e-12
    time = sample_times(30e-9, 5e-12, 11)
    highs, lows = measure.pulse_widths(time, pulse_train(time, rises, falls), VDD, 0.5e-9, 29e-9)
    assert highs.min() == pytest.approx(150e-12, abs=1e-15)
    assert lows.min() == pytest.approx(250e-12, abs=1e-15)
    assert np.sort(highs)[1] == pytest.approx(T_OUT / 2, abs=1e-15)


def test_pulse_widths_use_only_the_window():
    rises = 1e-9 + T_OUT * np.arange(20)
    falls = rises + np.where(rises < 10e-9, 0.3, 0.5) * T_OUT
    time = sample_times(30e-9, 10e-12, 12)
    highs, _ = measure.pulse_widths(time, pulse_train(time, rises, falls), VDD, 10e-9, 29e-9)
    assert highs.min() == pytest.approx(0.5 * T_OUT, abs=1e-15)


def test_pulse_widths_reject_garbled_input():
    time = sample_times(30e-9, 10e-12, 13)
    signal = clock(time, T_OUT, 1e-9)
    with pytest.raises(ValueError):
        measure.pulse_widths(time, signal, VDD, 10e-9, 10e-9 + 0.4 * T_OUT)
    with pytest.raises(ValueError):
        measure.pulse_widths(time, signal, VDD, 20e-9, 10e-9)
    with pytest.raises(ValueError):
        measure.pulse_widths(time[::-1], signal, VDD, 5e-9, 25e-9)
    broken = signal.copy()
    broken[500] = math.nan
    with pytest.raises(ValueError):
        measure.pulse_widths(time, broken, VDD, 5e-9, 25e-9)


# edge skew

def test_edge_skew_of_a_delayed_train():
    reference = 1e-9 + T_OUT * np.arange(30)
    assert measure.edge_skew(reference, reference + 0.3e-12) == pytest.approx(0.3e-12, abs=1e-18)
    assert measure.edge_skew(reference, reference - 0.3e-12) == pytest.approx(0.3e-12, abs=1e-18)


@pytest.mark.parametrize("offsets", [(0.2e-12, -0.5e-12), (-0.5e-12, 0.2e-12)])
def test_edge_skew_takes_the_largest_in_either_order(offsets):
    reference = 1e-9 + T_OUT * np.arange(30)
    other = reference.copy()
    other[7] += offsets[0]
    other[21] += offsets[1]
    assert measure.edge_skew(reference, other) == pytest.approx(0.5e-12, abs=1e-18)
    assert measure.edge_skew(other, reference) == pytest.approx(0.5e-12, abs=1e-18)


def test_edge_skew_of_a_gated_reference_against_a_whole_train():
    other = 1e-9 + T_OUT * np.arange(30)
    reference = other[[3, 4, 5, 17, 18]] + np.array([0.1, -0.2, 0.0, 0.4, 0.1]) * 1e-12
    assert measure.edge_skew(reference, other) == pytest.approx(0.4e-12, abs=1e-18)


def test_edge_skew_rejects_garbled_input():
    reference = 1e-9 + T_OUT * np.arange(30)
    with pytest.raises(ValueError):
        measure.edge_skew(reference, reference[:10])
    with pytest.raises(ValueError):
        measure.edge_skew(reference, reference + T_OUT / 2)
    with pytest.raises(ValueError):
        measure.edge_skew([], reference)
    with pytest.raises(ValueError):
        measure.edge_skew(reference, reference[:1])
    with pytest.raises(ValueError):
        measure.edge_skew(reference[::-1], reference)
    broken = reference.copy()
    broken[4] = math.nan
    with pytest.raises(ValueError):
        measure.edge_skew(reference, broken)


# runts

def runt_record(peak, high_going):
    """A clean clock with one extra excursion to peak times VDD in its low or its high phase."""
    time = sample_times(20e-9, 5e-12, 14)
    signal = clock(time, T_OUT, 1e-9)
    centre = 1e-9 + 6 * T_OUT + (0.75 if high_going else 0.25) * T_OUT
    bump = np.clip(1 - np.abs(time - centre) / 100e-12, 0, None)
    if high_going:
        return time, signal + peak * VDD * bump
    return time, signal - (1 - peak) * VDD * bump


def test_runt_count_of_a_clean_clock():
    time = sample_times(20e-9, 5e-12, 15)
    assert measure.runt_count(time, clock(time, T_OUT, 1e-9), VDD) == 0


@pytest.mark.parametrize("high_going, peak", [(True, 0.3), (True, 0.6), (False, 0.7), (False, 0.4)])
def test_runt_count_finds_one_excursion_each_way(high_going, peak):
    time, signal = runt_record(peak, high_going)
    assert measure.runt_count(time, signal, VDD) == 1


@pytest.mark.parametrize("high_going, peak", [(True, 0.95), (False, 0.05)])
def test_runt_count_passes_a_whole_pulse(high_going, peak):
    time, signal = runt_record(peak, high_going)
    assert measure.runt_count(time, signal, VDD) == 0


def test_runt_count_ignores_a_record_that_starts_between_the_bands():
    time = sample_times(20e-9, 5e-12, 16)
    signal = clock(time, T_OUT, 1e-9)
    signal[time < 0.5e-9] = VDD / 2
    assert measure.runt_count(time, signal, VDD) == 0


def test_runt_count_rejects_garbled_input():
    time = sample_times(20e-9, 5e-12, 17)
    signal = clock(time, T_OUT, 1e-9)
    with pytest.raises(ValueError):
        measure.runt_count(time, np.full(len(time), VDD / 2), VDD)
    with pytest.raises(ValueError):
        measure.runt_count(time, signal, VDD, low=0.9, high=0.1)
    with pytest.raises(ValueError):
        measure.runt_count(time, signal, -VDD)
    broken = signal.copy()
    broken[200] = math.inf
    with pytest.raises(ValueError):
        measure.runt_count(time, broken, VDD)
