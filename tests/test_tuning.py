"""Tuning figure tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from molinj import tuning  # noqa: E402


def settling_edges(period, count, excess, ratio, start=1e-9):
    """Rising edges of a ring whose period starts excess long and settles by ratio a cycle."""
    periods = period * (1 + excess * ratio ** np.arange(count))
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_steady_ring_reads_its_frequency():
    edges = settling_edges(1e-9, 20, 0.0, 0.5)
    frequency, drift = tuning.ring_frequency(edges, 0.5e-9, 4, 8)
    assert frequency == pytest.approx(1e9, rel=1e-12)
    assert drift == pytest.approx(0.0, abs=1e-12)


def test_edges_before_start_are_left_out():
    early = np.array([0.1e-9, 0.3e-9])
    edges = np.concatenate((early, settling_edges(2e-9, 20, 0.0, 0.5, start=1e-9)))
    frequency, _ = tuning.ring_frequency(edges, 0.5e-9, 0, 8)
    assert frequency == pytest.approx(0.5e9, rel=1e-12)


def test_settling_ring_shows_its_drift():
    edges = settling_edges(1e-9, 20, 0.01, 0.7)
    _, drift = tuning.ring_frequency(edges, 0.5e-9, 0, 8)
    # halves of 4 periods each: mean excess 0.01 * (1 + .7 + .49 + .343) / 4 against the next four
    first = 0.01 * sum(0.7 ** k for k in range(4)) / 4
    second = 0.01 * sum(0.7 ** k for k in range(4, 8)) / 4
    assert drift == pytest.approx((first - second) / (1 + (first + second) / 2), rel=1e-6)


def test_short_record_is_refused():
    edges = settling_edges(1e-9, 8, 0.0, 0.5)
    with pytest.raises(ValueError, match="edges after"):
        tuning.ring_frequency(edges, 0.5e-9, 4, 8)


@pytest.mark.parametrize("count", [1, 7])
def test_window_needs_two_even_halves(count):
    with pytest.raises(ValueError, match="two halves"):
        tuning.ring_frequency(settling_edges(1e-9, 20, 0.0, 0.5), 0.5e-9, 0, count)


def geometric_table(bands, bottom, step, span):
    return {(band, fine): bottom * step ** band * (span if fine == 63 else 1.0)
            for band in range(bands) for fine in (0, 63)}


def test_band_figures_of_a_geometric_ladder():
    table = geometric_table(16, 350e6, 1.09, 1.09 ** 1.25)
    low, high, overlaps = tuning.band_figures(table, list(range(16)), 0, 63)
    assert low == pytest.approx(350e6)
    assert high == pytest.approx(350e6 * 1.09 ** 16.25)
    # overlap 1.09^1.25 - 1.09 over 1.09^1.25 - 1 of the lower band's span, at every band
    expected = (1.09 ** 1.25 - 1.09) / (1.09 ** 1.25 - 1) * 100
    assert overlaps == pytest.approx([expected] * 15)


def test_gap_reads_as_negative_overlap():
    table = geometric_table(2, 400e6, 1.2, 1.1)
    _, _, overlaps = tuning.band_figures(table, [0, 1], 0, 63)
    assert overlaps[0] == pytest.approx((1.1 - 1.2) / 0.1 * 100)


def test_band_without_span_is_refused():
    table = geometric_table(2, 400e6, 1.09, 1.0)
    with pytest.raises(ValueError, match="span"):
        tuning.band_figures(table, [0, 1], 0, 63)


def test_lsb_share_is_the_geometric_step():
    assert tuning.lsb_share(400e6, 400e6 * 1.0017 ** 63, 63) == pytest.approx(0.0017)


def test_band_near_picks_the_span_centred_nearest():
    table = geometric_table(16, 350e6, 1.09, 1.09 ** 1.25)
    band = tuning.band_near(table, list(range(16)), 0, 63, 750e6)
    centres = {b: np.sqrt(table[b, 0] * table[b, 63]) for b in range(16)
               if table[b, 0] <= 750e6 <= table[b, 63]}
    assert band == min(centres, key=lambda b: abs(np.log(750e6 / centres[b])))


def test_band_near_refuses_an_uncovered_frequency():
    with pytest.raises(ValueError, match="no band"):
        tuning.band_near(geometric_table(4, 500e6, 1.09, 1.12), list(range(4)), 0, 63, 400e6)


def test_dither_error_in_codes():
    assert tuning.dither_error(1.00, 1.02, 1.01) == pytest.approx(0.0)
    assert tuning.dither_error(1.00, 1.02, 1.012) == pytest.approx(0.1)
    assert tuning.dither_error(1.00, 1.02, 1.0) == pytest.approx(-0.5)


def test_dither_error_of_a_falling_level():
    # a diode voltage falls as the code rises; half a code toward the upper level reads +0.5
    assert tuning.dither_error(0.85, 0.84, 0.84) == pytest.approx(0.5)
    assert tuning.dither_error(0.85, 0.84, 0.849) == pytest.approx(-0.4)


def test_dither_error_needs_two_levels():
    with pytest.raises(ValueError, match="one level"):
        tuning.dither_error(1.0, 1.0, 1.0)
