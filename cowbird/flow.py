# ------------------------------------------------------------------------
# flow.py
# OpenROAD flow run of the control logic
# ------------------------------------------------------------------------

import functools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from cowbird import command

CONFIG    = Path(__file__).resolve().parent.parent / "flow" / "config.mk"
DESIGN    = "cowbird_control"
PLATFORM  = "sky130hd"
CORNERS   = ("slow", "fast")
PERIOD_NS = 976562.5

SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY  = "finish__timing__hold__ws"
DRC_KEY   = "detailedroute__route__drc_errors"

SECTION     = re.compile(r"^finish report_checks -path_delay (min|max)$")
CORNER_LINE = re.compile(r"^Corner:\s*(\S+)\s*$")
SLACK_LINE  = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
ANTENNA     = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")


class FlowError(RuntimeError):
    """The flow could not produce a trustworthy figure."""


# ---------------------------------------------------------------- report reading

def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} reads {text!r}")
    return value


def read_metrics(text, keys, source):
    """The named numbers of one of the flow's JSON metric files."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{source} holds no metrics")
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{source} has no {key}")
        if isinstance(metrics[key], bool):
            raise FlowError(f"{key} in {source} reads {metrics[key]!r}")
        values[key] = number(metrics[key], f"{key} in {source}")
    return values


def read_worst_paths(text):
    """Corner and slack of each worst path in the final timing report.

    Returns {"max": [...], "min": [...]} of (corner, slack) pairs, from the
    report_checks sections of both path delays.
    """
    paths = {"max": [], "min": []}
    kind = None
    corner = None
    for line in text.splitlines():
        if line.startswith("=" * 10):
            kind, corner = None, None
            continue
        section = SECTION.match(line.strip())
        if section:
            kind = section.group(1)
            continue
        if kind is None:
            continue
        if line.startswith("Startpoint:"):
            if corner is not None:
                raise FlowError(f"a {kind} path names a corner but no slack")
            corner = ""
            continue
        found = CORNER_LINE.match(line)
        if found:
            if corner != "":
                raise FlowError(f"a {kind} path names a corner outside a path")
            if found.group(1) not in CORNERS:
                raise FlowError(f"a {kind} path is timed at unknown corner {found.group(1)}")
            corner = found.group(1)
            continue
        found = SLACK_LINE.match(line)
        if found:
            if not corner:
                raise FlowError(f"a {kind} path gives a slack but no corner")
            paths[kind].append((corner, number(found.group(1), f"{kind} path slack")))
            corner = None
    if kind is not None and corner is not None:
        raise FlowError(f"the report ends inside a {kind} path")
    for kind in ("max", "min"):
        if not paths[kind]:
            raise FlowError(f"the final report holds no {kind} path")
    return paths


def worst(metric, paths, what):
    """The smaller of the metric and the report's slacks, with the corner of
    the worst reported path."""
    corner, slack = min(paths, key=lambda path: path[1])
    for value in (metric, slack):
        if abs(value) >= PERIOD_NS:
            raise FlowError(f"{what} slack of {value:g} ns exceeds the clock period, "
                            "so nothing was timed")
    return min(metric, slack), corner


def read_antenna_count(log):
    """Net antenna violations from the route log's last antenna check."""
    counts = ANTENNA.findall(log)
    if not counts:
        raise FlowError("the route log gives no antenna count")
    count = number(counts[-1], "antenna count")
    if count < 0 or count != int(count):
        raise FlowError(f"antenna count reads {counts[-1]}")
    return int(count)


def read_file(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_results(work):
    logs    = Path(work) / "logs" / PLATFORM / DESIGN / "base"
    reports = Path(work) / "reports" / PLATFORM / DESIGN / "base"

    timing = read_metrics(read_file(logs / "6_report.json"), [SETUP_KEY, HOLD_KEY], "6_report.json")
    route  = read_metrics(read_file(logs / "5_2_route.json"), [DRC_KEY], "5_2_route.json")
    paths  = read_worst_paths(read_file(reports / "6_finish.rpt"))

    setup, setup_corner = worst(timing[SETUP_KEY], paths["max"], "setup")
    hold, hold_corner   = worst(timing[HOLD_KEY], paths["min"], "hold")
    drc = route[DRC_KEY]
    if drc < 0 or drc != int(drc):
        raise FlowError(f"{DRC_KEY} reads {drc:g}")
    antennas = read_antenna_count(read_file(logs / "5_2_route.log"))
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns":  hold,
        "violations":     int(drc) + antennas,
        "setup_corner":   setup_corner,
        "hold_corner":    hold_corner,
        "drc_errors":     int(drc),
        "antennas":       antennas,
    }


# ---------------------------------------------------------------- flow

environment = functools.partial(command.environment, error=FlowError)


def run_flow(work, flow_home):
    # make runs in the run folder rather than with -C $FLOW_HOME, because the
    # final report's extraction writes a scratch file (DESIGN.totCap) into
    # the working folder, and the flow's own tree must stay untouched.
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    # Yosys's abc hangs under a long TMPDIR, so it gets a short one of its own
    scratch = tempfile.mkdtemp(prefix="flow", dir="/tmp")
    try:
        with open(Path(work) / "flow.log", "w") as log:
            result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, TMPDIR=scratch))
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see flow.log")


def run():
    work      = environment("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    environment("PDK_ROOT")
    if not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no flow Makefile under {flow_home}")

    start = time.monotonic()
    run_flow(work, flow_home)
    usage = os.times()
    figures = read_results(work)

    print(f"flow took {time.monotonic() - start:.0f} s, "
          f"{usage.children_user + usage.children_system:.0f} s of CPU")
    print(f"worst setup path at the {figures['setup_corner']} corner, "
          f"worst hold path at the {figures['hold_corner']} corner")
    print(f"{figures['drc_errors']} routing DRC errors and {figures['antennas']} "
          f"antenna violations")
    return [(name, figures[name]) for name in ("setup_slack_ns", "hold_slack_ns", "violations")]


def main():
    return command.main("flow", run, (FlowError, OSError))


if __name__ == "__main__":
    sys.exit(main())
