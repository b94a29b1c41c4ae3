#!/usr/bin/env python3
import json
import math
import os
import re
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lenif.measure import MeasureError

SCRIPT = "flow/run.sh"
WORK = Path("build/flow")
STAGE = Path("sky130hd/lenif_counter/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the flow takes under two minutes on two threads
TIMEOUT = 15 * 60

# a corner without a constrained path reads about 1e30
MAX_SLACK = 1e3

# the corner report carries four decimals and the flow's metrics six
AGREEMENT = 2e-4

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
DRC_ENTRY = re.compile(r"^\s*violation type:")
CORNER_LINE = re.compile(r"^(\S+) (\S+) (\S+)$")
NO_EXTRACTION = "OpenRCX is not enabled"


@dataclass(frozen=True)
class Route:
    drc: int
    antenna_nets: int

    @property
    def violations(self):
        return self.drc + self.antenna_nets


def read(path):
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    return path.read_text(errors="replace")


def tagged(text, tag, pattern, path):
    """Every line that carries tag, each read by pattern; a line it can't read fails."""
    found = []
    for line in text.splitlines():
        if tag not in line:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: unreadable line {line.strip()!r}")
        found.append(int(match.group(1)))
    return found


def route_violations(log_path, drc_path):
    """Violations left by the detailed router, and antenna nets of its final check."""
    text = read(log_path)
    done = text.rfind(ROUTE_DONE)
    if done < 0:
        raise MeasureError(f"{log_path}: detailed routing did not complete")

    counts = tagged(text[:done], "DRT-0199", ROUTE_COUNT, log_path)
    if not counts:
        raise MeasureError(f"{log_path}: no violation count from the detailed router")
    entries = sum(bool(DRC_ENTRY.match(line)) for line in read(drc_path).splitlines())
    if entries != counts[-1]:
        raise MeasureError(
            f"{drc_path} lists {entries} violations where {log_path} counts {counts[-1]}")

    antenna = tagged(text[done:], "ANT-0002", ANTENNA_NETS, log_path)
    if not antenna:
        raise MeasureError(f"{log_path}: no antenna check after detailed routing")
    return Route(counts[-1], antenna[-1])


def corner_slacks(path):
    """Worst slack of each corner and check, from the flow's own corner report."""
    found = {}
    for line in read(path).splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match or match.group(1) not in CORNERS or match.group(2) not in CHECKS:
            raise MeasureError(f"{path}: unreadable line {line.strip()!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise MeasureError(f"{path}: {corner} {check} slack is not a number: {value!r}")
        if abs(slack) > MAX_SLACK:
            raise MeasureError(f"{path}: {corner} {check} slack of {value} ns times no path")
        if (corner, check) in found:
            raise MeasureError(f"{path}: {corner} {check} is given twice")
        found[corner, check] = slack

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise MeasureError(f"{path}: no slack for {', '.join(missing)}")
    return found


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def check_metrics(slacks, path):
    """The flow's own worst slacks over all corners must agree with the corner report."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}")
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise MeasureError(f"{path}: no number under {key}")
        if abs(value - worst(slacks, check)) > AGREEMENT:
            raise MeasureError(
                f"{path}: {key} is {value:g} ns, the corner report's worst {worst(slacks, check):g} ns")


def check_extracted(report_log, spef):
    if NO_EXTRACTION in read(report_log) or not spef.is_file():
        raise MeasureError(f"the final timing has no extracted parasitics ({spef} or {report_log})")


def results(work):
    logs, reports = work / "logs" / STAGE, work / "reports" / STAGE
    route = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    check_extracted(logs / "6_report.log", work / "results" / STAGE / "6_final.spef")
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    check_metrics(slacks, logs / "6_report.json")
    return route, slacks


def stop(process):
    try:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait(timeout=30)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
    except ProcessLookupError:
        pass


def run_flow(root, log_path):
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as log:
        # the flow runs in its own session, so a time-out ends make and every tool under it
        process = subprocess.Popen(
            ["bash", str(root / SCRIPT)], cwd=root, stdout=log, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            stop(process)
            raise MeasureError(f"the flow ran past {TIMEOUT} s; see {log_path}")
        except BaseException:
            stop(process)
            raise
    if code != 0:
        raise MeasureError(f"the flow failed with exit code {code}; see {log_path}")


def report(route, slacks, stream):
    print(f"drc_violations = {route.drc}", file=stream)
    print(f"antenna_nets = {route.antenna_nets}", file=stream)
    print(f"violations = {route.violations}", file=stream)
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[corner, check]:.4f}", file=stream)
    for check in CHECKS:
        print(f"{check}_slack_ns = {worst(slacks, check):.4f}", file=stream)


def stop_on_signal(number, frame):
    raise SystemExit(128 + number)


def main():
    signal.signal(signal.SIGTERM, stop_on_signal)
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else WORK
    try:
        run_flow(root, (root / folder / "flow.log").resolve())
        route, slacks = results(root / WORK)
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    report(route, slacks, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
