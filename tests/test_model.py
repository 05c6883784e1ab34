"""Loop model fit tests."""

import importlib.util
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molinj import model  # noqa: E402

F_RING = 750e6
TAU = 1 / F_RING / 10
OPENING = 0.0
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
    _, advance = model.injection_advance(np.array([0.0]), F_RING, coupling, centre, kappa, OPENING, CLOSE)
    expected = coupling / omega ** 2 * 2 * math.pi * math.exp(-kappa) * np.i0(kappa)
    assert advance[0] == pytest.approx(expected, rel=0.02)


def test_injection_only_advances_edges_inside_the_window():
    delta = np.array([-3 * TAU, 0.0, 4 * TAU])
    _, advance = model.injection_advance(delta, F_RING, 5e9, 0.3, 50.0, OPENING, CLOSE)
    assert advance[1] > 20e-12
    assert abs(advance[0]) < 1e-15
    assert abs(advance[2]) < 1e-15


def synthetic_curve(coupling, centre, kappa, shape=2.5, retard=0.0, shift=0.0):
    delta = np.arange(-2.25, 3.01, 0.125) * TAU
    edge, advance = model.injection_advance(delta, F_RING, coupling, centre, kappa, OPENING, CLOSE, shape, retard,
                                            shift)
    return edge, advance


def test_fit_injection_recovers_known_parameters():
    coupling, centre, kappa, shape = 6e9, 0.6, 8.0, 2.5
    delta, advance = synthetic_curve(coupling, centre, kappa, shape)
    fit = model.fit_injection(delta, advance, F_RING, OPENING, CLOSE)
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
    fit = model.fit_injection(delta, advance, F_RING, OPENING, CLOSE)
    assert fit.retard == pytest.approx(retard, rel=0.1)
    assert fit.shift == pytest.approx(shift, rel=0.05)
    assert fit.rms < 0.5e-12
    # the one-bump term cannot make the retarded edges
    plain = model.injection_advance(delta, F_RING, fit.coupling, fit.theta_center, fit.kappa, OPENING, CLOSE,
                                    fit.shape)[1]
    assert plain.min() > -0.5e-12


def test_fit_injection_tells_a_doubled_curve_apart():
    delta, advance = synthetic_curve(3e9, 0.6, 8.0)
    single = model.fit_injection(delta, advance, F_RING, OPENING, CLOSE)
    double = model.fit_injection(delta, 2 * advance, F_RING, OPENING, CLOSE)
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
        model.fit_injection(delta, advance, F_RING, OPENING, CLOSE)


def test_window_shape_opens_and_closes_on_its_own_edges():
    print("window from 100 to 300 ps with 20 ps ramps")
    time = np.array([50e-12, 100e-12, 200e-12, 300e-12, 350e-12])
    shape = model.window_shape(time, 100e-12, 300e-12, 20e-12)
    assert shape == pytest.approx([0.0, 0.5, 1.0, 0.5, 0.0])


def test_injection_advance_moves_with_its_window():
    print("a window and its edges shifted together by 0.7 tau give the same advance")
    delta = np.arange(-2.0, 2.01, 0.25) * TAU
    shift = 0.7 * TAU
    _, advance = model.injection_advance(delta, F_RING, 5e9, 0.6, 8.0, OPENING, CLOSE)
    _, moved = model.injection_advance(delta + shift, F_RING, 5e9, 0.6, 8.0, OPENING + shift, CLOSE + shift)
    assert moved == pytest.approx(advance, abs=0.05e-12)
    assert np.max(advance) > 20e-12


def test_a_later_opening_leaves_the_early_edges_alone():
    print("opening at 1 tau instead of 0 takes the advance off the edges whose bump it misses")
    delta = np.array([-1.5 * TAU])
    _, early = model.injection_advance(delta, F_RING, 5e9, 0.6, 8.0, OPENING, CLOSE)
    _, late = model.injection_advance(delta, F_RING, 5e9, 0.6, 8.0, 1.0 * TAU, CLOSE)
    assert early[0] > 10e-12
    assert abs(late[0]) < 0.1 * early[0]


def test_fit_injection_keeps_the_window_it_was_given():
    print("a curve made with a window from 0.3 to 1.9 tau, fitted in that window")
    delta = np.arange(-2.25, 3.01, 0.125) * TAU
    _, advance = model.injection_advance(delta, F_RING, 6e9, 0.6, 8.0, 0.3 * TAU, 1.9 * TAU, 2.5)
    fit = model.fit_injection(delta, advance, F_RING, 0.3 * TAU, 1.9 * TAU)
    assert (fit.opening, fit.close) == (0.3 * TAU, 1.9 * TAU)
    assert fit.coupling == pytest.approx(6e9, rel=0.05)
    assert fit.rms < 0.3e-12
    again = model.injection_advance(delta, F_RING, fit.coupling, fit.theta_center, fit.kappa, 0.3 * TAU, 1.9 * TAU,
                                    fit.shape, fit.retard, fit.shift)[1]
    assert fit.advance(delta, F_RING)[1] == pytest.approx(again, abs=1e-18)


