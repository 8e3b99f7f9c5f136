"""Model figures"""
import dataclasses
import math

import numpy as np

from . import estimate
from .loop import code_volts, simulate
from .parameters import TERMS, ModelError, ideal_of, only_term
from .sndr import SndrError, largest_tone, measure_sndr

# Sine test: 65536 clocks and 83 cycles (6.48 kHz), a prime count near a third of the band, so that
# HD2 and HD3 fall in band and the record repeats no code pattern
RECORD_CLOCKS = 65536
SIGNAL_CYCLES = 83
LEAD_CLOCKS = 512
TEST_LEVEL_DBFS = -6.0
TERM_PHASES = 8

# SNDR against amplitude, with the dither mode on and off
AMPLITUDE_GRID_DBFS = np.arange(-40.0, -3.0 + 1e-9, 1.0)

# Stretch row condition
RIPPLE_AMPLITUDE_V = 0.02
RIPPLE_FREQUENCY_HZ = 10e3

# Overload sweep
OVERLOAD_GRID_DBFS = np.round(np.arange(-12.0, 0.0 + 1e-9, 0.1), 1)
# The dither takes much of the margin (-12 dBFS at 100 mV), so the mode that the rows do not read
# is searched from lower down, to give a figure rather than stop the bench
WIDE_OVERLOAD_GRID_DBFS = np.round(np.arange(-30.0, 0.0 + 1e-9, 0.1), 1)
OVERLOAD_CLOCKS = RECORD_CLOCKS
OVERLOAD_CYCLES = SIGNAL_CYCLES
OFFSET_SIGMAS = 3.0
STATE_LIMIT_V = 1.0

# DC sweep
SWEEP_LEVELS = 1201
SWEEP_SPAN_V = 0.3
SWEEP_SETTLE_CLOCKS = 256
SWEEP_CLOCKS = 8192

# Kit capacitor mismatch: relative sigma of 1% for 1 um2 of cap_cmim, falling with the root of the
# area (the kit's capacitor mismatch library)
CMIM_SIGMA_AT_1_UM2 = 0.01
DAC_UNIT_AREA_UM2 = 14.85 * 14.85
ADDER_AREAS_UM2 = (8.0 * 8.0, 2 * 8.0 * 8.0, 8.0 * 11.2)
VARIATION_SEEDS = tuple(range(1, 17))


def sine_input(amplitude_v, cycles, clocks, sample_rate_hz, lead_clocks=0, start_phase=0.0):
    """Sine samples and their slope (V/s), running lead_clocks before a record of clocks that holds
    exactly cycles periods."""
    index = np.arange(-lead_clocks, clocks)
    phase = 2 * np.pi * cycles * index / clocks + start_phase
    frequency_hz = cycles * sample_rate_hz / clocks
    return amplitude_v * np.sin(phase), amplitude_v * 2 * np.pi * frequency_hz * np.cos(phase)


def amplitude_v(parameters, level_dbfs):
    return parameters.full_scale_v * 10 ** (level_dbfs / 20)


def sine_run(parameters, level_dbfs=TEST_LEVEL_DBFS, seed=0, start_phase=0.0):
    """Measured SNDR (model.sndr.Sndr) of the output code at a sine of level_dbfs."""
    samples, slope = sine_input(amplitude_v(parameters, level_dbfs), SIGNAL_CYCLES, RECORD_CLOCKS,
                                parameters.sample_rate_hz, LEAD_CLOCKS, start_phase)
    codes = simulate(parameters, samples, slope, seed)[0][LEAD_CLOCKS:]
    return measure_sndr(code_volts(codes, parameters), parameters.sample_rate_hz, parameters.band_edge_hz,
                        signal_bin=SIGNAL_CYCLES, expected_length=RECORD_CLOCKS)


def sndr_db(parameters, seed=0):
    return sine_run(parameters, TEST_LEVEL_DBFS, seed).sndr_db


def sndr_ripple_db(parameters, seed=0):
    rippled = dataclasses.replace(parameters, ripple_amplitude_v=RIPPLE_AMPLITUDE_V,
                                  ripple_frequency_hz=RIPPLE_FREQUENCY_HZ)
    return sndr_db(rippled, seed)


def sndr_against_amplitude(parameters, levels_dbfs=AMPLITUDE_GRID_DBFS, seed=0, known=None):
    """SNDR (dB) at each sine level, taking the levels already run from known."""
    known = known or {}
    values = {}
    for level in levels_dbfs:
        level = float(level)
        values[level] = known[level] if level in known else sine_run(parameters, level, seed).sndr_db
    return values


def with_dither(parameters, mode):
    """parameters with the dither mode set, its amplitude kept."""
    return dataclasses.replace(parameters, dither=bool(mode))


