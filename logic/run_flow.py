#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "logic" / "flow" / "run.sh"
DESIGN_FOLDER = Path("sky130hd") / "pohtra_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIMEOUT_S = 1800

# OpenSTA reports a slack of 1e30 where no path is timed
LARGEST_SLACK_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}") from error


def read_slack(path):
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{path}:{number}: unparsed line '{line.strip()}'")
        key = (fields[0], fields[1])
        if key in slack:
            raise ReportError(f"{path}:{number}: {fields[1]} at {fields[0]} given twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: '{fields[2]}' is not a number") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise ReportError(f"{path}:{number}: no path timed for {fields[1]} at {fields[0]}")
        slack[key] = value

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return (min(slack[(corner, "setup")] for corner in CORNERS),
            min(slack[(corner, "hold")] for corner in CORNERS))


def count_violations(report_path, log_path):
    # each violation is a header line, then its sources and its box
    count = 0
    expected = ("violation type:",)
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if not text.startswith(expected):
            raise ReportError(f"{report_path}:{number}: unparsed line '{text}'")
        if text.startswith("violation type:"):
            count += 1
            expected = ("srcs:",)
        elif text.startswith("srcs:"):
            expected = ("bbox =",)
        else:
            expected = ("violation type:",)
    if expected != ("violation type:",):
        raise ReportError(f"{report_path}: the last violation is cut short")

    # An empty report also means that the router never wrote one, so its log must agree.
    log = read_text(log_path)
    if "Complete detail routing" not in log:
        raise ReportError(f"{log_path}: the detailed router did not complete")
    totals = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not totals:
        raise ReportError(f"{log_path}: no count of violations")
    if int(totals[-1]) != count:
        raise ReportError(f"{report_path} lists {count} violations, the router's log {totals[-1]}")
    return count


def figures(work):
    reports = work / "reports" / DESIGN_FOLDER
    logs = work / "logs" / DESIGN_FOLDER
    setup, hold = read_slack(reports / "7_slack.rpt")
    violations = count_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    return setup, hold, violations


def size_note(work):
    path = work / "logs" / DESIGN_FOLDER / "6_report.json"
    try:
        metrics = json.loads(path.read_text())
        return (f"{metrics['finish__design__instance__count__stdcell']} cells, "
                f"{metrics['finish__design__instance__area__stdcell']:.0f} um2 of cells, "
                f"die {metrics['finish__design__die__area']:.0f} um2")
    except (OSError, ValueError, KeyError, TypeError):
        return f"no cell count or area in {path}"


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow(work):
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            fail(f"${name} does not name a folder")

    log_path = work / "flow.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["sh", str(FLOW_SCRIPT), str(work)], stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"the flow ran past {TIMEOUT_S} s, log in {log_path}")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    if code != 0:
        tail = log_path.read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        fail(f"the flow exited with {code}, log in {log_path}")
    print(f"run_flow: wall {wall:.0f} s, processor {usage.ru_utime + usage.ru_stime:.0f} s, "
          f"{size_note(work)}", file=sys.stderr)


def main():
    if len(sys.argv) > 2:
        fail("usage: run_flow.py [WORK_FOLDER]")
    if len(sys.argv) == 2:
        work = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        work = ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    work = work.resolve()

    run_flow(work)
    try:
        setup, hold, violations = figures(work)
    except ReportError as error:
        fail(str(error))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