@pytest.mark.parametrize("opening, close", [(CLOSE, OPENING), (OPENING, OPENING), (OPENING, math.nan)])
def test_fit_injection_refuses_a_window_that_is_not_one(opening, close):
    delta, advance = synthetic_curve(6e9, 0.6, 8.0)
    with pytest.raises(ValueError):
        model.fit_injection(delta, advance, F_RING, opening, close)


def sweep_window(opened, closed):
    return {"open": np.array(opened), "close": np.array(closed)}


def test_window_edges_take_the_medians_on_either_side_of_refx():
    print("g opening 1.3 tau before refx and 0.15 tau after it")
    opening, close = model.window_edges(sweep_window([-1.3 * TAU, -1.2 * TAU, -1.4 * TAU], [1.8 * TAU, 1.9 * TAU,
                                                                                         5.0 * TAU]))
    assert opening == pytest.approx(-1.3 * TAU)
    assert close == pytest.approx(1.9 * TAU)
    opening, _ = model.window_edges(sweep_window([0.2 * TAU, 0.1 * TAU, 0.15 * TAU], [2.0 * TAU] * 3))
    assert opening == pytest.approx(0.15 * TAU)


@pytest.mark.parametrize("opened, closed", [([], []), ([0.1 * TAU, math.nan], [2 * TAU, 2 * TAU]),
                                            ([0.1 * TAU], [2 * TAU, 2 * TAU]), ([0.5 * TAU], [0.2 * TAU])])
def test_window_edges_refuse_a_missing_or_garbled_window(opened, closed):
    with pytest.raises(model.ngspice.SimulationError):
        model.window_edges(sweep_window(opened, closed))


def injection_fit(coupling, opening=0.1 * TAU):
    return model.InjectionFit(coupling, 0.6, 8.0, 2.0, 0.0, 0.0, 0.1e-12, opening, 1.9 * TAU)


def ratio_blocks(fits, ratio=15):
    delays = {"cycle_edge": 2e-9, "cycle_count": 1, "buffer": 100e-12, "refx": 2.2e-9, "trim_step": 30e-12}
    return model.RatioBlocks(ratio, 9, 55 * 256, 16, 0.998 * ratio * 50e6, ratio * 50e6, 55, 0.002, 0.1, 100e-9,
                             delays, fits, 1 / (ratio * 50e6) / 10)


@pytest.mark.parametrize("words", [(8, 15), (15, 8)])
def test_the_oscillator_takes_its_own_word_coupling_unscaled(words):
    print(f"fits of words {words} with unequal couplings")
    fits = {words[0]: injection_fit(3e9 if words[0] == 8 else 5e9), words[1]: injection_fit(3e9 if words[1] == 8
                                                                                             else 5e9)}
    for strength, coupling in ((8, 3e9), (15, 5e9)):
        loop_model = model.LoopModel(ratio_blocks(fits), 1.8, Path("."), Path("x.osdi"), 0.0, 0.0, 0.0, (0.0, 0.0),
                                     strength)
        deck = loop_model.oscillator()
        assert f"coupling={coupling:.6e} weight=1 " in deck


def test_the_model_refuses_a_word_it_has_not_measured():
    blocks = ratio_blocks({8: injection_fit(3e9)})
    assert blocks.fit(8).coupling == 3e9
    loop_model = model.LoopModel(blocks, 1.8, Path("."), Path("x.osdi"), 0.0, 0.0, 0.0, (0.0, 0.0), 4)
    with pytest.raises(model.ngspice.SimulationError):
        loop_model.oscillator()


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
                   "entry 7 0 9 14155 11 13696 13000\ncal_done 70000\n")
    events = model.read_events(log)
    assert events.r5 == pytest.approx([1.5e-9, 2.833e-9])
    assert events.changes["lock"] == [(pytest.approx(40e-9), 1)]
    assert events.marks["refresh"] == [pytest.approx(60e-9)]
    assert events.entries[7] == (0, model.TableEntry(9, 14155, 11, 13696, 13000))
    assert events.marks["cal_done"] == [pytest.approx(70e-9)]


