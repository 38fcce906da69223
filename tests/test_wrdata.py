import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
from wrdata import WaveError, crossing, read_wrdata  # noqa: E402

TIME = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
PULSE = numpy.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])


def test_columns_of_two_vectors():
    time, waves = read_wrdata(CASES / "wrdata_two.txt", ["in", "vpp"])
    assert list(time) == pytest.approx([0.0, 1e-9, 2e-9])
    assert list(waves["in"]) == pytest.approx([0.0, 1.8, 1.8])
    assert list(waves["vpp"]) == pytest.approx([4.0, 4.5, 5.0])


def test_wrong_column_count_fails():
    with pytest.raises(WaveError, match="4 columns"):
        read_wrdata(CASES / "wrdata_two.txt", ["in", "vpp", "out"])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_wrdata(tmp_path / "none.txt", ["in"])
    (tmp_path / "bad.txt").write_text("0 0\n1 nope\n")
    with pytest.raises(WaveError, match="cannot read"):
        read_wrdata(tmp_path / "bad.txt", ["in"])
    (tmp_path / "one.txt").write_text("0 0\n")
    with pytest.raises(WaveError, match="two lines"):
        read_wrdata(tmp_path / "one.txt", ["in"])


def test_rising_and_falling_edges_are_told_apart():
    # rising at 1.5 (half of 1.8 between 1 and 2), falling at 3.5
    assert crossing(TIME, PULSE, 0.9, True) == pytest.approx(1.5)
    assert crossing(TIME, PULSE, 0.9, False) == pytest.approx(3.5)


def test_interpolation_within_a_step():
    assert crossing(TIME, PULSE, 0.45, True) == pytest.approx(1.25)
    assert crossing(TIME, PULSE, 0.45, False) == pytest.approx(3.75)


def test_only_crossings_after_the_instant_count():
    twice = numpy.concatenate([PULSE, PULSE])
    times = numpy.arange(len(twice), dtype=float)
    assert crossing(times, twice, 0.9, True, after=2.0) == pytest.approx(7.5)
    # an instant of zero is an instant, not the lack of one
    assert crossing(times - 2.5, twice, 0.9, True) == pytest.approx(-1.0)
    assert crossing(times - 2.5, twice, 0.9, True, after=0.0) == pytest.approx(5.0)


def test_no_crossing_fails():
    with pytest.raises(WaveError, match="rising"):
        crossing(TIME, PULSE, 2.0, True)
    with pytest.raises(WaveError, match="falling"):
        crossing(TIME, PULSE, 0.9, False, after=4.0)
