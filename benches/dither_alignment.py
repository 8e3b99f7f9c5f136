#!/usr/bin/env python3
"""Dither bit at each comparison of a mod_dc run against the logic's sequence"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mod_post import PostError, read_columns  # noqa: E402

SEED = 0x0001
RELEASE = 150.5e-9
LOOK_BACK = 2e-9
OFFSETS = range(-3, 4)
COLUMNS = {"time": "time", "phi1": "v(phi1)", "vdd": "v(vdd)",
           "bottom_p": "v(xdut.xquant.bottom_dp)", "bottom_n": "v(xdut.xquant.bottom_dn)"}


def sequence(count):
    """Bit 14 of the register after 0, 1, ... count - 1 updates from the seed."""
    state = SEED
    bits = []
    for _ in range(count):
        bits.append((state >> 14) & 1)
        state = ((state << 1) & 0x7FFF) | (((state >> 14) ^ (state >> 13)) & 1)
    return bits


def falling_edges(time, signal, level):
    below = signal < level
    index = np.where(~below[:-1] & below[1:])[0]
    share = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def applied_bits(table):
    """Dither bit on the bottom plates just before each comparison after the release: 1, 0, or
    None where the plates are held."""
    supply = float(np.median(table["vdd"]))
    edges = falling_edges(table["time"], table["phi1"], supply / 2)
    edges = edges[edges > RELEASE]
    step = np.interp(edges - LOOK_BACK, table["time"], table["bottom_p"] - table["bottom_n"])
    return [1 if value > 0.3 else 0 if value < -0.3 else None for value in step]


def main(argv):
    if len(argv) != 2:
        print("usage: dither_alignment.py RUN_FOLDER")
        return 1
    try:
        table = read_columns(Path(argv[1]) / "modulator.txt", COLUMNS)
    except PostError as error:
        print(f"error: {error}")
        return 1
    bits = applied_bits(table)
    held = sum(bit is None for bit in bits)
    print(f"dither_alignment: {len(bits)} comparisons after the release, {held} with the plates held")
    if held:
        print("error: the dither plates are held; run with dither=1")
        return 1
    print("comparisons: " + "".join(map(str, bits)))
    reference = sequence(len(bits) + max(OFFSETS))

    # Count mismatches for clock n seeing the bit of n + offset updates
    for offset in OFFSETS:
        pairs = [(bit, reference[n + offset]) for n, bit in enumerate(bits) if n + offset >= 0]
        wrong = sum(bit != want for bit, want in pairs)
        print(f"offset {offset:+d}: {wrong} of {len(pairs)} comparisons differ")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
