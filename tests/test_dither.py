"""Dither bench tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dither  # noqa: E402
from molinj import ngspice  # noqa: E402

RTL_BENCH = """`timescale 1ps/1ps
module tb_dither_codes;
  logic refc = 1'b0;
  logic rst_n = 1'b1;
  logic [5:0] fine;
  dsm #(.PRESET_WORD(14'd{word})) modulator (.refc(refc), .rst_n(rst_n), .word(14'd{word}), .fine(fine));
  always #10000 refc = ~refc;
  initial begin
    #1000 rst_n = 1'b0;
    #4000 rst_n = 1'b1;
    repeat ({cycles}) begin
      $display("code %0d", fine);
      @(posedge refc);
      #1;
    end
    $finish;
  end
endmodule
"""


def rtl_codes(word, cycles, folder):
    bench = folder / "tb_dither_codes.sv"
    bench.write_text(RTL_BENCH.format(word=word, cycles=cycles))
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), "-s", "tb_dither_codes",
                    str(ROOT / "rtl/dsm.sv"), str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], check=True, capture_output=True, text=True)
    return [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("code ")]


@pytest.mark.parametrize("word", [32 * 256 + 182, 31 * 256 + 74, 15 * 256 + 74, 62 * 256 + 100, 40 * 256])
def test_modulator_codes_match_the_rtl(word, tmp_path):
    expected = rtl_codes(word, 80, tmp_path)
    assert len(expected) == 80
    assert dither.modulator_codes(word, 80) == expected


def test_modulator_mean_is_the_word():
    codes = dither.modulator_codes(32 * 256 + 182, 2560)
    assert np.mean(codes) == pytest.approx(32 + 182 / 256, abs=2e-3)
    assert (min(codes), max(codes)) == (31, 34)


def test_carry_words_sit_either_side_of_the_carry():
    low, high = dither.carry_words(31)
    assert (low, high) == (31 * 256 + 182, 32 * 256 + 182)
    below = dither.modulator_codes(low, dither.DITHER_CYCLES)
    above = dither.modulator_codes(high, dither.DITHER_CYCLES)
    assert [code + 1 for code in below] == above
    assert [k for k, code in enumerate(above) if code == 31] == [9, 47]


def test_modulator_rejects_a_wide_word():
    with pytest.raises(ValueError):
        dither.modulator_codes(1 << 14, 4)


def test_worst_keeps_the_sign_in_either_order():
    assert dither.worst([0.1, -0.4]) == -0.4
    assert dither.worst([-0.4, 0.1]) == -0.4
    assert dither.worst([0.3, -0.2]) == 0.3
    assert dither.worst([-0.2, 0.3]) == 0.3
    with pytest.raises(ValueError):
        dither.worst([])


def test_step_errors_find_a_short_step_anywhere():
    levels = np.arange(64) * 2.0
    levels[40:] -= 1.2
    errors = dither.step_errors(levels)
    assert np.argmax(np.abs(errors)) == 39
    assert errors[39] == pytest.approx(-0.6, abs=0.05)
    levels = np.arange(64) * 2.0
    levels[3:] += 1.2
    errors = dither.step_errors(levels)
    assert np.argmax(np.abs(errors)) == 2
    assert errors[2] == pytest.approx(0.6, abs=0.05)


def test_step_errors_reject_a_flat_or_broken_sweep():
    with pytest.raises(ValueError):
        dither.step_errors(np.ones(64))
    with pytest.raises(ValueError):
        dither.step_errors([1.0, np.nan, 3.0])


def falling_levels(codes, step=-1e-3):
    return {code: 0.9 + step * (code - 30) for code in range(25, 40)}


POLES = (180e-9, 8e-9)


def synthetic_trace(codes, levels, poles, bump=0.0, bump_cycle=20, shift=0.0, start=None):
    grid = np.arange(0.0, dither.CODE_START + len(codes) * dither.T_REF, dither.GRID)
    trace = dither.ideal_response(grid, codes, levels, poles, shift, start)
    begin = dither.CODE_START + bump_cycle * dither.T_REF
    after = grid >= begin
    trace[after] += bump * np.exp(-(grid[after] - begin) / poles[0])
    return grid, trace


def test_a_code_holds_until_its_edge():
    levels = {0: 0.0, 1: 1.0}
    grid = np.arange(0.0, dither.CODE_START + 2 * dither.T_REF, dither.GRID)
    response = dither.ideal_response(grid, [0, 1], levels, (1e-12, 1e-12), start=0.0)
    edge = dither.CODE_START + dither.T_REF
    assert np.all(response[grid < edge - dither.GRID / 2] == pytest.approx(0.0, abs=1e-9))
    assert np.all(response[grid > edge + 1.5 * dither.GRID] == pytest.approx(1.0, abs=1e-6))


@pytest.mark.parametrize("poles", [(180e-9, 8e-9), (90e-9, 3e-9)])
def test_poles_come_back_from_a_step(poles):
    codes = [0] + [1] * (dither.STEP_CYCLES - 1)
    levels = {0: 0.85, 1: 0.848}
    time, trace = synthetic_trace(codes, levels, poles, start=0.85)
    slow, fast = dither.fit_poles(time, trace, 0.85, 0.848, dither.STEP_CYCLES)
    assert slow == pytest.approx(poles[0], rel=0.02)
    assert fast == pytest.approx(poles[1], rel=0.1)


def test_a_step_of_no_height_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        dither.fit_poles(time, np.full(100, 0.85), 0.85, 0.85, dither.STEP_CYCLES)


def test_an_ideal_trace_reads_no_error():
    codes = dither.modulator_codes(32 * 256 + 182, dither.DITHER_CYCLES)
    levels = falling_levels(codes)
    time, trace = synthetic_trace(codes, levels, POLES)
    excursion, mean = dither.dither_figures(time, trace, codes, levels, POLES)
    assert abs(excursion) < 1e-6 and abs(mean) < 1e-6


def test_a_high_pfinef_reads_fewer_codes():
    codes = dither.modulator_codes(32 * 256 + 182, dither.DITHER_CYCLES)
    levels = falling_levels(codes)
    # 0.5 mV high on a falling 1 mV step is half a code too few, less the part of it the mean takes
    time, trace = synthetic_trace(codes, levels, POLES, bump=0.5e-3, bump_cycle=30)
    excursion, mean = dither.dither_figures(time, trace, codes, levels, POLES)
    assert excursion == pytest.approx(-0.45, abs=0.06)
    assert -0.12 < mean < 0
    time, trace = synthetic_trace(codes, levels, POLES, shift=-0.2e-3)
    excursion, mean = dither.dither_figures(time, trace, codes, levels, POLES)
    assert mean == pytest.approx(0.2, abs=1e-3)
    assert abs(excursion) < 1e-3


def test_a_short_record_or_a_missing_level_fails():
    codes = dither.modulator_codes(32 * 256 + 182, dither.DITHER_CYCLES)
    levels = falling_levels(codes)
    time, trace = synthetic_trace(codes, levels, POLES)
    half = len(time) // 2
    with pytest.raises(ngspice.SimulationError):
        dither.dither_figures(time[:half], trace[:half], codes, levels, POLES)
    del levels[31]
    with pytest.raises(ValueError):
        dither.dither_figures(time, trace, codes, levels, POLES)


def test_static_levels_must_be_monotonic():
    with pytest.raises(ValueError):
        dither.mean_step({30: 0.90, 31: 0.901, 32: 0.898})
    with pytest.raises(ValueError):
        dither.mean_step({30: 0.90, 31: 0.90})
    assert dither.mean_step({30: 0.90, 32: 0.898}) == pytest.approx(-1e-3)
