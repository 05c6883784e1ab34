"""Power measurement tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from molinj import power  # noqa: E402

VDD = 1.8
T_REF = 20e-9


def pulse_train(cycles, charges, points=400):
    """A supply current of one triangular pulse a cycle, each pulse of its own charge in C."""
    time = np.linspace(0.0, cycles * T_REF, cycles * points + 1)
    current = np.zeros_like(time)
    width = T_REF / 10
    for cycle, charge in enumerate(charges):
        centre = cycle * T_REF + T_REF / 2
        peak = 2 * charge / width
        current -= peak * np.clip(1 - np.abs(time - centre) / (width / 2), 0, None)
    return time, current


def test_constant_current_known_answer():
    print("power: 1 mA for 4 cycles is 1.8 mW")
    time = np.linspace(0.0, 4 * T_REF, 101)
    current = np.full_like(time, -1e-3)
    energies = power.cycle_energies(time, current, VDD, [k * T_REF for k in range(5)])
    assert energies == pytest.approx([1.8e-3 * T_REF] * 4, rel=1e-9)
    assert power.mean_power(energies, T_REF) == pytest.approx(1.8e-3, rel=1e-9)


def test_pulses_per_cycle_and_sign():
    print("power: pulses of 10 and 30 fC, in both orders, and a source that takes current back")
    for charges in ([10e-15, 30e-15], [30e-15, 10e-15]):
        time, current = pulse_train(2, charges)
        energies = power.cycle_energies(time, current, VDD, [0.0, T_REF, 2 * T_REF])
        assert energies == pytest.approx([VDD * q for q in charges], rel=1e-3)
    time, current = pulse_train(2, [10e-15, 10e-15])
    energies = power.cycle_energies(time, -current, VDD, [0.0, T_REF, 2 * T_REF])
    assert np.all(energies < 0)


def test_edges_between_points():
    print("power: edges off the time grid are interpolated")
    time = np.array([0.0, 1.0, 3.0])
    current = np.array([-1.0, -1.0, -1.0])
    assert power.cycle_energies(time, current, 1.0, [0.5, 2.5]) == pytest.approx([2.0])


def test_bad_records_fail():
    print("power: garbled or short records raise")
    time = np.linspace(0.0, T_REF, 11)
    current = np.full_like(time, -1e-3)
    with pytest.raises(power.PowerError):
        power.cycle_energies(time, current[:-1], VDD, [0.0, T_REF])
    with pytest.raises(power.PowerError):
        power.cycle_energies(time, np.where(time > T_REF / 2, np.nan, current), VDD, [0.0, T_REF])
    with pytest.raises(power.PowerError):
        power.cycle_energies(time, current, VDD, [0.0, 2 * T_REF])
    with pytest.raises(power.PowerError):
        power.cycle_energies(time[::-1], current, VDD, [0.0, T_REF])
    with pytest.raises(power.PowerError):
        power.cycle_energies(time, current, VDD, [0.0])
    with pytest.raises(power.PowerError):
        power.mean_power([], T_REF)


def test_standby_adds_refresh_excess():
    print("power: 50 uW parked plus 26 cycles of 80 pJ over 50000 cycles")
    parked = 50e-6
    parked_cycle = parked * T_REF
    result = power.standby_power(parked, parked_cycle, 80e-12, 26, 50000, T_REF)
    assert result == pytest.approx(parked + 26 * (80e-12 - parked_cycle) / (50000 * T_REF), rel=1e-12)
    assert result * 1e6 == pytest.approx(52.054, abs=1e-3)
    with pytest.raises(power.PowerError):
        power.standby_power(parked, parked_cycle, 80e-12, 26, 0, T_REF)
    with pytest.raises(power.PowerError):
        power.standby_power(parked, parked_cycle, 80e-12, 60000, 50000, T_REF)


STATE = """state wake 1093096000.0
port band 9
port go 1
flop _2_ 1
flop _5_ 0
end wake
state standby 92336000.0
port go 0
flop _5_ 1
flop _2_ 0
end standby
refresh 50007 26 50026
relock 5
"""


def test_state_dump_read():
    print("power: two states, the refresh and the relock from a dump")
    states, refresh, relock = power.read_state(STATE, ["_2_", "_5_"])
    assert states["wake"]["flops"] == {"_2_": 1, "_5_": 0}
    assert states["standby"]["flops"] == {"_2_": 0, "_5_": 1}
    assert states["wake"]["ports"] == {"band": 9, "go": 1}
    assert refresh == {"start": 50007, "cycles": 26, "interval": 50026}
    assert relock == 5


def test_state_dump_garbled_fails():
    print("power: a missing flop, a stray flop, a cut-off dump and a bad value raise")
    with pytest.raises(power.PowerError, match="lacks"):
        power.read_state(STATE, ["_2_", "_5_", "_7_"])
    with pytest.raises(power.PowerError, match="not in the netlist"):
        power.read_state(STATE, ["_2_"])
    with pytest.raises(power.PowerError, match="no end"):
        power.read_state(STATE.split("end standby")[0], ["_2_", "_5_"])
    with pytest.raises(power.PowerError, match="cannot be read"):
        power.read_state(STATE.replace("flop _5_ 0", "flop _5_ x"), ["_2_", "_5_"])
    with pytest.raises(power.PowerError, match="no refresh"):
        power.read_state(STATE.replace("refresh 50007 26 50026\n", ""), ["_2_", "_5_"])


def test_replay_points():
    print("power: a rise at 1 ns and a fall at 3 ns from a window at 500 ps, a 2 ps glitch dropped")
    changes = [(400, 0), (1500, 1), (2000, 0), (2002, 1), (3500, 0)]
    points = power.replay_points(changes, 500, VDD, 50e-12, shortest=30)
    assert points[0] == (0.0, 0.0)
    flat = [value for point in points[1:] for value in point]
    assert flat == pytest.approx([0.975e-9, 0.0, 1.025e-9, VDD, 2.975e-9, VDD, 3.025e-9, 0.0])
    with pytest.raises(power.PowerError, match="unknown"):
        power.replay_points([(0, 0), (100, None)], 0, VDD, 50e-12, shortest=30)
    with pytest.raises(power.PowerError, match="start"):
        power.replay_points([(600, 1)], 500, VDD, 50e-12, shortest=30)


def test_clock_rises():
    print("power: a clock that rises at 1000 and 21000 ps")
    changes = [(0, 0), (1000, 1), (11000, 0), (21000, 1), (31000, 0)]
    assert power.clock_rises(changes) == [1000, 21000]
    assert power.clock_rises([(0, 1), (500, 0)]) == []


def test_outputs_move_from_the_flop_delay_to_the_output_delay():
    print("power: flop switches 1 ps after each rise are replayed 1000 ps after it, other changes kept")
    rises = [1000, 21000]
    changes = [(0, 0), (1001, 1), (3500, 0), (21001, 1), (21150, 0)]
    with pytest.raises(power.PowerError, match="between"):
        power.delay_outputs(changes, rises, 1, 1000)
    changes = [(0, 0), (1001, 1), (3500, 0), (21001, 1), (27000, 0)]
    assert power.delay_outputs(changes, rises, 1, 1000) == [(0, 0), (2000, 1), (3500, 0), (22000, 1), (27000, 0)]
    print("power: an input that changes 150 ps after a rise is kept where it is")
    changes = [(0, 0), (1150, 1), (21150, 0)]
    assert power.delay_outputs(changes, rises, 1, 1000) == changes
    print("power: the opening level stays at the window's start, a swapped pair of delays fails")
    changes = [(1001, 1), (2500, 0)]
    assert power.delay_outputs(changes, rises, 1, 1000) == [(1001, 1), (2500, 0)]
    with pytest.raises(power.PowerError, match="must exceed"):
        power.delay_outputs(changes, rises, 1000, 1)


def test_nearest_code():
    print("power: 750 lies nearest band 1, fine 2 of a small table, in either band order")
    table = {0: [700.0, 720.0, 740.0], 1: [730.0, 740.0, 749.0], 2: [760.0, 780.0, 800.0]}
    assert power.nearest_code(table, 750.0) == (1, 2)
    assert power.nearest_code(dict(reversed(list(table.items()))), 750.0) == (1, 2)
    assert power.nearest_code(table, 701.0) == (0, 0)
    with pytest.raises(power.PowerError, match="reach"):
        power.nearest_code(table, 900.0)
    with pytest.raises(power.PowerError, match="no frequency"):
        power.nearest_code({0: [700.0, float("nan")]}, 700.0)
    with pytest.raises(power.PowerError, match="empty"):
        power.nearest_code({}, 700.0)


CORE = """.subckt core ref out vdd vss
xbias ref nbias vdd vss biasdac
xring nbias out vdd vss ring
cw out vss 3f
.ends
"""


def test_split_supplies():
    print("power: two blocks each behind a meter of their own, the wire load left as it is")
    text, cells = power.split_supplies(CORE)
    assert cells == {"xbias": "biasdac", "xring": "ring"}
    lines = text.splitlines()
    assert "xbias ref nbias vdd_xbias vss biasdac" in lines
    assert "v_xbias vdd vdd_xbias 0" in lines
    assert "v_xring vdd vdd_xring 0" in lines
    assert "cw out vss 3f" in lines
    print("power: a block on no supply, one on two, an instance with parameters and no instance fail")
    with pytest.raises(power.PowerError, match="0 times"):
        power.split_supplies(CORE.replace("nbias out vdd vss", "nbias out vddx vss"))
    with pytest.raises(power.PowerError, match="2 times"):
        power.split_supplies(CORE.replace("ref nbias vdd", "vdd nbias vdd"))
    with pytest.raises(power.PowerError, match="cannot read"):
        power.split_supplies(CORE.replace("vss ring", "vss ring m=2"))
    with pytest.raises(power.PowerError, match="no instance"):
        power.split_supplies(".subckt core a vdd vss\ncw a vss 3f\n.ends\n")


def test_charging_energies():
    print("power: 10 fC into a load and back is 18 fJ from the supply, in either order")
    time, current = pulse_train(2, [10e-15, 10e-15])
    into = -current
    both = np.where(time < T_REF, into, -into)
    energies = power.charging_energies(time, both, VDD, [0.0, T_REF, 2 * T_REF])
    assert energies == pytest.approx([VDD * 10e-15, 0.0], rel=1e-3, abs=1e-20)
    energies = power.charging_energies(time, -both, VDD, [0.0, T_REF, 2 * T_REF])
    assert energies == pytest.approx([0.0, VDD * 10e-15], rel=1e-3, abs=1e-20)
    print("power: a current that rings from point to point around zero charges nothing, a nan fails")
    time = np.linspace(0.0, T_REF, 101)
    ringing = np.where(np.arange(101) % 2 == 0, 1e-3, -1e-3)
    assert power.charging_energies(time, ringing, VDD, [0.0, T_REF]) == pytest.approx([0.0], abs=1e-20)
    with pytest.raises(power.PowerError, match="not finite"):
        power.charging_energies(time, np.where(time > T_REF / 2, np.nan, ringing), VDD, [0.0, T_REF])


def test_first_rise():
    print("power: lock rising at 65001 ps after a glitch-free low, and a level that never rises")
    assert power.first_rise([(0, 0), (65001, 1), (90000, 0), (95000, 1)]) == 65001
    assert power.first_rise([(0, 1), (100, 0), (300, 1)]) == 300
    with pytest.raises(power.PowerError, match="never"):
        power.first_rise([(0, 0), (100, None)])


def test_inline_includes_puts_a_relative_include_in_place(tmp_path):
    (tmp_path / "inner.spice").write_text("xinner a vdd vss inner\n")
    top = tmp_path / "top.spice"
    top.write_text(".subckt top a vdd vss\n.include inner.spice\nxother a vdd vss other\n.ends\n")
    assert power.inline_includes(top) == ".subckt top a vdd vss\nxinner a vdd vss inner\nxother a vdd vss other\n.ends\n"


@pytest.mark.parametrize("line", [".include missing.spice", ".include a.spice b.spice"])
def test_inline_includes_refuses_a_missing_or_garbled_include(tmp_path, line):
    top = tmp_path / "top.spice"
    top.write_text(f"{line}\n")
    with pytest.raises(power.PowerError):
        power.inline_includes(top)
