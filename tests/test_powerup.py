"""Power-up bench measurement tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import powerup  # noqa: E402
from molinj import ngspice  # noqa: E402

DESIGNED = {"nref": 0.584, "pfine": 0.942, "iref": 363e-9}
TAU = 3e-6
RISE = 1e-6


def approach(time, start, final, step, tau=TAU):
    """A trace that holds start - step until RISE, then settles on final with time constant tau."""
    after = np.clip(time - RISE, 0, None)
    return np.where(time < RISE, start, final - step * np.exp(-after / tau))


def test_settle_time_of_an_exponential():
    print("settle: 100 mV below with tau = 3 us reaches 2 mV after tau ln 50")
    time = np.linspace(0, RISE + 40e-6, 40001)
    trace = approach(time, 0.0, DESIGNED["nref"], 0.1)
    inside = powerup.within({"nref": np.abs(trace - DESIGNED["nref"])})
    settle = powerup.settle_time(time, inside, RISE)
    assert settle == pytest.approx(TAU * math.log(0.1 / powerup.TOLERANCE_V), rel=0.01)


def test_settle_time_from_above_and_below_agree():
    print("settle: the same step from above and from below")
    time = np.linspace(0, RISE + 40e-6, 40001)
    below = approach(time, 0.0, DESIGNED["nref"], 0.05)
    above = approach(time, 1.0, DESIGNED["nref"], -0.05)
    settles = [powerup.settle_time(time, powerup.within({"nref": np.abs(trace - DESIGNED["nref"])}), RISE)
               for trace in (below, above)]
    assert settles[0] == pytest.approx(settles[1], rel=1e-3)
    assert settles[0] == pytest.approx(TAU * math.log(25), rel=0.01)


def test_settle_before_the_ramp_ends_is_zero():
    print("settle: inside the tolerance from before the ramp's end")
    time = np.linspace(0, 10e-6, 101)
    inside = time > 0.5e-6
    assert powerup.settle_time(time, inside, RISE) == 0.0


def test_never_settled_is_none():
    print("settle: outside at the last sample")
    time = np.linspace(0, 10e-6, 101)
    inside = np.ones_like(time, dtype=bool)
    inside[-1] = False
    assert powerup.settle_time(time, inside, RISE) is None


def test_settle_rejects_uneven_columns():
    print("settle: columns of different lengths")
    with pytest.raises(powerup.BenchError):
        powerup.settle_time(np.linspace(0, 1, 10), np.ones(9, dtype=bool), 0)


def test_current_tolerance_is_a_share():
    print("tolerance: a current 3 % low is inside, 8 % low is outside, whatever the volts say")
    values = {"nref": np.array([0.584, 0.584]), "pfine": np.array([0.942, 0.942]),
              "iref": np.array([0.97, 0.92]) * DESIGNED["iref"]}
    deviation = powerup.deviations(values, DESIGNED)
    assert deviation["iref"] == pytest.approx([0.03, 0.08])
    assert list(powerup.within(deviation)) == [True, False]


def test_voltage_tolerance_either_sign():
    print("tolerance: 1 mV either side is inside, 3 mV either side is outside")
    for sign in (1, -1):
        values = {"nref": DESIGNED["nref"] + sign * np.array([1e-3, 3e-3]),
                  "pfine": np.full(2, DESIGNED["pfine"]), "iref": np.full(2, DESIGNED["iref"])}
        assert list(powerup.within(powerup.deviations(values, DESIGNED))) == [True, False]


def test_landing_in_the_reported_state_fails():
    print("landing: a reference that stops at nref 0.363 V and pfine 1.817 V has not landed")
    time = np.linspace(0, RISE + powerup.HOLD, 3001)
    values = {"nref": approach(time, 0.0, 0.363, 0.3), "pfine": approach(time, 0.0, 1.817, 0.3),
              "iref": approach(time, 0.0, 0.4e-9, 0.3e-9)}
    final, settle, landed = powerup.landing(time, values, DESIGNED, RISE)
    assert final["nref"] == pytest.approx(0.363, abs=1e-3)
    assert settle is None and not landed


def test_landing_late_fails_and_early_passes():
    print("landing: tau = 3 us lands by 20 us, tau = 7 us does not")
    time = np.linspace(0, RISE + powerup.HOLD, 30001)
    results = []
    for tau in (3e-6, 7e-6):
        values = {"nref": approach(time, 0.0, DESIGNED["nref"], 0.05, tau),
                  "pfine": approach(time, 1.8, DESIGNED["pfine"], -0.05, tau),
                  "iref": approach(time, 0.0, DESIGNED["iref"], 0.5 * DESIGNED["iref"], tau)}
        results.append(powerup.landing(time, values, DESIGNED, RISE))
    (_, early, early_landed), (_, late, late_landed) = results
    assert early_landed and early == pytest.approx(3e-6 * math.log(25), rel=0.01)
    assert not late_landed and late == pytest.approx(7e-6 * math.log(25), rel=0.01)
    assert late > powerup.LANDED_BY


def test_slowest_in_both_orders():
    print("slowest: the longer settle whichever comes first, and a run that never settled")
    assert powerup.slowest({"fast_low": 3e-6, "slow_low": 9e-6}) == ("slow_low", 9e-6)
    assert powerup.slowest({"slow_low": 9e-6, "fast_low": 3e-6}) == ("slow_low", 9e-6)
    assert powerup.slowest({"fast_low": 3e-6, "fast_high": None}) == ("fast_high", None)
    with pytest.raises(powerup.BenchError):
        powerup.slowest({})


def test_operating_point_from_a_log():
    print("op: the three values from an ngspice print")
    log = "nref_op = 5.839769e-01\npfine_op = 9.424506e-01\niref_op = 3.629e-07\n"
    point = powerup.operating_point(log)
    assert point == {"nref": pytest.approx(0.5839769), "pfine": pytest.approx(0.9424506),
                     "iref": pytest.approx(3.629e-7)}


def test_operating_point_missing_or_garbled_fails():
    print("op: a log without the current, or with a garbled one, fails")
    with pytest.raises(ngspice.SimulationError):
        powerup.operating_point("nref_op = 5.8e-01\npfine_op = 9.4e-01\n")
    with pytest.raises(ngspice.SimulationError):
        powerup.operating_point("nref_op = 5.8e-01\npfine_op = 9.4e-01\niref_op = nan\n")


def test_zero_reference_current_fails():
    print("deviations: an operating point with no reference current fails")
    with pytest.raises(powerup.BenchError):
        powerup.deviations(DESIGNED, dict(DESIGNED, iref=0.0))


def test_header_without_supply_fails():
    print("header: no .param vdd")
    with pytest.raises(powerup.BenchError):
        powerup.supply_voltage("* tt_25C_1v80\n.temp 25\n")
    assert powerup.supply_voltage("* ff_n40C_1v89\n.param vdd=1.89\n") == 1.89


def test_missing_or_wrong_header_exits_nonzero(tmp_path):
    print("main: a missing header and another corner's header both exit 1")
    assert powerup.main(["--corner", "tt_25C_1v80", "--header", str(tmp_path / "none.spice"),
                         "--work", str(tmp_path)]) == 1
    header = tmp_path / "header.spice"
    header.write_text("* nokit_25C_1v80\n.param vdd=1.8\n")
    assert powerup.main(["--corner", "tt_25C_1v80", "--header", str(header), "--work", str(tmp_path)]) == 1


def test_netlist_without_bias_dac_fails(tmp_path):
    print("bench: a netlist set without the bias DAC")
    header = tmp_path / "header.spice"
    header.write_text("* tt_25C_1v80\n.param vdd=1.8\n")
    with pytest.raises(powerup.BenchError):
        powerup.Bench(header, [ROOT / "spice/ring.spice"], tmp_path, "tt_25C_1v80")
