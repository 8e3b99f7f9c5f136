"""Tests of the model bench's reading of block runs and its transfer fit"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_bench  # noqa: E402
import model_blocks  # noqa: E402

RUN = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
thr0_v = -0.41
t_decide_ns = decided_against_aim
offset_mv = nan
error_v = -7.2e-4
"""


def test_numbers_are_read():
    print("a printed number is read, with its sign and exponent")
    figures = model_blocks.read_figures(RUN)
    assert model_blocks.need(figures, ["thr0_v", "error_v"], "run") == [-0.41, -7.2e-4]


def test_word_in_place_of_a_number_fails_where_needed():
    print("a word printed in place of a number fails only a run that needs that figure")
    figures = model_blocks.read_figures(RUN)
    with pytest.raises(model_blocks.BlockError, match="decided_against_aim"):
        model_blocks.need(figures, ["thr0_v", "t_decide_ns"], "comp_quant")


def test_not_finite_fails():
    print("a figure printed as nan fails")
    with pytest.raises(model_blocks.BlockError, match="not a number"):
        model_blocks.need(model_blocks.read_figures(RUN), ["offset_mv"], "comp_quant")


def test_missing_figure_fails():
    print("a figure the run never printed fails")
    with pytest.raises(model_blocks.BlockError, match="printed no thr1_v"):
        model_blocks.need(model_blocks.read_figures(RUN), ["thr1_v"], "comp_quant")


def test_transfer_fit_recovers_a_known_polynomial():
    print("the fit returns the offset, gain error and both curvature terms of a known error,"
          " with the two-step family's own offset left out")
    offset, gain, second, third, step_offset = -7e-4, 2e-5, -3e-4, 1.5e-3, 6e-5
    errors = {level: offset + (step_offset if family == 2 else 0.0) + gain * level + second * level**2
              + third * level**3 for level, (family, _) in model_bench.TRANSFER_LEVELS.items()}
    fitted = model_bench.transfer_polynomial(errors)
    assert fitted == pytest.approx((offset, gain, second, third), abs=1e-12)


def test_transfer_fit_needs_every_level():
    print("a level missing from the errors fails")
    with pytest.raises(KeyError):
        model_bench.transfer_polynomial({0.0: -7e-4})
