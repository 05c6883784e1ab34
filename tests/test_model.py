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


# logic wrapper's event log

def test_read_events_parses_every_kind(tmp_path):
    log = tmp_path / "run.events"
    log.write_text("r 1500\nr 2833\nlock 40000 1\noe 20000 1\nrefresh 60000\n"
                   "entry 7 0 9 14155 11 13696 13000\ncal_done 70000\nstored 65000 7\nrdata 71000 9\n"
                   "read 72000 3 5 41\n")
    events = model.read_events(log)
    assert events.r5 == pytest.approx([1.5e-9, 2.833e-9])
    assert events.changes["lock"] == [(pytest.approx(40e-9), 1)]
    assert events.marks["refresh"] == [pytest.approx(60e-9)]
    assert events.entries[7] == (0, model.TableEntry(9, 14155, 11, 13696, 13000))
    assert events.marks["cal_done"] == [pytest.approx(70e-9)]
    assert events.changes["stored"] == [(pytest.approx(65e-9), 7)]
    assert events.changes["rdata"] == [(pytest.approx(71e-9), 9)]
    assert events.reads == {(3, 5): 41}


@pytest.mark.parametrize("text", ["r\n", "lock 400 high\n", "spike 400 1\n", "read 400 3 5\n"])
def test_read_events_refuses_a_garbled_line(tmp_path, text):
    log = tmp_path / "run.events"
    log.write_text("r 1500\n" + text)
    with pytest.raises(model.ngspice.SimulationError):
        model.read_events(log)


def test_read_events_refuses_a_missing_log(tmp_path):
    with pytest.raises(model.ngspice.SimulationError):
        model.read_events(tmp_path / "none.events")


def test_level_at_and_last_rise_follow_the_log():
    changes = [(1e-9, 1), (3e-9, 0), (5e-9, 1), (9e-9, 0)]
    assert model.level_at(changes, 0.5e-9) == 0
    assert model.level_at(changes, 4e-9) == 0
    assert model.level_at(changes, 6e-9) == 1
    # a lock that drops and rises again counts from its second rise
    assert model.last_rise(changes, 0.5e-9, 6e-9) == pytest.approx(5e-9)
    # low at the end of the window, or no rise inside it
    assert model.last_rise(changes, 0.5e-9, 4e-9) is None
    assert model.last_rise(changes, 0.5e-9, 10e-9) is None
    assert model.last_rise(changes, 5.5e-9, 8e-9) is None


# standby bias

WAKE = 50e-9
FAST = 40e-9


def standby_records(parked, tau_fast, tail, tail_tau, spike, spike_tau):
    """Rails' offsets in codes, parked in low and with low held low, each restarted by fast at WAKE."""
    time = np.arange(0, 1.5e-6, 0.5e-9)
    after = time >= WAKE + FAST
    since = np.maximum(time - WAKE - FAST, 0)
    fast_only = np.where(after, tail * np.exp(-since / tail_tau), tail * (time >= WAKE) * (1 - np.exp(-(time - WAKE) / 2e-9)))
    parked_record = np.where(time < WAKE, parked, parked * np.exp(-np.maximum(time - WAKE, 0) / tau_fast))
    parked_record = np.where(after, fast_only + spike * np.exp(-since / spike_tau), parked_record + fast_only)
    return time, np.vstack([parked_record * 0.9, parked_record * 1.1]), np.vstack([fast_only, fast_only])


def test_fit_standby_recovers_the_offset_the_pole_and_both_residues():
    time, parked, fast = standby_records(-900.0, 3e-9, -0.7, 76e-9, 2.1, 8e-9)
    fit = model.fit_standby(time, parked, fast, WAKE, FAST, 0.002)
    assert fit.low_gain == pytest.approx(-1.8, rel=1e-3)
    assert fit.tau_fast == pytest.approx(3e-9, rel=0.1)
    assert fit.tail_gain == pytest.approx(-0.7 * 0.002, rel=0.01)
    assert fit.tail_tau == pytest.approx(76e-9, rel=0.03)
    assert fit.spike_gain == pytest.approx(2.1 * 0.002, rel=0.01)
    assert fit.spike_tau == pytest.approx(8e-9, rel=0.05)


def test_fit_standby_keeps_the_sign_of_each_residue():
    time, parked, fast = standby_records(-900.0, 6e-9, 0.7, 40e-9, -1.0, 16e-9)
    fit = model.fit_standby(time, parked, fast, WAKE, FAST, 0.002)
    assert fit.tail_gain == pytest.approx(0.7 * 0.002, rel=0.01)
    assert fit.spike_gain == pytest.approx(-1.0 * 0.002, rel=0.01)
    assert fit.tau_fast == pytest.approx(6e-9, rel=0.1)


