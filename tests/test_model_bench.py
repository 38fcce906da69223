import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402


def test_figures_of_a_log():
    figures = model_bench.read_figures((CASES / "model_block.log").read_text())
    assert figures["trip_rise_v"] == pytest.approx(4.998878)
    assert figures["hyst_mv"] == pytest.approx(7.0746)
    assert figures["offset_mv"] == pytest.approx(-0.1049)
    assert figures["q_clk_pc_4v75"] == pytest.approx(5.480818)


def test_measure_with_a_window_is_not_a_figure():
    figures = model_bench.read_figures((CASES / "model_block.log").read_text())
    assert "idd_pump" not in figures


def test_garbled_value_keeps_the_last_good_one():
    figures = model_bench.read_figures((CASES / "model_block.log").read_text())
    assert figures["delay_ns"] == pytest.approx(105.4)


def test_missing_figure_fails():
    figures = model_bench.read_figures((CASES / "model_block.log").read_text())
    with pytest.raises(model_bench.BenchError, match="trip_fall_v"):
        model_bench.pick(figures, ["trip_rise_v", "trip_fall_v"], "detector_block")


def test_empty_output_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.pick(model_bench.read_figures(""), ["t_vpp_us"], "startup")


def test_infinite_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.pick({"t_vpp_us": math.inf}, ["t_vpp_us"], "startup")


def test_error_is_against_the_transistors_in_both_orders():
    assert model_bench.startup_error_pct(75.0, 68.0) == pytest.approx(10.294, abs=1e-3)
    assert model_bench.startup_error_pct(68.0, 75.0) == pytest.approx(9.333, abs=1e-3)
    assert model_bench.startup_error_pct(136.0, 68.0) == pytest.approx(100.0)


def test_error_needs_two_start_ups():
    with pytest.raises(model_bench.BenchError):
        model_bench.startup_error_pct(70.0, 0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.startup_error_pct(-1.0, 70.0)


def test_deck_takes_the_corner_and_the_top_level():
    deck = model_bench.compose_deck("startup", "/corner/header.spice", "/corner/cells.spice", {"iload": "1u"})
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    assert ".include /corner/header.spice" in lines
    assert ".include /corner/cells.spice" in lines
    assert ".param iload=1u" in lines
    assert f".include {ROOT / 'cells' / 'olaboost.spice'}" in lines
    assert ".include cells/olaboost.spice" not in lines
    assert f".include {ROOT / 'benches' / 'refdivider.inc'}" in lines
    assert ".include benches/refdivider.inc" not in lines


def test_model_start_up_of_a_flat_pump(tmp_path):
    # 5 pC a clock against 1 uA into 100 pF climbs 0.04 V/us, from 0.8 V to 4.75 V in 98.75 us
    t_vpp = model_bench.run_model(tmp_path, CASES / "model_flat.params", 1e-6)
    assert t_vpp == pytest.approx(98.75, abs=1.5)


def test_model_start_up_without_load(tmp_path):
    t_vpp = model_bench.run_model(tmp_path, CASES / "model_flat.params", 0.0)
    assert t_vpp == pytest.approx(79.0, abs=1.5)


def test_model_with_a_missing_parameter_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="c_rail_pf"):
        model_bench.run_model(tmp_path, CASES / "model_short.params", 1e-6)
