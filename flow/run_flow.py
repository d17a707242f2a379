#!/usr/bin/env python3
"""Runs the self-test logic through the stock ORFS flow on sky130hd and prints its violations and worst slacks."""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "selftest"
CORES = 2


class FlowError(Exception):
    pass


def metric(path, key):
    try:
        value = json.loads(path.read_text())[key]
    except FileNotFoundError:
        raise FlowError(f"{path} missing") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    except KeyError:
        raise FlowError(f"{path}: no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}")
    return value


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    drc = metric(metrics, "detailedroute__route__drc_errors")
    antenna = metric(metrics, "detailedroute__antenna__violating__nets")
    return int(drc) + int(antenna)


def worst_slacks(logs, results):
    # both corners loaded in the final session
    log = (logs / "6_report.log").read_text()
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} ", log, re.MULTILINE):
            raise FlowError(f"6_report.log: no Liberty read for the {corner} corner")

    # write_sdc folds equal cell and net derates into one line without type flags
    sdc = (results / "6_final.sdc").read_text()
    derates = dict(re.findall(r"^set_timing_derate -(early|late) ([0-9.]+)$", sdc, re.MULTILINE))
    if derates.keys() != {"early", "late"} or abs(float(derates["early"]) - 0.95) > 1e-6 \
            or abs(float(derates["late"]) - 1.05) > 1e-6:
        raise FlowError(f"6_final.sdc: derates {derates}, expected early 0.95 and late 1.05 on cells and nets")

    metrics = logs / "6_report.json"
    return {check: metric(metrics, f"finish__timing__{check}__ws") for check in ("setup", "hold")}


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve() / "orfs"
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    began = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - began
    if result.returncode != 0:
        raise FlowError(f"make exited with {result.returncode}, log in {work / 'flow.log'}")
    print(f"run_flow: flow took {elapsed:.0f} s", file=sys.stderr)

    tail = Path(PLATFORM) / DESIGN / "base"
    violations = route_violations(work / "logs" / tail)
    slacks = worst_slacks(work / "logs" / tail, work / "results" / tail)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