def test_fit_standby_refuses_a_flat_slow_or_garbled_record():
    time, parked, fast = standby_records(-900.0, 3e-9, -0.7, 76e-9, 2.1, 8e-9)
    with pytest.raises(ValueError):
        model.fit_standby(time, np.zeros_like(parked), fast, WAKE, FAST, 0.002)
    with pytest.raises(ValueError):
        model.fit_standby(time, np.full_like(parked, -900.0), fast, WAKE, FAST, 0.002)
    with pytest.raises(ValueError):
        model.fit_standby(time, parked, np.zeros_like(fast), WAKE, FAST, 0.002)
    garbled = parked.copy()
    garbled[0, 10] = np.nan
    with pytest.raises(ValueError):
        model.fit_standby(time, garbled, fast, WAKE, FAST, 0.002)


# wake and ratio step timing

def logic_model(ratio):
    blocks = model.RatioBlocks(ratio, 9, 55 * 256, 16, 0.998 * ratio * 50e6, ratio * 50e6, 55, 0.002, 0.1, 100e-9,
                               {"buffer": 0.0}, None, 1 / (ratio * 50e6) / 10)
    loop_model = model.LogicModel.__new__(model.LogicModel)
    loop_model.blocks = blocks
    loop_model.ratio = ratio
    loop_model.t_out = 1 / (ratio * 50e6)
    return loop_model


def ring_edges(ratio, cycles, phase_of_cycle, stopped=()):
    """Output edges of a ring locked to the reference, with a phase a reference cycle and stopped cycles."""
    edges = []
    t_out = 1 / (ratio * 50e6)
    for k in range(cycles):
        if k in stopped:
            continue
        start = model.ref_edge_time(k) + phase_of_cycle(k)
        edges += [start + j * t_out for j in range(ratio)]
    return np.array(edges)


def test_wake_cycles_takes_the_later_of_lock_and_the_phase():
    ratio = 15
    wake_cycle = 10
    pin_fall = model.ref_edge_time(wake_cycle) + model.T_REF / 2
    # the ring stops for cycles 5 to 12 and restarts 200 ps late, settling 40 ps a cycle
    def phase(k):
        return max(200e-12 - 40e-12 * (k - 13), 0.0) if k >= 13 else 0.0
    edges = ring_edges(ratio, 80, phase, stopped=range(5, 13))
    loop_model = logic_model(ratio)
    # the phase stays within 50 ps from cycle 17 on, 6.5 cycles after the pin
    for lock_cycle, expected in ((14, 7), (30, 20)):
        events = model.Events(edges, {"lock": [(model.ref_edge_time(lock_cycle) + 1e-9, 1)]}, {}, {})
        assert loop_model.wake_cycles(events, pin_fall) == expected


def test_wake_cycles_counts_a_short_lock_that_drops_from_its_second_rise():
    ratio = 15
    pin_fall = model.ref_edge_time(10) + model.T_REF / 2
    edges = ring_edges(ratio, 80, lambda k: 0.0)
    lock = [(model.ref_edge_time(12) + 1e-9, 1), (model.ref_edge_time(13) + 1e-9, 0),
            (model.ref_edge_time(30) + 1e-9, 1)]
    events = model.Events(edges, {"lock": lock}, {}, {})
    assert logic_model(ratio).wake_cycles(events, pin_fall) == 20
    # the same lock taken in the other order of rise and drop never holds
    dropped = [(model.ref_edge_time(12) + 1e-9, 1), (model.ref_edge_time(30) + 1e-9, 0)]
    events = model.Events(edges, {"lock": dropped}, {}, {})
    assert logic_model(ratio).wake_cycles(events, pin_fall) == model.WAKE_CYCLES


def test_wake_cycles_reports_a_wake_without_lock_as_the_whole_window():
    ratio = 8
    edges = ring_edges(ratio, 80, lambda k: 0.0)
    events = model.Events(edges, {}, {}, {})
    assert logic_model(ratio).wake_cycles(events, model.ref_edge_time(10) + model.T_REF / 2) == model.WAKE_CYCLES


