#!/usr/bin/env python3
"""Time of each bench run in a signoff output folder."""

import os
import sys


def run_seconds(folder):
    """Seconds from the deck being written to its last log line."""
    for deck, log in (("run.sp", "post.log"), ("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        start, end = os.path.join(folder, deck), os.path.join(folder, log)
        if os.path.exists(start) and os.path.exists(end):
            return os.path.getmtime(end) - os.path.getmtime(start)
    return None


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    spec = os.path.join(argv[1], "spec")
    if not os.path.isdir(spec):
        print(f"error: {spec} does not exist; run signoff first", file=sys.stderr)
        return 1
    print("Wall time of each single-threaded run, which stands for its CPU time.")
    print(f"{'bench':<12} {'run':<14} {'seconds':>8}")
    total = 0.0
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for run in sorted(os.listdir(path)):
            seconds = run_seconds(os.path.join(path, run))
            if seconds is None:
                print(f"{bench:<12} {run:<14} {'no log':>8}")
                continue
            total += seconds
            print(f"{bench:<12} {run:<14} {seconds:8.1f}")
    print(f"{'all':<12} {'':<14} {total:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
