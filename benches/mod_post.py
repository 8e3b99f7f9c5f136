#!/usr/bin/env python3
"""Modulator figures from a whole-circuit transient"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import estimate  # noqa: E402
from model.estimate import FULL_SCALE, INTEGRATOR_GAIN, SETTLE_CLOCKS, WINDOW_CLOCKS, code_volts  # noqa: E402,F401

SAMPLE_DELAY = 50e-9
STEP_TOLERANCE = 0.05


class PostError(Exception):
    pass


COLUMNS = {"time": "time", "phi1": "v(phi1)", "code1": "v(code1)", "code0": "v(code0)",
           "x1p": "v(xdut.x1p)", "x1n": "v(xdut.x1n)", "x2p": "v(xdut.x2p)", "x2n": "v(xdut.x2n)",
           "vin_set": "v(vin_set)", "vdd": "v(vdd)", "i_vdd": "i(vsupply)", "refp": "v(refp_src)",
           "i_refp": "i(vrefp)", "refn": "v(refn_src)", "i_refn": "i(vrefn)"}


def read_columns(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, as
    {key: values} for columns = {key: vector name}."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise PostError(f"{path} holds no data")
    if any(len(row) != len(names) for row in rows):
        raise PostError(f"{path} has rows whose width differs from its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise PostError(f"{path} holds a value that is not a number: {error}") from None
    if not np.all(np.isfinite(data)):
        raise PostError(f"{path} holds a value that is not finite")
    table = dict(zip(names, data.T))
    found = {}
    for key, name in columns.items():
        if name not in table:
            raise PostError(f"{path} lacks the column {name}")
        found[key] = table[name]
    step = np.diff(found["time"])
    if np.any(step < 0):
        raise PostError(f"{path} has time points out of order")
    # Keep the later of two rows printed with the same time; ngspice can place time points closer
    # than a record's printed precision
    later = np.append(step > 0, True)
    return {key: column[later] for key, column in found.items()}


def read_table(path):
    """The columns of the whole-modulator record that figures() reads."""
    return read_columns(path, COLUMNS)


def rising_edges(time, signal, level):
    """Times where signal crosses level upwards, by linear interpolation."""
    above = signal > level
    index = np.where(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample_codes(table):
    """Output code 0..3 taken SAMPLE_DELAY after each rising edge of phase 1."""
    time = table["time"]
    supply = float(np.median(table["vdd"]))
    edges = rising_edges(time, table["phi1"], supply / 2)
    instants = edges + SAMPLE_DELAY
    instants = instants[instants <= time[-1]]
    bits = []
    for name in ("code1", "code0"):
        level = np.interp(instants, time, table[name]) / supply
        if np.any((level > 0.1) & (level < 0.9)):
            raise PostError(f"{name} sits between logic levels at a sampling instant")
        bits.append((level > 0.5).astype(int))
    return edges, 2 * bits[0] + bits[1]


def triangular_mean(values):
    """Mean under a triangular (sinc squared) window over the whole record."""
    count = len(values)
    weights = np.minimum(np.arange(1, count + 1), np.arange(count, 0, -1)).astype(float)
    return float(np.sum(weights * values) / np.sum(weights))


def average_power(table, start, stop):
    """Mean power delivered by the supply and both references between start and stop."""
    time = table["time"]
    power = -(table["vdd"] * table["i_vdd"] + table["refp"] * table["i_refp"] + table["refn"] * table["i_refn"])
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise PostError("too few time points to average the power")
    return float(np.trapezoid(power[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def integrator_steps(table, edges):
    """Differential integrator 1 output 5 ns before each rising edge of phase 1, the end of its integration."""
    return np.interp(edges - 5e-9, table["time"], table["x1p"] - table["x1n"])


def dac_errors(steps, codes, target):
    """Clocks whose integrator 1 step differs by more than STEP_TOLERANCE from a1 (u - v) of their code.

    The step from the end of one phase 2 to the end of the next carries the code registered at the
    rising edge that follows it, so steps[n + 1] - steps[n] pairs with codes[n + 1].
    """
    expected = INTEGRATOR_GAIN * (target - code_volts(codes[1:]))
    return int(np.count_nonzero(np.abs(np.diff(steps) - expected) > STEP_TOLERANCE))


def loop_estimate(codes, steps):
    """DC input that the loop equation gives over a window (model.estimate.loop_estimate). steps
    holds N + 1 samples of x1 (integrator_steps) and codes the N codes registered at the ends of the
    N steps between them, as in dac_errors."""
    try:
        return estimate.loop_estimate(codes, steps)
    except ValueError as error:
        raise PostError(str(error)) from None


def figures(table):
    """Figures over WINDOW_CLOCKS steps of integrator 1 after SETTLE_CLOCKS clocks: the step from
    phase 1 edge SETTLE_CLOCKS + n to the next carries the code registered at the later edge."""
    edges, codes = sample_codes(table)
    needed = SETTLE_CLOCKS + WINDOW_CLOCKS + 1
    if len(codes) < needed or len(edges) < needed:
        raise PostError(f"only {len(codes)} clocks were simulated, {needed} are needed")
    window = codes[SETTLE_CLOCKS + 1:needed]
    steps = integrator_steps(table, edges[SETTLE_CLOCKS:needed])
    estimate = loop_estimate(window, steps)
    target = float(np.median(table["vin_set"]))
    time = table["time"]
    measured = (time >= edges[SETTLE_CLOCKS]) & (time <= edges[needed - 1])
    swing1 = float(np.max(np.abs(table["x1p"] - table["x1n"])[measured]))
    swing2 = float(np.max(np.abs(table["x2p"] - table["x2n"])[measured]))
    power = average_power(table, edges[SETTLE_CLOCKS], edges[needed - 1])
    return {
        "mean_code_v": float(np.mean(code_volts(window))),
        "mean_code": float(np.mean(window)),
        "dc_estimate_v": estimate,
        "track_err_pct": abs(estimate - target) / FULL_SCALE * 100,
        "swing1_v": swing1,
        "swing2_v": swing2,
        "power_mw": power * 1e3,
        "dac_errors": dac_errors(steps, codes[SETTLE_CLOCKS:needed], target),
    }


def print_figures(argv, record, evaluate):
    """Reads the record in the run folder (argv[1] or $SIGNOFF_DIR), prints evaluate(path)'s
    figures as "name = value" and returns 0, or prints the error and returns 1."""
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / record}", file=sys.stderr)
    try:
        result = evaluate(folder / record)
    except PostError as error:
        print(f"error: {error}")
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite")
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return print_figures(argv, "modulator.txt", lambda path: figures(read_table(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
