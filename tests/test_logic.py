"""Logic bench runner."""

import importlib.util
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parent.parent / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", RUNNER)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

CASE_LOG = """cold_calibration: calibration done in 76.16 us
FAIL cold_calibration at 77.592 us: N = 9 stored trim 25 against 19.0
case cold_calibration: 3 failures, 2496 clk_out edges, 1 oe changes, 768 injections
tb_logic.sv:301: $finish called at 82281000 (1ps)
"""


def test_case_count_is_read():
    assert logic.parse_case("cold_calibration", CASE_LOG) == 3
    assert logic.parse_case("cold_calibration", CASE_LOG.replace(": 3 failures", ": 0 failures")) == 0


@pytest.mark.parametrize("text", [
    "",
    CASE_LOG.replace("3 failures", "three failures"),
    CASE_LOG.replace("case cold_calibration:", "case cold_calib:"),
    CASE_LOG.replace("case cold_calibration: 3 failures", "case cold_calibration: 3 fail"),
    CASE_LOG + "case cold_calibration: 0 failures, 1 clk_out edges, 1 oe changes, 1 injections\n",
    "FATAL: no ring table tests/cases/nothing.txt\n" + CASE_LOG,
])
def test_garbled_case_log_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_case("cold_calibration", text)


def test_reset_count_is_read():
    assert logic.parse_reset("reset test in reset: 0 unknown outputs\nreset unknown outputs 2\n") == 2


@pytest.mark.parametrize("text", ["", "reset unknown outputs two\n", "reset unknown outputs 1\nreset unknown outputs 0\n"])
def test_garbled_reset_log_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)
