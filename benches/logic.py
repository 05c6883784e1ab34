#!/usr/bin/env python3
"""Logic bench."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/logic"
CASES_DIR = ROOT / "tests/cases"
INJECTION = CASES_DIR / "logic_injection_tt_25C_1v80.txt"
RING = {
    "ring": CASES_DIR / "logic_fine_tt_25C_1v80.txt",
    "ladder": CASES_DIR / "logic_ring_ladder.txt",
}

# case, ring table
CASES = [
    ("cold_calibration", "ring"),
    ("cold_calibration", "ladder"),
    ("ratio_steps_up", "ring"),
    ("ratio_steps_down", "ring"),
    ("ratio_steps_up", "ladder"),
    ("ratio_steps_down", "ladder"),
    ("standby_wake", "ring"),
    ("standby_refresh", "ladder"),
    ("band_step", "ladder"),
    ("lost_lock", "ring"),
    ("lost_lock", "ladder"),
    ("lost_lock_park", "ladder"),
    ("cal_fails", "ring"),
    ("bad_ratio", "ladder"),
    ("reset_in_lock", "ring"),
    ("standby_calibrating", "ladder"),
    ("registers", "ring"),
    ("short_relock_slip", "ring"),
    ("recover_align_off", "ring"),
    ("trim_end_stop", "ring"),
    ("short_count_slip", "ring"),
    ("calibration_drift", "ring"),
]

CASE_LINE = re.compile(r"^case (\w+): (\d+) failures, (\d+) clk_out edges, (\d+) oe changes, (\d+) injections$")
RESET_LINE = re.compile(r"^reset unknown outputs (\d+)$")


class BenchError(Exception):
    pass


def say(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def parse_case(name, text):
    """Failures of one case from its log; a missing or garbled count is an error."""
    if re.search(r"^(FATAL|ERROR)", text, re.MULTILINE):
        raise BenchError(f"{name}: the simulation stopped ({text.strip().splitlines()[-1]})")
    found = [CASE_LINE.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1 or found[0].group(1) != name:
        raise BenchError(f"{name}: no count line")
    return int(found[0].group(2))


def parse_reset(text):
    found = [RESET_LINE.match(line) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError("reset test: no count line")
    return int(found[0].group(1))


def compile_bench(top, sources, output):
    command = ["iverilog", "-g2012", "-I", str(BENCH), "-o", str(output), "-s", top, *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}: {result.stderr.strip()}")


def simulate(vvp, arguments, log):
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}; see {log}")
    return result.stdout


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    for path in [INJECTION, *RING.values()]:
        if not path.is_file():
            raise BenchError(f"{path} is missing; run scripts/logic_model_table.py --fine-dac")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))

    # compile
    say("compiling the bench and the reset test")
    compile_bench("tb_logic", [*rtl, BENCH / "analog_core.sv", BENCH / "tb_logic.sv"], work / "tb_logic.vvp")
    compile_bench("tb_reset", [*rtl, BENCH / "tb_reset.sv"], work / "tb_reset.vvp")

    # reset test
    reset_text = simulate(work / "tb_reset.vvp", [], work / "reset.log")
    unknown = parse_reset(reset_text)
    say(f"reset test: {unknown} unknown outputs")

    # cases, one process at a time
    failures = 0
    for index, (name, ring) in enumerate(CASES, start=1):
        start = time.monotonic()
        arguments = [f"+case={name}", f"+ring_table={RING[ring]}", f"+injection_table={INJECTION}", f"+seed={index}"]
        text = simulate(work / "tb_logic.vvp", arguments, work / f"{name}_{ring}.log")
        count = parse_case(name, text)
        failures += count
        say(f"case {index}/{len(CASES)} {name} on the {ring} table: {count} failures"
            f" ({time.monotonic() - start:.1f} s)")
        for line in text.splitlines():
            if line.startswith("FAIL"):
                say(f"  {line}")
    return failures, len(CASES), unknown


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    try:
        failures, cases, unknown = run(work)
    except (BenchError, OSError) as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
