import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import testcode_sweep as sweep  # noqa: E402
from model_bench import BenchError  # noqa: E402


def test_slope_of_a_straight_line():
    loads = [0.0, 0.25, 0.5, 0.75, 1.0]
    codes = [7 + 24 * load for load in loads]
    assert sweep.slope_per_ua(loads, codes) == pytest.approx(24.0)


def test_slope_keeps_its_sign():
    loads = [0.0, 0.5, 1.0]
    assert sweep.slope_per_ua(loads, [30, 20, 10]) == pytest.approx(-20.0)


def test_slope_needs_two_loads():
    with pytest.raises(BenchError):
        sweep.slope_per_ua([0.5], [10])
    with pytest.raises(BenchError):
        sweep.slope_per_ua([0.5, 0.5], [10, 12])


def test_rising_codes_have_no_fall():
    assert sweep.falls([0.0, 0.05, 0.1], [7, 7, 8]) == []


def test_a_fall_is_found_in_either_order():
    assert sweep.falls([0.0, 0.05, 0.1], [7, 9, 8]) == [(0.05, 0.1)]
    assert sweep.falls([0.1, 0.05, 0.0], [8, 9, 7]) == [(0.05, 0.1)]


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(BenchError, match="model.params"):
        sweep.sweep_corner("tt", tmp_path)
