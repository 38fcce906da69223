#!/usr/bin/env python3
"""Largest voltage across any two terminals of every device in a transient run."""

import argparse
import itertools
import os
import re
import sys

import numpy


class StressError(Exception):
    pass


# Terminal counts of kit devices; 1.8 V MOS are judged against their own limit
KIT_TERMINALS = [
    (re.compile(r"sky130_fd_pr__[np]fet_"), 4),
    (re.compile(r"sky130_fd_pr__cap_mim_"), 2),
    (re.compile(r"sky130_fd_pr__res_"), 3),
    (re.compile(r"sky130_fd_pr__diode_"), 2),
    (re.compile(r"sky130_fd_pr__model__parasitic__diode_"), 2),
]
LOW_VOLTAGE = re.compile(r"sky130_fd_pr__[np]fet_01v8")
GROUNDS = {"0", "gnd"}


def logical_lines(path, seen=None):
    """Yield netlist lines with continuations joined and includes expanded."""
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return
    seen.add(real)
    try:
        text = open(path).read()
    except OSError as error:
        raise StressError(f"cannot read netlist {path}: {error.strerror}") from None
    current = None
    for raw in text.splitlines() + [""]:
        line = raw.split(";")[0].rstrip()
        if line.startswith("+"):
            if current is None:
                raise StressError(f"{path}: continuation with nothing before it")
            current += " " + line[1:]
            continue
        if current is not None:
            yield current
        current = line if line.strip() and not line.lstrip().startswith("*") else None
        if current and current.lower().startswith(".include"):
            name = current.split(None, 1)[1].strip().strip("'\"")
            if not os.path.isabs(name):
                name = os.path.join(os.path.dirname(path), name)
            if "libs.tech" not in name:
                yield from logical_lines(name, seen)
            current = None
    return


def read_netlist(path):
    """Return the top-level lines and the subcircuits (ports, body) of a deck."""
    top, subckts, stack = [], {}, []
    in_control = False
    for line in logical_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".control":
            in_control = True
        elif key == ".endc":
            in_control = False
        elif in_control:
            continue
        elif key == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            stack.append((words[1].lower(), ports, []))
        elif key == ".ends":
            if not stack:
                raise StressError(f"{path}: .ends with no .subckt")
            name, ports, body = stack.pop()
            subckts[name] = (ports, body)
        elif stack:
            stack[-1][2].append(words)
        else:
            top.append(words)
    if stack:
        raise StressError(f"{path}: subcircuit {stack[-1][0]} has no .ends")
    return top, subckts


def kit_terminals(model):
    for pattern, count in KIT_TERMINALS:
        if pattern.match(model):
            return count
    return None


def flatten(lines, subckts, prefix="", nodes=None, depth=0):
    """Yield (instance, model, [node names]) for every kit device below these lines."""
    if depth > 30:
        raise StressError("subcircuits nest more than 30 deep")

    def node_name(node):
        node = node.lower()
        if nodes is not None and node in nodes:
            return nodes[node]
        if node in GROUNDS:
            return "0"
        return prefix + node

    for words in lines:
        name = words[0].lower()
        if name[0] not in "xd":
            continue
        positional = [w for w in words[1:] if "=" not in w]
        if name[0] == "d":
            if len(positional) < 3:
                raise StressError(f"diode {name} has too few fields")
            model = positional[2].lower()
            yield prefix + name, model, [node_name(n) for n in positional[:2]]
            continue
        if len(positional) < 2:
            raise StressError(f"instance {name} has too few fields")
        model = positional[-1].lower()
        connections = positional[:-1]
        if model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(connections):
                raise StressError(
                    f"instance {prefix}{name} gives {len(connections)} nodes to {model}, "
                    f"which has {len(ports)} ports")
            mapping = {port: node_name(node) for port, node in zip(ports, connections)}
            yield from flatten(body, subckts, prefix + name + ".", mapping, depth + 1)
            continue
        count = kit_terminals(model)
        if count is None:
            raise StressError(f"instance {prefix}{name} uses {model}, which is neither a subcircuit nor a kit device")
        if len(connections) != count:
            raise StressError(f"instance {prefix}{name} of {model} has {len(connections)} nodes, expected {count}")
        yield prefix + name, model, [node_name(n) for n in connections]


