#!/usr/bin/env python3
"""OTA1 in-band noise at the modulator input"""
import os
import re
import sys
from pathlib import Path

import numpy as np

PERIOD = 195.3125e-9
SAMPLE_RATE = 1 / PERIOD
BAND = 20e3
LOWEST = 10.0
OTA_PATH = "xint1.xota."
RAW_NAME = "ota1_noise.raw"
CELLS_NAME = "cells.spice"

# Nets between the choppers: a device with its drain or source here is chopped.
CHOPPED_NETS = {"gatea", "gateb", "folda", "foldb", "topa", "topb", "boosta", "boostb", "mira", "mirb",
                "drivea", "driveb"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


class PostError(Exception):
    pass


def read_raw(path):
    """Names and values of a real ASCII raw file of one plot."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    lines = path.read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise PostError(f"{path} has no raw file header") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise PostError(f"{path} holds a complex plot, not noise densities")
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise PostError(f"{path} has an unreadable variable line: {line!r}")
        names.append(fields[2])
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise PostError(f"{path} holds {len(numbers)} numbers where {points * (count + 1)} were expected")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise PostError(f"{path} holds a value that is not a number: {error}") from None
    if not np.all(np.isfinite(table)):
        raise PostError(f"{path} holds a value that is not finite")
    return names, table


def ota1_devices(path):
    """MOS instances of subcircuit ota1, each marked chopped or not."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    devices = {}
    inside = False
    lines = re.sub(r"\n\+", " ", path.read_text()).split("\n")
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "ota1"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            nodes = [field.lower() for field in fields[1:] if "=" not in field]
            if len(nodes) >= 5 and nodes[4] in MOS_MODELS:
                drain, source = nodes[0], nodes[2]
                devices[keyword] = drain in CHOPPED_NETS or source in CHOPPED_NETS
    if not devices:
        raise PostError(f"{path} has no MOS device in subcircuit ota1")
    return devices


def kind_of(component):
    """flicker, gate or white, from an ngspice noise source name."""
    if "flicker" in component or "1/f" in component:
        return "flicker"
    if component.startswith("ig"):
        return "gate"
    return "white"


def density_at(frequency, density, points):
    """Log-log interpolation of a density at the given frequencies."""
    floor = 1e-300
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(np.maximum(density, floor))))


def unchopped_power(frequency, density):
    """In-band power of a sampled source: the band itself plus the white aliases from k fs."""
    grid = np.geomspace(LOWEST, BAND, 400)
    direct = np.trapezoid(density_at(frequency, density, grid), grid)
    aliases = SAMPLE_RATE * np.arange(1, int(frequency[-1] / SAMPLE_RATE) + 1)
    return direct + 2 * BAND * density_at(frequency, density, aliases).sum()


def chopped_power(frequency, density):
    """In-band power of a source chopped at fs/2: its density at odd multiples of fs/2."""
    odd = SAMPLE_RATE / 2 * np.arange(1, int(2 * frequency[-1] / SAMPLE_RATE) + 1, 2)
    return 2 * BAND * density_at(frequency, density, odd).sum()


def split_sources(names):
    """Each noise vector as a device total or as a component of one, by ngspice's naming."""
    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(vectors)
    totals, components = [], []
    for name in vectors:
        if any(other.startswith(name + "_") for other in present if len(other) > len(name)):
            totals.append(name)
            continue
        owners = [name[:i] for i, letter in enumerate(name) if letter == "_" and name[:i] in present]
        owners = [owner for owner in owners if owner != "onoise"]
        if owners:
            owner = max(owners, key=len)
            components.append((name, owner, name[len(owner) + 1:]))
        else:
            totals.append(name)
            components.append((name, name, "single"))
    return totals, components


def device_of(name):
    """Instance name of the OTA1 device that a noise vector belongs to, or None."""
    path = name[len("onoise_"):].split(".", 1)
    if len(path) < 2 or not path[1].startswith(OTA_PATH):
        return None
    return path[1][len(OTA_PATH):].split(".")[0]