def test_read_events_keeps_every_table_write_in_order(tmp_path):
    log = tmp_path / "run.events"
    log.write_text("r 1500\nstored 9000000 7 0 12 8000 24 13696 13000 3 8001 0 24 1\n"
                   "stored 9500000 0 1 3 512 16 0 0 2 8192 4 16 0\n")
    events = model.read_events(log)
    assert events.stored == [
        (pytest.approx(9e-6), 7, 0, model.TableEntry(12, 8000, 24, 13696, 13000), model.Live(3, 8001, 0, 24, 1)),
        (pytest.approx(9.5e-6), 0, 1, model.TableEntry(3, 512, 16, 0, 0), model.Live(2, 8192, 4, 16, 0))]


def calibration_events(stored):
    return model.Events(np.array([]), {}, {}, {}, stored)


def live(state=model.CAL_ACQ_STATE, word=8000, dly=31):
    return model.Live(state, word, 0, dly, 1)


def test_calibrated_entry_takes_the_first_store_of_its_entry():
    first = model.TableEntry(12, 8000, 29, 13696, 13000)
    events = calibration_events([(5e-6, 0, 0, model.TableEntry(3, 600, 16, 1, 1), live()),
                                 (9e-6, 7, 0, first, live(word=8003)),
                                 (12e-6, 7, 0, model.TableEntry(12, 8100, 30, 1, 1), live())])
    assert model.calibrated_entry(events, 7) == (9e-6, first, "stored")


def test_a_timed_out_acquisition_gives_the_codes_it_reached():
    # the alignment at its end code never reverses, so the acquisition times out and parks
    stored = model.TableEntry(12, 8704, 16, 0, 0)
    events = calibration_events([(16.8e-6, 7, 1, stored, live(word=8811, dly=31))])
    time, codes, note = model.calibrated_entry(events, 7)
    assert time == 16.8e-6
    assert codes == model.TableEntry(12, 8811, 31, 0, 0)
    assert "timed out" in note and "31" in note


@pytest.mark.parametrize("stored", [
    [],
    [(5e-6, 0, 0, model.TableEntry(3, 600, 16, 1, 1), live())],
    # a search that found no band stores a failed entry from the search itself
    [(9e-6, 7, 1, model.TableEntry(15, 16383, 16, 0, 0), live(state=2))],
])
def test_calibrated_entry_refuses_a_missing_store_or_a_failed_search(stored):
    with pytest.raises(model.ngspice.SimulationError):
        model.calibrated_entry(calibration_events(stored), 7)


def test_read_prints_takes_each_named_value():
    output = "v(xcore.xbias.pfine) = 7.912345e-01\nnoise\nv(xcore.xbias.pfinef) = 8.000000e-01\n"
    assert model.read_prints(output, model.FINE_NODES) == pytest.approx((0.8, 0.7912345))
    with pytest.raises(model.ngspice.SimulationError):
        model.read_prints("v(xcore.xbias.pfine) = 0.79\n", model.FINE_NODES)


def test_read_events_parses_the_ftl_rows(tmp_path):
    log = tmp_path / "run.events"
    log.write_text("ftl 22000 5 3 14100\nftl 42000 6 0 14101\n")
    events = model.read_events(log)
    assert events.loop.shape == (2, 4)
    assert events.loop[1] == pytest.approx([42e-9, 6, 0, 14101])


@pytest.mark.parametrize("text", ["r\n", "lock 400 high\n", "spike 400 1\n", "stored 400 7 0 12\n",
                                  "stored 400 7 0 12 8000 24 0 0 3 8000 0 24 1 5\n", "ftl 400 6 0\n",
                                  "ftl 400 6 0 14100 7\n", "ftl 400 6 x x\n"])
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
    loop_model.deck_blocks = {ratio: blocks}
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



# ratio steps

def step_window(ratio, phase_of_cycle, cycles=model.STEP_CYCLES):
    """Reference edges and cycle table of a window after a step half a cycle before edge 10."""
    start = model.ref_edge_time(10) - model.T_REF / 2
    edges = np.array([model.ref_edge_time(k) for k in range(10, 10 + cycles)])
    out = ring_edges(ratio, 10 + cycles + 2, phase_of_cycle)
    return start, edges, model.measure.cycle_table(edges, out)


def test_step_figure_times_the_first_cycle_that_stays_within_50_ps():
    print("a step settling 31 ps a cycle from 200 ps late")
    start, edges, table = step_window(15, lambda k: max(200e-12 - 31e-12 * (k - 10), 0.0))
    window = model.STEP_CYCLES * model.T_REF
    value, note = model.step_figure(start, edges, table, 15, window, start + 2 * model.T_REF)
    # within 50 ps from edge 15 on (45 ps), 5.5 cycles after the step
    assert value == pytest.approx(5.5 * model.T_REF)
    print("oe rising after the phase has settled")
    assert model.step_figure(start, edges, table, 15, window, start + 7 * model.T_REF)[0] == pytest.approx(
        7 * model.T_REF)


