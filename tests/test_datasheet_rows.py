import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sheet"
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_rows as rows  # noqa: E402


@pytest.fixture
def run(tmp_path):
    """A run folder and a datasheet copied from the cases."""
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", spec / "values.csv")
    shutil.copy(CASES / "table.md", spec / "table.md")
    shutil.copy(CASES / "datasheet.md", tmp_path / "datasheet.md")
    return tmp_path


def write(run, *extra):
    return rows.main([str(run / "run"), "--label", "the test run", "--datasheet", str(run / "datasheet.md"),
                      "--config", str(CASES / "config.toml"), "--root", str(CASES), *extra])


def table_line(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(found) == 1
    return [field.strip() for field in found[0].strip("|").split(" | ")]


def test_rows_of_the_config_and_its_include():
    corners, spec_rows, benches = rows.read_config(CASES / "config.toml", CASES)
    assert corners == ["tt", "ss_cold", "ff_hot"]
    assert [row["name"] for row in spec_rows] == ["vpp_level", "delay_mismatch", "logic_bench"]
    assert "tmbench" in benches


def test_each_corner_shows_its_least_and_greatest(run):
    assert write(run) == 0
    text = (run / "datasheet.md").read_text()
    fields = table_line(text, "vpp_level")
    assert fields[:3] == ["vpp_level", "VPP in regulation (iload 0 and 1u)", "4.9 to 5.1 V"]
    # tt lists 5.02 before 4.97 and ss_cold 4.93 before 4.99: the order in the file does not matter
    assert fields[3] == "4.97 to 5.02 (2)"
    assert fields[4] == "4.93 to 4.99 (2)"
    assert fields[5] == "not run"
    assert fields[6:] == ["schematic", "regulation"]


def test_mismatch_samples_are_spread_at_their_one_corner(run):
    assert write(run) == 0
    fields = table_line((run / "datasheet.md").read_text(), "delay_mismatch")
    assert fields[2] == "at most 200 ns"
    assert fields[3] == "99 to 180.2 (3)"
    assert fields[4:6] == ["", ""]


def test_a_command_bench_is_logic(run):
    assert write(run) == 0
    fields = table_line((run / "datasheet.md").read_text(), "logic_bench")
    assert fields[3] == "0"
    # two equal values are one figure with their count
    assert fields[4] == "0 (2)"
    assert fields[6] == "logic"


def test_text_around_the_table_stays_and_the_verdicts_are_copied(run):
    assert write(run) == 0
    text = (run / "datasheet.md").read_text()
    assert text.startswith("# Test datasheet\n\nText before the table.\n")
    assert text.endswith("<!-- end of rows -->\n\nText after the table.\n")
    assert "old table" not in text
    assert "Figures of the test run" in text
    assert "| VPP in regulation | 4.9 to 5.1 | 4.93 | V | ss_cold | 4.93 | 5.02 | met |" in text
    # a second write replaces the block and leaves one of it
    assert write(run) == 0
    assert (run / "datasheet.md").read_text() == text


@pytest.mark.parametrize("line, message", [
    ("vpp_level,tt,five,V,schematic", "not a number"),
    ("vpp_level,tt,nan,V,schematic", "not finite"),
    ("vpp_level,nokit,5.0,V,schematic", "does not begin with a corner"),
    ("nothing,tt,5.0,V,schematic", "not in the configuration"),
    ("vpp_level,tt,5.0,V", "4 fields"),
    ("vpp_level,tt,5.0,V,drawn", "unknown netlist"),
])
def test_a_garbled_value_fails_and_leaves_the_datasheet(run, line, message, capsys):
    values = run / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    before = (run / "datasheet.md").read_text()
    assert write(run) == 1
    assert message in capsys.readouterr().err
    assert (run / "datasheet.md").read_text() == before


def test_a_wrong_header_fails(run, capsys):
    (run / "run" / "spec" / "values.csv").write_text("name,value\nvpp_level,5.0\n")
    assert write(run) == 1
    assert "header" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_a_missing_file_of_the_run_fails(run, name, capsys):
    (run / "run" / "spec" / name).unlink()
    before = (run / "datasheet.md").read_text()
    assert write(run) == 1
    assert name in capsys.readouterr().err
    assert (run / "datasheet.md").read_text() == before


def test_a_table_that_is_not_sign_offs_fails(run, capsys):
    (run / "run" / "spec" / "table.md").write_text("no table here\n")
    assert write(run) == 1
    assert "not a table of rows" in capsys.readouterr().err


def test_a_datasheet_without_markers_fails(run, capsys):
    (run / "datasheet.md").write_text("# Datasheet\n\nno markers\n")
    assert write(run) == 1
    assert "start marker" in capsys.readouterr().err
    assert (run / "datasheet.md").read_text() == "# Datasheet\n\nno markers\n"


def test_a_row_without_a_limit_fails(tmp_path, capsys):
    (tmp_path / "config.toml").write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "a"\nfigure = "b.c"\n')
    with pytest.raises(rows.RowsError, match="limit"):
        rows.read_config(tmp_path / "config.toml", tmp_path)
