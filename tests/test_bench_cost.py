import os
import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parent.parent / "tools" / "bench_cost.py"


def run_folder(root, bench, case, seconds, start="run.sp", end="run.log"):
    """Make a finished run whose log was last written `seconds` after its deck or command."""
    folder = root / "spec" / bench / case
    folder.mkdir(parents=True)
    (folder / start).write_text("* deck\n")
    (folder / end).write_text("done\n")
    os.utime(folder / start, (1000.0, 1000.0))
    os.utime(folder / end, (1000.0 + seconds, 1000.0 + seconds))


def bare_case(root, bench, name):
    """Make a case folder under spec/ that holds only the named file."""
    folder = root / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / name).write_text("")


def fault_folder(root, seconds):
    """Make a planted fault's folder whose run log was written `seconds` after its patch."""
    fault = root / "faults" / "slip"
    fault.mkdir(parents=True)
    for name, stamp in (("patch.log", 0.0), ("run.log", float(seconds))):
        (fault / name).write_text("")
        os.utime(fault / name, (stamp, stamp))
    return fault


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True)


def rows(output):
    table = {}
    for line in output.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        table[cells[0]] = (int(cells[1]), float(cells[2]))
    return table, [line.split("|")[1].strip() for line in output.splitlines()[2:]]


def test_known_costs_and_order(tmp_path):
    print("two benches, three runs")
    run_folder(tmp_path, "regulation", "tt_a", 60)
    run_folder(tmp_path, "regulation", "tt_b", 30)
    run_folder(tmp_path, "lsdelay", "tt", 120)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    table, order = rows(result.stdout)
    assert table["regulation"] == (2, 1.5)
    assert table["lsdelay"] == (1, 2.0)
    assert table["all simulations"] == (3, 3.5)
    assert order[:2] == ["lsdelay", "regulation"]


def test_order_follows_cost_not_name(tmp_path):
    print("the same benches with the costs swapped")
    run_folder(tmp_path, "regulation", "tt", 120)
    run_folder(tmp_path, "lsdelay", "tt_a", 60)
    run_folder(tmp_path, "lsdelay", "tt_b", 30)
    table, order = rows(run(tmp_path).stdout)
    assert order[:2] == ["regulation", "lsdelay"]
    assert table["lsdelay"] == (2, 1.5)


def test_command_bench_and_fault(tmp_path):
    print("a command bench and a planted fault")
    run_folder(tmp_path, "model", "tt", 90, start="command.log.cmd", end="command.log")
    fault = fault_folder(tmp_path, 300)
    table, _ = rows(run(tmp_path).stdout)
    assert table["model"] == (1, 1.5)
    assert table["faults"] == (1, 5.0)


def test_fault_simulations_add_up(tmp_path):
    print("a fault that reruns its row at two corners side by side")
    fault = fault_folder(tmp_path, 60)
    run_folder(fault / "run", "pump_block", "tt", 60)
    run_folder(fault / "run", "pump_block", "ss_cold", 60)
    run_folder(tmp_path, "system", "tt", 60)
    table, _ = rows(run(tmp_path).stdout)
    assert table["faults"] == (1, 2.0)
    assert table["system"] == (1, 1.0)


def test_unfinished_run_fails(tmp_path):
    print("a run with no log")
    bare_case(tmp_path, "system", "run.sp")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "run.log is missing" in result.stderr


def test_missing_folder_fails(tmp_path):
    print("a folder that is not a sign-off run")
    result = run(tmp_path / "absent")
    assert result.returncode == 1
    assert "no such folder" in result.stderr
    (tmp_path / "empty").mkdir()
    result = run(tmp_path / "empty")
    assert result.returncode == 1
    assert "no spec folder" in result.stderr


def test_folder_of_neither_kind_fails(tmp_path):
    print("a case folder with no deck and no command")
    bare_case(tmp_path, "flow", "flow.log")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "neither run.sp nor command.log.cmd" in result.stderr