def test_step_figure_reads_a_window_that_never_settles_or_ends_early_as_its_length():
    window = model.STEP_CYCLES * model.T_REF
    print("a phase that still walks 12 ps a cycle at the window's end")
    start, edges, table = step_window(8, lambda k: 1.5e-9 - 12e-12 * k)
    assert model.step_figure(start, edges, table, 8, window, start)[0] == window
    print("the right phase but the other ratio's count")
    start, edges, table = step_window(8, lambda k: 0.0)
    assert model.step_figure(start, edges, table, 15, window, start)[0] == window
    print("a settled phase but oe never high")
    assert model.step_figure(start, edges, table, 8, window, None)[0] == window
    assert model.step_figure(start, edges, table, 8, window, start)[0] == pytest.approx(0.5 * model.T_REF)
    print("a record that ends inside the window")
    value, note = model.step_figure(start, edges[:40], table[:39], 8, window, start)
    assert value == window and "ends" in note


def test_ratio_steps_of_reads_both_steps_in_order():
    changes = [(0.0, 8), (1e-6, 15), (3.2e-6, 8)]
    assert model.ratio_steps_of(changes, 8, 15) == [(1e-6, 8, 15), (3.2e-6, 15, 8)]
    assert model.ratio_steps_of(changes[:2], 8, 15) == [(1e-6, 8, 15)]
    assert model.ratio_steps_of(changes[:1], 8, 15) == []


@pytest.mark.parametrize("changes", [
    [],
    [(0.0, 15), (1e-6, 8)],
    [(0.0, 8), (1e-6, 12)],
    [(0.0, 8), (1e-6, 15), (3.2e-6, 15)],
    [(0.0, 8), (3.2e-6, 15), (1e-6, 8)],
])
def test_ratio_steps_of_refuses_a_garbled_log(changes):
    with pytest.raises(ValueError):
        model.ratio_steps_of(changes, 8, 15)


@pytest.mark.parametrize("drift, name", [(0.0, "drift_0"), (0.01, "drift_p1"), (-0.01, "drift_m1"),
                                         (5e-4, "drift_p0_05"), (-5e-4, "drift_m0_05")])
def test_drift_suffix_names_each_sign_apart(drift, name):
    assert model.drift_suffix(drift) == name


def test_drift_suffix_refuses_nan():
    with pytest.raises(ValueError):
        model.drift_suffix(math.nan)


# ring law and interpolated ratios

def law_blocks(ratio, band, f_center, fine_center, fine_gain, advance=(-20e-12, 80e-12)):
    delays = {"cycle_edge": 2e-9, "cycle_count": 1, "buffer": 200e-12, "refx": 2.4e-9, "refs": 2.2e-9,
              "trim_step": 10e-12 * 15 / ratio}
    fit = model.InjectionFit(3e9 * ratio / 15, 0.5, 4.0, 2.0, 0.3, 2.0, 5e-12, 0.1e-9, 0.4e-9 * 15 / ratio)
    return model.RatioBlocks(ratio, band, int(fine_center * 256), 16, ratio * 50e6, f_center, fine_center, fine_gain,
                             0.1, 200e-9, delays, {8: fit}, 1 / f_center / 10, advance)


def test_ring_law_holds_both_measured_points():
    low = law_blocks(8, 7, 398e6, 14, 0.00227)
    high = law_blocks(15, 12, 751e6, 38, 0.00225)
    law = model.ring_law(low, high)
    assert law.frequency(7, 14) == pytest.approx(398e6, rel=1e-12)
    assert law.frequency(12, 38) == pytest.approx(751e6, rel=1e-12)
    assert law.fine_gain_at(12) == pytest.approx(0.00225, rel=1e-12)
    assert law.code(12, 751e6) == pytest.approx(38, abs=1e-9)
    with pytest.raises(ValueError):
        model.ring_law(low, law_blocks(15, 7, 751e6, 38, 0.00225))
    with pytest.raises(ValueError):
        model.ring_law(law_blocks(8, 7, 398e6, 14, -0.00227), high)


def test_period_weight_runs_from_the_low_ratio_to_the_high_one():
    assert model.period_weight(8, 8, 15) == 0.0
    assert model.period_weight(15, 8, 15) == pytest.approx(1.0)
    # 12 lies nearer 15 than 8 on the period: 1/12 - 1/8 over 1/15 - 1/8
    assert model.period_weight(12, 8, 15) == pytest.approx((1 / 12 - 1 / 8) / (1 / 15 - 1 / 8))
    with pytest.raises(ValueError):
        model.period_weight(8, 8, 8)


