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
    check_output(text, deck_path, log_path)
    return text


def check_output(text, deck_path, log_path):
    """Raise on the first ngspice line that voids a run."""
    bad = [line for line in text.splitlines() if FATAL.match(line.strip())]
    if bad:
        raise SimulationError(f"ngspice reported on {deck_path}: {bad[0].strip()} (see {log_path})")


class Session:
    """One ngspice process in pipe mode, for several analyses of one circuit with altered sources."""

    MARK = "@@molinj-done@@"

    def __init__(self, deck, workdir, name):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.deck_path = self.workdir / f"{name}.sp"
        self.log_path = self.workdir / f"{name}.log"
        self.deck_path.write_text(deck)
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.deck_path.name], cwd=self.workdir, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        )
        # a deck that fails to load must not leave its process behind
        try:
            self.command("set noaskquit")
            self.command("set num_threads=1")
        except SimulationError:
            self.close()
            raise

    def command(self, text):
        """Send one command, wait for its output and raise on any line that voids it."""
        try:
            self.process.stdin.write(f"{text}\necho {self.MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice stopped before '{text}'; see {self.log_path}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise SimulationError(f"ngspice stopped during '{text}'; see {self.log_path}")
            if line.strip() == self.MARK:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        check_output(output, self.deck_path, self.log_path)
        return output

    def cpu_seconds(self):
        """CPU seconds of the process so far, which rusage counts only once it has ended."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        rest = ""
        if self.process.poll() is None:
            try:
                rest, _ = self.process.communicate("quit\n")
            except (BrokenPipeError, ValueError):
                self.process.wait()
        self.log.write(rest or "")
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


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
