#!/usr/bin/env python3
"""Modulator figures from a whole-circuit run on a moving input"""
import sys

import numpy as np

from mod_post import (FULL_SCALE, INTEGRATOR_GAIN, SETTLE_CLOCKS, STEP_TOLERANCE, PostError,
                      code_volts, integrator_steps, loop_estimate, print_figures, read_table,
                      sample_codes)

# Cs1 holds the input when phase 1 falls, half a clock after its rising edge
SAMPLING_DELAY = 97.65625e-9


def sampled_input(table, edges):
    """Differential input at the instant each clock's phase 1 ends."""
    return np.interp(edges + SAMPLING_DELAY, table["time"], table["vin_set"])


def figures(table):
    """Figures over every whole clock after SETTLE_CLOCKS: the step of integrator 1 from phase 1
    edge n to n + 1 integrates the input sampled in clock n and the code registered at edge n + 1."""
    edges, codes = sample_codes(table)
    count = len(edges) - 1 - SETTLE_CLOCKS
    if count < 2 * SETTLE_CLOCKS:
        raise PostError(f"only {len(edges)} clocks were simulated")
    last = SETTLE_CLOCKS + count
    steps = integrator_steps(table, edges[SETTLE_CLOCKS:last + 1])
    window = codes[SETTLE_CLOCKS + 1:last + 1]
    inputs = sampled_input(table, edges[SETTLE_CLOCKS:last])
    expected = INTEGRATOR_GAIN * (inputs - code_volts(window))
    errors = int(np.count_nonzero(np.abs(np.diff(steps) - expected) > STEP_TOLERANCE))
    estimate = loop_estimate(window, steps)
    time = table["time"]
    measured = (time >= edges[SETTLE_CLOCKS]) & (time <= edges[last])
    return {
        "clocks": float(len(edges)),
        "mean_input_v": float(np.mean(inputs)),
        "dc_estimate_v": estimate,
        "ramp_err_pct": abs(estimate - float(np.mean(inputs))) / FULL_SCALE * 100,
        "swing1_v": float(np.max(np.abs(table["x1p"] - table["x1n"])[measured])),
        "swing2_v": float(np.max(np.abs(table["x2p"] - table["x2n"])[measured])),
        "dac_errors": errors,
    }


def main(argv):
    return print_figures(argv, "modulator.txt", lambda path: figures(read_table(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
