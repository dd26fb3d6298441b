#!/usr/bin/env python3
"""Run mitvga_ctrl through the stock OpenROAD flow on sky130hd and print its slack, violations and size."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
STAGE = os.path.join("sky130hd", "mitvga_ctrl", "base")
CORES = 2
TIME_LIMIT_S = 900


class FlowError(Exception):
    pass


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} is missing or not a number in {path}")
    return value


def figures(work):
    """Read the flow's own reports under its work folder."""
    logs = os.path.join(work, "logs", STAGE)
    reports = os.path.join(work, "reports", STAGE)
    results = os.path.join(work, "results", STAGE)

    # Both corners and the derate must have been in force for the final timing.
    try:
        with open(os.path.join(logs, "6_report.log")) as handle:
            report_log = handle.read()
        with open(os.path.join(results, "6_final.sdc")) as handle:
            final_sdc = handle.read()
    except OSError as error:
        raise FlowError(f"cannot read the final timing setup: {error}")
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} \S+", report_log, re.MULTILINE):
            raise FlowError(f"the final report did not load the {corner} corner")
    if not re.search(r"^set_timing_derate -late 1\.050*$", final_sdc, re.MULTILINE):
        raise FlowError("the final constraints lack the 5 % late derate")
    if not re.search(r"^set_timing_derate -early 0\.950*$", final_sdc, re.MULTILINE):
        raise FlowError("the final constraints lack the 5 % early derate")

    finish_path = os.path.join(logs, "6_report.json")
    finish = read_json(finish_path)
    route_path = os.path.join(logs, "5_2_route.json")
    route = read_json(route_path)
    if not os.path.isfile(os.path.join(reports, "5_route_drc.rpt")):
        raise FlowError("the detailed router left no violation report")
    if number(finish, "finish__flow__errors__count", finish_path) != 0:
        raise FlowError("the flow logged errors")

    return {
        "setup_slack_ns": number(finish, "finish__timing__setup__ws", finish_path),
        "hold_slack_ns": number(finish, "finish__timing__hold__ws", finish_path),
        "route_violations": int(number(route, "detailedroute__route__drc_errors", route_path)),
        "area_um2": number(finish, "finish__design__instance__area", finish_path),
        "cell_count": int(number(finish, "finish__design__instance__count", finish_path)),
    }


def save_picture(work, path):
    from PIL import Image

    source = os.path.join(work, "reports", STAGE, "final_routing.webp.png")
    with Image.open(source) as image:
        image.thumbnail((640, 640))
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")))
    parser.add_argument("--png", help="write a small picture of the routed block here")
    args = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        print("flow: FLOW_HOME does not hold OpenROAD-flow-scripts", file=sys.stderr)
        return 1
    if not os.environ.get("PDK_ROOT"):
        print("flow: PDK_ROOT is not set", file=sys.stderr)
        return 1
    work = os.path.realpath(args.out)
    if os.path.commonpath([work, os.path.realpath(flow_home)]) == os.path.realpath(flow_home):
        print("flow: the work folder must lie outside FLOW_HOME", file=sys.stderr)
        return 1

    # fresh run
    # The stock makefile goes by time stamps, so old results in a reused
    # folder would skip steps.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    os.makedirs(work, exist_ok=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    log_path = os.path.join(work, "flow.log")
    with open(log_path, "w") as log:
        try:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIME_LIMIT_S).returncode
        except subprocess.TimeoutExpired:
            print(f"flow: stopped after {TIME_LIMIT_S} s", file=sys.stderr)
            return 1
    if status != 0:
        with open(log_path) as log:
            sys.stdout.write("".join(log.readlines()[-30:]))
        print(f"flow: make finish failed (exit {status}), see {log_path}", file=sys.stderr)
        return 1

    try:
        found = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")

    if args.png:
        save_picture(work, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
