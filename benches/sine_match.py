#!/usr/bin/env python3
"""Model against the transistor modulator on a sine"""
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model_bench  # noqa: E402
import model_match  # noqa: E402
from model_blocks import BlockError, environment  # noqa: E402
from mod_post import PostError, read_table, rising_edges, sample_codes  # noqa: E402
from model.estimate import FULL_SCALE, code_volts  # noqa: E402
from model.loop import simulate as model_simulate  # noqa: E402
from model.parameters import ModelError  # noqa: E402

# Stimulus of the mod_sine run: -6 dBFS, one period in 512 clocks (10 kHz), 664 clocks in all. The
# deck's sine starts at time zero, together with the supplies.
SINE = dict(shape=1, amplitude=0.3, cycles=1, record=512, clocks=664)

# Decimator: sinc cubed by 64, unity gain at DC
DECIMATION = 64
ORDER = 3

# Clocks left out at the start, which hold the power-up of the bias and the amplifiers
SETTLE_CLOCKS = 16

# A change of the model's input far below any term moves its code stream onto another path of the
# same limit cycle. The gap between the two paths is the floor that a faithful model can reach.
PATH_OFFSET_V = 1e-6


def sinc_kernel(decimation=DECIMATION, order=ORDER):
    kernel = np.ones(1)
    for _ in range(order):
        kernel = np.convolve(kernel, np.ones(decimation))
    return kernel / decimation ** order


def decimate(values, start, decimation=DECIMATION, order=ORDER):
    """Outputs of the sinc decimator whose whole window lies at or after index start, each with the
    index of the last sample in its window."""
    kernel = sinc_kernel(decimation, order)
    values = np.asarray(values, dtype=float)
    ends = np.arange(start + len(kernel) - 1, len(values), decimation)
    if len(ends) == 0:
        raise PostError(f"{len(values)} samples hold no whole decimator window after sample {start}")
    outputs = np.array([np.dot(kernel[::-1], values[end - len(kernel) + 1:end + 1]) for end in ends])
    return ends, outputs


def transistor_record(table, clocks):
    """Decisions of the transistor modulator, one a clock, and the input at the instant each clock's
    phase 1 ends. The code read after the rising edge of clock k + 1 is the decision of clock k,
    because the logic registers it on that edge."""
    edges, codes = sample_codes(table)
    supply = float(np.median(table["vdd"]))
    falling = rising_edges(table["time"], supply - table["phi1"], supply / 2)
    count = min(len(codes) - 1, len(falling))
    if count < clocks - 1:
        raise PostError(f"the run holds {count} decisions, {clocks - 1} were asked for")
    if np.any(falling[:count] <= edges[:count]) or np.any(falling[:count] >= edges[1:count + 1]):
        raise PostError("the falling edges of phase 1 do not lie each inside its own clock")
    inputs = np.interp(falling[:count], table["time"], table["vin_set"])
    return codes[1:count + 1], inputs


def compare(model_codes, transistor_codes, settle_clocks=SETTLE_CLOCKS):
    """Both streams decimated, in mV, and their difference sample by sample."""
    if len(model_codes) != len(transistor_codes):
        raise PostError(f"the model gave {len(model_codes)} codes, the transistors {len(transistor_codes)}")
    ends, model_mv = decimate(code_volts(np.asarray(model_codes)) * 1e3, settle_clocks)
    _, transistor_mv = decimate(code_volts(np.asarray(transistor_codes)) * 1e3, settle_clocks)
    return ends, model_mv, transistor_mv, model_mv - transistor_mv


def summary(difference_mv):
    return {"max_err_mv": float(np.max(np.abs(difference_mv))),
            "rms_err_mv": float(np.sqrt(np.mean(difference_mv ** 2))),
            "mean_err_mv": float(np.mean(difference_mv))}


def transistor_table():
    """The table of a whole-modulator run of mod_sine on the stimulus above, named by SINE_MATCH_TABLE
    (make sine-match runs it first)."""
    given = os.environ.get("SINE_MATCH_TABLE")
    if not given:
        raise BlockError("SINE_MATCH_TABLE is unset: it names the modulator.txt of a mod_sine run")
    path = Path(given)
    if not path.is_file():
        raise BlockError(f"SINE_MATCH_TABLE names {path}, which is not a file")
    print(f"sine_match: transistor run read from {path}", flush=True)
    return read_table(path)


def main():
    try:
        settings = environment()

        # Measure the blocks and set the model up as for the DC comparison
        blocks = model_bench.measure_loop_blocks(settings)
        parameters = model_match.comparison_parameters(settings, blocks)

        # Keep the dither off whatever the model's default, because the mod_sine run has it off
        parameters = dataclasses.replace(parameters, dither=False)
        if abs(parameters.full_scale_v - FULL_SCALE) > 1e-12:
            raise ModelError(f"the model's full scale {parameters.full_scale_v} V is not {FULL_SCALE} V")

        # Read the transistor run and feed its input samples to the model
        table = transistor_table()
        transistor_codes, inputs = transistor_record(table, SINE["clocks"])
        model_codes = model_simulate(parameters, inputs)[0]
        shifted_codes = model_simulate(parameters, inputs + PATH_OFFSET_V)[0]

        # Compare after the decimator
        ends, model_mv, transistor_mv, difference_mv = compare(model_codes, transistor_codes)
        _, _, _, path_mv = compare(model_codes, shifted_codes)
        print("sine_match: decimated output, mV")
        print("sine_match:  clock     model  transistor  difference")
        for end, model_value, transistor_value, gap in zip(ends, model_mv, transistor_mv, difference_mv):
            print(f"sine_match: {end:6d} {model_value:9.3f} {transistor_value:11.3f} {gap:11.3f}")
        print(f"sine_match: codes that differ before the decimator: "
              f"{int(np.count_nonzero(model_codes != transistor_codes))} of {len(model_codes)}")

        # Show what a wrong alignment by one clock would read; these take no part in the figures
        for lag in (-1, 1):
            moved = np.roll(transistor_codes, lag)
            moved_mv = compare(model_codes, moved)[3]
            print(f"sine_match: with the transistor codes moved by {lag:+d} clock the rms gap would be "
                  f"{summary(moved_mv)['rms_err_mv']:.3f} mV")

        for name, value in summary(difference_mv).items():
            model_bench.report(name, value)
        for name, value in summary(path_mv).items():
            model_bench.report(name.replace("err", "path"), value)
        model_bench.report("decimated_samples", float(len(ends)))
        model_bench.report("clocks", float(len(transistor_codes) + 1))
        model_bench.report("input_peak_v", float(np.max(np.abs(inputs))))
    except (BlockError, ModelError, PostError) as error:
        print(f"sine_match: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
