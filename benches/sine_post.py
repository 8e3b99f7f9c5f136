#!/usr/bin/env python3
"""Modulator SNDR from a whole-circuit run on a sine"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mod_post import SETTLE_CLOCKS, PostError, code_volts, print_figures, read_table, sample_codes  # noqa: E402
from model.sndr import SndrError, measure_sndr  # noqa: E402

SAMPLE_RATE_HZ = 5.12e6
BAND_EDGE_HZ = 20e3


def deck_setting(name):
    """A whole-number deck parameter that the sign-off passes on as SIGNOFF_<NAME>."""
    for key in (f"SIGNOFF_{name.upper()}", f"SIGNOFF_{name}"):
        if key in os.environ:
            text = os.environ[key]
            try:
                value = float(text)
            except ValueError:
                raise PostError(f"{key} = {text!r} is not a number") from None
            if value != int(value) or value <= 0:
                raise PostError(f"{key} = {text!r} is not a positive whole number")
            return int(value)
    raise PostError(f"the deck parameter {name} was not passed (signoff sim ... --at {name}=N)")


def figures(table, record, cycles, band_edge_hz=BAND_EDGE_HZ):
    """SNDR of the last record codes, which hold exactly cycles periods of the input."""
    if record & (record - 1):
        raise PostError(f"record {record} is not a power of two")
    edges, codes = sample_codes(table)
    edges = edges[:len(codes)]
    if len(codes) < SETTLE_CLOCKS + record:
        raise PostError(f"only {len(codes)} clocks were simulated, {SETTLE_CLOCKS + record} are needed")
    window = codes[-record:]

    # Check that the input has its tone at the bin the SNDR takes it at
    inputs = np.interp(edges[-record:], table["time"], table["vin_set"])
    spectrum = np.abs(np.fft.rfft(inputs - np.mean(inputs)))
    if int(np.argmax(spectrum)) != cycles:
        raise PostError(f"the input's tone is at bin {int(np.argmax(spectrum))}, not at cycles = {cycles}")

    try:
        result = measure_sndr(code_volts(window), SAMPLE_RATE_HZ, band_edge_hz, signal_bin=cycles,
                              expected_length=record)
    except SndrError as error:
        raise PostError(str(error)) from None
    return {
        "sndr_db": result.sndr_db,
        "signal_dbfs": float(10 * np.log10(result.signal_power / (code_volts(3) ** 2 / 2))),
        "band_bins": float(result.band_bins),
        "clocks": float(len(edges)),
    }


def main(argv):
    def evaluate(path):
        return figures(read_table(path), deck_setting("record"), deck_setting("cycles"))
    return print_figures(argv, "modulator.txt", evaluate)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
