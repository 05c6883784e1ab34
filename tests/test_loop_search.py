"""Loop bench preset search tests."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402


class Ladder(loop.Bench):
    """The search over a made-up ladder of static points, with no deck."""

    def __init__(self, ratio, frequency):
        self.ratio = ratio
        self.f_out = ratio * loop.F_REF
        self.t_out = 1 / self.f_out
        self.f_target = self.f_out / (1 + loop.LOCK_CORRECTION * self.t_out / 10 * loop.F_REF)
        self.frequency = frequency
        self.session = None
        self.measured = []

    def scout_point(self, band, fine):
        return self.frequency(band, fine)

    def static_point(self, band, fine):
        self.measured.append((band, fine))
        return self.frequency(band, fine), [0.8, 0.8], (2.5e-9, 0.2e-9)


def ff_band_three(band, fine):
    # the scouted bands of ff, 12 % apart, and one large step between codes 58 and 59 of band 3
    base = 379.075e6 * 1.1201 ** (band - 3) * 1.0019 ** (fine - 32)
    if band == 3 and fine >= 59:
        base *= 1.0016
    return base


def test_search_brackets_a_target_inside_one_large_step():
    bench = Ladder(8, ff_band_three)
    band, word, _, free_running, _, _ = bench.search()
    code, low, high = bench.bracket
    assert band == 3
    assert low <= bench.f_target <= high
    assert code == word >> 8
    assert free_running == pytest.approx(bench.f_target, rel=2e-4)
    assert len(bench.measured) <= 4


def test_search_keeps_the_bracket_on_an_even_ladder():
    def even(band, fine):
        return 300e6 * 1.11 ** band * 1.0019 ** (fine - 32)
    bench = Ladder(15, even)
    band, word, _, _, _, _ = bench.search()
    code, low, high = bench.bracket
    assert low <= bench.f_target < high
    assert math.isclose(high / low, 1.0019, rel_tol=1e-9)
