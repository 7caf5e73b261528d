#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
STAGE = "ihp-sg13g2/adc_ctrl/base"


class FlowError(Exception):
    pass


def read_metric(path, key):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is not a number: {value!r}")
    return value


def count_drc(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def corner_slack(text):
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise FlowError(f"corner report line {number} not understood: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"corner report line {number} has no slack: {line!r}")
        if value != value or abs(value) > 1e6:
            raise FlowError(f"corner report line {number} has no finite slack: {line!r}")
        key = (fields[0], fields[1])
        if key in slack:
            raise FlowError(f"corner report names {key} twice")
        slack[key] = value
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise FlowError(f"corner report lacks {check} at {corner}")
    return slack


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def check_derate(sdc_text):
    for edge, factor in (("early", 0.95), ("late", 1.05)):
        match = re.search(rf"^set_timing_derate\s+-{edge}\s+([0-9.]+)\s*$", sdc_text, re.MULTILINE)
        if not match or abs(float(match.group(1)) - factor) > 1e-6:
            raise FlowError(f"final constraints lack the {edge} derate of {factor}")


def figures(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE

    try:
        check_derate((results / "6_final.sdc").read_text())
        slack = corner_slack((reports / "6_corner_slack.rpt").read_text())
    except OSError as error:
        raise FlowError(str(error))

    drc = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if count_drc(reports / "5_route_drc.rpt") != drc:
        raise FlowError("route DRC report and metric disagree")
    antenna = read_metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")

    values = {"drc_errors": drc, "antenna_nets": antenna, "violations": drc + antenna}
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slack[(corner, "setup")]
        values[f"hold_slack_{corner}_ns"] = slack[(corner, "hold")]
    values["setup_slack_ns"] = worst(slack, "setup")
    values["hold_slack_ns"] = worst(slack, "hold")
    return values


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("FLOW_HOME does not point at the OpenROAD flow", file=sys.stderr)
        return 1

    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (base / "flow").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "finish"]
    start = time.monotonic()
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        print(f"flow failed with exit code {result.returncode}, see {work / 'make.log'}",
              file=sys.stderr)
        return 1

    try:
        values = figures(work)
    except FlowError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:g}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
