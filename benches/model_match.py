#!/usr/bin/env python3
"""Model against the transistor modulator at DC"""
import dataclasses
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model_bench  # noqa: E402
from model_blocks import BlockError, environment, need, simulate  # noqa: E402
from model import figures  # noqa: E402
from model.estimate import FULL_SCALE  # noqa: E402
from model.parameters import ModelError  # noqa: E402

# Compare at +0.3 V (-6 dBFS), the largest input of the DC rows. There integrator 1's offset and
# gain error and the reference drop all move the DC value (at 0 V only the offset would), and the
# code toggles across the upper threshold, so that comparator's offset and hysteresis set the
# integrators' path. The model's comparison with the 20 mod_dc runs of the CI run of commit 6d2c4c6
# found its largest gap at this level (0.031 %FS, ff_cold). One level is kept because a level of
# 78 whole-modulator clocks costs about 1,000 s of one core.
LEVEL_V = 0.3

COSIM_LIBRARY = ROOT / "build" / "cosim" / "dwa_cosim.so"
MOD_DC_DECK = ROOT / "benches" / "mod_dc.sp"


def comparison_parameters(settings, blocks):
    """The model at this corner with the terms that the transistor run has: no noise, no supply
    ripple and no mismatch draw, the DAC units and adder capacitors as drawn, and the default
    dither mode, which the transistor deck is given too. Both start the LFSR from its seed at
    reset."""
    parameters = model_bench.static_parameters(settings, blocks)
    for name in ("temperature_k", "ota1_flicker_v2", "ota1_white_v2", "jitter_s", "clock_path_jitter_s",
                 "ripple_amplitude_v", "comparator_offset_sigma_v"):
        if getattr(parameters, name) != 0:
            raise ModelError(f"{name} must be off for the comparison, not {getattr(parameters, name)}")
    if any(parameters.dac_unit_errors) or any(parameters.adder_gain_errors) or not parameters.dwa:
        raise ModelError("the comparison needs the DAC and adder as drawn, with DWA")
    return parameters


def transistor_dc(settings, level_v, dither_mode):
    """Loop estimate and DAC disagreements of the whole modulator at a DC input, by mod_dc and its
    post script, with the deck's dither set to the model's mode."""
    if not COSIM_LIBRARY.is_file():
        raise BlockError(f"{COSIM_LIBRARY} is missing: make cosim builds the DWA logic")
    if not re.search(r"^\.param\s+dither\s*=", MOD_DC_DECK.read_text(), flags=re.M | re.I):
        raise BlockError(f"{MOD_DC_DECK} has no dither parameter, so its run cannot be given the model's dither mode")
    folder = Path(settings["SIGNOFF_DIR"]) / "mod_dc"
    printed = simulate("benches/mod_dc.sp", folder, settings, dict(vin=level_v, dither=int(dither_mode)),
                       post="benches/mod_post.py")
    estimate_v, dac_errors = need(printed, ["dc_estimate_v", "dac_errors"], "mod_dc")
    return estimate_v, int(dac_errors)


def comparison(model_v, transistor_v):
    """Model minus transistors in % of full scale, signed and as the magnitude that the row
    bounds, so that a model reading low does not pass by its sign."""
    for name, value in (("model", model_v), ("transistor", transistor_v)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"the {name} DC value is not a finite number: {value!r}")
    signed_pct = (model_v - transistor_v) / FULL_SCALE * 100
    return {"mean_err_signed_pct": signed_pct, "mean_err_pct": abs(signed_pct)}


def main():
    try:
        settings = environment()

        # Measure the blocks that the comparison's terms need
        blocks = model_bench.measure_loop_blocks(settings)
        parameters = comparison_parameters(settings, blocks)
        for name, value in dataclasses.asdict(parameters).items():
            print(f"model_match: parameter {name} {value}", flush=True)

        # Run the model and the transistors at the same input, one estimator for both
        model_v = figures.dc_estimate(parameters, LEVEL_V)
        print(f"model_match: model at {LEVEL_V} V gives {model_v:.6f} V", flush=True)
        transistor_v, dac_errors = transistor_dc(settings, LEVEL_V, parameters.dither)
        errors = comparison(model_v, transistor_v)

        model_bench.report("level_v", LEVEL_V)
        model_bench.report("dither_mode", int(parameters.dither))
        model_bench.report("transistor_dc_v", transistor_v)
        model_bench.report("model_dc_v", model_v)
        model_bench.report("transistor_dac_errors", dac_errors)
        for name, value in errors.items():
            model_bench.report(name, value)
    except (BlockError, ModelError) as error:
        print(f"model_match: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
