"""Tests of the behavioural model"""
import dataclasses
import json
import math

import numpy as np
import pytest

import model
from model import figures, terms
from model.__main__ import main
from model.loop import code_volts
from model.parameters import ModelError, Parameters, load_parameters

IDEAL = Parameters()
# In-band quantization noise of NTF = (1 - z^-1)^2 / (1 - z^-1 + 0.35 z^-2) for a uniform error of
# a 0.4 V step at OSR 128, against the 0.045 V2 of a -6 dBFS sine
ANALYTIC_SQNR_DB = 10 * math.log10(0.3007**2 / 2 / (0.4**2 / 12 * math.pi**4 / (5 * 128**5 * 0.35**2)))


def loop_equations(u):
    """The architecture's loop, written out."""
    x1 = x2 = 0.0
    rows = []
    for value in u:
        y = value + 2.0 * x1 + 1.4 * x2
        count = int(y > -0.4) + int(y > 0.0) + int(y > 0.4)
        v = -0.6 + 0.4 * count
        rows.append((count, v, x1, x2, y))
        x1, x2 = x1 + 0.5 * (value - v), x2 + 0.5 * x1
    return [np.array(column) for column in zip(*rows)]


def mean_noise(parameters, phases=4):
    return np.mean([figures.sine_run(parameters, start_phase=2 * np.pi * k / phases).noise_power
                    for k in range(phases)])


def test_ideal_loop_is_the_equations():
    # Codes must match exactly. The model builds each level from 0.6 V / 3 units, which rounds
    # differently from -0.6 + 0.4 n, so the states are held to 1e-12 V over a short record.
    print("150 clocks of a large sine: codes equal, states within rounding")
    u = 0.45 * np.sin(2 * np.pi * np.arange(150) / 97)
    simulated = model.simulate(IDEAL, u)
    expected = loop_equations(u)
    assert np.array_equal(simulated[0], expected[0])
    for got, wanted in zip(simulated[1:], expected[1:]):
        assert np.allclose(got, wanted, rtol=0, atol=1e-12)


def test_ideal_sqnr():
    result = figures.sine_run(IDEAL)
    print(f"SNDR {result.sndr_db:.2f} dB, SNR without harmonics {result.snr_db:.2f} dB, "
          f"analytic {ANALYTIC_SQNR_DB:.2f} dB")
    assert result.snr_db == pytest.approx(ANALYTIC_SQNR_DB, abs=2.0)
    assert 82.0 < result.sndr_db < result.snr_db


def test_finite_gain_pole():
    print("x1 follows the pole and gain of an SC integrator with A = 40 dB")
    pole, gain = terms.integrator_pole_and_gain(40.0, 0.5)
    assert pole == pytest.approx(1.01 / 1.015)
    assert gain == pytest.approx(1 / 1.015)
    parameters = dataclasses.replace(IDEAL, ota1_dc_gain_db=40.0)
    u = np.full(500, 0.1)
    _, v, x1, _, _ = model.simulate(parameters, u)
    assert np.allclose(x1[1:], pole * x1[:-1] + gain * 0.5 * (u[:-1] - v[:-1]), rtol=0, atol=1e-12)
    assert terms.integrator_pole_and_gain(math.inf, 0.5) == (1.0, 1.0)


def test_ktc_power():
    parameters = dataclasses.replace(IDEAL, temperature_k=300.0, sampling_capacitance_f=0.1e-12)
    expected = 4 * terms.BOLTZMANN_J_PER_K * 300.0 / 0.1e-12 / 128
    added = mean_noise(parameters) - mean_noise(IDEAL)
    print(f"kT/C in band {added:.3g} V2, expected {expected:.3g} V2")
    assert 10 * np.log10(added / expected) == pytest.approx(0.0, abs=1.0)


def test_ota1_noise_power():
    parameters = dataclasses.replace(IDEAL, ota1_flicker_v2=4e-10, ota1_white_v2=6e-10)
    added = mean_noise(parameters) - mean_noise(IDEAL)
    print(f"OTA1 noise in band {added:.3g} V2, expected 1e-09 V2")
    assert 10 * np.log10(added / 1e-9) == pytest.approx(0.0, abs=1.0)


def test_dwa_shapes_mismatch():
    errors = (0.01, -0.004, -0.006)
    rotated = mean_noise(dataclasses.replace(IDEAL, dac_unit_errors=errors, dwa=True), 2)
    fixed = mean_noise(dataclasses.replace(IDEAL, dac_unit_errors=errors, dwa=False), 2)
    print(f"in-band noise with DWA {rotated:.3g} V2, without {fixed:.3g} V2")
    assert fixed > 10 * rotated


def test_dwa_pointer():
    selection = np.zeros(3, np.int64)
    assert terms.dwa_selection(2, 2, True, selection) == 1
    assert list(selection) == [1, 0, 1]
    assert terms.dwa_selection(2, 2, False, selection) == 1
    assert list(selection) == [1, 1, 0]


def test_ripple_tone():
    parameters = dataclasses.replace(IDEAL, ripple_amplitude_v=0.02, ripple_gain_v_per_v=0.01)
    samples, slope = figures.sine_input(0.3, figures.SIGNAL_CYCLES, 65536, 5.12e6, 512)
    codes = model.simulate(parameters, samples, slope)[0][512:]
    spectrum = model.sndr.power_spectrum(code_volts(codes, parameters))
    tone = np.sum(spectrum[127:130])
    print(f"10 kHz tone {tone:.3g} V2, expected {(0.02 * 0.01)**2 / 2:.3g} V2")
    assert 10 * np.log10(tone / ((0.02 * 0.01) ** 2 / 2)) == pytest.approx(0.0, abs=0.5)
    quiet = dataclasses.replace(parameters, ripple_amplitude_v=0.0)
    assert figures.sndr_ripple_db(quiet) < figures.sndr_db(quiet) - 10


