"""FTL rest bench tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rest  # noqa: E402
from molinj import ngspice  # noqa: E402

T_REF = 20e-9
RATIO = 15


def r5_train(free_period, cycles=6, first_two=None):
    """r5 edges locked to T_REF: each cycle's first two periods take up what the free periods leave."""
    edges = []
    for cycle in range(cycles + 1):
        start = 1e-9 + cycle * T_REF
        rest_of_cycle = T_REF - (RATIO - 2) * free_period
        first = first_two if first_two is not None else rest_of_cycle / 2
        periods = [first, rest_of_cycle - first] + [free_period] * (RATIO - 2)
        edges += list(start + np.concatenate([[0.0], np.cumsum(periods[:-1])]))
    return np.array(edges)


def ref_train(cycles=6):
    return 1e-9 - 1e-12 + np.arange(cycles + 1) * T_REF


def run(word, early, margin=0.0, spur=-40.0, phase=0.0, advance=0.0, settled=20):
    return rest.Run(word, early, [0] * len(early), phase, spur, settled, margin, advance)


def test_advance_is_positive_for_a_slow_ring():
    # the ring 2 ps a period slow: 15 x (T_REF / 15 + 2 ps) - T_REF = +30 ps
    edges = r5_train(T_REF / RATIO + 2e-12)
    assert rest.injection_advance(edges, ref_train(), RATIO) == pytest.approx(30e-12, abs=1e-15)


def test_advance_is_negative_for_a_fast_ring():
    edges = r5_train(T_REF / RATIO - 1e-12, first_two=700e-12)
    assert rest.injection_advance(edges, ref_train(), RATIO) == pytest.approx(-15e-12, abs=1e-15)


def test_advance_leaves_out_cycles_with_another_count():
    edges = r5_train(T_REF / RATIO + 2e-12)
    # drop one edge of the third cycle, which then holds 14
    edges = np.delete(edges, 2 * RATIO + 5)
    assert rest.injection_advance(edges, ref_train(), RATIO) == pytest.approx(30e-12, abs=1e-15)


def test_advance_refuses_a_record_without_a_locked_cycle():
    edges = r5_train(T_REF / RATIO)[::2]
    with pytest.raises(ValueError):
        rest.injection_advance(edges, ref_train(), RATIO)


def test_advance_refuses_a_record_that_ends_at_the_last_edge():
    edges = r5_train(T_REF / RATIO)
    edges = edges[edges <= ref_train()[-1]]
    with pytest.raises(ValueError):
        rest.injection_advance(edges, ref_train(), RATIO)


def test_rest_pair_takes_the_nearest_words_on_each_side():
    runs = [run(8960, [0] * 10), run(9060, [0] * 10), run(9120, [1] * 10), run(9400, [1] * 10)]
    low, high = rest.rest_pair(runs)
    assert (low.word, high.word) == (9060, 9120)


def test_rest_pair_refuses_one_side_only():
    with pytest.raises(ngspice.SimulationError):
        rest.rest_pair([run(9000, [1] * 10), run(9100, [1] * 10)])


@pytest.mark.parametrize("spurs", [(-36.0, -34.5), (-34.5, -36.0)])
def test_rest_figures_take_the_worse_spur(spurs):
    figures = rest.rest_figures(run(9060, [0] * 10, spur=spurs[0], phase=20e-12, advance=10e-12, settled=30),
                                run(9120, [1] * 10, spur=spurs[1], phase=-4e-12, advance=-2e-12, settled=25))
    assert figures["ref_spur_dbc"] == "-34.50"
    assert figures["rest_phase_error_ps"] == "8.00"
    assert figures["rest_injection_advance_ps"] == "4.00"
    assert figures["rest_settled_cycles"] == 25


def test_next_words_stops_inside_the_bracket():
    assert rest.next_words([run(9060, [0] * 10), run(9120, [1] * 10)], 14e-12) == []


def test_next_words_bisects_a_wide_bracket():
    assert rest.next_words([run(9000, [0] * 10), run(9200, [1] * 10)], 14e-12) == [9100]


def test_next_words_aims_a_pair_at_the_instant():
    # one run 66 ps short of the instant on the first-guess slope of -80 ps a code: 0.825 codes lower
    runs = [run(9500, [1] * 10, margin=-52e-12)]
    centre = 9500 - round(66 / 80 * 256)
    assert rest.next_words(runs, 14e-12) == [centre - 32, centre + 32]


def test_next_words_takes_the_measured_slope():
    # -100 ps a code between the two runs, and the nearer 30 ps short of the instant
    runs = [run(9500, [1] * 10, margin=-116e-12), run(9244, [1] * 10, margin=-16e-12)]
    centre = 9244 - round(0.3 * 256)
    assert rest.next_words(runs, 14e-12) == [centre - 32, centre + 32]


def test_next_words_refuses_an_early_that_moved():
    with pytest.raises(ngspice.SimulationError):
        rest.next_words([run(9000, [0, 1] * 5)], 14e-12)


def test_next_words_refuses_crossed_sides():
    with pytest.raises(ngspice.SimulationError):
        rest.next_words([run(9000, [1] * 10), run(9200, [0] * 10)], 14e-12)
