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
CHECKS = ("setup", "hold")
STAGE = "sky130hd/molinj_logic/base"
# path groups of flow/molinj_logic.sdc that every check at every corner must report: the analog
# codes launched on the falling edge, go and oe, and the rest of refc's paths
GROUPS = ("analog_codes", "release", "refc")

SLACK_LINE = re.compile(r"^corner (\S+) (setup|hold) worst slack (\S+)$")
PATH_HEADER = re.compile(r"^worst (setup|hold) path at the (\S+) corner$")
VIOLATION_COUNT = re.compile(r"Number of violations = (\d+)")
PATH_SLACK = re.compile(r"^\s+(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$")
PATH_GROUP = re.compile(r"^Path Group: (\S+)$")
CPU_TIME = re.compile(r"CPU time: user (\d+\.\d+) sys (\d+\.\d+) ")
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


def parse_paths(text):
    """Every reported path of each check and corner, each with its start, end, group and slack.
    A section that is missing or empty, or a path without one of the four, fails."""
    sections = {}
    section = None
    for line in text.splitlines():
        header = PATH_HEADER.match(line.strip())
        if header:
            section = header.groups()
            if section in sections:
                raise BenchError(f"two worst {section[0]} path sections at the {section[1]} corner")
            sections[section] = []
            continue
        if section is None:
            continue
        paths = sections[section]
        if line.startswith("Startpoint:"):
            paths.append({"start": line.split(":", 1)[1].strip()})
            continue
        if not paths:
            continue
        path = paths[-1]
        group = PATH_GROUP.match(line.strip())
        slack = PATH_SLACK.match(line)
        if line.startswith("Endpoint:"):
            key, value = "end", line.split(":", 1)[1].strip()
        elif group:
            key, value = "group", group.group(1)
        elif slack:
            key, value = "slack", float(slack.group(1))
        else:
            continue
        if key in path:
            raise BenchError(f"a {section[0]} path at the {section[1]} corner has two {key} lines")
        path[key] = value
    for check in CHECKS:
        for corner in CORNERS:
            if not sections.get((check, corner)):
                raise BenchError(f"no worst {check} path at the {corner} corner")
            for path in sections[check, corner]:
                missing = [key for key in ("end", "group", "slack") if key not in path]
                if missing:
                    raise BenchError(f"the {check} path from {path['start']} at the {corner} corner"
                                     f" has no {', '.join(missing)}")
    extra = set(sections) - {(check, corner) for check in CHECKS for corner in CORNERS}
    if extra:
        raise BenchError(f"unexpected path sections {sorted(extra)}")
    return sections


def group_worst(paths, check, corner):
    """The least-slack path of each path group in one section; each group of GROUPS must be there."""
    worst = {}
    for path in paths:
        if path["group"] not in worst or path["slack"] < worst[path["group"]]["slack"]:
            worst[path["group"]] = path
    missing = [group for group in GROUPS if group not in worst]
    if missing:
        raise BenchError(f"no {check} path of the group {', '.join(missing)} at the {corner} corner")
    return worst


def worst_path(text, check, corner, slack):
    """Start and end points of the least-slack path reported for one check at one corner, which
    must repeat that corner's slack."""
    path = min(parse_paths(text)[check, corner], key=lambda item: item["slack"])
    if abs(path["slack"] - slack) > 0.006:
        raise BenchError(f"the worst {check} path at the {corner} corner has {path['slack']} ns of slack,"
                         f" the corner {slack} ns")
    return path["start"], path["end"]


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


def parse_cpu(log_texts):
    """CPU minutes of the flow's steps, from the time line each step's log ends with."""
    seconds = 0.0
    for name, text in sorted(log_texts.items()):
        lines = CPU_TIME.findall(text)
        if len(lines) != 1:
            raise BenchError(f"the flow log {name} has {len(lines)} CPU time lines, not 1")
        seconds += float(lines[0][0]) + float(lines[0][1])
    if not log_texts:
        raise BenchError("the flow left no step logs")
    return seconds / 60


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
    cpu = parse_cpu({path.name: read(path) for path in sorted(logs.glob("*.log"))})

    # log each corner, the worst path of each group and the worst paths
    paths = parse_paths(corner_text)
    for corner in CORNERS:
        say(f"{corner}: setup {slack[corner, 'setup']:+.3f} ns, hold {slack[corner, 'hold']:+.3f} ns")
        for check in CHECKS:
            worst_paths = group_worst(paths[check, corner], check, corner)
            for group in sorted(worst_paths):
                path = worst_paths[group]
                say(f"  {check} {group}: {path['slack']:+.3f} ns from {path['start']} to {path['end']}")
    figures = {}
    for check in CHECKS:
        corner, value = worst(slack, check)
        start, end = worst_path(corner_text, check, corner, value)
        say(f"worst {check} at the {corner} corner, {value:+.3f} ns, from {start} to {end}")
        figures[f"{check}_slack_ns"] = value
    figures["route_violations"] = violations
    figures["derate_pct"] = derate
    say(f"{cpu:.1f} CPU minutes in the flow's steps, from their logs")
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
    if len(sys.argv) == 1:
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