def test_distortion_harmonics():
    parameters = dataclasses.replace(IDEAL, distortion_c2_per_v=0.01, distortion_c3_per_v2=0.05)
    result = figures.sine_run(parameters)
    amplitude = figures.amplitude_v(IDEAL, -6.0)
    for order, expected_v in ((2, 0.01 * amplitude**2 / 2), (3, 0.05 * amplitude**3 / 4)):
        measured = 10 * np.log10(result.harmonic_powers[order] / (expected_v**2 / 2))
        print(f"HD{order} {measured:+.2f} dB from the polynomial's")
        assert measured == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling(sign):
    tau, slew, time = 10e-9, 30e6, 70e-9
    assert terms.settled_step(sign * 0.1, tau, slew, time) == pytest.approx(sign * 0.1 * (1 - math.exp(-7)))
    slew_end = 0.6 / slew - tau
    expected = 0.6 - slew * tau * math.exp(-(time - slew_end) / tau)
    assert terms.settled_step(sign * 0.6, tau, slew, time) == pytest.approx(sign * expected)
    assert terms.settled_step(sign * 3.0, tau, slew, time) == pytest.approx(sign * slew * time)
    assert terms.settled_step(sign * 0.1, 0.0, math.inf, time) == sign * 0.1


def test_comparator_offset_and_hysteresis():
    thresholds = np.array([-0.4, 0.0, 0.4])
    decisions = np.zeros(3, np.int64)
    offsets = np.array([0.0, 0.05, 0.0])
    assert terms.comparator_count(0.03, thresholds, offsets, 0.0, decisions) == 1
    assert terms.comparator_count(0.07, thresholds, offsets, 0.0, decisions) == 2
    decisions[:] = [1, 1, 0]
    assert terms.comparator_count(-0.004, thresholds, np.zeros(3), 0.01, decisions) == 2
    decisions[:] = [1, 0, 0]
    assert terms.comparator_count(0.004, thresholds, np.zeros(3), 0.01, decisions) == 1


def test_dc_estimate():
    for level in (-0.3, -0.21, 0.0, 0.18, 0.3):
        assert figures.dc_estimate(IDEAL, level) == pytest.approx(level, abs=1e-12)
    dropped = dataclasses.replace(IDEAL, reference_drop_v=0.006)
    estimate = figures.dc_estimate(dropped, 0.1, window_clocks=4000)
    print(f"1% reference drop: estimate {estimate:.5f} V for 0.1 V")
    assert estimate == pytest.approx(0.1 / 0.99, rel=2e-3)


def test_overload_free():
    ideal = figures.overload_free_dbfs(IDEAL)
    offset = dataclasses.replace(IDEAL, comparator_offset_sigma_v=0.04)
    levels = figures.overload_levels(offset)
    print(f"ideal {ideal} dBFS, with 40 mV sigma at y: {levels}")
    assert ideal >= -3.0
    assert figures.overload_free_dbfs(offset) == min(levels.values()) < ideal


def test_sweep_worst_in_either_order():
    levels = np.array([0.05, 0.1, 0.21])
    forward = figures.dc_sweep(IDEAL, levels)
    backward = figures.dc_sweep(IDEAL, levels[::-1])
    assert forward["swing1_at_v"] == backward["swing1_at_v"] == 0.21
    assert forward["swing1_v"] == backward["swing1_v"]
    assert forward["swing2_at_v"] == backward["swing2_at_v"]


def test_jitter_parts_add_in_quadrature():
    print("model: external and clock-path jitter of 3 and 4 ps against 5 ps alone")
    samples, slope = figures.sine_input(0.15, 83, 4096, IDEAL.sample_rate_hz)
    both = model.simulate(dataclasses.replace(IDEAL, jitter_s=3e-12, clock_path_jitter_s=4e-12), samples, slope)
    external = model.simulate(dataclasses.replace(IDEAL, jitter_s=5e-12), samples, slope)
    internal = model.simulate(dataclasses.replace(IDEAL, clock_path_jitter_s=5e-12), samples, slope)
    assert np.array_equal(both[0], external[0]) and np.array_equal(both[0], internal[0])
    assert np.allclose(both[2], external[2], rtol=0, atol=1e-15)
    assert not np.array_equal(model.simulate(dataclasses.replace(IDEAL, clock_path_jitter_s=4e-12), samples,
                                             slope)[2], external[2])


def test_jitter_needs_slope():
    with pytest.raises(ModelError):
        model.simulate(dataclasses.replace(IDEAL, jitter_s=1e-11), np.zeros(100))


@pytest.mark.parametrize("samples", [[], [0.0, np.nan], [[0.0, 0.1]]])
def test_garbled_input_fails(samples):
    with pytest.raises(ModelError):
        model.simulate(IDEAL, samples)


def test_parameter_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"ota1_dc_gain_db": None, "dac_unit_errors": [0.001, 0.0, -0.001]}))
    parameters = load_parameters(path)
    assert parameters.ota1_dc_gain_db == math.inf
    assert parameters.dac_unit_errors == (0.001, 0.0, -0.001)


@pytest.mark.parametrize("content", [None, "{not json", json.dumps({"no_such_term": 1}),
                                     json.dumps({"temperature_k": "hot"}), json.dumps({"dac_unit_errors": [0.1]}),
                                     json.dumps([1, 2])])
def test_bad_parameter_file_fails(tmp_path, content):
    path = tmp_path / "parameters.json"
    if content is not None:
        path.write_text(content)
    assert main([str(path)]) == 1