def test_settling_follows_a_ratio_step_to_the_new_count():
    # N = 8 until cycle 20, stopped for 6 cycles, then N = 15 from 150 ps early, 30 ps less each cycle
    before = ring_edges(8, 20, lambda k: 0.0)
    after = ring_edges(15, 120, lambda k: min(-150e-12 + 30e-12 * (k - 26), 0.0), stopped=range(0, 26))
    events = model.Events(np.concatenate([before, after]), {}, {}, {})
    loop_model = logic_model(15)
    step = model.ref_edge_time(18) + model.T_REF / 2
    taken, settled = loop_model.settling(events, step, 100, 15)
    # within 50 ps from cycle 30 on (-30 ps), 11.5 cycles after the pin
    assert settled == pytest.approx(0.0, abs=1e-15)
    assert taken == pytest.approx(11.5 * model.T_REF)
    assert loop_model.settling(events, step, 100, 8)[0] is None



# ring law and the blocks between the measured ratios

def anchor_blocks(ratio, band, fine_center, f_center, fine_gain, delays=None, advance=(-10e-12, 120e-12)):
    injection = model.InjectionFit(5e9, 0.6, 7.0, 1.5, 0.07, 1.9, 2e-12)
    return model.RatioBlocks(ratio, band, fine_center * 256, 16, f_center, f_center, fine_center, fine_gain, 0.1,
                             200e-9, delays or {}, injection, 1 / (ratio * 50e6) / 10, advance)


def test_ring_law_holds_both_measured_points():
    low = anchor_blocks(8, 3, 40, 401e6, 0.0024)
    high = anchor_blocks(15, 9, 56, 750.5e6, 0.0019)
    law = model.ring_law(low, high)
    assert law.frequency(3, 40) == pytest.approx(401e6, rel=1e-12)
    assert law.frequency(9, 56) == pytest.approx(750.5e6, rel=1e-12)
    # each band keeps its own fine LSB
    assert law.frequency(3, 41) / law.frequency(3, 40) == pytest.approx(math.exp(0.0024), rel=1e-12)
    assert law.frequency(9, 57) / law.frequency(9, 56) == pytest.approx(math.exp(0.0019), rel=1e-12)
    assert law.code(9, 750.5e6) == pytest.approx(56)
    assert law.code(6, law.frequency(6, 21.5)) == pytest.approx(21.5)
    # the same points given the other way round make the same ladder
    swapped = model.ring_law(high, low)
    assert swapped.frequency(6, 30) == pytest.approx(law.frequency(6, 30), rel=1e-9)


def test_ring_law_refuses_a_ladder_that_falls():
    low = anchor_blocks(8, 3, 40, 401e6, 0.0024)
    with pytest.raises(ValueError):
        model.ring_law(low, anchor_blocks(15, 9, 56, 350e6, 0.0019))
    with pytest.raises(ValueError):
        model.ring_law(low, anchor_blocks(15, 9, 56, 750e6, -0.0019))


def test_period_weight_runs_from_the_low_to_the_high_ratio():
    assert model.period_weight(8, 8, 15) == 0
    assert model.period_weight(15, 8, 15) == pytest.approx(1)
    # N = 10: (1/10 - 1/8) / (1/15 - 1/8) = 3/7
    assert model.period_weight(10, 8, 15) == pytest.approx(3 / 7)
    assert model.period_weight(10, 15, 8) == pytest.approx(4 / 7)


def test_interpolated_blocks_take_each_figure_on_the_period():
    names = ("refs", "refx", "win", "win_close", "refb", "refc", "release", "buffer", "trim_step")
    low_delays = {name: 1e-9 for name in names} | {"trim_step": 20e-12, "cycle_edge": 3e-9, "cycle_count": 1}
    high_delays = {name: 2e-9 for name in names} | {"trim_step": 10e-12, "cycle_edge": 2e-9, "cycle_count": 0}
    low = anchor_blocks(8, 3, 40, 401e6, 0.0024, low_delays, (-70e-12, 200e-12))
    high = anchor_blocks(15, 9, 56, 750.5e6, 0.0019, high_delays, (-10e-12, 130e-12))
    law = model.ring_law(low, high)
    assert model.interpolated_blocks(low, high, 8, law, 400e6) is low
    assert model.interpolated_blocks(low, high, 15, law, 750e6) is high
    middle = model.interpolated_blocks(low, high, 10, law, 499e6)
    x = 3 / 7
    assert middle.delays["refs"] == pytest.approx(1e-9 + x * 1e-9)
    assert middle.delays["trim_step"] == pytest.approx(20e-12 - x * 10e-12)
    assert model.first_ring_edge(middle) == pytest.approx(model.first_ring_edge(low)
                                                          + x * (model.first_ring_edge(high) - model.first_ring_edge(low)))
    assert middle.advance_range == pytest.approx((-70e-12 + x * 60e-12, 200e-12 - x * 70e-12))
    assert middle.injection.coupling == pytest.approx(5e9)
    # its preset code puts the law's ring on the target
    assert law.frequency(middle.band, middle.fine_center) == pytest.approx(499e6, rel=1e-9)


