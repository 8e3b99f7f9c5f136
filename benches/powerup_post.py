#!/usr/bin/env python3
"""Modulator power-up figures"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mod_post  # noqa: E402

SEARCH_CLOCKS = 24
WINDOW_CLOCKS = 32
SWING_LIMIT = 0.4
TRACK_LIMIT_PCT = 2.0
EDGE_LEAD = 5e-9
COLUMNS = {"time": "time", "phi1": "v(phi1)", "rst_n": "v(rst_n)", "code1": "v(code1)",
           "code0": "v(code0)", "x1p": "v(xdut.x1p)", "x1n": "v(xdut.x1n)", "x2p": "v(xdut.x2p)",
           "x2n": "v(xdut.x2n)", "vin_set": "v(vin_set)", "vdd": "v(vdd)"}


PostError = mod_post.PostError


def read_table(path):
    """Columns of the power-up record; mod_post reads the wrdata file."""
    return mod_post.read_columns(path, COLUMNS)


def release_time(table, supply):
    """The one rising crossing of rst_n through half the final supply."""
    crossings = mod_post.rising_edges(table["time"], table["rst_n"], supply / 2)
    if len(crossings) != 1:
        raise PostError(f"rst_n rises {len(crossings)} times, once is expected")
    return float(crossings[0])


def clock_edges(table, supply, release):
    """The last rising edge of phase 1 before the release and every one after it."""
    edges = mod_post.rising_edges(table["time"], table["phi1"], supply / 2)
    before = edges[edges < release]
    after = edges[edges > release]
    if len(before) == 0:
        raise PostError("phase 1 has no rising edge before the release of reset")
    needed = SEARCH_CLOCKS + WINDOW_CLOCKS - 1
    after = after[after + mod_post.SAMPLE_DELAY <= table["time"][-1]]
    if len(after) < needed:
        raise PostError(f"only {len(after)} clocks follow the release of reset, {needed} are needed")
    return np.concatenate(([before[-1]], after))


def registered_codes(table, supply, edges):
    """Output code 0..3 taken SAMPLE_DELAY after each edge that follows the release."""
    instants = edges[1:] + mod_post.SAMPLE_DELAY
    bits = []
    for name in ("code1", "code0"):
        level = np.interp(instants, table["time"], table[name]) / supply
        if np.any((level > 0.1) & (level < 0.9)):
            raise PostError(f"{name} sits between logic levels at a sampling instant")
        bits.append((level > 0.5).astype(int))
    return 2 * bits[0] + bits[1]


def clock_checks(table, edges, codes, target):
    """For each clock after the release: its integrator 1 step agrees with its code, and both
    integrator outputs stay inside SWING_LIMIT from the edge before it to its own edge."""
    time = table["time"]
    x1 = table["x1p"] - table["x1n"]
    x2 = table["x2p"] - table["x2n"]
    ends = np.interp(edges - EDGE_LEAD, time, x1)
    expected = mod_post.INTEGRATOR_GAIN * (target - mod_post.code_volts(codes))
    agrees = np.abs(np.diff(ends) - expected) <= mod_post.STEP_TOLERANCE
    peaks = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        peaks.append(max(np.max(np.abs(x1[inside]), initial=0), np.max(np.abs(x2[inside]), initial=0)))
    bounded = np.array(peaks) <= SWING_LIMIT
    return agrees, bounded, np.array(peaks)


def figures(table):
    supply = float(table["vdd"][-1])
    if supply <= 0 or np.any(table["vdd"][table["time"] >= 0.9 * table["time"][-1]] < 0.99 * supply):
        raise PostError("the supply is not settled at the end of the record")
    target = float(np.median(table["vin_set"]))
    release = release_time(table, supply)
    edges = clock_edges(table, supply, release)
    codes = registered_codes(table, supply, edges)
    agrees, bounded, peaks = clock_checks(table, edges, codes, target)
    volts = mod_post.code_volts(codes)
    for first in range(1, SEARCH_CLOCKS + 1):
        index = first - 1
        mean = mod_post.triangular_mean(volts[index:index + WINDOW_CLOCKS])
        error_pct = abs(mean - target) / mod_post.FULL_SCALE * 100
        if np.all(agrees[index:]) and np.all(bounded[index:]) and error_pct <= TRACK_LIMIT_PCT:
            return {
                "convert_clocks": first,
                "release_us": release * 1e6,
                "mean_code_v": mean,
                "track_err_pct": error_pct,
                "swing_v": float(np.max(peaks[index:])),
            }
    late = [str(k + 1) for k in range(len(codes)) if not (agrees[k] and bounded[k])]
    raise PostError(f"the modulator does not convert within {SEARCH_CLOCKS} clocks of the release "
                    f"(clocks failing a step or swing check: {', '.join(late[-8:]) or 'none'})")


def main(argv):
    return mod_post.print_figures(argv, "powerup.txt", lambda path: figures(read_table(path)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
