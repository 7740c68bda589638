import importlib.util
import os
import sys

import pytest

# benches/model.py shares its name with the model package, so it is loaded from its path
BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.append(BENCHES)
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(BENCHES, "model.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
coupling_pf = 53.16
power_divider       =  2.000000e+00 from=  1.0e-09 to=  5.0e-09
pair_curve = 0.2 12.5
pair_curve = -0.2 8.33
pair_curve = 0 10
note = not a number
"""

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1
.temp 27
"""


def test_figures_keep_numbers_and_skip_the_rest():
    found = bench.figures(LOG)
    assert bench.scalar(found, "coupling_pf", "model_rf") == pytest.approx(53.16)
    assert "note" not in found
    # a measure line with from= and to= is not one number
    with pytest.raises(bench.BenchError):
        bench.scalar(found, "power_divider", "model_gain")


def test_curve_sorted_by_level_in_either_order():
    levels, values = bench.curve(bench.figures(LOG), "pair_curve", "model_rf")
    assert levels == [-0.2, 0, 0.2]
    assert values == [8.33, 10, 12.5]


def test_missing_figure_and_short_curve_fail():
    found = bench.figures("pair_curve = 0 10\npair_curve = 0.1 11\n")
    with pytest.raises(bench.BenchError):
        bench.scalar(found, "coupling_pf", "model_rf")
    with pytest.raises(bench.BenchError):
        bench.curve(found, "pair_curve", "model_rf")


def test_mismatch_header_switches_the_draw_on_with_its_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = open(bench.mismatch_header(str(header), str(tmp_path), 103)).read()
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=103" in text
    assert ".option seed=1\n" not in text


def test_mismatch_header_without_its_lines_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(str(header), str(tmp_path), 101)
