"""Self-checking Icarus bench of phase_ctrl."""

import argparse
import os
import re
import subprocess
import sys

from . import tables
from .measure import MeasureError, exit_status

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join("tables", "phase_table.ngs")
SOURCES = [os.path.join("rtl", "phase_ctrl.sv"), os.path.join("benches", "logic", "phase_ctrl_tb.sv")]
TOP = "phase_ctrl_tb"
SUMMARY = re.compile(r"^summary checks=(\d+) failures=(\d+) unknown_outputs=(\d+)$")


def vectors(rows, source):
    """The tables as $readmemh text, one entry {inv_i, inv_q, code_i, code_q} for each {tx_mode, phase}."""
    lines = [f"// {{inv_i, inv_q, code_i, code_q}} at address {{tx_mode, phase}}, from {source}"]
    for direction in ("rx", "tx"):
        for inv_i, inv_q, code_i, code_q in rows[direction]:
            lines.append(f"{inv_i << 9 | inv_q << 8 | code_i << 4 | code_q:03x}")
    return "\n".join(lines) + "\n"


def summary(output):
    """(checks, failures, unknown_outputs) from the bench's output."""
    found = [SUMMARY.match(line.strip()) for line in output.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise MeasureError(f"the bench printed {len(found)} summary lines, not one")
    checks, failures, unknown = (int(value) for value in found[0].groups())
    if checks == 0:
        raise MeasureError("the bench made no check")
    return checks, failures, unknown


def run(command, what, work):
    """Run a tool, echo each line as it prints it, and fail on a non-zero status."""
    print(f"logic: {what}: {' '.join(command)}", flush=True)
    try:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise MeasureError(f"cannot run {command[0]}: {error.strerror}") from error
    lines = []
    for line in process.stdout:
        print(f"  {line.rstrip()}", flush=True)
        lines.append(line)
    status = process.wait()
    if status != 0:
        raise MeasureError(f"{what} failed with status {status}")
    return "".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phasor.logic")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    def bench():
        if not args.work:
            raise MeasureError("no run folder: give --work or set SIGNOFF_DIR")
        work = os.path.abspath(args.work)
        os.makedirs(work, exist_ok=True)

        # write the expected entries straight from the table
        table = os.path.join(ROOT, TABLE)
        vector_file = os.path.join(work, "phase_table.hex")
        with open(vector_file, "w") as handle:
            handle.write(vectors(tables.read(table), TABLE))
        print(f"logic: {vector_file} written from {TABLE}", flush=True)

        # compile and run the bench
        program = os.path.join(work, f"{TOP}.vvp")
        sources = [os.path.join(ROOT, source) for source in SOURCES]
        include = os.path.join(ROOT, "rtl")
        run(["iverilog", "-g2012", "-Wall", "-I", include, "-s", TOP, "-o", program] + sources, "compiling", work)
        output = run(["vvp", "-n", program, f"+vectors={vector_file}"], "simulating", work)

        checks, failures, unknown = summary(output)
        print(f"logic: {checks} checks")
        print(f"failures = {failures}")
        print(f"unknown_outputs = {unknown}")

    return exit_status(bench)


if __name__ == "__main__":
    sys.exit(main())
