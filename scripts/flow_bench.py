#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow

Runs ORFS on nyacol_logic (flow/config.mk, flow/constraint.sdc) step by step to a routed and filled
design, then reads the final reports and prints

    setup_slack_ns     worst setup slack over the slow and fast corners
    hold_slack_ns      worst hold slack over the slow and fast corners
    route_violations   detailed-route DRC violations of the final routed design

The flow works in $SIGNOFF_DIR under signoff, and in build/flow on its own. It exits non-zero, and
says why, when a step fails, a report is missing or a figure cannot be read.
"""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "nyacol_logic"
VARIANT = "base"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
THREADS = 2


class FlowError(Exception):
    pass


def flow_folders(work):
    """Return the flow's logs, reports and results folders."""
    return {kind: work / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "reports", "results", "objects")}


def run_step(step, flow_home, work, log_folder):
    """Run one flow step and keep its make output."""
    command = ["make", "-C", str(flow_home),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}",
               f"NUM_CORES={THREADS}",
               step]
    log = log_folder / f"make_{step}.log"
    began = time.time()
    print(f"flow: {step} ...", flush=True)
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=str(ROOT))
    seconds = time.time() - began
    if result.returncode != 0:
        lines = log.read_text(errors="replace").splitlines()
        for line in lines[-25:]:
            print(f"flow:   {line}")
        raise FlowError(f"step {step} failed with exit code {result.returncode} after {seconds:.0f} s (log {log})")
    print(f"flow: {step} done in {seconds:.0f} s", flush=True)


def read_report(path):
    """Read a report that must exist and hold text."""
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"report {path} is empty")
    return text


def parse_number(text, name, path):
    """Parse one 'name = number' line into a finite float."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{path} has {len(found)} lines '{name} = ...', not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{path}: cannot parse '{name} = {found[0]}'") from None
    # Reject an infinite slack, which means no constrained path reached the check.
    if not math.isfinite(value) or abs(value) >= 1e9:
        raise FlowError(f"{path}: {name} = {found[0]} is no slack of a constrained path")
    return value


def read_slacks(reports):
    """Read the worst setup and hold slack of each corner."""
    path = reports / "6_corner_slack.rpt"
    text = read_report(path)
    endpoints = parse_number(text, "endpoints", path)
    if endpoints < 1:
        raise FlowError(f"{path}: the timer sees no endpoint")
    setup = {corner: parse_number(text, f"setup_slack_{corner}", path) for corner in CORNERS}
    hold = {corner: parse_number(text, f"hold_slack_{corner}", path) for corner in CORNERS}
    for corner in CORNERS:
        print(f"flow: {corner} corner, setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")
    return min(setup.values()), min(hold.values())


def read_violations(reports, logs):
    """Count the detailed router's violations and check them against its log."""
    drc_path = reports / "5_route_drc.rpt"
    if not drc_path.is_file():
        raise FlowError(f"report {drc_path} is missing")
    counted = len(re.findall(r"^\s*violation type:", drc_path.read_text(errors="replace"), re.MULTILINE))

    # Take the router's own count from its last iteration
    log_path = logs / "5_2_route.log"
    if not log_path.is_file():
        raise FlowError(f"log {log_path} is missing")
    counts = re.findall(r"Number of violations = (\d+)", log_path.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log_path} has no line 'Number of violations = N'")
    logged = int(counts[-1])
    if logged != counted:
        raise FlowError(f"the router's log ends with {logged} violations but {drc_path} lists {counted}")

    # Check that the final design is the routed one
    metrics_path = logs / "5_2_route.json"
    if metrics_path.is_file():
        metrics = json.loads(metrics_path.read_text())
        errors = metrics.get("detailedroute__route__drc_errors")
        if errors is not None and int(errors) != counted:
            raise FlowError(f"{metrics_path} gives {errors} violations but {drc_path} lists {counted}")
    return counted


def check_final(results, reports):
    """Check that the final design and its constraints hold what was asked."""
    for name in ("6_final.odb", "6_final.gds", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            raise FlowError(f"result {results / name} is missing")
    sdc = (results / "6_final.sdc").read_text(errors="replace")
    if "set_timing_derate" not in sdc:
        raise FlowError(f"{results / '6_final.sdc'} has lost the timing derates")

    # Print the final design's slew, capacitance and fanout violations
    path = reports / "6_finish.rpt"
    text = read_report(path)
    counts = []
    for kind in ("slew", "cap", "fanout"):
        found = re.findall(rf"^max {kind} violation count (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{path} has {len(found)} lines 'max {kind} violation count N', not one")
        counts.append(int(found[0]))
    print(f"flow: final max slew, capacitance and fanout violations {counts[0]}, {counts[1]}, {counts[2]}")


def main():
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS flow at {flow_home}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is missing")

    # Work in the run folder, or in build/flow on its own
    if os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    folders = flow_folders(work)

    # Start from empty folders, since the flow's make sees no change of its configuration
    for folder in folders.values():
        if folder.exists():
            shutil.rmtree(folder)
    work.mkdir(parents=True, exist_ok=True)
    print(f"flow: working in {work} with {THREADS} threads", flush=True)

    began = time.time()
    for step in STEPS:
        run_step(step, flow_home, work, work)
    print(f"flow: all steps done in {time.time() - began:.0f} s", flush=True)

    # Read the final reports
    check_final(folders["results"], folders["reports"])
    setup, hold = read_slacks(folders["reports"])
    violations = read_violations(folders["reports"], folders["logs"])
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: FAILED: {error}", flush=True)
        sys.exit(1)
