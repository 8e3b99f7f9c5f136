"""Model parameters"""
import dataclasses
import json
import math
from pathlib import Path

from .estimate import FULL_SCALE, INTEGRATOR_GAIN


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    # Defaults are the ideal loop: every non-ideality below is off.

    # loop as built
    sample_rate_hz: float = 5.12e6
    oversampling_ratio: int = 128
    full_scale_v: float = FULL_SCALE
    integrator1_gain: float = INTEGRATOR_GAIN
    integrator2_gain: float = 0.5
    feedforward_x1: float = 2.0
    feedforward_x2: float = 1.4

    # kT/C of integrator 1 (a temperature of zero turns it off)
    temperature_k: float = 0.0
    sampling_capacitance_f: float = 1e-12

    # OTA1 in-band noise powers at the modulator input
    ota1_flicker_v2: float = 0.0
    ota1_white_v2: float = 0.0

    # finite DC gain
    ota1_dc_gain_db: float = math.inf
    ota2_dc_gain_db: float = math.inf

    # settling of integrator 1
    settling_time_constant_s: float = 0.0
    slew_rate_v_per_s: float = math.inf
    settling_time_s: float = 70e-9

    # DAC units and their rotation
    dac_unit_errors: tuple = (0.0, 0.0, 0.0)
    dwa: bool = True

    # adder capacitor errors for u, x1 and x2
    adder_gain_errors: tuple = (0.0, 0.0, 0.0)

    # comparators, in volts at y
    comparator_offsets_v: tuple = (0.0, 0.0, 0.0)
    comparator_offset_sigma_v: float = 0.0
    comparator_hysteresis_v: float = 0.0

    # input sampling jitter, of the external clock and of the clock path inside the modulator
    jitter_s: float = 0.0
    clock_path_jitter_s: float = 0.0

    # supply ripple
    ripple_amplitude_v: float = 0.0
    ripple_gain_v_per_v: float = 0.0
    ripple_frequency_hz: float = 10e3

    # offset and gain error of integrator 1 against its DAC
    input_offset_v: float = 0.0
    input_gain_error: float = 0.0

    # static distortion of the sampled input
    distortion_c2_per_v: float = 0.0
    distortion_c3_per_v2: float = 0.0

    # drop of refp - refn
    reference_drop_v: float = 0.0

    # dither at y, one LFSR bit a clock on a capacitor at the adder (model.dither), amplitude at
    # the nominal reference and scaled by its drop
    dither: bool = False
    dither_amplitude_v: float = 0.0

    @property
    def band_edge_hz(self):
        return self.sample_rate_hz / (2 * self.oversampling_ratio)


# Fields of each non-ideality, for runs with one term on at a time
TERMS = {
    "ktc_noise": ("temperature_k", "sampling_capacitance_f"),
    "ota1_noise": ("ota1_flicker_v2", "ota1_white_v2"),
    "finite_gain": ("ota1_dc_gain_db", "ota2_dc_gain_db"),
    "settling": ("settling_time_constant_s", "slew_rate_v_per_s", "settling_time_s"),
    "dac_mismatch": ("dac_unit_errors", "dwa"),
    "adder_mismatch": ("adder_gain_errors",),
    "comparator": ("comparator_offsets_v", "comparator_hysteresis_v"),
    "jitter": ("jitter_s",),
    "clock_path_jitter": ("clock_path_jitter_s",),
    "ripple": ("ripple_amplitude_v", "ripple_gain_v_per_v", "ripple_frequency_hz"),
    "input_error": ("input_offset_v", "input_gain_error"),
    "distortion": ("distortion_c2_per_v", "distortion_c3_per_v2"),
    "reference_drop": ("reference_drop_v",),
}

# The dither is part of the loop as built, so the ideal loop and each single term keep its mode
LOOP_FIELDS = ("sample_rate_hz", "oversampling_ratio", "full_scale_v", "integrator1_gain",
               "integrator2_gain", "feedforward_x1", "feedforward_x2", "dither", "dither_amplitude_v")
SWITCHES = ("dwa", "dither")


def only_term(parameters, term):
    """The ideal loop of parameters with one term's fields taken from parameters."""
    fields = LOOP_FIELDS + TERMS[term]
    return Parameters(**{name: getattr(parameters, name) for name in fields})


def ideal_of(parameters):
    return Parameters(**{name: getattr(parameters, name) for name in LOOP_FIELDS})


def checked(parameters):
    """parameters, or ModelError on a value the loop cannot run with."""
    for field in dataclasses.fields(Parameters):
        value = getattr(parameters, field.name)
        values = value if isinstance(value, tuple) else (value,)
        for item in values:
            if isinstance(item, bool) != (field.name in SWITCHES):
                raise ModelError(f"{field.name} has the wrong type: {value!r}")
            if not isinstance(item, (int, float)) or math.isnan(item):
                raise ModelError(f"{field.name} is not a number: {value!r}")
        if isinstance(value, tuple) and len(value) != 3:
            raise ModelError(f"{field.name} needs 3 values, not {len(value)}")
    positive = ("sample_rate_hz", "oversampling_ratio", "full_scale_v", "integrator1_gain", "integrator2_gain",
                "sampling_capacitance_f", "slew_rate_v_per_s", "settling_time_s")
    for name in positive:
        if not getattr(parameters, name) > 0:
            raise ModelError(f"{name} must be positive")
    not_negative = ("temperature_k", "ota1_flicker_v2", "ota1_white_v2", "settling_time_constant_s",
                    "comparator_offset_sigma_v", "comparator_hysteresis_v", "jitter_s", "clock_path_jitter_s",
                    "ripple_amplitude_v", "ripple_frequency_hz", "dither_amplitude_v")
    for name in not_negative:
        if getattr(parameters, name) < 0:
            raise ModelError(f"{name} must not be negative")
    if parameters.reference_drop_v >= parameters.full_scale_v:
        raise ModelError("reference_drop_v must be smaller than full scale")
    # Refuse the mode without an amplitude, because it would run as no dither at all
    if parameters.dither and not parameters.dither_amplitude_v > 0:
        raise ModelError("the dither mode is on but dither_amplitude_v is not positive")
    return parameters


def load_parameters(path):
    """Parameters from a JSON object of field names and values; ModelError on a missing file,
    bad JSON, an unknown name or a value the loop cannot run with."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path} must hold one JSON object")
    known = {field.name for field in dataclasses.fields(Parameters)}
    unknown = sorted(set(data) - known)
    if unknown:
        raise ModelError(f"{path} has unknown parameters: {', '.join(unknown)}")

    # JSON has no infinity, so a null gain or slew rate stands for an ideal one
    values = {}
    for name, value in data.items():
        if value is None and name in ("ota1_dc_gain_db", "ota2_dc_gain_db", "slew_rate_v_per_s"):
            value = math.inf
        if isinstance(value, list):
            value = tuple(value)
        values[name] = value
    return checked(Parameters(**values))