# lock range and the table's check

def test_lock_range_spans_the_plateau_slow_and_the_retard_fast():
    blocks = anchor_blocks(15, 9, 56, 750e6, 0.0019, advance=(-10e-12, 120e-12))
    lowest, highest = model.lock_range(blocks)
    assert lowest == pytest.approx(15 / (20e-9 + 120e-12))
    assert highest == pytest.approx(15 / (20e-9 - 10e-12))
    assert lowest < 750e6 < highest


@pytest.mark.parametrize("advance", [(-10e-12, -1e-12), (50e-12, 20e-12), (0.0, 0.0)])
def test_lock_range_refuses_a_curve_that_never_advances(advance):
    with pytest.raises(ValueError):
        model.lock_range(anchor_blocks(15, 9, 56, 750e6, 0.0019, advance=advance))


def table_case():
    stored = {ratio: (0, model.TableEntry(ratio - 6, 30 * 256 + 100, 16, 80 * 256, 80 * 256)) for ratio in range(8, 16)}
    readback = {ratio: (ratio - 6, 30, 16) for ratio in range(8, 16)}
    frequencies = {ratio: ratio * 50e6 * 0.9995 for ratio in range(8, 16)}
    ranges = {ratio: (ratio * 50e6 * 0.994, ratio * 50e6 * 1.0005) for ratio in range(8, 16)}
    return readback, stored, frequencies, ranges


def test_table_errors_passes_a_good_table():
    assert model.table_errors(*table_case()) == []


def test_table_errors_finds_a_ring_outside_its_range_on_either_side():
    readback, stored, frequencies, ranges = table_case()
    frequencies[9] = 9 * 50e6 * 1.001
    frequencies[14] = 14 * 50e6 * 0.99
    assert model.table_errors(readback, stored, frequencies, ranges) == [9, 14]


def test_table_errors_finds_a_wrong_read_back_or_a_failed_entry():
    readback, stored, frequencies, ranges = table_case()
    # a word of 30.39 codes rounds to 30, one of 30.5 to 31
    readback[10] = (4, 31, 16)
    readback[12] = (6, 30, 17)
    stored[15] = (1, stored[15][1])
    assert model.table_errors(readback, stored, frequencies, ranges) == [10, 12, 15]
    stored[11] = (0, model.TableEntry(5, 30 * 256 + 128, 16, 0, 0))
    readback[11] = (5, 31, 16)
    assert 11 not in model.table_errors(readback, stored, frequencies, ranges)


def test_table_errors_refuses_a_missing_ratio_or_a_nan():
    readback, stored, frequencies, ranges = table_case()
    del frequencies[13]
    with pytest.raises(ValueError):
        model.table_errors(readback, stored, frequencies, ranges)
    readback, stored, frequencies, ranges = table_case()
    frequencies[13] = float("nan")
    with pytest.raises(ValueError):
        model.table_errors(readback, stored, frequencies, ranges)


# calibration times and ratio steps

def test_calibration_times_take_each_entry_from_the_one_before():
    stored = [(30e-6, 2), (10e-6, 0), (21e-6, 1)] + [(30e-6 + 10e-6 * k, k) for k in range(3, 8)]
    times = model.calibration_times(stored, 1e-6)
    assert times[0] == pytest.approx(9e-6)
    assert times[1] == pytest.approx(11e-6)
    assert times[2] == pytest.approx(9e-6)
    assert times[7] == pytest.approx(10e-6)


def test_calibration_times_refuse_a_missing_or_repeated_entry():
    with pytest.raises(ValueError):
        model.calibration_times([(1e-6 * k, k) for k in range(7)], 0.0)
    with pytest.raises(ValueError):
        model.calibration_times([(1e-6 * k, k) for k in range(8)] + [(9e-6, 3)], 0.0)


def test_worst_step_takes_the_slowest_in_either_order():
    steps = {(8, 15, 0.0): 0.4e-6, (15, 8, 0.01): 1.1e-6, (8, 15, -0.01): 0.7e-6}
    assert model.worst_step(steps) == pytest.approx(1.1e-6)
    swapped = {(15, 8, 0.01): 0.4e-6, (8, 15, 0.0): 1.1e-6, (8, 15, -0.01): 0.7e-6}
    assert model.worst_step(swapped) == pytest.approx(1.1e-6)


