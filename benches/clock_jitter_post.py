#!/usr/bin/env python3
"""Jitter of the sampling edge from the noise of its clock path"""
import math
import re
import sys
from pathlib import Path

import numpy as np

import mod_post
import ota1_noise_post

EDGE_RECORD = "clock_edge.txt"
NOISE_RECORD = "clock_noise_stage{}"
GAIN_RECORD = "clock_gain_stage{}"
CELLS_NAME = "cells.spice"
CELL = "clockgen"
INSTANCE = "xclk"

# Stages from the phase 1 pin to p1, which opens integrator 1's top-plate switches, with the node
# that drives each
PATH_NODES = ("n1b", "n1", "x1", "p1")
INPUTS = {"n1b": "phi1", "n1": "n1b", "x1": "n1", "p1": "x1"}
SOURCE_RESISTOR = "rphi1"

# The phase 1 source starts to fall here, and each stage's first crossing after it is the edge
EDGE_START = 92.6e-9
EDGE_COLUMNS = {"time": "time", "vdd": "v(vdd)", "phi1": "v(phi1)", "n1b": "v(xclk.n1b)", "n1": "v(xclk.n1)",
                "x1": "v(xclk.x1)", "p1": "v(p1)"}
DEVICE_TOTAL = re.compile(rf"^onoise_total_n\.{INSTANCE}\.([a-z0-9_]+)\.[np]sg13_lv_[np]mos$")


def stage_devices(text):
    """MOS instances of the clock generator that drive each node of the path, by node."""
    stages = {node: [] for node in PATH_NODES}
    inside = False
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == CELL
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x") and len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            if fields[1] in stages:
                stages[fields[1]].append(fields[0])
    empty = [node for node, devices in stages.items() if not devices]
    if empty:
        raise mod_post.PostError(f"no device of {CELL} drives {', '.join(empty)}")
    return stages


def edge_slew(time, signal, level, start):
    """Slope magnitude (V/s) of signal at its first crossing of level after start."""
    after = np.where(time >= start)[0]
    if len(after) < 2:
        raise mod_post.PostError("the edge record ends before the sampling edge")
    index = after[0] + np.where(np.diff(np.sign(signal[after] - level)) != 0)[0]
    if len(index) == 0:
        raise mod_post.PostError("a node of the path never crosses half the supply after the edge")
    first = index[0]
    return abs((signal[first + 1] - signal[first]) / (time[first + 1] - time[first]))


def stage_noise(path, devices, extra=()):
    """Sum of the integrated output noise (V2) of the named devices in one .noise run."""
    try:
        names, table = ota1_noise_post.read_raw(path)
    except ota1_noise_post.PostError as error:
        raise mod_post.PostError(str(error)) from None
    if table.shape[0] != 1:
        raise mod_post.PostError(f"{path} holds {table.shape[0]} points, not one integrated value")
    totals = {}
    for name, value in zip(names, table[0]):
        match = DEVICE_TOTAL.match(name.lower())
        if match:
            totals[match.group(1)] = value
        elif name.lower() in (f"onoise_total_{resistor}" for resistor in extra):
            totals[name.lower()[len("onoise_total_"):]] = value
    missing = [device for device in (*devices, *extra) if device not in totals]
    if missing:
        raise mod_post.PostError(f"{path} holds no noise of {', '.join(missing)}")
    return float(sum(totals[device] for device in (*devices, *extra)))


def stage_gain(path):
    """Small-signal gain of one stage at its switching point, from the deck's one-point AC run."""
    table = mod_post.read_columns(path, {"time": "frequency", "gain": "gain"})
    gain = float(table["gain"][-1])
    if not gain > 0:
        raise mod_post.PostError(f"{path} gives a stage gain of {gain}")
    return gain


def figures(folder):
    """Each stage's noise, gain, input slew and jitter, and the path's jitter in quadrature.

    A stage's own output noise is referred to its input by the stage's gain and divided by the slew
    of that input. Low-frequency noise moves the stage's threshold, and the full gain at the
    switching point never appears at the output during an edge that lasts a fraction of the
    output's time constant, so the output noise over the output slew would overstate the jitter by
    the ratio of that gain to the edge's own gain."""
    folder = Path(folder)
    cells = folder / CELLS_NAME
    if not cells.is_file():
        raise mod_post.PostError(f"{cells} is missing")
    stages = stage_devices(cells.read_text())
    edge = mod_post.read_columns(folder / EDGE_RECORD, EDGE_COLUMNS)
    half = float(np.median(edge["vdd"])) / 2
    result = {}
    total = 0.0
    for number, node in enumerate(PATH_NODES, start=1):
        extra = (SOURCE_RESISTOR,) if number == 1 else ()
        power = stage_noise(folder / NOISE_RECORD.format(number), stages[node], extra)
        gain = stage_gain(folder / GAIN_RECORD.format(number))
        slew = edge_slew(edge["time"], edge[INPUTS[node]], half, EDGE_START)
        jitter = math.sqrt(power) / gain / slew
        total += jitter**2
        result[f"noise_{node}_mv"] = 1e3 * math.sqrt(power)
        result[f"gain_{node}"] = gain
        result[f"slew_{INPUTS[node]}_v_per_ns"] = 1e-9 * slew
        result[f"jitter_{node}_fs"] = 1e15 * jitter
    result["jitter_ps"] = 1e12 * math.sqrt(total)
    return result


def main(argv):
    return mod_post.print_figures(argv, ".", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
