"""Tests of the model's comparison with the transistor modulator"""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_blocks  # noqa: E402
import model_match  # noqa: E402
from model.parameters import ModelError  # noqa: E402

# Block figures of an ideal loop but for an input offset of integrator 1
OFFSET_V = 1.2e-3
BLOCKS = dict(dac_units=3, unit_ff=245.0, integrating_ff=1470.0, adder_ff=97.2, dither_ff=16.2,
              reference_drop_v=0.0, ota1_gain_db=200.0,
              ota2_gain_db=200.0, settle_ns=1e-6, thresholds_v=[-0.4, 0.0, 0.4], hysteresis_v=0.0,
              transfer_errors_v={level: OFFSET_V for level in (-0.4, -0.2, 0.0, 0.2, 0.4)})
SETTINGS = dict(SIGNOFF_TEMP="27")


def test_error_in_percent_of_full_scale():
    print("a model 3 mV above the transistors reads +0.5 %FS")
    errors = model_match.comparison(0.303, 0.300)
    assert errors["mean_err_signed_pct"] == pytest.approx(0.5, abs=1e-9)
    assert errors["mean_err_pct"] == pytest.approx(0.5, abs=1e-9)


def test_model_below_reads_as_its_magnitude():
    print("a model 3 mV below the transistors reads -0.5 %FS signed and 0.5 %FS for the row")
    errors = model_match.comparison(0.297, 0.300)
    assert errors["mean_err_signed_pct"] == pytest.approx(-0.5, abs=1e-9)
    assert errors["mean_err_pct"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("model_v, transistor_v", [(math.nan, 0.3), (0.3, math.inf), (0.3, "timestep"),
                                                   (None, 0.3)])
def test_value_that_is_not_a_number_fails(model_v, transistor_v):
    print(f"a DC value of {model_v!r} or {transistor_v!r} fails")
    with pytest.raises(ModelError, match="not a finite number"):
        model_match.comparison(model_v, transistor_v)


def test_comparison_has_no_noise_and_no_mismatch():
    print("the comparison's parameters carry no noise, ripple or mismatch, and keep the static terms")
    parameters = model_match.comparison_parameters(SETTINGS, BLOCKS)
    assert parameters.temperature_k == 0
    assert parameters.ota1_flicker_v2 == 0 and parameters.ota1_white_v2 == 0
    assert parameters.jitter_s == 0 and parameters.ripple_amplitude_v == 0
    assert parameters.dac_unit_errors == (0.0, 0.0, 0.0) and parameters.dwa
    assert parameters.input_offset_v == pytest.approx(OFFSET_V, abs=1e-12)
    assert parameters.integrator1_gain == pytest.approx(0.5)


def test_model_dc_carries_the_offset_with_its_sign():
    print("an input offset of +1.2 mV moves the model's DC value at 0.3 V up by 1.2 mV, +0.2 %FS")
    parameters = model_match.comparison_parameters(SETTINGS, BLOCKS)
    model_v = model_match.figures.dc_estimate(parameters, model_match.LEVEL_V)
    assert model_v == pytest.approx(0.3 + OFFSET_V, abs=2e-6)
    assert model_match.comparison(model_v, 0.3)["mean_err_signed_pct"] == pytest.approx(0.2, abs=1e-3)


def dithered_deck(folder):
    deck = folder / "mod_dc.sp"
    deck.write_text("whole modulator\n.param vin=0\n.param dither=1\n.end\n")
    return deck


def test_transistor_figures_are_needed(monkeypatch, tmp_path):
    print("a transistor run that printed no DC value, or a word in its place, fails")
    monkeypatch.setattr(model_match, "COSIM_LIBRARY", Path(__file__))
    monkeypatch.setattr(model_match, "MOD_DC_DECK", dithered_deck(tmp_path))
    settings = dict(SIGNOFF_DIR=str(tmp_path))
    monkeypatch.setattr(model_match, "simulate", lambda *arguments, **options: {"dac_errors": 0.0})
    with pytest.raises(model_blocks.BlockError, match="printed no dc_estimate_v"):
        model_match.transistor_dc(settings, 0.3, False)
    monkeypatch.setattr(model_match, "simulate",
                        lambda *arguments, **options: {"dc_estimate_v": "error:", "dac_errors": 0.0})
    with pytest.raises(model_blocks.BlockError, match="not a number"):
        model_match.transistor_dc(settings, 0.3, False)


def test_transistor_run_reads_its_estimate(monkeypatch, tmp_path):
    print("the transistor run gives mod_post's loop estimate at the level asked for")
    asked = {}

    def run(deck, folder, settings, parameters=None, post=None):
        asked.update(deck=deck, parameters=parameters, post=post)
        return {"dc_estimate_v": 0.2991, "dac_errors": 0.0}

    monkeypatch.setattr(model_match, "COSIM_LIBRARY", Path(__file__))
    monkeypatch.setattr(model_match, "MOD_DC_DECK", dithered_deck(tmp_path))
    monkeypatch.setattr(model_match, "simulate", run)
    assert model_match.transistor_dc(dict(SIGNOFF_DIR=str(tmp_path)), 0.3, True) == (0.2991, 0)
    assert asked == dict(deck="benches/mod_dc.sp", parameters={"vin": 0.3, "dither": 1}, post="benches/mod_post.py")


def test_deck_without_dither_parameter_fails(monkeypatch, tmp_path):
    print("a mod_dc deck with no dither parameter fails before ngspice starts, as its mode can't be set")
    deck = tmp_path / "mod_dc.sp"
    deck.write_text("whole modulator\n.param vin=0\n.end\n")
    monkeypatch.setattr(model_match, "COSIM_LIBRARY", Path(__file__))
    monkeypatch.setattr(model_match, "MOD_DC_DECK", deck)
    monkeypatch.setattr(model_match, "simulate", lambda *arguments, **options: pytest.fail("ngspice was started"))
    with pytest.raises(model_blocks.BlockError, match="no dither parameter"):
        model_match.transistor_dc(dict(SIGNOFF_DIR=str(tmp_path)), 0.3, False)


def test_comparison_keeps_the_default_dither_mode():
    print("the comparison's model runs in the default dither mode, with the amplitude of the capacitors")
    parameters = model_match.comparison_parameters(SETTINGS, BLOCKS)
    assert parameters.dither == model_match.model_bench.dither.DEFAULT_MODE
    assert parameters.dither_amplitude_v == pytest.approx(0.6 * 16.2 / 97.2)


def test_missing_logic_library_fails(monkeypatch, tmp_path):
    print("without the built DWA logic the transistor run fails before ngspice starts")
    monkeypatch.setattr(model_match, "COSIM_LIBRARY", tmp_path / "dwa_cosim.so")
    with pytest.raises(model_blocks.BlockError, match="make cosim"):
        model_match.transistor_dc(dict(SIGNOFF_DIR=str(tmp_path)), 0.3, False)


def test_outside_the_signoff_fails(monkeypatch, capsys):
    print("run without the sign-off's settings, the bench exits with 1")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_match.main() == 1
    assert "not run by the sign-off" in capsys.readouterr().out


def test_deck_includes_are_written_out_with_the_root(tmp_path):
    print("a deck's project includes are written into it, with $ROOT replaced by the project's root")
    text = model_blocks.compose(model_blocks.ROOT / "benches" / "mod_dc.sp", "header.spice", {"vin": 0.3})
    assert "$ROOT" not in text
    assert f'simulation="{model_blocks.ROOT}/build/cosim/dwa_cosim.so"' in text
    assert ".subckt vindsm " in text and ".include design/" not in text
    assert text.rstrip().split("\n")[-2] == ".param vin=0.3"


def test_missing_include_fails(tmp_path):
    print("a deck that includes a project file that is not there fails")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include design/missing_block.sp\n.end\n")
    with pytest.raises(model_blocks.BlockError, match="missing_block.sp"):
        model_blocks.compose(deck, "header.spice", {})