def term_powers(parameters, seed=0):
    """In-band noise and distortion power at -6 dBFS (V2 at the input) with one term on, less the
    ideal loop's, each the mean over TERM_PHASES starting phases of the sine. The ripple term is taken
    at the stretch row's ripple."""

    # Average over starting phases, because the ideal loop's own third harmonic (near -86 dBc) moves
    # by a few 1e-11 V2 with any small change of the loop and would hide the smaller terms
    def mean_noise(single):
        return float(np.mean([sine_run(single, TEST_LEVEL_DBFS, seed, 2 * np.pi * k / TERM_PHASES).noise_power
                              for k in range(TERM_PHASES)]))

    ideal = mean_noise(ideal_of(parameters))
    powers = {}
    for term in TERMS:
        single = only_term(parameters, term)
        if term == "ripple":
            single = dataclasses.replace(single, ripple_amplitude_v=RIPPLE_AMPLITUDE_V,
                                         ripple_frequency_hz=RIPPLE_FREQUENCY_HZ)
        powers[term] = mean_noise(single) - ideal
    return ideal, powers


def threshold_cases(parameters):
    """Threshold shifts of the overload check: none, all up and all down by 3 sigma of the
    comparator offset, and the outer two moved outwards."""
    shift = OFFSET_SIGMAS * parameters.comparator_offset_sigma_v
    return {"nominal": (0.0, 0.0, 0.0), "up": (shift, shift, shift), "down": (-shift, -shift, -shift),
            "outwards": (-shift, 0.0, shift)}


def overloads(parameters, level_dbfs, shift_v, seed):
    """True if the loop overloads its quantizer (|y| over the outer level plus half a step) or
    leaves STATE_LIMIT_V in either integrator at a sine of level_dbfs."""
    samples, slope = sine_input(amplitude_v(parameters, level_dbfs), OVERLOAD_CYCLES, OVERLOAD_CLOCKS,
                                parameters.sample_rate_hz)
    _, feedback, first, second, quantizer_input = simulate(parameters, samples, slope, seed, shift_v)
    scale = 1 - parameters.reference_drop_v / parameters.full_scale_v
    limit_v = scale * parameters.full_scale_v * 4 / 3
    return bool(np.max(np.abs(quantizer_input)) > limit_v or np.max(np.abs(first)) > STATE_LIMIT_V
                or np.max(np.abs(second)) > STATE_LIMIT_V)


def overload_levels(parameters, seed=0, progress=None, grid=OVERLOAD_GRID_DBFS):
    """For each threshold case, the largest level of the grid below the first that overloads."""
    levels = {}
    for name, shift_v in threshold_cases(parameters).items():
        passed = None
        for level in grid:
            if overloads(parameters, level, shift_v, seed):
                break
            passed = float(level)
        if passed is None:
            raise ModelError(f"the loop overloads at {grid[0]} dBFS with thresholds {name}")
        if progress:
            progress(f"overload-free up to {passed:.1f} dBFS with thresholds {name}")
        levels[name] = passed
    return levels


def overload_free_dbfs(parameters, seed=0, progress=None, grid=OVERLOAD_GRID_DBFS):
    return min(overload_levels(parameters, seed, progress, grid).values())


def dc_estimate(parameters, dc_input, settle_clocks=estimate.SETTLE_CLOCKS, window_clocks=estimate.WINDOW_CLOCKS,
                seed=0):
    """DC value that the loop equation gives over window_clocks after settle_clocks, as the
    transistor benches' post script takes it."""
    clocks = settle_clocks + window_clocks + 1
    codes, _, first, _, _ = simulate(parameters, np.full(clocks, float(dc_input)), np.zeros(clocks), seed)
    window = codes[settle_clocks:settle_clocks + window_clocks]
    steps = first[settle_clocks:settle_clocks + window_clocks + 1]
    return estimate.loop_estimate(window, steps)


def polynomial_errors(sigma, order):
    """Unit errors of a polynomial shape over the three units, zero mean and sigma standard deviation,
    as the repeatable mismatch test shapes of "Characterizing and minimizing spurious responses in
    Delta-Sigma modulators", section 5.2."""
    shape = np.linspace(1.0, -1.0, 3) ** order
    shape = shape - np.mean(shape)
    return tuple(float(value) for value in sigma * shape / np.std(shape))


def dac_unit_sigma():
    """Relative sigma of one differential DAC unit: the mean of its two sides."""
    return CMIM_SIGMA_AT_1_UM2 / math.sqrt(DAC_UNIT_AREA_UM2) / math.sqrt(2)


def adder_sigmas():
    return tuple(CMIM_SIGMA_AT_1_UM2 / math.sqrt(area) / math.sqrt(2) for area in ADDER_AREAS_UM2)


