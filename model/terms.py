"""Non-ideality terms"""
import math

import numpy as np
from numba import njit

BOLTZMANN_J_PER_K = 1.380649e-23


# Terms on the input of integrator 1

def ktc_noise(rng, count, temperature_k, sampling_capacitance_f):
    variance_v2 = 4 * BOLTZMANN_J_PER_K * temperature_k / sampling_capacitance_f
    return math.sqrt(variance_v2) * rng.standard_normal(count)


def ota1_noise(rng, count, flicker_v2, white_v2, oversampling_ratio):
    # The chopped flicker residue is taken as flat in band and added to the white share, an
    # estimate: ngspice gives no periodic noise of the chopped OTA.
    variance_v2 = (flicker_v2 + white_v2) * oversampling_ratio
    return math.sqrt(variance_v2) * rng.standard_normal(count)


def jitter_error(rng, input_slope_v_per_s, jitter_s):
    return input_slope_v_per_s * jitter_s * rng.standard_normal(len(input_slope_v_per_s))


def ripple_tone(time_s, ripple_amplitude_v, ripple_gain_v_per_v, ripple_frequency_hz):
    return ripple_amplitude_v * ripple_gain_v_per_v * np.sin(2 * np.pi * ripple_frequency_hz * time_s)


def offset_and_gain(input_v, input_offset_v, input_gain_error):
    return input_offset_v + (1 + input_gain_error) * input_v


def distorted(input_v, distortion_c2_per_v, distortion_c3_per_v2):
    return input_v + distortion_c2_per_v * input_v**2 + distortion_c3_per_v2 * input_v**3


# Loop coefficients

def integrator_pole_and_gain(dc_gain_db, capacitance_ratio):
    inverse_gain = 10 ** (-dc_gain_db / 20)
    pole = (1 + inverse_gain) / (1 + (1 + capacitance_ratio) * inverse_gain)
    gain = 1 / (1 + (1 + capacitance_ratio) * inverse_gain)
    return pole, gain


def reference_scale(reference_drop_v, full_scale_v):
    return 1 - reference_drop_v / full_scale_v


# Terms inside the loop, one clock at a time

@njit(cache=False)
def settled_step(step_v, time_constant_s, slew_rate_v_per_s, settling_time_s):
    size = abs(step_v)
    direction = 1.0 if step_v >= 0 else -1.0

    # slewing part first, then linear settling
    slew_end_s = size / slew_rate_v_per_s - time_constant_s
    if slew_end_s <= 0:
        if time_constant_s <= 0:
            return step_v
        return step_v * (1 - math.exp(-settling_time_s / time_constant_s))
    if slew_end_s >= settling_time_s:
        return direction * slew_rate_v_per_s * settling_time_s
    if time_constant_s <= 0:
        return step_v
    return step_v - direction * slew_rate_v_per_s * time_constant_s * math.exp(
        -(settling_time_s - slew_end_s) / time_constant_s)


@njit(cache=False)
def comparator_count(y_v, thresholds_v, offsets_v, hysteresis_v, decisions):
    count = 0
    for k in range(3):
        # a decided comparator holds its state by half the hysteresis
        held = 0.5 * hysteresis_v * (1 - 2 * decisions[k])
        decisions[k] = 1 if y_v > thresholds_v[k] + offsets_v[k] + held else 0
        count += decisions[k]
    return count


@njit(cache=False)
def dwa_selection(count, pointer, rotate, selection):
    start = pointer if rotate else 0
    for k in range(3):
        selection[k] = 0
    for j in range(count):
        selection[(start + j) % 3] = 1
    return (pointer + count) % 3


@njit(cache=False)
def dac_output(selection, unit_errors, unit_v):
    total = 0.0
    for k in range(3):
        total += unit_v * (1 + unit_errors[k]) * (2 * selection[k] - 1)
    return total
