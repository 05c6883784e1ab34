"""Transient event bench measurement tests."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import transient_events as events  # noqa: E402
from molinj import ngspice  # noqa: E402

T_REF = events.T_REF
START = 1e-6


def record(phases, ratio=15, slip=None):
    """Reference edges and clk_out edges whose aligned edge in cycle k sits phases[k] after its reference."""
    ref_edges = START + 10e-9 + T_REF * np.arange(len(phases) + 1)
    phases = list(phases) + [phases[-1]]
    out = []
    for k in range(len(phases) - 1):
        count = ratio - 1 if k == slip else ratio
        period = (T_REF + phases[k + 1] - phases[k]) / count
        out += [ref_edges[k] + phases[k] + j * period for j in range(count)]
    out.append(ref_edges[-1] + phases[-1])
    return ref_edges, np.array(out)


def decaying(amplitude, settled=0.0, cycles=30):
    return [settled + amplitude * 0.5 ** k for k in range(cycles)]


def test_settling_time_follows_the_decay():
    ref_edges, out_edges = record(decaying(360e-12))
    taken, phase = events.settling(ref_edges, out_edges, START, 15)
    # 45 ps at cycle 3, 90 ps at cycle 2
    assert taken == pytest.approx(10e-9 + 3 * T_REF)
    assert phase == pytest.approx(0.0, abs=1e-12)


def test_settling_time_of_a_larger_start_comes_a_cycle_later():
    # 40 ps at cycle 4, 80 ps at cycle 3
    ref_edges, out_edges = record(decaying(640e-12))
    taken, _ = events.settling(ref_edges, out_edges, START, 15)
    assert taken == pytest.approx(10e-9 + 4 * T_REF)


@pytest.mark.parametrize("settled", [30e-12, -30e-12])
def test_settled_phase_keeps_its_sign(settled):
    ref_edges, out_edges = record(decaying(360e-12, settled))
    _, phase = events.settling(ref_edges, out_edges, START, 15)
    assert phase == pytest.approx(settled, abs=1e-12)


def test_a_slip_after_the_decay_delays_the_settling():
    ref_edges, out_edges = record(decaying(360e-12), slip=8)
    taken, _ = events.settling(ref_edges, out_edges, START, 15)
    assert taken == pytest.approx(10e-9 + 9 * T_REF)


def test_a_phase_still_moving_has_no_settling_time():
    phases = [k * 20e-12 for k in range(30)]
    ref_edges, out_edges = record(phases)
    taken, _ = events.settling(ref_edges, out_edges, START, 15)
    assert taken is None


def test_a_short_record_fails():
    ref_edges, out_edges = record(decaying(360e-12, cycles=6))
    with pytest.raises(ValueError):
        events.settling(ref_edges, out_edges, START, 15)


@pytest.mark.parametrize("lock_after, expected", [(6.5, 7), (2.0, 4)])
def test_event_takes_the_later_of_lock_and_settling(lock_after, expected):
    # the phase settles 3.5 cycles after the start
    ref_edges, out_edges = record(decaying(360e-12))
    lock = [(START + lock_after * T_REF, 1)]
    figures = events.event_figures(ref_edges, out_edges, lock, START, ref_edges[-1], 15)
    assert figures["settle_cycles"] == pytest.approx(3.5)
    assert figures["lock_cycles"] == pytest.approx(lock_after)
    assert figures["cycles"] == expected


def test_event_without_lock_has_no_figure():
    ref_edges, out_edges = record(decaying(360e-12))
    lock = [(START - T_REF, 1), (START + T_REF, 0)]
    figures = events.event_figures(ref_edges, out_edges, lock, START, ref_edges[-1], 15)
    assert figures["lock_cycles"] is None
    assert figures["cycles"] is None


def test_event_counts_the_last_rise_of_lock():
    ref_edges, out_edges = record(decaying(360e-12))
    lock = [(START + 2 * T_REF, 1), (START + 3 * T_REF, 0), (START + 9 * T_REF, 1)]
    figures = events.event_figures(ref_edges, out_edges, lock, START, ref_edges[-1], 15)
    assert figures["lock_cycles"] == pytest.approx(9.0)
    assert figures["cycles"] == 9


def test_change_time_finds_the_first_change_after():
    changes = [(1e-6, 1), (2e-6, 0), (3e-6, 1)]
    assert events.change_time(changes, 1, 1.5e-6) == 3e-6
    assert events.change_time(changes, 0) == 2e-6
    with pytest.raises(ValueError):
        events.change_time(changes, 0, 2.5e-6)


PRESETS = "\n".join(["preset_band = 9", "preset_word = 49.5000", "preset_dly = 14", "fine_lsb_pct = 0.1900",
                     "preset_detuning_pct = -0.05"])


def test_presets_are_read():
    presets = events.read_presets("loop: running static\n" + PRESETS)
    assert presets == {"band": 9, "word": 49.5, "dly": 14, "lsb": pytest.approx(0.0019)}


@pytest.mark.parametrize("text", [
    PRESETS.replace("preset_dly = 14", ""),
    PRESETS.replace("49.5000", "49.5x"),
    PRESETS.replace("preset_band = 9", "preset_band = 16"),
    PRESETS.replace("preset_dly = 14", "preset_dly = 14.5"),
    PRESETS.replace("0.1900", "0"),
    "",
])
def test_missing_or_garbled_presets_fail(text):
    with pytest.raises(ValueError):
        events.read_presets(text)


def test_table_entry_from_presets():
    entry = events.table_entry({"band": 9, "word": 49.5, "dly": 14, "lsb": 0.0019})
    assert (entry.band, entry.word, entry.dly) == (9, 12672, 14)
    # a band step of 11 % is about 55 codes of 0.19 %
    assert entry.step_up == entry.step_down == round(256 * math.log(1.11) / math.log(1.0019))
    assert 54 * 256 < entry.step_up < 56 * 256
    doubled = events.table_entry({"band": 9, "word": 49.5, "dly": 14, "lsb": 0.0038})
    assert doubled.step_up == pytest.approx(entry.step_up / 2, rel=0.01)


def test_a_run_that_ends_on_done_drops_only_the_pause_lines():
    text = "1 : condition met: stop when v(done) > 0.9\ndoAnalyses: pause requested\n\ntran simulation interrupted\n"
    ended, kept = events.stopped_cleanly(text)
    assert ended
    ngspice.check_output(kept, "deck", "log")


def test_a_pause_without_done_still_voids_the_run():
    text = "doAnalyses: pause requested\n"
    ended, kept = events.stopped_cleanly(text)
    assert not ended
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_output(kept, "deck", "log")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_wrapper_compiles(tmp_path):
    sources = [str(events.WRAPPER)] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-s", "event_logic", "-o", str(tmp_path / "logic.vvp"),
                             "-Pevent_logic.SCENARIO=1", *sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_held_codes_are_the_first_entry_rounded():
    from types import SimpleNamespace
    entries = {k: events.model.TableEntry(12, 9393, 27, 1, 1) for k in range(8)}
    entries[0] = events.model.TableEntry(7, 3779, 31, 1, 1)
    bench = SimpleNamespace(entries=entries, first_ratio=8)
    levels = events.EventBench.held_codes(bench)
    # band 7, word 14.76 rounds to fine 15
    assert [levels[f"band{k}"] for k in range(4)] == [1, 1, 1, 0]
    assert [levels[f"fine{k}"] for k in range(6)] == [1, 1, 1, 1, 0, 0]
    assert levels["low"] == 0
    bench.first_ratio = 15
    levels = events.EventBench.held_codes(bench)
    # band 12, word 36.69 rounds to fine 37
    assert [levels[f"band{k}"] for k in range(4)] == [0, 0, 1, 1]
    assert [levels[f"fine{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 1]
