#!/usr/bin/env python3
"""Compile and run a self-checking Icarus Verilog bench, and print its figure."""

import argparse
import os
import re
import subprocess
import sys

FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
SIMULATOR_ERROR = re.compile(r"^(error|fatal|vvp error)\b", re.IGNORECASE)


class BenchError(Exception):
    pass


def whole_number(name, text):
    if not re.fullmatch(r"\d+", text.strip()):
        raise BenchError(f"'{name} = {text}' is not a whole number")
    return int(text)


def compile_bench(top, sources, folder):
    image = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", image, *sources]
    print(f"{top}: compiling {' '.join(sources)}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run iverilog: {error.strerror}") from None
    sys.stdout.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog exited with {result.returncode}")
    return image


def run_bench(top, image, folder, figure, count, timeout):
    """Relay the bench's lines as they come and return its figure and count."""
    print(f"{top}: running {image}", flush=True)
    values = {figure: [], count: []}
    try:
        process = subprocess.Popen(["vvp", "-n", os.path.abspath(image)], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"cannot run vvp: {error.strerror}") from None

    # Hold the figure lines back until the run has ended cleanly
    errors = []
    try:
        for line in process.stdout:
            line = line.rstrip("\n")
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in values:
                values[match.group(1)].append(match.group(2))
                continue
            if SIMULATOR_ERROR.match(line):
                errors.append(line)
            print(line, flush=True)
        returncode = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        raise BenchError(f"vvp did not finish in {timeout} s") from None

    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode}")
    if errors:
        raise BenchError(f"the simulator reported {len(errors)} error lines")
    for name, found in values.items():
        if len(found) != 1:
            raise BenchError(f"the bench printed '{name} = ...' {len(found)} times, not once")
    total = whole_number(count, values[count][0])
    result = whole_number(figure, values[figure][0])
    if total == 0:
        raise BenchError(f"the bench made no {count}")
    return result, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sources", nargs="+", help="Verilog and SystemVerilog sources")
    parser.add_argument("--top", required=True, help="top module of the bench")
    parser.add_argument("--figure", required=True, help="name of the figure that the bench prints last")
    parser.add_argument("--count", required=True, help="name of the count of checks or samples, at least 1")
    parser.add_argument("--dir", default=".", help="folder for the compiled image and the run")
    parser.add_argument("--timeout", type=float, default=300, help="seconds that the run may take")
    args = parser.parse_args(argv)

    try:
        for source in args.sources:
            if not os.path.isfile(source):
                raise BenchError(f"no source {source}")
        os.makedirs(args.dir, exist_ok=True)
        image = compile_bench(args.top, args.sources, args.dir)
        result, total = run_bench(args.top, image, args.dir, args.figure, args.count, args.timeout)
    except BenchError as error:
        print(f"{args.top}: error: {error}", file=sys.stderr)
        return 2
    print(f"{args.count} = {total}")
    print(f"{args.figure} = {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