def test_interpolated_blocks_take_the_band_nearest_mid_code_and_figures_on_the_period():
    low = law_blocks(8, 7, 398e6, 14, 0.00227, (-30e-12, 90e-12))
    high = law_blocks(15, 12, 751e6, 38, 0.00225, (-10e-12, 60e-12))
    law = model.ring_law(low, high)
    target = 11 * 50e6
    block = model.interpolated_blocks(low, high, 11, law, target)
    assert law.frequency(block.band, block.fine_center) == pytest.approx(target, rel=1e-9)
    assert abs(block.fine_center - 32) < 0.5 / law.fine_gain_at(block.band) * law.band_gain + 1
    x = model.period_weight(11, 8, 15)
    assert block.fit(8).coupling == pytest.approx(3e9 * 8 / 15 + x * (3e9 - 3e9 * 8 / 15))
    assert block.advance_range == pytest.approx((-30e-12 + x * 20e-12, 90e-12 - x * 30e-12))
    assert model.interpolated_blocks(low, high, 8, law, 400e6) is low



# pinned ring law

def fine_curve(band, code):
    """A ring whose fine DAC bends and whose bands step unevenly, as the transistor ring does."""
    offset = code - 32
    return 460e6 * 1.115 ** (band - 8) * (1 + 0.0004 * (band - 8) ** 2) * math.exp(0.0022 * offset
                                                                                    - 1.1e-5 * offset ** 2)


def test_pinned_law_holds_every_pin_and_bends_between_them():
    low = law_blocks(8, 7, fine_curve(7, 14), 14, 0.0022)
    high = law_blocks(15, 12, fine_curve(12, 38), 38, 0.0022)
    pins = {band: {code: fine_curve(band, code) for code in (0, 32, 63)} for band in range(6, 14)}
    pins[5] = {32: fine_curve(5, 32)}
    pins[14] = {0: fine_curve(14, 0), 63: fine_curve(14, 63)}
    law = model.PinnedLaw(pins, model.ring_law(low, high))
    print("the law against the ring at every code of bands 5 to 14")
    for band in range(6, 14):
        for code in range(64):
            assert law.frequency(band, code) == pytest.approx(fine_curve(band, code), rel=1e-9)
        assert law.code(band, fine_curve(band, 45)) == pytest.approx(45, abs=1e-6)
    # bands of fewer points borrow the nearest full band's curvature, which this ring shares
    for band in (5, 14):
        assert law.frequency(band, 32) == pytest.approx(fine_curve(band, 32), rel=1e-9)
        assert law.frequency(band, 10) == pytest.approx(fine_curve(band, 10), rel=2e-3)
    assert law.frequency(14, 63) == pytest.approx(fine_curve(14, 63), rel=1e-9)
    # a band whose curve turns over short of a frequency puts it far outside the fine range
    assert law.code(0, 450e6) > 63
    # a band past the pins steps on by the ladder
    assert law.frequency(15, 32) == pytest.approx(law.frequency(14, 32) * math.exp(law.ladder.band_gain))


def test_pinned_law_refuses_a_ring_that_does_not_rise_with_the_band():
    ladder = model.ring_law(law_blocks(8, 7, 400e6, 14, 0.0022), law_blocks(15, 12, 750e6, 38, 0.0022))
    with pytest.raises(ValueError):
        model.PinnedLaw({7: {32: 420e6}, 8: {32: 410e6}}, ladder)
    with pytest.raises(ValueError):
        model.PinnedLaw({}, ladder)


def test_chosen_bands_take_the_nearer_mid_code_and_both_on_a_near_tie():
    ladder = model.ring_law(law_blocks(8, 7, 400e6, 14, 0.0022), law_blocks(15, 12, 750e6, 38, 0.0022))
    law = model.PinnedLaw({9: {32: 514e6}, 10: {32: 581e6}, 11: {32: 660e6}, 12: {32: 741e6}}, ladder)
    assert model.bracket(law, 11) == [9, 10]
    # 550 MHz lies 36 MHz above band 9 and 31 below band 10, 5 MHz or 3.2 short counts apart
    assert model.chosen_bands(law, 11) == [10]
    assert model.chosen_bands(law, 12) == [10]
    # 700 MHz lies 40 and 41 MHz from bands 11 and 12, under 2 counts apart
    assert model.chosen_bands(law, 14) == [11, 12]
    assert model.bracket(law, 40) == [15]


class PinBlocks:
    """Static points of a made-up ring, counted as the blocks' session would take them."""

    def __init__(self, known):
        self.points = {key: model.CorePoint(*key, fine_curve(*key), {}) for key in known}
        self.taken = []
        self.minutes = {}

    def timed(self, part, function, *args):
        return function(*args)

    def point(self, band, fine, ratio, f_guess):
        assert 8 <= ratio <= 15 and f_guess > 0
        self.taken.append((band, fine))
        self.points[band, fine] = model.CorePoint(band, fine, fine_curve(band, fine), {})
        return self.points[band, fine]

    def close(self):
        pass


