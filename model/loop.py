"""CIFF loop, sample by sample"""
import math

import numpy as np
from numba import njit

from . import dither, terms
from .parameters import ModelError, checked

# Noise streams, one for each term, so that a term's draw does not depend on which others are on
KTC_STREAM = 1
OTA1_NOISE_STREAM = 2
JITTER_STREAM = 3



@njit(cache=False)
def run_loop(adder_input, integrator_input, dither_v, coefficients, thresholds_v, offsets_v, hysteresis_v,
             unit_errors, unit_v, rotate, settling):
    (integrator1_gain, integrator2_gain, feedforward_input, feedforward_x1, feedforward_x2,
     pole1, gain1, pole2, gain2, input_gain) = coefficients
    time_constant_s, slew_rate_v_per_s, settling_time_s = settling
    count_total = len(adder_input)
    codes = np.empty(count_total, np.int64)
    feedback = np.empty(count_total)
    first = np.empty(count_total)
    second = np.empty(count_total)
    quantizer_input = np.empty(count_total)
    decisions = np.zeros(3, np.int64)
    selection = np.zeros(3, np.int64)
    x1 = 0.0
    x2 = 0.0
    pointer = 0
    for n in range(count_total):
        # adder and flash
        y = feedforward_input * adder_input[n] + feedforward_x1 * x1 + feedforward_x2 * x2 + dither_v[n]
        count = terms.comparator_count(y, thresholds_v, offsets_v, hysteresis_v, decisions)

        # DWA and DAC
        pointer = terms.dwa_selection(count, pointer, rotate, selection)
        v = terms.dac_output(selection, unit_errors, unit_v)

        # integrators
        wanted = (pole1 - 1) * x1 + gain1 * integrator1_gain * (input_gain * integrator_input[n] - v)
        step = terms.settled_step(wanted, time_constant_s, slew_rate_v_per_s, settling_time_s)

        codes[n] = count
        feedback[n] = v
        first[n] = x1
        second[n] = x2
        quantizer_input[n] = y

        x2 = pole2 * x2 + gain2 * integrator2_gain * x1
        x1 = x1 + step
    return codes, feedback, first, second, quantizer_input


def integrator_input(parameters, input_samples, input_slope, seed):
    """What integrator 1 samples: the input with every input-side term added."""
    count = len(input_samples)
    time_s = np.arange(count) / parameters.sample_rate_hz
    sampled = terms.distorted(input_samples, parameters.distortion_c2_per_v, parameters.distortion_c3_per_v2)
    sampled = terms.offset_and_gain(sampled, parameters.input_offset_v, parameters.input_gain_error)
    # Add the two jitters in quadrature, one draw for both, because they move the same edge
    jitter_s = math.hypot(parameters.jitter_s, parameters.clock_path_jitter_s)
    if jitter_s > 0:
        if input_slope is None:
            raise ModelError("clock jitter needs the input slope")
        sampled = sampled + terms.jitter_error(np.random.default_rng([seed, JITTER_STREAM]), input_slope, jitter_s)
    sampled = sampled + terms.ktc_noise(np.random.default_rng([seed, KTC_STREAM]), count,
                                        parameters.temperature_k, parameters.sampling_capacitance_f)
    sampled = sampled + terms.ota1_noise(np.random.default_rng([seed, OTA1_NOISE_STREAM]), count,
                                         parameters.ota1_flicker_v2, parameters.ota1_white_v2,
                                         parameters.oversampling_ratio)
    sampled = sampled + terms.ripple_tone(time_s, parameters.ripple_amplitude_v, parameters.ripple_gain_v_per_v,
                                          parameters.ripple_frequency_hz)
    return sampled


def dither_input(parameters, count):
    """Dither at y for each clock from reset, zero with the mode off."""
    if not parameters.dither:
        return np.zeros(count)
    scale = terms.reference_scale(parameters.reference_drop_v, parameters.full_scale_v)
    return dither.dither_steps(count, scale * parameters.dither_amplitude_v)


def thresholds(parameters):
    scale = terms.reference_scale(parameters.reference_drop_v, parameters.full_scale_v)
    unit_v = parameters.full_scale_v / 3
    return scale * unit_v * np.array([-2.0, 0.0, 2.0]), scale * unit_v


def simulate(parameters, input_samples, input_slope=None, seed=0, threshold_shift_v=(0.0, 0.0, 0.0)):
    """Codes 0..3, DAC output v, x1 and x2 before each clock's update, and quantizer input y.

    input_slope (V/s, one value per sample) is needed only with clock jitter. threshold_shift_v
    moves the comparator thresholds on top of the parameters' offsets.
    """
    checked(parameters)
    input_samples = np.asarray(input_samples, dtype=float)
    if input_samples.ndim != 1 or len(input_samples) == 0:
        raise ModelError("the input must be a non-empty 1-D record")
    if not np.all(np.isfinite(input_samples)):
        raise ModelError("the input holds a value that is not finite")
    if input_slope is not None:
        input_slope = np.asarray(input_slope, dtype=float)
        if input_slope.shape != input_samples.shape or not np.all(np.isfinite(input_slope)):
            raise ModelError("the input slope must be finite and as long as the input")

    capacitance_ratio1 = parameters.integrator1_gain
    capacitance_ratio2 = parameters.integrator2_gain
    pole1, gain1 = terms.integrator_pole_and_gain(parameters.ota1_dc_gain_db, capacitance_ratio1)
    pole2, gain2 = terms.integrator_pole_and_gain(parameters.ota2_dc_gain_db, capacitance_ratio2)
    unit_errors = np.array(parameters.dac_unit_errors, dtype=float)
    adder_errors = np.array(parameters.adder_gain_errors, dtype=float)

    # The DAC units are also integrator 1's sampling capacitor, so their mean error is a gain on u
    input_gain = 1 + float(np.mean(unit_errors))
    coefficients = (parameters.integrator1_gain, parameters.integrator2_gain, 1 + adder_errors[0],
                    parameters.feedforward_x1 * (1 + adder_errors[1]),
                    parameters.feedforward_x2 * (1 + adder_errors[2]), pole1, gain1, pole2, gain2, input_gain)
    levels_v, unit_v = thresholds(parameters)
    offsets_v = np.array(parameters.comparator_offsets_v, dtype=float) + np.asarray(threshold_shift_v, dtype=float)
    settling = (parameters.settling_time_constant_s, parameters.slew_rate_v_per_s, parameters.settling_time_s)
    sampled = integrator_input(parameters, input_samples, input_slope, seed)
    return run_loop(input_samples, sampled, dither_input(parameters, len(input_samples)), coefficients, levels_v,
                    offsets_v, parameters.comparator_hysteresis_v, unit_errors, unit_v, parameters.dwa, settling)


def code_volts(codes, parameters):
    """Output code as volts at the nominal full scale."""
    return parameters.full_scale_v * (2 * np.asarray(codes) / 3 - 1)