def noise_terms(names, table, devices):
    """In-band flicker, sampled white and gate-current power of OTA1, in V2."""
    if not names or names[0] != "frequency":
        raise PostError("the first column is not frequency")
    frequency = table[:, 0]
    if frequency[0] > LOWEST or frequency[-1] < 100 * SAMPLE_RATE or np.any(np.diff(frequency) <= 0):
        raise PostError("the noise run does not span 10 Hz to 100 fs in rising order")
    if "onoise_spectrum" not in names:
        raise PostError("the noise run has no onoise_spectrum")
    column = {}
    for index, name in enumerate(names):
        column.setdefault(name, []).append(index)

    # check that the parts add up before trusting the split
    totals, components = split_sources(names)
    spectrum = table[:, column["onoise_spectrum"][0]]
    summed = sum(table[:, index] for name in totals for index in column[name][:1])
    if np.max(np.abs(summed - spectrum) / spectrum) > 0.02:
        raise PostError("the device noise vectors do not add up to onoise_spectrum")
    by_owner = {}
    for name, owner, _ in components:
        by_owner.setdefault(owner, set()).add(name)
    for owner, parts in by_owner.items():
        part_sum = sum(table[:, index] for name in parts for index in column[name])
        if owner not in parts and not np.allclose(part_sum, table[:, column[owner][0]], rtol=0.02, atol=1e-30):
            raise PostError(f"the components of {owner} do not add up to it")

    # sum OTA1's sources, chopped or not
    terms = {"flicker": 0.0, "white": 0.0, "gate": 0.0, "flicker_unchopped": 0.0}
    shares = {}
    seen = set()
    counted = set()
    for name, owner, component in components:
        device = device_of(owner)
        if device is None or name in counted:
            continue
        counted.add(name)
        is_mos = "sg13_lv_nmos" in owner or "sg13_lv_pmos" in owner
        if is_mos and device not in devices:
            raise PostError(f"noise source {name} belongs to no MOS device of ota1 in the netlist")
        chopped = devices.get(device, False)
        seen.add(device)
        kind = kind_of(component)
        for index in column[name]:
            density = table[:, index]
            power = chopped_power(frequency, density) if chopped else unchopped_power(frequency, density)
            terms[kind] += power
            shares[(device, kind)] = shares.get((device, kind), 0.0) + power
            if kind == "flicker":
                terms["flicker_unchopped"] += unchopped_power(frequency, density)
    missing = set(devices) - seen
    if missing:
        raise PostError(f"no noise vectors for ota1 devices {sorted(missing)}")
    terms["shares"] = shares
    return terms


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"ota1_noise_post: reading {folder / RAW_NAME}")
    try:
        names, table = read_raw(folder / RAW_NAME)
        devices = ota1_devices(folder / CELLS_NAME)
        terms = noise_terms(names, table, devices)
    except PostError as error:
        print(f"ota1_noise_post: {error}")
        return 1
    largest = sorted(terms["shares"].items(), key=lambda item: -item[1])[:8]
    for (device, kind), power in largest:
        if kind != "gate":
            print(f"ota1_noise_post: {device} {kind} {power:.3g} V2")
    chopped = sum(devices.values())
    print(f"ota1_noise_post: {chopped} of {len(devices)} OTA1 devices sit between the choppers")
    print("ota1_noise_post: estimate from .noise at the summing nodes with a periodic argument, "
          "since ngspice has no periodic noise analysis")
    print(f"flicker_unchopped_v2 = {terms['flicker_unchopped']:.4g}")
    print(f"gate_current_v2 = {terms['gate']:.4g}")
    print(f"flicker_v2 = {terms['flicker']:.4g}")
    print(f"white_v2 = {terms['white']:.4g}")
    print(f"total_v2 = {terms['flicker'] + terms['white']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
