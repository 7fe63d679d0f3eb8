#!/usr/bin/env python3
"""The test controller through the stock OpenROAD flow, sky130hd, on one core."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SOURCES = [FLOW / "config.mk", FLOW / "constraint.sdc", FLOW / "slack.tcl", ROOT / "rtl" / "test_ctrl.sv"]

# A hang guard only. The whole flow takes about two minutes.
TIMEOUT_S = 1800


class FlowError(Exception):
    pass


def call(command, log, cwd, env=None):
    try:
        with log.open("w") as handle:
            run = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                 timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} timed out after {TIMEOUT_S} s, see {log}")
    except OSError as error:
        raise FlowError(f"{command[0]} can't be started: {error}")
    if run.returncode:
        raise FlowError(f"{command[0]} failed with exit code {run.returncode}, see {log}")
    return log.read_text()


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on the path")
    return path


def route_violations(reports, route_log):
    """Violations in the router's last DRC report, which must agree with its own last count."""
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"no DRC report at {report}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the detailed route log gives no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router counts {counts[-1]} violations but its report lists {listed}")
    return listed


def antenna_violations(route_log):
    """Nets that break the antenna rule in the check after routing, the last in the log."""
    found = re.findall(r"Found (\d+) net violations", route_log)
    if not found:
        raise FlowError("the detailed route log gives no antenna check")
    return int(found[-1])


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def corner_libraries(config, pdk_root):
    """The Liberty file of each corner, as config.mk gives it to the flow."""
    text = config.read_text()
    corners = re.search(r"^export CORNERS = (.+)$", text, re.M)
    if not corners:
        raise FlowError(f"{config} sets no CORNERS")
    libraries = {}
    for corner in corners.group(1).split():
        found = re.search(rf"^export {corner.upper()}_LIB_FILES = (\S+)$", text, re.M)
        if not found:
            raise FlowError(f"{config} gives no single {corner.upper()}_LIB_FILES")
        libraries[corner] = Path(found.group(1).replace("$(PDK_ROOT)", str(pdk_root)))
        if not libraries[corner].is_file():
            raise FlowError(f"no Liberty file {libraries[corner]}")
    return libraries


def slack(run, results, library, corner):
    """Worst setup and hold slack at one corner, with only that corner's library loaded."""
    env = {**os.environ, "RESULTS": str(results), "CORNER_LIB": str(library),
           "CONSTRAINTS": str(run / "constraint.sdc")}
    text = call([tool("openroad"), "-exit", "-no_init", "-threads", "1", str(run / "slack.tcl")],
                run / f"slack_{corner}.log", run, env)
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"the {corner} timing report gives {len(found)} values of {name}")
        figures[name] = float(found[0])
        # OpenSTA gives a slack of about 1e30 s where nothing is timed.
        if not math.isfinite(figures[name]) or abs(figures[name]) > 1.0e6:
            raise FlowError(f"the {corner} timing report gives {name} = {found[0]}, so nothing was timed")
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    run = work / "flow"
    try:
        if run.exists():
            shutil.rmtree(run)
        run.mkdir(parents=True)
        for source in SOURCES:
            shutil.copy(source, run)
        libraries = corner_libraries(run / "config.mk", setting("PDK_ROOT"))

        flow_home = setting("FLOW_HOME")
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no stock flow at {flow_home}")
        call(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={run / 'config.mk'}",
              f"WORK_HOME={run}", "NUM_CORES=1", f"OPENROAD_EXE={tool('openroad')}",
              f"OPENSTA_EXE={tool('sta')}", f"YOSYS_EXE={tool('yosys')}", "finish"],
             run / "flow.log", run)

        results = run / "results" / "sky130hd" / "test_ctrl" / "base"
        reports = run / "reports" / "sky130hd" / "test_ctrl" / "base"
        logs = run / "logs" / "sky130hd" / "test_ctrl" / "base"
        for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {name}")
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"no detailed route log at {route_log}")
        route_text = route_log.read_text()
        route = route_violations(reports, route_text)
        antenna = antenna_violations(route_text)
        timing = {corner: slack(run, results, library, corner) for corner, library in libraries.items()}
    except FlowError as error:
        print(f"flow: {error}")
        return 1

    print(f"drc_violations = {route + antenna}")
    print(f"route_drc_violations = {route}")
    print(f"antenna_violations = {antenna}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {min(figures[name] for figures in timing.values()):.3f}")
        for corner, figures in timing.items():
            print(f"{name}_{corner} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
