#!/usr/bin/env python3
"""Core-minutes of each bench in a sign-off run folder."""

import argparse
import os
import sys
from collections import defaultdict


class CostError(Exception):
    pass


def span(folder, start_name, end_name):
    """Seconds from the start file's write to the end file's last write."""
    start = os.path.join(folder, start_name)
    end = os.path.join(folder, end_name)
    for path in (start, end):
        if not os.path.isfile(path):
            raise CostError(f"{folder}: {os.path.basename(path)} is missing, so the run did not finish")
    seconds = os.path.getmtime(end) - os.path.getmtime(start)
    if seconds < 0:
        raise CostError(f"{folder}: {end_name} is older than {start_name}")
    return seconds


def bench_runs(run_dir):
    """Yield the bench and the seconds of every run under spec/: a deck from run.sp to run.log, a command
    bench from command.log.cmd to command.log."""
    spec = os.path.join(run_dir, "spec")
    if not os.path.isdir(spec):
        raise CostError(f"{run_dir}: no spec folder, so this is not a sign-off run")
    for bench in sorted(os.listdir(spec)):
        bench_dir = os.path.join(spec, bench)
        if not os.path.isdir(bench_dir):
            continue
        for case in sorted(os.listdir(bench_dir)):
            case_dir = os.path.join(bench_dir, case)
            if not os.path.isdir(case_dir):
                continue
            if os.path.isfile(os.path.join(case_dir, "run.sp")):
                start, end = "run.sp", "run.log"
            elif os.path.isfile(os.path.join(case_dir, "command.log.cmd")):
                start, end = "command.log.cmd", "command.log"
            else:
                raise CostError(f"{case_dir}: neither run.sp nor command.log.cmd, so this is no bench run")
            yield bench, span(case_dir, start, end)


def fault_runs(run_dir):
    """Yield each planted fault's seconds: its simulations, or else its patch to the end of its run."""
    faults = os.path.join(run_dir, "faults")
    if not os.path.isdir(faults):
        return
    for name in sorted(os.listdir(faults)):
        folder = os.path.join(faults, name)
        if not os.path.isdir(folder):
            continue
        if os.path.isdir(os.path.join(folder, "run", "spec")):
            yield "faults", sum(seconds for _, seconds in bench_runs(os.path.join(folder, "run")))
        else:
            yield "faults", span(folder, "patch.log", "run.log")


def costs(run_dirs):
    """Runs and core-minutes by bench, most expensive first."""
    seconds = defaultdict(float)
    runs = defaultdict(int)
    for run_dir in run_dirs:
        if not os.path.isdir(run_dir):
            raise CostError(f"{run_dir}: no such folder")
        for bench, value in list(bench_runs(run_dir)) + list(fault_runs(run_dir)):
            seconds[bench] += value
            runs[bench] += 1
    if not runs:
        raise CostError("no finished run found")
    order = sorted(seconds, key=lambda bench: (-seconds[bench], bench))
    return [(bench, runs[bench], seconds[bench] / 60) for bench in order]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dirs", nargs="+", help="sign-off run folders, e.g. build/signoff/olaboost")
    args = parser.parse_args(argv)
    try:
        rows = costs(args.run_dirs)
    except CostError as error:
        print(f"bench_cost: error: {error}", file=sys.stderr)
        return 1
    print("| bench | runs | core-minutes |")
    print("|---|---|---|")
    for bench, count, minutes in rows:
        print(f"| {bench} | {count} | {minutes:.1f} |")
    total = sum(minutes for _, _, minutes in rows)
    print(f"| all simulations | {sum(count for _, count, _ in rows)} | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
