"""Stock OpenROAD flow (ORFS) on the readout, and its slack and routing figures.

Run from the project root as `python3 -m kemslewmod.flow`; the flow works in SIGNOFF_DIR, or in
build/flow/ without it, and never in FLOW_HOME.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "readout"
VARIANT = "base"
CORES = 2
CORNERS = ("slow", "fast")
# The text report rounds slack to 10 ps.
REPORT_ROUNDING_NS = 0.006


class FlowError(RuntimeError):
    """The flow failed, or a report it should have written is missing or unreadable."""


def read_json(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise FlowError(f"{path}: not a metrics object")
    return data


def metric(metrics, name, source):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {name} is missing or not a number ({value!r})")
    return value


def sections(text):
    """The parts of a report_metrics report by title ('report_checks -path_delay max', ...)."""
    parts = re.split(r"^=+\n(\S+) (.+)\n-+\n", text, flags=re.MULTILINE)
    return {title.strip(): body for title, body in zip(parts[2::3], parts[3::3])}


def worst_path_slack(text, title, source):
    """Smallest slack among the paths of one section of the finish report."""
    body = sections(text).get(title)
    if body is None:
        raise FlowError(f"{source}: no section '{title}'")
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", body, re.MULTILINE)
    if not slacks:
        raise FlowError(f"{source}: section '{title}' has no slack line")
    try:
        return min(float(value) for value in slacks)
    except ValueError as error:
        raise FlowError(f"{source}: section '{title}': {error}") from error


def drc_count(text, source):
    """Violations in the detailed router's marker report, which is empty when routing is clean."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0:
        raise FlowError(f"{source}: no 'violation type' record in a report that is not empty")
    return count


def figures(work):
    """setup_slack_ns, hold_slack_ns and route_violations from a finished flow in the folder work."""
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    finish = read_json(logs / "6_report.json")
    route = read_json(logs / "5_2_route.json")
    setup = metric(finish, "finish__timing__setup__ws", logs / "6_report.json")
    hold = metric(finish, "finish__timing__hold__ws", logs / "6_report.json")
    violations = metric(route, "detailedroute__route__drc_errors", logs / "5_2_route.json")
    if violations != int(violations) or violations < 0:
        raise FlowError(f"{logs / '5_2_route.json'}: detailedroute__route__drc_errors = {violations} is not a count")

    # The metrics and the text reports must tell the same story.
    try:
        report = (reports / "6_finish.rpt").read_text()
        markers = (reports / "5_route_drc.rpt").read_text()
    except OSError as error:
        raise FlowError(str(error)) from error
    power = sections(report).get("report_power", "")
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}$", power, re.MULTILINE):
            raise FlowError(f"{reports / '6_finish.rpt'}: the {corner} corner was not loaded")
    for name, value, title in (("setup", setup, "report_checks -path_delay max"),
                               ("hold", hold, "report_checks -path_delay min")):
        printed = worst_path_slack(report, title, reports / "6_finish.rpt")
        if abs(printed - value) > REPORT_ROUNDING_NS:
            raise FlowError(f"worst {name} slack is {value:.4f} ns in the metrics and {printed:.2f} ns in 6_finish.rpt")
    listed = drc_count(markers, reports / "5_route_drc.rpt")
    if listed != violations:
        raise FlowError(f"{int(violations)} routing violations in the metrics, {listed} in 5_route_drc.rpt")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": int(violations)}


def run_flow(work, cores=CORES):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").exists():
        raise FlowError(f"no ORFS Makefile in {flow_home}")
    if work.resolve().is_relative_to(flow_home.resolve()):
        raise FlowError(f"{work} is inside FLOW_HOME")
    # Every run starts afresh, because make would keep the steps of an older RTL or configuration.
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=work, env=environment)
        except FileNotFoundError as error:
            raise FlowError("make is not installed") from error
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError(f"the flow exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
