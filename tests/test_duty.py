import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "duty.py"
sys.path.insert(0, str(TOOL.parent))
import duty  # noqa: E402


def square(path, period, high_share, cycles, vdd=1.8, edge=1e-9):
    """Write a wrdata-style square wave with finite edges."""
    lines, time = [], 0.0
    for _ in range(cycles):
        rise = time + 0.5 * (1 - high_share) * period
        fall = rise + high_share * period
        for t, v in ((time, 0.0), (rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)):
            lines.append(f"{t:.12e} {v:.6f}")
        time += period
    lines.append(f"{time:.12e} 0.0")
    path.write_text("\n".join(lines) + "\n")


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_known_duty(tmp_path):
    print("duty: 30% square wave at 1 MHz")
    wave, windows = tmp_path / "wave.txt", tmp_path / "windows.txt"
    square(wave, 1e-6, 0.3, 20)
    windows.write_text("0.5u 2e-6 12e-6\n")
    result = run(wave, windows, "--threshold", "0.9")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["duty_0p5u"] == pytest.approx(30.0, abs=0.05)


def test_swapped_edge_is_seen(tmp_path):
    print("duty: complement of a 30% wave reads 70%")
    wave, windows = tmp_path / "wave.txt", tmp_path / "windows.txt"
    square(wave, 1e-6, 0.7, 20)
    windows.write_text("1u 2e-6 12e-6\n")
    result = run(wave, windows, "--threshold", "0.9")
    assert figures(result.stdout)["duty_1u"] == pytest.approx(70.0, abs=0.05)


def test_two_loads_in_both_orders(tmp_path):
    print("duty: 20% then 45%, windows listed both ways")
    light, heavy = tmp_path / "light.txt", tmp_path / "heavy.txt"
    square(light, 1e-6, 0.2, 10)
    square(heavy, 1e-6, 0.45, 10)
    times_l, values_l = duty.read_waveform(light)
    times_h, values_h = duty.read_waveform(heavy)
    joined = tmp_path / "joined.txt"
    rows = [f"{t:.12e} {v}" for t, v in zip(times_l, values_l)]
    rows += [f"{t + 10e-6 + 1e-12:.12e} {v}" for t, v in zip(times_h, values_h)]
    joined.write_text("\n".join(rows) + "\n")
    for order in (("0.5u 0 10e-6", "1u 10e-6 20e-6"), ("1u 10e-6 20e-6", "0.5u 0 10e-6")):
        windows = tmp_path / "windows.txt"
        windows.write_text("\n".join(order) + "\n")
        result = run(joined, windows, "--threshold", "0.9")
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["duty_0p5u"] == pytest.approx(20.0, abs=0.1)
        assert values["duty_1u"] == pytest.approx(45.0, abs=0.1)
        assert values["duty_diff"] == pytest.approx(25.0, abs=0.2)


def test_truncated_waveform_fails(tmp_path):
    print("duty: window past the end of a truncated waveform")
    wave, windows = tmp_path / "wave.txt", tmp_path / "windows.txt"
    square(wave, 1e-6, 0.3, 20)
    text = wave.read_text().splitlines()
    wave.write_text("\n".join(text[: len(text) // 2]) + "\n")
    windows.write_text("0.5u 2e-6 18e-6\n")
    result = run(wave, windows, "--threshold", "0.9")
    assert result.returncode != 0
    assert "outside the waveform" in result.stderr


def test_garbled_line_fails(tmp_path):
    print("duty: a garbled sample line")
    wave, windows = tmp_path / "wave.txt", tmp_path / "windows.txt"
    square(wave, 1e-6, 0.3, 5)
    text = wave.read_text().splitlines()
    text[4] = "1.0e-6 high"
    wave.write_text("\n".join(text) + "\n")
    windows.write_text("0.5u 0 4e-6\n")
    result = run(wave, windows, "--threshold", "0.9")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_missing_input_fails(tmp_path):
    print("duty: missing waveform file")
    windows = tmp_path / "windows.txt"
    windows.write_text("0.5u 0 4e-6\n")
    result = run(tmp_path / "absent.txt", windows, "--threshold", "0.9")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
