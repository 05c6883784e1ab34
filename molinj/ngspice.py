"""ngspice runs for the benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ngspice lines that void a run
FATAL = re.compile(
    r"^(?:Error|ERROR|.*\berror\b:|.*Fatal|.*fatal error|.*doAnalyses|.*Timestep too small"
    r"|.*simulation\(s\) aborted|.*could not find a valid modelname|.*measure.*failed|.*meas.*failed"
    r"|.*Unknown subckt|.*unknown subckt|.*Unable to open input file|.*mismatched XSPICE/co-simulator)",
    re.IGNORECASE,
)
MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed something that voids it."""


def signoff_paths():
    """Return the header and netlist that the sign-off tool hands a command bench."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise SimulationError(f"{name} is not set; run the bench under signoff or set it by hand")
        path = Path(value)
        if not path.is_file():
            raise SimulationError(f"{name} names {path}, which does not exist")
        paths.append(path)
    return tuple(paths)


def work_dir(default="build/work"):
    """Return the folder a bench writes its decks and results in."""
    path = Path(os.environ.get("SIGNOFF_DIR", default))
    path.mkdir(parents=True, exist_ok=True)
    return path


def kit_cells(names):
    """Return the kit's SPICE subcircuits of the named standard cells."""
    text = KIT_CELLS.read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise SimulationError(f"kit cell {name} not found in {KIT_CELLS}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


def run(deck, workdir, name):
    """Run one deck in batch mode and return its log; raise on any failure."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=workdir, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        )
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}; see {log_path}")
    bad = [line for line in text.splitlines() if FATAL.match(line.strip())]
    if bad:
        raise SimulationError(f"ngspice reported on {deck_path}: {bad[0].strip()} (see {log_path})")
    return text


def measures(log, required=()):
    """Return the 'name = value' results in a log; raise if a required one is missing."""
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in required if name.lower() not in found]
    if missing:
        raise SimulationError(f"measures missing from the log: {', '.join(missing)}")
    return found


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of time and the given number of vectors."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"wrdata file {path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationError(f"{path} holds {data.shape} values, not {columns} vectors")
    # drop the repeated time points that ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    time = data[:, 0]
    return time, [data[:, 2 * k + 1] for k in range(columns)]
