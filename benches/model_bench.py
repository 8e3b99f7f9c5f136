#!/usr/bin/env python3
"""Behavioural model of vindsm fed from block simulations at the sign-off's corner"""
import dataclasses
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model_blocks import BlockError, environment, need, simulate  # noqa: E402
from model import dither, figures  # noqa: E402
from model.loop import thresholds  # noqa: E402
from model.estimate import FULL_SCALE  # noqa: E402
from model.parameters import ModelError, Parameters, checked  # noqa: E402
from model.sndr import SndrError  # noqa: E402

SUPPLY_STEP_V = 0.02
SETTLING_TOLERANCE = 1e-3
SETTLING_TIME_S = 80e-9
MISMATCH_SEED = 7

# External clock jitter, an assumption about the clock at the phase 1 pin. The clock path inside
# the modulator adds its own, from the clock_jitter deck at the corner.
JITTER_S = 10e-12

# Comparator offset sigma at the comparator input, the largest of the three comparators inside the
# quantizer over 30 fixed-seed samples (comp_quant with the ladder taps started at their levels:
# 4.58 mV at tt, 4.59 mV at ss_cold, the middle comparator), and the adder's division of y at the
# comparators. A mismatch run cannot be part of a run at one corner, so the figure is carried here.
# The division was 4.9 before the dither capacitors joined the top plates; their 16.2 fF and 2 fF
# of wire over the 97.3 fF u capacitor add 0.19.
COMPARATOR_SIGMA_V = 4.59e-3
ADDER_DIVISION = 5.1

QUANTIZER = ROOT / "design" / "quantizer.sp"

# DAC patterns of int1_transfer whose average equals each input: element k high in the first (a)
# and second (b) pair of every four clocks, with the deck rotating the roles among the elements. The
# code toggles at every level and is the higher one in the first pair, so x1 makes the same
# excursion below zero at every level, and integrator 1's finite gain does not turn the direction of
# that excursion into an error that follows the input.
# The toggle is one step (0.4 V of DAC) at -0.4, 0 and +0.4 V and two steps at -0.2 and +0.2 V;
# the error depends on the step size (0.12 mV at tt between a held and a toggled code at +0.2 V),
# so each family of levels gets its own offset in the fit (doc/notes/integrator1-transfer.md).
TRANSFER_LEVELS = {
    -0.4: (1, dict(e0a=1, e0b=0, e1a=0, e1b=0, e2a=0, e2b=0)),
    -0.2: (2, dict(e0a=1, e0b=0, e1a=1, e1b=0, e2a=0, e2b=0)),
    0.0: (1, dict(e0a=1, e0b=0, e1a=1, e1b=0, e2a=0, e2b=1)),
    0.2: (2, dict(e0a=1, e0b=1, e1a=1, e1b=0, e2a=1, e2b=0)),
    0.4: (1, dict(e0a=1, e0b=1, e1a=1, e1b=0, e2a=1, e2b=1)),
}