def test_interpolated_blocks_take_their_band_on_the_pinned_law():
    low = law_blocks(8, 7, fine_curve(7, 14), 14, 0.0022)
    high = law_blocks(15, 12, fine_curve(12, 38), 38, 0.0022)
    pins = {band: {code: fine_curve(band, code) for code in (0, 32, 63)} for band in range(6, 14)}
    law = model.PinnedLaw(pins, model.ring_law(low, high))
    for ratio in range(9, 15):
        block = model.interpolated_blocks(low, high, ratio, law, ratio * 50e6)
        print(f"N = {ratio}: band {block.band}, fine {block.fine_center:.2f}")
        assert 0 <= block.fine_center <= 63
        assert law.frequency(block.band, block.fine_center) == pytest.approx(ratio * 50e6, rel=1e-9)


def test_pinned_law_takes_the_points_the_band_search_measures():
    low = law_blocks(8, 7, fine_curve(7, 14), 14, 0.0022)
    high = law_blocks(15, 12, fine_curve(12, 38), 38, 0.0022)
    blocks = PinBlocks([(7, 32), (7, 14), (12, 32), (12, 38)])
    law, chosen, added = model.pinned_law(blocks, low, high)
    print(f"bands {chosen}, {added} points: {sorted(blocks.taken)}")
    assert added == len(blocks.taken) == len(set(blocks.taken))
    for ratio in range(8, 16):
        assert set(model.bracket(law, ratio)) <= {band for band, code in blocks.points if code == 32}
    for band in chosen:
        assert {(band, 0), (band, 63), (band + 1, 0), (band - 1, 63)} <= set(blocks.points)
        for code in range(64):
            assert law.frequency(band, code) == pytest.approx(fine_curve(band, code), rel=1e-6)


def test_a_deck_on_the_ladder_keeps_its_linear_code_sources():
    low = law_blocks(8, 7, 398e6, 14, 0.00227)
    high = law_blocks(15, 12, 751e6, 38, 0.00225)
    fit = model.StandbyFit(0.01, 2e-9, 1e-4, 100e-9, 1e-4, 10e-9)
    deck = model.LogicModel({8: low, 15: high}, 1.8, Path("."), Path("x.osdi"), fit, 1000,
                            model.ring_law(low, high)).oscillator(((0, 0),), ((0, 0),))
    assert "bband band_code 0 v=(1*v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3))/1.8" in deck
    assert "band_index" not in deck
    pins = {band: {code: fine_curve(band, code) for code in (0, 32, 63)} for band in (7, 12)}
    law = model.PinnedLaw(pins, model.ring_law(low, high))
    deck = model.LogicModel({8: low, 15: high}, 1.8, Path("."), Path("x.osdi"), fit, 1000,
                            law).oscillator(((0, 0),), ((0, 0),))
    assert "band_center=0 fine_center=0 band_gain=1.000000e+00 fine_gain=1.000000e+00" in deck
    assert "fine_gain_slope=0.000000e+00" in deck


def test_pinned_sources_give_the_oscillator_ln_f_of_the_law():
    ladder = model.ring_law(law_blocks(8, 7, 400e6, 14, 0.0022), law_blocks(15, 12, 750e6, 38, 0.0022))
    law = model.PinnedLaw({band: {code: fine_curve(band, code) for code in (0, 32, 63)} for band in (9, 10)}, ladder)
    lines = model.pinned_sources(law, "v(b)", "v(f)", 1.8)
    band_line = next(line for line in lines if line.startswith("bband "))
    level = math.log(fine_curve(10, 32) / law.f_center)
    assert f"10, {level:.9e}" in band_line
    assert any(line.startswith("bfine fine_code 0 v=pwl(v(band_index), ") for line in lines)


# band table

def test_lock_range_spans_the_largest_advance_to_the_deepest_retard():
    low, high = model.lock_range(law_blocks(15, 12, 751e6, 38, 0.00225, (-20e-12, 80e-12)))
    assert low == pytest.approx(15 / (20e-9 + 80e-12))
    assert high == pytest.approx(15 / (20e-9 - 20e-12))
    # a curve that only advances reaches no higher than N x 50 MHz
    assert model.lock_range(law_blocks(15, 12, 751e6, 38, 0.00225, (5e-12, 80e-12)))[1] == pytest.approx(750e6)
    for advance in ((80e-12, -20e-12), (-20e-12, math.nan), (-30e-12, -5e-12)):
        with pytest.raises(ValueError):
            model.lock_range(law_blocks(15, 12, 751e6, 38, 0.00225, advance))


