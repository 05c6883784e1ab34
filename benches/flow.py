#!/usr/bin/env python3
"""Logic flow bench."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/run.sh"
CORNERS = ("slow", "fast")
STAGE = "sky130hd/molinj_logic/base"

SLACK_LINE = re.compile(r"^corner (\S+) (setup|hold) worst slack (\S+)$")
PATH_HEADER = re.compile(r"^worst (setup|hold) path at the (\S+) corner$")
VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)")
PATH_SLACK = re.compile(r"^\s+(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class BenchError(Exception):
    pass


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def number(text, what):
    if not NUMBER.match(text):
        raise BenchError(f"{what}: {text!r} is not a number")
    return float(text)


def parse_slack(text):
    """Setup and hold slack at each corner, in ns, from the corner report's head."""
    slack = {}
    for line in text.splitlines():
        if line.startswith("corner "):
            match = SLACK_LINE.match(line.strip())
            if not match:
                raise BenchError(f"unparsed slack line {line!r}")
            corner, check, value = match.groups()
            if (corner, check) in slack:
                raise BenchError(f"two {check} slacks at the {corner} corner")
            slack[corner, check] = number(value, f"{check} slack at {corner}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise BenchError(f"no {check} slack at the {corner} corner")
    extra = {corner for corner, _ in slack} - set(CORNERS)
    if extra:
        raise BenchError(f"unexpected corners {sorted(extra)}")
    return slack


def worst(slack, check):
    """The corner with the least slack of one check, and that slack."""
    corner = min(CORNERS, key=lambda name: slack[name, check])
    return corner, slack[corner, check]


def worst_path(text, check, corner, slack):
    """Start and end points of the least-slack path reported for one check at one corner, which
    must repeat that corner's slack."""
    section = None
    paths = []
    for line in text.splitlines():
        header = PATH_HEADER.match(line.strip())
        if header:
            section = header.groups()
            continue
        if section != (check, corner):
            continue
        if line.startswith("Startpoint:"):
            paths.append({"Startpoint": line.split(":", 1)[1].strip()})
        elif line.startswith("Endpoint:") and paths:
            paths[-1]["Endpoint"] = line.split(":", 1)[1].strip()
        else:
            match = PATH_SLACK.match(line)
            if match and paths:
                paths[-1]["slack"] = float(match.group(1))
    paths = [path for path in paths if len(path) == 3]
    if not paths:
        raise BenchError(f"no worst {check} path at the {corner} corner")
    path = min(paths, key=lambda item: item["slack"])
    if abs(path["slack"] - slack) > 0.006:
        raise BenchError(f"the worst {check} path at the {corner} corner has {path['slack']} ns of slack,"
                         f" the corner {slack} ns")
    return path["Startpoint"], path["Endpoint"]


def parse_violations(log_text, report_text):
    """Detailed-route violations: the route log's last count, which the DRC report must repeat."""
    counts = VIOLATION_COUNT.findall(log_text)
    if not counts:
        raise BenchError("the detailed-route log gives no violation count")
    if "Complete detail routing" not in log_text:
        raise BenchError("the detailed-route log does not reach the end of routing")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != final:
        raise BenchError(f"the DRC report lists {listed} violations, the route log {final}")
    return final


def parse_derate(text):
    """Least on-chip-variation derate, in percent, over cells and nets, early and late."""
    factors = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if not values:
            raise BenchError(f"unparsed derate line {line!r}")
        value = number(values[0], "derate")
        if len(values) > 1 or "-cell_check" in flags:
            continue
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        for kind in kinds:
            for side in sides:
                for path in paths:
                    factors[kind, side, path] = value
    margins = []
    for kind in ("cell", "net"):
        for side in ("early", "late"):
            for path in ("clock", "data"):
                if (kind, side, path) not in factors:
                    raise BenchError(f"no {side} derate on {kind} delays of {path} paths")
                value = factors[kind, side, path]
                margin = 1 - value if side == "early" else value - 1
                margins.append(margin * 100)
    return min(margins)


def run_flow(work):
    environment = dict(os.environ, FLOW_WORK=str(work))
    log_path = work.parent / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["bash", str(SCRIPT)], env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("flow: "):
                say(line[len("flow: "):].rstrip())
        status = process.wait()
    if status != 0:
        raise BenchError(f"the flow exited with {status}; see {log_path}")


def measure(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    corner_text = read(reports / "6_corner_slack.rpt")
    slack = parse_slack(corner_text)
    violations = parse_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    derate = parse_derate(read(reports / "6_applied.sdc"))

    # log each corner and the worst paths
    for corner in CORNERS:
        say(f"{corner}: setup {slack[corner, 'setup']:+.3f} ns, hold {slack[corner, 'hold']:+.3f} ns")
    figures = {}
    for check in ("setup", "hold"):
        corner, value = worst(slack, check)
        start, end = worst_path(corner_text, check, corner, value)
        say(f"worst {check} at the {corner} corner, {value:+.3f} ns, from {start} to {end}")
        figures[f"{check}_slack_ns"] = value
    figures["route_violations"] = violations
    figures["derate_pct"] = derate
    return figures


def main():
    # read a finished flow's work folder, as make flow leaves it, in place of a run
    if len(sys.argv) == 3 and sys.argv[1] == "--read":
        work = Path(sys.argv[2])
    elif len(sys.argv) == 1:
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow_bench") / "flow"
        work.parent.mkdir(parents=True, exist_ok=True)
    else:
        print("usage: flow.py [--read WORK]", file=sys.stderr)
        return 2
    start = time.monotonic()
    try:
        if len(sys.argv) == 1:
            run_flow(work)
        figures = measure(work)
    except (BenchError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{(time.monotonic() - start) / 60:.1f} wall minutes, "
        f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU minutes")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
