#!/usr/bin/env python3
"""Run lesvia_testctl through the stock OpenROAD flow on sky130hd and print its slack and routing figures."""

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "lesvia_testctl"
PLATFORM = "sky130hd"
THREADS = 2

# the flow's metrics and the endpoint report must give the same worst slack to within this
AGREEMENT_NS = 0.002

# slack at or beyond this is OpenSTA's infinity, so the endpoint has no constraint
UNCONSTRAINED_NS = 1e20


class FlowError(Exception):
    pass


def stage_dir(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / "base"


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing flow metrics {path}")
    try:
        metrics = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"cannot read flow metrics {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"cannot read flow metrics {path}: not a JSON object")
    return metrics


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: {key} is not a number ({value!r})")
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise FlowError(f"{source}: {key} is {value}, so no path is constrained")
    return value


def worst_slack(metrics, source="final metrics"):
    setup = metric(metrics, "finish__timing__setup__ws", source)
    hold = metric(metrics, "finish__timing__hold__ws", source)
    return min(setup, hold)


def route_violations(metrics, source="route metrics"):
    count = metric(metrics, "detailedroute__route__drc_errors", source)
    if count != int(count) or count < 0:
        raise FlowError(f"{source}: detailedroute__route__drc_errors is {count}, not a count")
    return int(count)


def endpoint_slack(text, source="endpoint report"):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != ["endpoint", "setup_ns", "hold_ns"]:
        raise FlowError(f"{source} has no header line")

    slacks = {}
    unconstrained = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 3:
            raise FlowError(f"{source}: cannot read line {line!r}")
        name, setup, hold = fields
        if "INF" in (setup.upper().lstrip("-"), hold.upper().lstrip("-")):
            unconstrained.append(name)
            continue
        try:
            values = float(setup), float(hold)
        except ValueError:
            raise FlowError(f"{source}: cannot read line {line!r}") from None
        if not all(math.isfinite(value) and abs(value) < UNCONSTRAINED_NS for value in values):
            unconstrained.append(name)
            continue
        slacks[name] = min(values)

    if unconstrained:
        raise FlowError(f"{source}: unconstrained endpoints {', '.join(unconstrained)}")
    if not slacks:
        raise FlowError(f"{source} lists no endpoint")
    return min(slacks.values())


def figures(work):
    logs = stage_dir(work, "logs")
    report = stage_dir(work, "reports") / "6_endpoint_slack.rpt"

    slack = worst_slack(read_metrics(logs / "6_report.json"))
    violations = route_violations(read_metrics(logs / "5_2_route.json"))

    if not report.is_file():
        raise FlowError(f"missing endpoint report {report}")
    endpoint_worst = endpoint_slack(report.read_text(), str(report))
    if abs(endpoint_worst - slack) > AGREEMENT_NS:
        raise FlowError(f"worst slack {slack:.4f} ns in the flow's metrics, {endpoint_worst:.4f} ns in {report}")
    return slack, violations


def flow_environment():
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["NUM_CORES"] = str(THREADS)
    env["OMP_NUM_THREADS"] = str(THREADS)
    makefile = Path(env["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no OpenROAD flow at {env['FLOW_HOME']} (FLOW_HOME)")
    if not Path(env["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd").is_dir():
        raise FlowError(f"no sky130_fd_sc_hd under {env['PDK_ROOT']} (PDK_ROOT)")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    return env


def run_flow(work):
    env = flow_environment()
    flow_home = Path(env["FLOW_HOME"]).resolve()
    if work == flow_home.parent or flow_home.parent in work.parents:
        raise FlowError(f"the work folder {work} lies inside the installed flow")

    # a stale result must never be read as this run's
    work.mkdir(parents=True, exist_ok=True)
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind, ignore_errors=True)

    log = work / "flow.log"
    command = [
        "make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish",
    ]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError("the flow failed (exit {}), see {}:\n{}".format(result.returncode, log, "\n".join(tail)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--report-only", action="store_true", help="read the figures of an earlier run")
    args = parser.parse_args()

    work = args.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("error: give --work DIR or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = Path(work).resolve()

    try:
        if not args.report_only:
            run_flow(work)
        slack, violations = figures(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"worst_slack_ns = {slack:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
