#!/usr/bin/env python3
"""Duty cycle of a logic waveform over labelled windows."""

import argparse
import math
import os
import sys


class DutyError(Exception):
    pass


def parse_number(text, where):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    body = text.strip().lower()
    factor = 1.0
    if body and body[-1] in scale:
        factor = scale[body[-1]]
        body = body[:-1]
    try:
        value = float(body) * factor
    except ValueError:
        raise DutyError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DutyError(f"{where}: '{text}' is not finite")
    return value


def records(path, what):
    """Yield the place, fields and text of each line that holds anything."""
    try:
        handle = open(path)
    except OSError as error:
        raise DutyError(f"cannot read {what} {path}: {error.strerror}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if fields:
                yield f"{path}:{number}", fields, line.strip()


def read_waveform(path):
    """Read ngspice wrdata output: time and value in the first two columns."""
    times, values = [], []
    for where, fields, line in records(path, "waveform"):
        if len(fields) < 2:
            raise DutyError(f"{where}: expected time and value, got '{line}'")
        time = parse_number(fields[0], where)
        value = parse_number(fields[1], where)
        if times and time < times[-1]:
            raise DutyError(f"{where}: time runs backwards ({time:g} after {times[-1]:g})")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise DutyError(f"{path}: fewer than two samples")
    return times, values


def read_windows(path):
    """Read 'label start stop' lines; labels are load currents such as 0.5u."""
    windows = []
    for where, fields, line in records(path, "windows"):
        if fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise DutyError(f"{where}: expected 'label start stop', got '{line}'")
        start = parse_number(fields[1], where)
        stop = parse_number(fields[2], where)
        if stop <= start:
            raise DutyError(f"{where}: window ends before it starts")
        windows.append((fields[0], start, stop))
    if not windows:
        raise DutyError(f"{path}: no windows")
    return windows


def duty(times, values, start, stop, threshold):
    """Share of [start, stop] spent above threshold, with crossings interpolated."""
    if start < times[0] or stop > times[-1]:
        raise DutyError(
            f"window {start:g} to {stop:g} s lies outside the waveform ({times[0]:g} to {times[-1]:g} s)")
    high = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 >= stop or t1 == t0:
            continue
        v0, v1 = values[index - 1], values[index]
        a, b = max(t0, start), min(t1, stop)
        va = v0 + (v1 - v0) * (a - t0) / (t1 - t0)
        vb = v0 + (v1 - v0) * (b - t0) / (t1 - t0)
        if va >= threshold and vb >= threshold:
            high += b - a
        elif va > threshold or vb > threshold:
            cross = a + (b - a) * (threshold - va) / (vb - va)
            high += (b - cross) if vb > threshold else (cross - a)
    return high / (stop - start)


def label_name(label):
    return label.replace(".", "p").replace("-", "m")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata file: time and value columns")
    parser.add_argument("windows", help="lines of 'load start stop'")
    parser.add_argument("--threshold", help="logic threshold in V (default: half of SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    try:
        if args.threshold is not None:
            threshold = parse_number(args.threshold, "--threshold")
        elif os.environ.get("SIGNOFF_VDD"):
            threshold = parse_number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD") / 2
        else:
            raise DutyError("no threshold: give --threshold or set SIGNOFF_VDD")

        print(f"duty: reading {args.waveform}", file=sys.stderr)
        times, values = read_waveform(args.waveform)
        windows = read_windows(args.windows)
        if max(values) < threshold or min(values) > threshold:
            print("duty: note, the waveform never crosses the threshold", file=sys.stderr)

        results = []
        for label, start, stop in windows:
            load = parse_number(label, "window label")
            share = duty(times, values, start, stop, threshold)
            results.append((load, label, share))
            print(f"duty_{label_name(label)} = {100 * share:.4f}")

        # Difference from the lightest load to the heaviest, whatever the file's order
        if len(results) >= 2:
            results.sort()
            print(f"duty_diff = {100 * (results[-1][2] - results[0][2]):.4f}")
    except DutyError as error:
        print(f"duty: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
