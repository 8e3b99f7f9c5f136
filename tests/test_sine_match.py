"""Tests of the model's comparison with the transistor modulator on a sine"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sine_match  # noqa: E402
from mod_post import PostError  # noqa: E402

PERIOD_S = 195.3125e-9
SUPPLY_V = 1.2


def synthetic_table(decisions, inputs):
    """A whole-modulator record in which the code of clock k is registered on the rising edge of
    clock k + 1 and the input is held through each clock."""
    clocks = len(decisions) + 1
    times, phase, code1, code0, vin = [], [], [], [], []
    registered = [0] + list(decisions)
    held = list(inputs) + [inputs[-1]]
    for k in range(clocks):
        start = k * PERIOD_S
        for offset, level in ((0.0, 0.0), (1e-9, SUPPLY_V), (92e-9, SUPPLY_V), (93e-9, 0.0)):
            times.append(start + offset)
            phase.append(level)
            code = registered[k] if offset >= 1e-9 or k == 0 else registered[k - 1]
            code1.append(SUPPLY_V * (code >> 1))
            code0.append(SUPPLY_V * (code & 1))
            vin.append(held[k])
    count = len(times)
    return {"time": np.array(times), "phi1": np.array(phase), "code1": np.array(code1),
            "code0": np.array(code0), "vin_set": np.array(vin), "vdd": np.full(count, SUPPLY_V)}


def test_decimator_passes_dc():
    print("a constant passes the sinc cubed decimator at unity gain")
    ends, outputs = sine_match.decimate(np.full(400, 0.25), 16)
    assert ends[0] == 16 + 3 * 64 - 3
    assert np.all(np.diff(ends) == 64)
    assert outputs == pytest.approx(0.25, abs=1e-12)


def test_decimator_without_a_whole_window_fails():
    print("a record shorter than one window fails")
    with pytest.raises(PostError, match="no whole decimator window"):
        sine_match.decimate(np.zeros(150), 16)


def test_record_gives_each_clock_its_decision():
    print("the code read after clock k + 1 comes back as clock k's decision, with clock k's input")
    rng = np.random.default_rng(3)
    decisions = rng.integers(0, 4, 40)
    inputs = np.linspace(-0.3, 0.3, 40)
    codes, samples = sine_match.transistor_record(synthetic_table(decisions, inputs), 40)
    assert list(codes[:39]) == list(decisions[:39])
    assert samples[:39] == pytest.approx(inputs[:39])


def test_short_record_fails():
    print("a run shorter than asked for fails")
    table = synthetic_table(np.zeros(20, int), np.zeros(20))
    with pytest.raises(PostError, match="were asked for"):
        sine_match.transistor_record(table, 40)


def test_same_streams_read_zero_and_a_code_reads_its_weight():
    print("equal streams differ by 0 mV, and one code step in one clock adds up to 400 mV / 64 over the outputs")
    codes = np.full(400, 2)
    _, _, _, same = sine_match.compare(codes, codes)
    assert np.max(np.abs(same)) == 0
    moved = codes.copy()
    moved[200] = 3
    _, _, _, gap = sine_match.compare(codes, moved)
    assert np.sum(gap) == pytest.approx(-400 / 64, rel=1e-9)