def test_worst_step_refuses_an_unjudged_or_missing_step():
    assert model.worst_step({(8, 15, 0.0): 0.4e-6, (15, 8, -0.01): None}) is None
    assert model.worst_step({}) is None


def test_drift_name_gives_each_sign_its_own_run():
    assert model.drift_name(0.0) == ""
    assert model.drift_name(0.01) == "_drift_up"
    assert model.drift_name(-0.01) == "_drift_down"


def stepped_run(lock):
    """N = 8 until a step at cycle 18.5, stopped 6 cycles, N = 15 from 150 ps early; back to 8 at 148.5."""
    before = ring_edges(8, 20, lambda k: 0.0)
    middle = ring_edges(15, 148, lambda k: min(-150e-12 + 30e-12 * (k - 26), 0.0), stopped=range(0, 26))
    after = ring_edges(8, 290, lambda k: 0.0, stopped=range(0, 156))
    steps = [model.ref_edge_time(18) + model.T_REF / 2, model.ref_edge_time(148) + model.T_REF / 2]
    ratio = [(0.0, 8), (steps[0], 15), (steps[1], 8)]
    return model.Events(np.concatenate([before, middle, after]), {"lock": lock, "ratio": ratio}, {}, {})


def test_steps_judged_times_each_locked_step():
    loop_model = logic_model(15)
    loop_model.deck_blocks = {8: logic_model(8).blocks, 15: loop_model.blocks}
    taken = loop_model.steps_judged(stepped_run([(model.ref_edge_time(16), 1)]))
    # within 50 ps from cycle 30 on, 11.5 cycles after the step; the step back lands on its lock point
    assert taken[8, 15] == pytest.approx(11.5 * model.T_REF)
    assert taken[15, 8] == pytest.approx(7.5 * model.T_REF)


def test_steps_judged_skips_a_step_out_of_lock_and_counts_one_that_never_settles():
    loop_model = logic_model(15)
    loop_model.deck_blocks = {8: logic_model(8).blocks, 15: loop_model.blocks}
    lock = [(model.ref_edge_time(16), 1), (model.ref_edge_time(17), 0), (model.ref_edge_time(60), 1)]
    taken = loop_model.steps_judged(stepped_run(lock))
    assert taken[8, 15] is None
    assert taken[15, 8] == pytest.approx(7.5 * model.T_REF)
    # a run whose ring keeps counting 15 after the step back never settles at 8
    run = stepped_run([(model.ref_edge_time(16), 1)])
    run.r5 = run.r5[run.r5 < model.ref_edge_time(148)]
    extra = ring_edges(15, 290, lambda k: 0.0, stopped=range(0, 156))
    run.r5 = np.concatenate([run.r5, extra])
    assert loop_model.steps_judged(run)[15, 8] == pytest.approx(model.STEP_CYCLES * model.T_REF)
    # a record that ends inside the window leaves the step unjudged
    run.r5 = run.r5[run.r5 < model.ref_edge_time(200)]
    assert loop_model.steps_judged(run)[15, 8] is None


@pytest.mark.parametrize("ratio", [[(0.0, 8)], [(0.0, 8), (1e-6, 15)], [(0.0, 8), (1e-6, 12), (3e-6, 8)]])
def test_steps_judged_refuses_a_run_without_both_steps(ratio):
    loop_model = logic_model(15)
    events = model.Events(np.array([]), {"ratio": ratio}, {}, {})
    with pytest.raises(model.ngspice.SimulationError):
        loop_model.steps_judged(events)


def test_stop_removed_takes_out_only_the_report_of_the_stop_on_finished():
    lines = ["tran started", "1 : condition met: stop  when v(finished) > 0.9", "doAnalyses: pause requested",
             "tran simulation interrupted"]
    assert model.stop_removed(lines) == [lines[0], lines[1], lines[3]]
    # the same report after anything else, or a failed analysis, stays
    failed = ["doAnalyses: pause requested", "doAnalyses: TRAN:  Timestep too small"]
    assert model.stop_removed(failed) == failed
    other = ["1 : condition met: stop  when v(r5) > 0.9", "doAnalyses: pause requested"]
    assert model.stop_removed(other) == other
    with pytest.raises(model.ngspice.SimulationError):
        model.ngspice.check_output("\n".join(model.stop_removed(other)), "deck.sp", "deck.log")
    model.ngspice.check_output("\n".join(model.stop_removed(lines)), "deck.sp", "deck.log")
