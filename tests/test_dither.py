"""Tests of the dither sequence, its place in the loop and the reading of its amplitude"""
import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

import model
from model import dither, figures
from model.parameters import ModelError, Parameters

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_bench  # noqa: E402
import model_blocks  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "quantizer_dither.sp"


def reference_bits(count):
    """The interface's LFSR as a list of 15 register bits, bit k at index k: the seed sets bit 0,
    each update shifts towards bit 14 and enters bit 14 xor bit 13 at bit 0; d is bit 14."""
    register = [1] + [0] * 14
    bits = []
    for _ in range(count):
        bits.append(register[14])
        register = [register[14] ^ register[13]] + register[:14]
    return bits


def test_first_bits_from_the_seed():
    print("the seed's one reaches bit 14 after 14 updates, and 500 bits match the register written out")
    bits = dither.dither_bits(500, offset=0)
    assert list(bits[:15]) == [0] * 14 + [1]
    assert list(bits) == reference_bits(500)


def test_period_is_maximal():
    print("the state returns to the seed after 32767 updates and at no divisor of it")
    assert dither.LFSR_PERIOD == 32767
    state, seen = dither.LFSR_SEED, {}
    for step in range(1, dither.LFSR_PERIOD + 1):
        state = dither.lfsr_step(state)
        seen[step] = state
    assert seen[dither.LFSR_PERIOD] == dither.LFSR_SEED
    for divisor in (7, 31, 151):
        assert seen[dither.LFSR_PERIOD // divisor] != dither.LFSR_SEED
    assert len(set(seen.values())) == dither.LFSR_PERIOD


def test_one_period_is_balanced_and_repeats():
    print("one period holds 16384 ones and 16383 zeros, and the sequence repeats after it")
    bits = dither.dither_bits(2 * dither.LFSR_PERIOD + 10, offset=0)
    assert int(np.sum(bits[:dither.LFSR_PERIOD])) == 16384
    assert np.array_equal(bits[:dither.LFSR_PERIOD + 10], bits[dither.LFSR_PERIOD:])
    assert list(dither.dither_bits(10, offset=dither.LFSR_PERIOD)) == reference_bits(10)


def test_alignment_offset_moves_the_sequence():
    print("an offset of k clocks gives clock 0 the bit after k updates")
    assert list(dither.dither_bits(40, offset=3)) == reference_bits(43)[3:]


def test_dither_moves_y_by_its_amplitude():
    print("with the mode on, y of the ideal loop is the loop's sum plus or minus the amplitude, by d")
    amplitude_v = 0.1
    parameters = Parameters(dither=True, dither_amplitude_v=amplitude_v)
    u = 0.2 * np.sin(2 * np.pi * np.arange(300) / 97)
    codes, _, x1, x2, y = model.simulate(parameters, u)
    expected = u + 2.0 * x1 + 1.4 * x2 + amplitude_v * (2.0 * np.array(reference_bits(300)) - 1.0)
    assert np.allclose(y, expected, rtol=0, atol=1e-12)
    assert np.array_equal(codes, (y > -0.4).astype(int) + (y > 0.0) + (y > 0.4))


def test_mode_off_is_the_loop_without_dither():
    print("with the mode off, the amplitude is carried and the codes are those of no dither at all")
    u = 0.25 * np.sin(2 * np.pi * np.arange(400) / 89)
    off = model.simulate(Parameters(dither=False, dither_amplitude_v=0.1), u)
    plain = model.simulate(Parameters(), u)
    for got, wanted in zip(off, plain):
        assert np.array_equal(got, wanted)


def test_reference_drop_scales_the_amplitude():
    print("a 6 mV drop of refp - refn scales the dither by 1 %, as it does the thresholds")
    parameters = Parameters(dither=True, dither_amplitude_v=0.1, reference_drop_v=0.006)
    steps = model.loop.dither_input(parameters, 20)
    assert np.allclose(np.abs(steps), 0.099, rtol=0, atol=1e-12)


def test_mode_without_amplitude_fails():
    print("the mode on with no amplitude, or a mode that is not a bool, fails")
    with pytest.raises(ModelError, match="dither_amplitude_v"):
        model.simulate(Parameters(dither=True), np.zeros(10))
    with pytest.raises(ModelError, match="wrong type"):
        model.simulate(Parameters(dither=1, dither_amplitude_v=0.1), np.zeros(10))


def test_dither_lowers_the_idle_tone():
    print("at 0.199 V, where the ideal loop holds an idle tone near -84 dBFS, 100 mV of dither lowers it by 5 dB")
    levels = np.array([0.199])
    plain = figures.dc_sweep(Parameters(), levels, mismatch_shapes=False)
    dithered = figures.dc_sweep(Parameters(dither=True, dither_amplitude_v=0.1), levels, mismatch_shapes=False)
    print(f"tone {plain['tone_dbfs']:.1f} dBFS without, {dithered['tone_dbfs']:.1f} dBFS with")
    assert plain["tone_dbfs"] > -86
    assert dithered["tone_dbfs"] < plain["tone_dbfs"] - 5
    assert "tone_linear_dbfs" not in dithered


def test_amplitude_of_the_capacitors():
    print("a dither capacitor of a sixth of the input capacitor gives 100 mV at y on 0.6 V of reference")
    assert dither.amplitude_at_y(16.2, 97.2, 0.6) == pytest.approx(0.1)
    with pytest.raises(ValueError):
        dither.amplitude_at_y(0.0, 97.2, 0.6)


def test_sizes_are_read_from_the_schematic():
    print("the adder input and dither capacitor sizes are read from the test case's schematic")
    sizes = model_bench.quantizer_capacitors(CASE)
    assert sizes == dict(adder_w="8u", adder_l="8u", dither_w="3.3u", dither_l="3.3u")


def edited_case(folder, old, new):
    path = folder / "quantizer.sp"
    text = CASE.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_schematic_without_dither_capacitor_fails(tmp_path):
    print("a schematic with no XCDN fails and names it, with no default amplitude")
    path = edited_case(tmp_path, "XCDN top_n dither_n cap_cmim w=3.3u l=3.3u\n", "")
    with pytest.raises(model_blocks.BlockError, match="no dither capacitor XCDN"):
        model_bench.quantizer_capacitors(path)


def test_schematic_with_unequal_sides_fails(tmp_path):
    print("p and n dither capacitors of different sizes fail")
    path = edited_case(tmp_path, "XCDN top_n dither_n cap_cmim w=3.3u", "XCDN top_n dither_n cap_cmim w=3.4u")
    with pytest.raises(model_blocks.BlockError, match="differ in size"):
        model_bench.quantizer_capacitors(path)


def test_dither_capacitor_off_the_top_plate_fails(tmp_path):
    print("a dither capacitor that is not on the adder's top plate fails")
    path = edited_case(tmp_path, "XCDP top_p dither_p", "XCDP dither_p top_p")
    with pytest.raises(model_blocks.BlockError, match="top plate"):
        model_bench.quantizer_capacitors(path)


def test_bench_parameters_carry_the_mode_and_amplitude():
    print("the bench's parameters take the default mode and the amplitude of the measured capacitors")
    blocks = dict(dac_units=3, unit_ff=245.0, integrating_ff=1470.0, adder_ff=97.2, dither_ff=16.2,
                  reference_drop_v=0.0, ota1_gain_db=200.0, ota2_gain_db=200.0, settle_ns=1e-6,
                  thresholds_v=[-0.4, 0.0, 0.4], hysteresis_v=0.0,
                  transfer_errors_v={level: 0.0 for level in model_bench.TRANSFER_LEVELS})
    parameters = model_bench.static_parameters(dict(SIGNOFF_TEMP="27"), blocks)
    assert parameters.dither is dither.DEFAULT_MODE
    assert parameters.dither_amplitude_v == pytest.approx(0.1)
    flipped = figures.with_dither(parameters, not dither.DEFAULT_MODE)
    assert flipped.dither is not dither.DEFAULT_MODE
    assert dataclasses.replace(flipped, dither=parameters.dither) == parameters
