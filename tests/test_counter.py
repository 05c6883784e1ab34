"""Counter read measurement tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from molinj import counter  # noqa: E402

VDD = 1.8
EDGE = 80e-12
CASES = Path(__file__).resolve().parent / "cases" / "counter"


def waves_for(codes, changes, stop, step=10e-12):
    """Five PWL bit waves holding each count's Gray code from its change time on."""
    time = np.arange(0.0, stop, step)
    waves = []
    for bit in range(counter.BITS):
        corners = [(0.0, 0.0)]
        level = 0.0
        for change, code in zip(changes, codes):
            target = VDD * counter.gray_encode(code)[bit]
            corners += [(change, level), (change + EDGE, target)]
            level = target
        corners.append((stop, level))
        waves.append(np.interp(time, [t for t, _ in corners], [v for _, v in corners]))
    return time, waves


def test_gray_known_answers():
    print("gray: known codes, lowest bit first")
    assert counter.gray_decode([0, 0, 0, 0, 0]) == 0
    assert counter.gray_decode([1, 0, 0, 0, 0]) == 1
    assert counter.gray_decode([1, 1, 0, 0, 0]) == 2
    assert counter.gray_decode([0, 0, 0, 1, 0]) == 15
    assert counter.gray_decode([0, 0, 0, 1, 1]) == 16
    assert counter.gray_decode([0, 0, 0, 0, 1]) == 31
    # a swapped bit order reads another count
    assert counter.gray_decode([0, 1, 0, 0, 0]) == 3
    assert counter.gray_encode(8) == [0, 0, 1, 1, 0]


def test_gray_round_trip_and_one_bit_steps():
    print("gray: every count round trips and steps by one bit")
    for value in range(32):
        assert counter.gray_decode(counter.gray_encode(value)) == value
    for value in range(31):
        one, two = counter.gray_encode(value), counter.gray_encode(value + 1)
        assert sum(a != b for a, b in zip(one, two)) == 1


def test_gray_rejects_garbled_bits():
    print("gray: bits other than 0 and 1 fail")
    with pytest.raises(ValueError):
        counter.gray_decode([0, 2, 0, 0, 0])
    with pytest.raises(ValueError):
        counter.gray_decode([])
    with pytest.raises(ValueError):
        counter.gray_encode(32)


def test_read_codes_known_answer():
    print("read: counts at the logic clock instants")
    codes = [3, 15, 16, 15, 14]
    changes = [4e-9, 24e-9, 44e-9, 64e-9, 84e-9]
    time, waves = waves_for(codes, changes, 100e-9)
    instants = [20.3e-9, 40.3e-9, 60.3e-9, 80.3e-9, 99e-9]
    assert counter.read_codes(time, waves, instants, VDD) == codes
    # a read a moment after the change still sees the old count
    assert counter.read_codes(time, waves, [24e-9 - 1e-12], VDD) == [3]


def test_read_codes_rejects_a_bit_between_levels():
    print("read: a bit caught mid-edge fails")
    time, waves = waves_for([0, 1], [1e-9, 20e-9], 40e-9)
    with pytest.raises(ValueError, match="cnt0"):
        counter.read_codes(time, waves, [20e-9 + EDGE / 2], VDD)


def test_read_codes_rejects_garbled_records():
    print("read: missing, short or broken records fail")
    time, waves = waves_for([5], [1e-9], 10e-9)
    with pytest.raises(ValueError):
        counter.read_codes(time, waves[:4], [5e-9], VDD)
    with pytest.raises(ValueError):
        counter.read_codes(time, waves, [], VDD)
    with pytest.raises(ValueError):
        counter.read_codes(time, waves, [20e-9], VDD)
    broken = [wave.copy() for wave in waves]
    broken[2][10] = np.nan
    with pytest.raises(ValueError):
        counter.read_codes(time, broken, [5e-9], VDD)
    with pytest.raises(ValueError):
        counter.read_codes(time[::-1], waves, [5e-9], VDD)


def test_settled_before_known_answer():
    print("settle: time since the last change of any bit")
    # 15 to 16 moves only bit 4; 16 to 15 moves it back
    time, waves = waves_for([0, 15, 16], [1e-9, 5e-9, 12e-9], 30e-9)
    settled = counter.settled_before(time, waves, [11e-9, 25e-9], VDD)
    assert settled[0] == pytest.approx(11e-9 - 5e-9 - EDGE / 2, abs=5e-12)
    assert settled[1] == pytest.approx(25e-9 - 12e-9 - EDGE / 2, abs=5e-12)


def test_expected_reads_known_answer():
    print("expect: each read holds the last full window")
    ends = [(5e-9, 3), (25e-9, 15), (45e-9, 16), (65e-9, 14)]
    clocks = [20.3e-9, 40.3e-9, 60.3e-9, 80.3e-9]
    assert counter.expected_reads(ends, clocks) == [None, 15, 16, 14]
    with pytest.raises(ValueError):
        counter.expected_reads([(25e-9, 15), (5e-9, 3)], clocks)
    with pytest.raises(ValueError):
        counter.expected_reads([], clocks)


def test_count_errors_both_orders():
    print("errors: wrong reads counted either way round")
    assert counter.count_errors([15, 16, 15], [None, 16, 15]) == 0
    assert counter.count_errors([15, 15, 16], [None, 16, 15]) == 2
    assert counter.count_errors([15, 14, 15], [None, 16, 15]) == 1
    with pytest.raises(ValueError):
        counter.count_errors([15, 15], [None, 15, 15])
    with pytest.raises(ValueError):
        counter.count_errors([15], [None])


def test_recorded_waves():
    print("record: a stored stretch of bench waves reads its counts")
    data = np.loadtxt(CASES / "reads_n15.dat")
    time = data[:, 0]
    waves = [data[:, bit + 1] for bit in range(counter.BITS)]
    instants = [42.3e-9, 62.3e-9, 82.3e-9]
    assert counter.read_codes(time, waves, instants, VDD) == [15, 16, 15]
    assert min(counter.settled_before(time, waves, instants, VDD)) > 10e-9
    garbled = [wave.copy() for wave in waves]
    garbled[4][np.searchsorted(time, instants[1])] = VDD / 2
    with pytest.raises(ValueError, match="cnt4"):
        counter.read_codes(time, garbled, instants, VDD)
