#!/usr/bin/env python3
"""phase_ctrl through the stock OpenROAD flow, timed at the slow and fast corners."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

FLOW = os.path.dirname(os.path.abspath(__file__))
CONFIG = os.path.join(FLOW, "config.mk")
SDC = os.path.join(FLOW, "constraint.sdc")
CORES = 2
STEP = re.compile(r"^Running (\S+), stage (\S+)|^\S*/synth\.sh \S*/(\S+\.tcl) \S*/(\S+)\.log$")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."

# Load one corner, with the SDC's derate and the extracted parasitics
TIMING_TCL = """\
foreach library $::env(TIMING_LIBERTY) {
  read_liberty $library
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    """A flow step that failed, or a report that cannot be read."""


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def worst_slacks(text, name):
    """(setup, hold) worst slack in ns from one corner's timing log."""
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"{name}: two worst {kind} slacks")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{name}: worst {kind} slack {value} is not a number") from None
        if not math.isfinite(slack):
            raise FlowError(f"{name}: worst {kind} slack is {value}, so no path was timed")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{name}: no worst {kind} slack")
    return found["max"], found["min"]


def worst_of(corners):
    """The least setup and hold slack over {corner: (setup, hold)}, each with its corner."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(corners, key=lambda corner: corners[corner][0])
    hold = min(corners, key=lambda corner: corners[corner][1])
    return (corners[setup][0], setup), (corners[hold][1], hold)


def route_violations(text, name):
    """Violations in the detailed router's DRC report; an empty report holds none."""
    count, open_entry = 0, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            if open_entry:
                raise FlowError(f"{name}:{number}: a violation without its bbox")
            count, open_entry = count + 1, True
        elif open_entry and line.startswith(("srcs:", "comment:")):
            continue
        elif open_entry and line.startswith("bbox ="):
            open_entry = False
        else:
            raise FlowError(f"{name}:{number}: not a line of a DRC report: {line}")
    if open_entry:
        raise FlowError(f"{name}: the last violation has no bbox")
    return count


def router_final_count(text, name):
    """The violation count that the detailed router printed last."""
    done = text.rfind(ROUTER_DONE)
    if done < 0:
        raise FlowError(f"{name}: the detailed router did not complete")
    counts = ROUTER_COUNT.findall(text[:done])
    if not counts:
        raise FlowError(f"{name}: no violation count before the router completed")
    return int(counts[-1])


def flow_variables(make, names):
    """Values of the flow's variables for this design."""
    output = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    if output.returncode != 0:
        raise FlowError(f"the flow cannot read {CONFIG}:\n{output.stderr}")
    values = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no {', '.join(missing)}")
    return values


def run_flow(make, log_path):
    """Run the stock flow to a finished design, printing each stage as it starts."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(make + ["finish"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            step = STEP.match(line)
            if step:
                script, stage = step.group(1, 2) if step.group(1) else step.group(3, 4)
                print(f"flow: {stage} ({script})", flush=True)
        status = process.wait()
    if status != 0:
        raise FlowError(f"the flow failed with status {status}; see {log_path}")


def time_corner(work, corner, libraries, results):
    """One corner's timing log, from OpenROAD with that corner alone loaded."""
    script = os.path.join(work, "timing.tcl")
    with open(script, "w") as handle:
        handle.write(TIMING_TCL)
    log_path = os.path.join(work, f"timing_{corner}.log")
    env = dict(os.environ, TIMING_LIBERTY=libraries, TIMING_SDC=SDC,
               TIMING_ODB=os.path.join(results, "6_final.odb"),
               TIMING_SPEF=os.path.join(results, "6_final.spef"))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), "-log", log_path, script]
    print(f"flow: timing the {corner} corner", flush=True)
    status = subprocess.run(command, env=env, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"timing at the {corner} corner failed with status {status}; see {log_path}")
    return worst_slacks(read_text(log_path), log_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/run.py")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        if not args.work:
            raise FlowError("no run folder: give --work or set SIGNOFF_DIR")
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        work = os.path.abspath(args.work)

        # start from an empty work home
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
        os.makedirs(work, exist_ok=True)
        os.environ["TMPDIR"] = "/tmp"
        make = ["make", "--no-print-directory", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

        # run the flow
        names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
        variables = flow_variables(make, names)
        corners = variables["CORNERS"].split()
        variables.update(flow_variables(make, [f"{corner.upper()}_LIB_FILES" for corner in corners]))
        for corner in corners:
            for library in variables[f"{corner.upper()}_LIB_FILES"].split():
                if not os.path.isfile(library):
                    raise FlowError(f"no Liberty file {library} for the {corner} corner")
        start = time.monotonic()
        run_flow(make, os.path.join(work, "flow.log"))
        print(f"flow: routed and finished in {time.monotonic() - start:.0f} s", flush=True)

        # time each corner alone
        slacks = {}
        for corner in corners:
            slacks[corner] = time_corner(work, corner, variables[f"{corner.upper()}_LIB_FILES"],
                                         variables["RESULTS_DIR"])
            print(f"flow: {corner}: setup {slacks[corner][0]:.4f} ns, hold {slacks[corner][1]:.4f} ns")
        (setup, setup_corner), (hold, hold_corner) = worst_of(slacks)

        # count what the detailed router left
        report = os.path.join(variables["REPORTS_DIR"], "5_route_drc.rpt")
        router_log = os.path.join(variables["LOG_DIR"], "5_2_route.log")
        violations = route_violations(read_text(report), report)
        if violations != router_final_count(read_text(router_log), router_log):
            raise FlowError(f"{report} and {router_log} give different violation counts")
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
