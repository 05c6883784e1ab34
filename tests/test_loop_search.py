"""Loop bench tests: the codes' start, the drift refusal and the trim's end stops."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402


def codes(start, settled):
    return loop.Codes(None, 12, 8000, 20, "test", (0.8, 0.79), start, settled)


def test_the_offset_puts_the_first_cycle_on_the_lock_point():
    # later reference edges move the first cycle's phase earlier by as much
    assert codes(40e-12, -15e-12).offset == pytest.approx(55e-12)
    assert codes(-30e-12, -30e-12).offset == 0


def phases_with_drift(drift):
    phases = [0.0] * 20
    phases[loop.STEP_CYCLE - 2] = drift
    return phases


@pytest.mark.parametrize("drift", [0.0, 9.9e-12, -9.9e-12])
def test_a_run_that_holds_its_lock_point_is_compared(drift):
    measured = loop.pre_step_drift(phases_with_drift(drift))
    assert measured == pytest.approx(drift)
    assert loop.drift_refusal(measured) is None


@pytest.mark.parametrize("drift", [10e-12, -10e-12, 50.3e-12, math.nan])
def test_a_run_that_drifts_before_the_step_is_refused(drift):
    reason = loop.drift_refusal(loop.pre_step_drift(phases_with_drift(drift)))
    assert reason


@pytest.mark.parametrize("trim, end", [(0, True), (63, True), (1, False), (31, False), (32, False), (62, False)])
def test_the_trim_end_stops_are_reported(trim, end):
    assert (loop.trim_end(trim) is not None) == end
