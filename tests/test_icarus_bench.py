import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parent.parent / "tools" / "icarus_bench.py"
CASES = Path(__file__).resolve().parent / "cases"


def run(bench, folder, figure="failures", count="checks"):
    return subprocess.run([sys.executable, str(TOOL), "--top", bench, "--figure", figure, "--count", count,
                           "--dir", str(folder), str(CASES / f"{bench}.sv")],
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = value
    return values


def test_known_count(tmp_path):
    print("icarus_bench: three failures out of five checks")
    result = run("bench_counts", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"checks": "5", "failures": "3"}
    assert "bench_counts: five checks" in result.stdout


def test_names_are_not_swapped(tmp_path):
    print("icarus_bench: figure and count taken by name")
    result = run("bench_counts", tmp_path, figure="checks", count="failures")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": "3", "checks": "5"}
    assert result.stdout.rstrip().endswith("checks = 5")


def test_early_end_fails(tmp_path):
    print("icarus_bench: a bench that ends before its figure")
    result = run("bench_early", tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "0 times" in result.stderr


def test_fatal_after_figure_fails(tmp_path):
    print("icarus_bench: a bench that stops on an error after its figure")
    result = run("bench_fatal", tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_garbled_figure_fails(tmp_path):
    print("icarus_bench: a figure that is not a number")
    result = run("bench_garbled", tmp_path)
    assert result.returncode != 0
    assert "not a whole number" in result.stderr


def test_missing_count_fails(tmp_path):
    print("icarus_bench: a count that the bench never prints")
    result = run("bench_counts", tmp_path, count="samples")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_compile_error_fails(tmp_path):
    print("icarus_bench: a bench that does not compile")
    result = run("bench_syntax", tmp_path)
    assert result.returncode != 0
    assert "iverilog exited" in result.stderr


def test_missing_source_fails(tmp_path):
    print("icarus_bench: a missing source")
    result = run("bench_absent", tmp_path)
    assert result.returncode != 0
    assert "no source" in result.stderr
