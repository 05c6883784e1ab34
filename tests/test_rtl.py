"""Logic testbenches in Icarus."""

import subprocess
from pathlib import Path

RUNNER = Path(__file__).resolve().parent / "rtl" / "run.sh"


def test_logic_testbenches_pass():
    result = subprocess.run(["bash", str(RUNNER)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 failed" in result.stdout.splitlines()[-1]