def table_case(frequency_of):
    entries = {ratio: (0, model.TableEntry(ratio - 1, 30 * 256 + 100, 12, 0, 0)) for ratio in range(8, 16)}
    readback = {ratio: (ratio - 1, 30, 12, False) for ratio in range(8, 16)}
    ranges = {ratio: (ratio * 50e6 * 0.996, ratio * 50e6 * 1.001) for ratio in range(8, 16)}
    frequencies = {ratio: frequency_of(ratio) for ratio in range(8, 16)}
    return readback, entries, frequencies, ranges


def test_table_errors_counts_a_ring_outside_its_range_on_either_side():
    readback, stored, frequencies, ranges = table_case(lambda n: n * 50e6 * 0.999)
    assert model.table_errors(readback, stored, frequencies, ranges) == {}
    for wrong in ((9, 0.995), (14, 1.002)):
        frequencies = {n: n * 50e6 * (wrong[1] if n == wrong[0] else 0.999) for n in range(8, 16)}
        assert list(model.table_errors(readback, stored, frequencies, ranges)) == [wrong[0]]


def test_table_errors_counts_a_failed_entry_and_a_read_back_that_differs():
    readback, stored, frequencies, ranges = table_case(lambda n: n * 50e6 * 0.999)
    stored[10] = (1, stored[10][1])
    readback[13] = (12, 31, 12, False)
    assert sorted(model.table_errors(readback, stored, frequencies, ranges)) == [10, 13]


def test_table_errors_refuses_a_missing_ratio_or_a_nan_frequency():
    readback, stored, frequencies, ranges = table_case(lambda n: n * 50e6 * 0.999)
    del readback[11]
    with pytest.raises(ValueError):
        model.table_errors(readback, stored, frequencies, ranges)
    readback, stored, frequencies, ranges = table_case(lambda n: math.nan if n == 12 else n * 50e6)
    with pytest.raises(ValueError):
        model.table_errors(readback, stored, frequencies, ranges)


def test_state_cycles_counts_each_state_of_a_calibration_before_its_end():
    states = [0, 0, 1, 4, 4, 2, 2, 2, 4, 3, 3, 3, 3, 2, 2, 6, 6]
    loop = [(model.ref_edge_time(k), state, 0, 8192) for k, state in enumerate(states)]
    cycles = model.state_cycles(loop, model.ref_edge_time(15))
    assert cycles == {"start": 1, "search": 5, "acquisition": 4, "move": 3}
    with pytest.raises(ValueError):
        model.state_cycles(loop, model.ref_edge_time(17))
    with pytest.raises(ValueError):
        model.state_cycles([row[:3] for row in loop], model.ref_edge_time(15))
    with pytest.raises(ValueError):
        model.state_cycles(loop, model.ref_edge_time(1))


def test_lock_margin_is_negative_outside_the_range():
    assert model.lock_margin(100.0, (99.0, 102.0)) == pytest.approx(0.01)
    assert model.lock_margin(103.0, (99.0, 102.0)) == pytest.approx(-1 / 103)
    assert model.lock_margin(98.0, (99.0, 102.0)) == pytest.approx(-1 / 98)


class FakeInjectionBench:
    """Sweeps from the phase equation, with a word-0 offset added to every word."""

    def __init__(self, opening, close):
        self.windows = {}
        self.opening, self.close = opening, close
        self.words = []

    def calibrate(self, frequency):
        return 30e-6, 1 / F_RING, None

    @staticmethod
    def offset(delta):
        return -15e-12 + 4e-12 * delta / TAU

    def sweep(self, case, current, word, period, targets):
        delta = np.array(targets)
        advance = self.offset(delta)
        if word:
            _, injected = model.injection_advance(delta, F_RING, 6e9, 0.6, 8.0, self.opening, self.close, 2.5)
            advance = advance + injected
            self.windows[case] = {"open": np.full(len(delta), self.opening), "close": np.full(len(delta), self.close)}
        self.words.append(word)
        return delta, advance, np.zeros(len(delta))


def test_blocks_fit_each_word_less_word_zero_in_its_own_window(tmp_path):
    print("a word-8 curve of known coupling on a word-0 offset of -15 ps, window from -0.2 to 2.8 tau")
    spec = importlib.util.spec_from_file_location("injection_bench", ROOT / "benches/injection.py")
    injection = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(injection)
    blocks = model.Blocks(types.SimpleNamespace(vdd=1.8), injection, tmp_path, 0.0, 0.0, 0.1, (215e6, 1.11))
    blocks.bench = FakeInjectionBench(-0.2 * TAU, 2.8 * TAU)
    fits, tau, curves = blocks.injection(15)
    assert blocks.bench.words == [0, 8]
    assert list(fits) == [8]
    assert (fits[8].opening, fits[8].close) == (-0.2 * TAU, 2.8 * TAU)
    assert fits[8].coupling == pytest.approx(6e9, rel=0.05)
    assert np.min(curves[8].advance) > -1e-12