def integrator_capacitors():
    """Sizes of a sampling unit and an integrating capacitor of integrator 1, and the number of
    units on one side, read from the schematic of its capacitor array."""
    text = (ROOT / "design" / "int1_array.sp").read_text()
    units = re.findall(r"^XCSP\d+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, flags=re.M)
    integrating = re.findall(r"^XCIP\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, flags=re.M)
    if not units or len(integrating) != 1 or len(set(units)) != 1:
        raise BlockError("design/int1_array.sp: no single size of XCSP units and XCIP found")
    (unit_w, unit_l), = set(units)
    (integrating_w, integrating_l), = integrating
    sizes = dict(unit_w=unit_w, unit_l=unit_l, integrating_w=integrating_w, integrating_l=integrating_l)
    return sizes, len(units)


def quantizer_capacitors(path=QUANTIZER):
    """Sizes of the adder's input capacitor and of the dither capacitor, read from the quantizer's
    schematic, where each must be one size on both sides and the dither capacitor must sit on the
    input capacitor's top plate."""
    text = Path(path).read_text()
    found = {}
    for name in ("XCUP", "XCUN", "XCDP", "XCDN"):
        lines = re.findall(rf"^{name}\s+(\S+)\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, flags=re.M | re.I)
        if len(lines) > 1:
            raise BlockError(f"{path}: {name} is placed {len(lines)} times")
        if lines:
            found[name] = lines[0]
    missing = [name for name in ("XCDP", "XCDN") if name not in found]
    if missing:
        raise BlockError(f"{path}: no dither capacitor {' or '.join(missing)}, so the dither amplitude has no "
                         "size to come from")
    if "XCUP" not in found or "XCUN" not in found:
        raise BlockError(f"{path}: no adder input capacitor XCUP and XCUN")
    for side in ("P", "N"):
        if found[f"XCD{side}"][0].lower() != found[f"XCU{side}"][0].lower():
            raise BlockError(f"{path}: XCD{side} is not on XCU{side}'s top plate {found[f'XCU{side}'][0]}")
    if found["XCUP"][1:] != found["XCUN"][1:] or found["XCDP"][1:] != found["XCDN"][1:]:
        raise BlockError(f"{path}: the p and n sides of the adder input or dither capacitor differ in size")
    return dict(adder_w=found["XCUP"][1], adder_l=found["XCUP"][2], dither_w=found["XCDP"][1],
                dither_l=found["XCDP"][2])


def measure_blocks(settings):
    """Figures of every block that feeds the model, at this corner."""
    blocks = measure_loop_blocks(settings)
    blocks.update(measure_noise_blocks(settings, blocks))
    return blocks


def measure_loop_blocks(settings):
    """Figures of the blocks that set the loop's static behaviour at this corner, which a
    transistor run of the whole modulator has too."""
    folder = Path(settings["SIGNOFF_DIR"])
    blocks = {}

    # Measure integrator 1's and the quantizer's capacitors as drawn, and the ladder's reference drop
    sizes, blocks["dac_units"] = integrator_capacitors()
    sizes.update(quantizer_capacitors())
    printed = simulate("benches/model_passives.sp", folder / "passives", settings, sizes)
    (blocks["unit_ff"], blocks["integrating_ff"], blocks["adder_ff"], blocks["dither_ff"],
     blocks["reference_drop_v"]) = need(printed, ["unit_ff", "integrating_ff", "adder_ff", "dither_ff",
                                                  "reference_drop_v"], "model_passives")

    # Measure both OTAs' gain and integrator 1's settling
    printed = simulate("benches/ota1_gain.sp", folder / "ota1_gain", settings)
    blocks["ota1_gain_db"], = need(printed, ["a0_min_db"], "ota1_gain")
    printed = simulate("benches/ota2_gain.sp", folder / "ota2_gain", settings)
    blocks["ota2_gain_db"], = need(printed, ["a0_min_db"], "ota2_gain")
    printed = simulate("benches/ota1_settle.sp", folder / "ota1_settle", settings)
    blocks["settle_ns"], = need(printed, ["settle_ns"], "ota1_settle")

    # Find the quantizer thresholds at y, the comparators inside the quantizer
    printed = simulate("benches/comp_quant.sp", folder / "comp_quant", settings)
    blocks["thresholds_v"] = need(printed, ["thr0_v", "thr1_v", "thr2_v"], "comp_quant")
    widths = need(printed, ["hysteresis0_y_mv", "hysteresis1_y_mv", "hysteresis2_y_mv"], "comp_quant")
    blocks["hysteresis_v"] = max(widths) * 1e-3

    # Sweep integrator 1's transfer over the input range
    blocks["transfer_errors_v"] = {}
    for level, (_, pattern) in TRANSFER_LEVELS.items():
        printed = simulate("benches/int1_transfer.sp", folder / f"int1_transfer_{level:+.1f}", settings,
                           dict(vin=level, **pattern))
        blocks["transfer_errors_v"][level], = need(printed, ["error_v"], f"int1_transfer at {level} V")
    return blocks


def measure_noise_blocks(settings, blocks):
    """Figures of the blocks that feed the noise and ripple terms at this corner."""
    folder = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    noise = {}

    # Estimate OTA1's in-band noise from .noise
    printed = simulate("benches/ota1_noise.sp", folder / "ota1_noise", settings,
                       post="benches/ota1_noise_post.py")
    noise["flicker_v2"], noise["white_v2"] = need(printed, ["flicker_v2", "white_v2"], "ota1_noise")

    # Estimate the sampling edge's jitter from the noise of its clock path
    printed = simulate("benches/clock_jitter.sp", folder / "clock_jitter", settings,
                       post="benches/clock_jitter_post.py")
    noise["clock_path_jitter_ps"], = need(printed, ["jitter_ps"], "clock_jitter")

    # Run integrator 1's transfer at zero input once more on a higher supply
    printed = simulate("benches/int1_transfer.sp", folder / "int1_transfer_supply", settings,
                       dict(vin=0.0, vdd=round(vdd + SUPPLY_STEP_V, 6), **TRANSFER_LEVELS[0.0][1]))
    noise["supply_error_v"], = need(printed, ["error_v"], "int1_transfer on the higher supply")
    return noise


def transfer_polynomial(errors):
    """Offset, gain error and the second- and third-order terms of integrator 1's input error, from
    its error at each level of TRANSFER_LEVELS, with the offset of the two-step family apart: five
    levels, five unknowns."""
    levels = list(TRANSFER_LEVELS)
    rows = [[1.0 if TRANSFER_LEVELS[level][0] == 1 else 0.0, 1.0 if TRANSFER_LEVELS[level][0] == 2 else 0.0,
             level, level**2, level**3] for level in levels]
    offset, _, gain_error, second, third = np.linalg.solve(np.array(rows), [errors[level] for level in levels])
    return float(offset), float(gain_error), float(second), float(third)


def static_parameters(settings, blocks):
    """Model parameters at this corner of the terms that a transistor run of the whole modulator at
    the corner has: no noise, no supply ripple, no mismatch."""
    offset, gain_error, second, third = transfer_polynomial(blocks["transfer_errors_v"])
    nominal_v, _ = thresholds(Parameters())

    # Settling to 0.1% in settle_ns is taken as linear, which gives the time constant
    time_constant_s = blocks["settle_ns"] * 1e-9 / math.log(1 / SETTLING_TOLERANCE)
    return checked(Parameters(
        sampling_capacitance_f=blocks["dac_units"] * blocks["unit_ff"] * 1e-15,
        integrator1_gain=blocks["dac_units"] * blocks["unit_ff"] / blocks["integrating_ff"],
        ota1_dc_gain_db=blocks["ota1_gain_db"],
        ota2_dc_gain_db=blocks["ota2_gain_db"],
        settling_time_constant_s=time_constant_s,
        settling_time_s=SETTLING_TIME_S,
        comparator_offsets_v=tuple(float(measured - nominal) for measured, nominal
                                   in zip(blocks["thresholds_v"], nominal_v)),
        comparator_hysteresis_v=blocks["hysteresis_v"],
        input_offset_v=offset,
        input_gain_error=gain_error,
        distortion_c2_per_v=second,
        distortion_c3_per_v2=third,
        reference_drop_v=blocks["reference_drop_v"],
        dither=dither.DEFAULT_MODE,
        dither_amplitude_v=dither.amplitude_at_y(blocks["dither_ff"], blocks["adder_ff"], FULL_SCALE)))


def model_parameters(settings, blocks):
    """Model parameters at this corner from the block figures."""
    rng = np.random.default_rng(MISMATCH_SEED)
    unit_errors = tuple(float(value)
                        for value in figures.dac_unit_sigma() * rng.standard_normal(blocks["dac_units"]))
    return checked(dataclasses.replace(
        static_parameters(settings, blocks),
        temperature_k=float(settings["SIGNOFF_TEMP"]) + 273.15,
        ota1_flicker_v2=blocks["flicker_v2"],
        ota1_white_v2=blocks["white_v2"],
        dac_unit_errors=unit_errors,
        comparator_offset_sigma_v=ADDER_DIVISION * COMPARATOR_SIGMA_V,
        jitter_s=JITTER_S,
        clock_path_jitter_s=blocks["clock_path_jitter_ps"] * 1e-12,
        ripple_gain_v_per_v=(blocks["supply_error_v"] - blocks["transfer_errors_v"][0.0]) / SUPPLY_STEP_V))


def mode_name(mode):
    return "on" if mode else "off"


def level_name(level_dbfs):
    return f"m{abs(level_dbfs):g}" if level_dbfs < 0 else f"{level_dbfs:g}"


def report_dither(parameters, default_figures):
    """Figures of both dither modes: the default mode's from the runs already made, the other's
    run here. default_figures holds the default mode's -6 dBFS SNDR, ripple SNDR, overload-free
    level and DC sweep."""
    started = time.process_time()
    report("dither_mode", int(parameters.dither))
    report("dither_amplitude_mv", parameters.dither_amplitude_v * 1e3)
    for mode in (True, False):
        name = mode_name(mode)
        moded = figures.with_dither(parameters, mode)
        if mode == parameters.dither:
            known = {figures.TEST_LEVEL_DBFS: default_figures["sndr_db"]}
            ripple, free, sweep = (default_figures[key] for key in ("sndr_ripple_db", "overload_free_dbfs", "sweep"))
        else:
            known = {}
            ripple = figures.sndr_ripple_db(moded)
            free = figures.overload_free_dbfs(moded, grid=figures.WIDE_OVERLOAD_GRID_DBFS)
            sweep = figures.dc_sweep(moded, mismatch_shapes=False)

        # Sweep the sine level, then give the rows' figures in this mode
        for level, value in figures.sndr_against_amplitude(moded, known=known).items():
            report(f"sndr_{level_name(level)}dbfs_{name}_db", value)
        report(f"sndr_ripple_{name}_db", ripple)
        report(f"overload_free_{name}_dbfs", free)
        for key in ("tone_dbfs", "tone_at_v", "tone_hz", "swing1_v", "swing2_v"):
            report(f"sweep_{key.replace('_', f'_{name}_', 1)}", sweep[key])
        progress(f"dither mode {name}: {time.process_time() - started:.1f} s of CPU so far")


def progress(text):
    print(f"model: {text}", flush=True)


def report(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def report_model(parameters):
    """Every figure of the model at one corner's parameters."""
    report("jitter_external_ps", parameters.jitter_s * 1e12)
    report("jitter_clock_path_ps", parameters.clock_path_jitter_s * 1e12)

    # Run the sine at -6 dBFS, with and without supply ripple
    run = figures.sine_run(parameters)
    report("sndr_db", run.sndr_db)
    report("snr_db", run.snr_db)
    for order, power in run.harmonic_powers.items():
        report(f"hd{order}_dbc", 10 * math.log10(power / run.signal_power) if power > 0 else -999.0)
    ripple = figures.sndr_ripple_db(parameters)
    report("sndr_ripple_db", ripple)

    # Find the largest sine without overload, thresholds moved by 3 sigma both ways
    levels = figures.overload_levels(parameters, progress=progress)
    report("overload_free_dbfs", min(levels.values()))

    # Give each term's in-band power alone
    ideal, powers = figures.term_powers(parameters)
    report("ideal_noise_v2", ideal)
    for term, power in powers.items():
        report(f"term_{term}_v2", power)

    # Sweep DC finely for the swings and tones, and draw capacitor mismatch for the SNDR spread
    sweep = figures.dc_sweep(parameters, progress=progress)
    for name in ("swing1_v", "swing1_at_v", "swing2_v", "swing2_at_v", "tone_dbfs", "tone_at_v",
                 "dwa_tone_linear_dbfs", "dwa_tone_quadratic_dbfs"):
        report(f"sweep_{name}", sweep[name])
    mean, sigma, lowest = figures.snr_variation(parameters)
    report("sndr_mismatch_mean_db", mean)
    report("sndr_mismatch_sigma_db", sigma)
    report("sndr_mismatch_min_db", lowest)

    # Give both dither modes, reusing the default mode's runs
    report_dither(parameters, dict(sndr_db=run.sndr_db, sndr_ripple_db=ripple,
                                   overload_free_dbfs=min(levels.values()), sweep=sweep))


def main():
    try:
        settings = environment()
        blocks = measure_blocks(settings)
        parameters = model_parameters(settings, blocks)
        for name, value in parameters.__dict__.items():
            print(f"model: parameter {name} {value}", flush=True)

        # Keep the parameters beside the run for the datasheet's plots
        record = {name: (None if value == math.inf else value) for name, value in parameters.__dict__.items()}
        (Path(settings["SIGNOFF_DIR"]) / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")

        report_model(parameters)
    except (BlockError, ModelError, SndrError) as error:
        print(f"model: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