def dc_sweep(parameters, levels=None, seed=0, progress=None, mismatch_shapes=True):
    """Worst differential swing of each integrator over a fine grid of DC inputs, and the largest
    in-band tone with and without DAC mismatch. Without mismatch_shapes only the parameters as
    given are swept, and the result holds no tone of a mismatch shape."""
    if levels is None:
        levels = np.linspace(-SWEEP_SPAN_V, SWEEP_SPAN_V, SWEEP_LEVELS)
    clocks = SWEEP_SETTLE_CLOCKS + SWEEP_CLOCKS
    sigma = dac_unit_sigma()
    shapes = {"as given": parameters}
    if mismatch_shapes:
        shapes["linear"] = dataclasses.replace(parameters, dac_unit_errors=polynomial_errors(sigma, 1))
        shapes["quadratic"] = dataclasses.replace(parameters, dac_unit_errors=polynomial_errors(sigma, 2))
    full_scale_power = parameters.full_scale_v**2 / 2
    result = {"swing1_v": 0.0, "swing1_at_v": math.nan, "swing2_v": 0.0, "swing2_at_v": math.nan}
    tones = {name: (-math.inf, math.nan, math.nan) for name in shapes}
    dwa_tones = dict(tones)
    scale = 1 - parameters.reference_drop_v / parameters.full_scale_v
    for index, level in enumerate(levels):
        for name, shaped in shapes.items():
            codes, feedback, first, second, _ = simulate(shaped, np.full(clocks, float(level)), np.zeros(clocks),
                                                         seed)
            if name == "as given":
                swing1 = float(np.max(np.abs(first[SWEEP_SETTLE_CLOCKS:])))
                swing2 = float(np.max(np.abs(second[SWEEP_SETTLE_CLOCKS:])))
                if swing1 > result["swing1_v"]:
                    result["swing1_v"], result["swing1_at_v"] = swing1, float(level)
                if swing2 > result["swing2_v"]:
                    result["swing2_v"], result["swing2_at_v"] = swing2, float(level)
            output = code_volts(codes[SWEEP_SETTLE_CLOCKS:], parameters)
            power, frequency_hz = largest_tone(output, parameters.sample_rate_hz, parameters.band_edge_hz)
            tone_dbfs = 10 * math.log10(power / full_scale_power) if power > 0 else -math.inf
            if tone_dbfs > tones[name][0]:
                tones[name] = (tone_dbfs, float(level), frequency_hz)

            # DAC error alone, so that the loop's own idle tones do not mask the DWA tones
            dac_error = feedback[SWEEP_SETTLE_CLOCKS:] - scale * output
            if np.any(dac_error != 0):
                power, frequency_hz = largest_tone(dac_error, parameters.sample_rate_hz, parameters.band_edge_hz)
                tone_dbfs = 10 * math.log10(power / full_scale_power) if power > 0 else -math.inf
                if tone_dbfs > dwa_tones[name][0]:
                    dwa_tones[name] = (tone_dbfs, float(level), frequency_hz)
        if progress and (index + 1) % 200 == 0:
            progress(f"DC sweep: {index + 1} of {len(levels)} levels")
    for name, key in (("as given", "tone"), ("linear", "tone_linear"), ("quadratic", "tone_quadratic")):
        if name not in shapes:
            continue
        result[f"{key}_dbfs"], result[f"{key}_at_v"], result[f"{key}_hz"] = tones[name]
        if name != "as given" or any(parameters.dac_unit_errors):
            result[f"dwa_{key}_dbfs"], result[f"dwa_{key}_at_v"], result[f"dwa_{key}_hz"] = dwa_tones[name]
    result["dac_unit_sigma"] = sigma
    return result


def snr_variation(parameters, seeds=VARIATION_SEEDS, progress=None):
    """Mean and sigma of the SNDR at -6 dBFS over DAC unit and adder capacitor mismatch drawn with
    the kit's sigma, one draw a seed, a Monte Carlo check in the manner of "Simultaneous SNR and
    SNR-Variation Optimization for Sigma-Delta Modulator Design", section IV."""
    unit_sigma = dac_unit_sigma()
    adder_sigma = np.array(adder_sigmas())
    values = []
    for seed in seeds:
        rng = np.random.default_rng([seed, 100])
        unit_errors = tuple(float(value) for value in unit_sigma * rng.standard_normal(3))
        adder_errors = tuple(float(value) for value in adder_sigma * rng.standard_normal(3))
        drawn = dataclasses.replace(parameters, dac_unit_errors=unit_errors, adder_gain_errors=adder_errors)
        try:
            values.append(sndr_db(drawn, seed))
        except SndrError as error:
            raise ModelError(f"mismatch seed {seed}: {error}") from None
    if progress:
        progress(f"SNDR over {len(values)} mismatch draws: {min(values):.2f} to {max(values):.2f} dB")
    return float(np.mean(values)), float(np.std(values, ddof=1)), float(np.min(values))