def read_raw(path):
    """Read an ngspice raw file (binary or ascii, real): time and node voltages."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise StressError(f"cannot read raw file {path}: {error.strerror}") from None
    names, points, variables, offset, binary = [], None, None, 0, None
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise StressError(f"{path}: header ends before the data")
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        lower = line.lower()
        if lower.startswith("flags:") and "complex" in lower:
            raise StressError(f"{path}: complex data, expected a transient")
        if lower.startswith("no. variables:"):
            variables = int(line.split(":")[1])
        elif lower.startswith("no. points:"):
            points = int(line.split(":")[1])
        elif lower.startswith("variables:"):
            if variables is None:
                raise StressError(f"{path}: variables listed before their count")
            for _ in range(variables):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path}: garbled variable line")
                names.append((fields[1].lower(), fields[2].lower()))
        elif lower.startswith("binary:") or lower.startswith("values:"):
            binary = lower.startswith("binary:")
            break
    if points is None or not names:
        raise StressError(f"{path}: no variables or no point count")
    if binary:
        needed = points * variables * 8
        if len(data) - offset < needed:
            raise StressError(f"{path}: truncated, {len(data) - offset} bytes of {needed}")
        table = numpy.frombuffer(data, dtype="<f8", count=points * variables, offset=offset)
    else:
        words = data[offset:].decode("latin-1").split()
        table = []
        try:
            position = 0
            for _ in range(points):
                position += 1
                for _ in range(variables):
                    table.append(float(words[position]))
                    position += 1
        except (IndexError, ValueError):
            raise StressError(f"{path}: truncated or garbled values") from None
        table = numpy.array(table)
    table = table.reshape(points, variables)
    if not numpy.all(numpy.isfinite(table)):
        raise StressError(f"{path}: values that are not finite")
    if names[0][0] != "time":
        raise StressError(f"{path}: first variable is {names[0][0]}, expected time")
    waves = {}
    for index, (name, kind) in enumerate(names):
        if kind == "voltage":
            match = re.fullmatch(r"v\((.*)\)", name)
            waves[match.group(1) if match else name] = table[:, index]
    return table[:, 0], waves


def stress(deck, raw):
    top, subckts = read_netlist(deck)
    devices = list(flatten(top, subckts))
    if not devices:
        raise StressError(f"{deck}: no kit devices found")
    time, waves = read_raw(raw)
    zero = numpy.zeros_like(time)
    worst = {}
    for instance, model, nodes in devices:
        group = "lv" if LOW_VOLTAGE.match(model) else "hv"
        for (i, a), (j, b) in itertools.combinations(enumerate(nodes), 2):
            for node in (a, b):
                if node != "0" and node not in waves:
                    raise StressError(f"node {node} of {instance} is not in {raw}")
            difference = numpy.abs((waves.get(a, zero) if a != "0" else zero)
                                   - (waves.get(b, zero) if b != "0" else zero))
            k = int(numpy.argmax(difference))
            value = float(difference[k])
            if group not in worst or value > worst[group][0]:
                worst[group] = (value, instance, model, f"{a} to {b}", float(time[k]))
    return worst, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the deck that was run, with its includes")
    parser.add_argument("raw", help="its raw file, every node saved")
    args = parser.parse_args(argv)
    try:
        print(f"stress: reading {args.deck} and {args.raw}", file=sys.stderr)
        worst, count = stress(args.deck, args.raw)
    except StressError as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 2
    print(f"stress: {count} devices read", file=sys.stderr)
    for group in ("hv", "lv"):
        if group not in worst:
            print(f"stress: no {group} devices", file=sys.stderr)
            continue
        value, instance, model, pair, when = worst[group]
        print(f"{group}_max_v = {value:.4f}")
        print(f"worst {group} device: {instance} ({model}), {pair}, at {when * 1e6:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
