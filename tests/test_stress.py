import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

HERE = Path(__file__).resolve().parent
TOOL = HERE.parent / "tools" / "stress.py"
CASES = HERE / "cases"


def write_raw(path, time, waves, binary=True):
    """Write an ngspice-style transient raw file."""
    names = ["time"] + list(waves)
    header = [
        "Title: stress case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:",
    ]
    header.append("\t0\ttime\ttime")
    for index, name in enumerate(waves, 1):
        header.append(f"\t{index}\t{name}\tvoltage")
    table = numpy.column_stack([time] + [waves[n] for n in waves])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                handle.write(f" {index}\t{row[0]:.12e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.12e}\n".encode())


def deck(tmp_path):
    for name in ("stress_deck.sp", "stress_sub.sp"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path / "stress_deck.sp"


def base_waves(time):
    flat = numpy.ones_like(time)
    return {
        "n1": 0.2 * flat, "n2": 0.9 * flat, "vdd": 1.8 * flat,
        "x1.inner": 0.5 * flat, "n3": 1.0 * flat, "vpp": 5.0 * flat,
        "x2.xin.inner": 3.1 * flat,
    }


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = float(value)
    return values


def test_known_answer(tmp_path):
    print("stress: a 1.8 V NMOS spike and an HV PMOS at 5 V")
    time = numpy.linspace(0, 10e-6, 1001)
    waves = base_waves(time)
    # n1 spikes to 2.05 V at 4 us: across the 1.8 V NMOS of x1, drain to source
    waves["n1"] = waves["n1"] + 1.85 * (numpy.abs(time - 4e-6) < 1e-9)
    raw = tmp_path / "run.raw"
    write_raw(raw, time, waves)
    result = run(deck(tmp_path), raw)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lv_max_v"] == pytest.approx(2.05, abs=1e-6)
    # x2 PMOS: gate n2 at 0.9 V, body vpp at 5.0 V
    assert values["hv_max_v"] == pytest.approx(4.1, abs=1e-6)
    assert "x1.xmn" in result.stdout and "4.000 us" in result.stdout
    assert "x2.xin.xmp" in result.stdout


def test_worst_in_both_orders(tmp_path):
    print("stress: the larger of two NMOS stresses wins whichever comes first")
    time = numpy.linspace(0, 10e-6, 1001)
    for high, low, expected in (("n1", "n3", "x1.xmn"), ("n3", "n1", "x2.xin.xmn")):
        waves = base_waves(time)
        waves["n3"] = 1.0 + 0 * time
        waves[high] = 1.6 + 0 * time
        waves[low] = 1.2 + 0 * time
        raw = tmp_path / "run.raw"
        write_raw(raw, time, waves, binary=False)
        result = run(deck(tmp_path), raw)
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["lv_max_v"] == pytest.approx(1.6, abs=1e-6)
        assert f"worst lv device: {expected} " in result.stdout


def test_truncated_raw_fails(tmp_path):
    print("stress: a binary raw file cut short")
    time = numpy.linspace(0, 10e-6, 101)
    raw = tmp_path / "run.raw"
    write_raw(raw, time, base_waves(time))
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) - 100])
    result = run(deck(tmp_path), raw)
    assert result.returncode != 0
    assert "truncated" in result.stderr


def test_missing_node_fails(tmp_path):
    print("stress: a device node absent from the raw file")
    time = numpy.linspace(0, 10e-6, 101)
    waves = base_waves(time)
    del waves["x2.xin.inner"]
    raw = tmp_path / "run.raw"
    write_raw(raw, time, waves)
    result = run(deck(tmp_path), raw)
    assert result.returncode != 0
    assert "x2.xin.inner" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    print("stress: a subcircuit call with a port missing")
    path = deck(tmp_path)
    path.write_text(path.read_text().replace("X2 n3 n2 vpp 0 wrap", "X2 n3 n2 vpp wrap"))
    time = numpy.linspace(0, 10e-6, 101)
    raw = tmp_path / "run.raw"
    write_raw(raw, time, base_waves(time))
    result = run(path, raw)
    assert result.returncode != 0
    assert "ports" in result.stderr


def test_missing_raw_fails(tmp_path):
    print("stress: no raw file")
    result = run(deck(tmp_path), tmp_path / "absent.raw")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