def test_a_stop_when_pause_alone_does_not_void_a_run():
    stopped = "Note: ...\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
    assert model.stopped_only(stopped)
    assert not model.stopped_only("all fine\n")
    assert not model.stopped_only(stopped + "Error: v(finished): no such node\n")
    assert not model.stopped_only("doAnalyses: Timestep too small\n")


# false-lock judge

def tracking_log(steps, start=14000, state=model.TRACK_STATE, gear=0):
    """FTL log of one row a reference cycle, the word moved by each step in turn."""
    words = start + np.concatenate([[0], np.cumsum(steps)])
    return np.array([(model.ref_edge_time(k), state, gear, word) for k, word in enumerate(words)], dtype=float)


def test_tracking_decisions_counts_each_way_over_the_span():
    # a walk down, then a limit cycle of 10 up and 10 down
    steps = [-1] * 40 + ([1] * 10 + [-1] * 10) * 4
    log = tracking_log(steps)
    assert model.tracking_decisions(log, model.ref_edge_time(121), 64) == (True, 30, 34)
    # the rows at and after the time are not counted
    assert model.tracking_decisions(log, model.ref_edge_time(65), 64) == (True, 14, 50)


def test_tracking_decisions_catches_a_late_gear_or_another_state():
    log = tracking_log([1, -1] * 40)
    geared = log.copy()
    geared[30, 2] = 1
    parked = log.copy()
    parked[70, 1] = model.TRACK_STATE + 1
    assert model.tracking_decisions(log, model.ref_edge_time(81), 64)[0]
    assert not model.tracking_decisions(geared, model.ref_edge_time(81), 64)[0]
    assert not model.tracking_decisions(parked, model.ref_edge_time(81), 64)[0]
    # a gear outside the span does not count
    assert model.tracking_decisions(geared, model.ref_edge_time(81), 40)[0]


@pytest.mark.parametrize("garble", ["nan", "narrow", "unordered", "short"])
def test_tracking_decisions_refuses_a_garbled_or_short_log(garble):
    log = tracking_log([1, -1] * 40)
    if garble == "nan":
        log[5, 3] = np.nan
    elif garble == "narrow":
        log = log[:, :3]
    elif garble == "unordered":
        log[[4, 5]] = log[[5, 4]]
    else:
        log = log[:30]
    with pytest.raises(ValueError):
        model.tracking_decisions(log, model.ref_edge_time(81), 64)


def settled_window(ratio, phase, spread=0.0, cycles=10):
    return [(ratio, phase + spread * (-1) ** k) for k in range(cycles)]


def test_false_starts_gives_each_residue_from_the_locked_phase():
    lock = -238.8e-12
    windows = [settled_window(8, -238.8e-12 + offset) for offset in (0.0, 3e-12, -24e-12, 26e-12, -35e-12)]
    residues, wrong = model.false_starts(windows, lock, 8)
    assert residues == pytest.approx([0.0, 3e-12, -24e-12, 26e-12, -35e-12], abs=1e-16)
    assert [k for k, _ in wrong] == [3, 4]


def test_false_starts_finds_the_same_starts_in_either_order():
    lock = 14.6e-12
    early, late = settled_window(15, lock - 30e-12), settled_window(15, lock + 10e-12)
    for windows, expected in (([early, late], [0]), ([late, early], [1])):
        residues, wrong = model.false_starts(windows, lock, 15)
        assert [k for k, _ in wrong] == expected
        assert max(residues, key=abs) == pytest.approx(-30e-12)


def test_false_starts_catches_another_count_and_a_wandering_start():
    lock = 0.0
    slipped = settled_window(15, 0.0)
    slipped[4] = (14, 0.0)
    wandering = settled_window(15, 0.0, spread=30e-12)
    residues, wrong = model.false_starts([settled_window(15, 5e-12), slipped, wandering], lock, 15)
    assert [k for k, _ in wrong] == [1, 2]
    assert "14 edges" in dict(wrong)[1]
    assert residues[2] == pytest.approx(0.0, abs=1e-16)


@pytest.mark.parametrize("garble", ["nan_phase", "nan_lock", "no_starts", "empty_start", "fractional_count"])
def test_false_starts_refuses_a_garbled_input(garble):
    windows = [settled_window(8, 0.0), settled_window(8, 0.0)]
    lock = 0.0
    if garble == "nan_phase":
        windows[1][3] = (8, float("nan"))
    elif garble == "nan_lock":
        lock = float("nan")
    elif garble == "no_starts":
        windows = []
    elif garble == "empty_start":
        windows[0] = []
    else:
        windows[0][2] = (7.5, 0.0)
    with pytest.raises(ValueError):
        model.false_starts(windows, lock, 8)
