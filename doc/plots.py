#!/usr/bin/env python3
"""Datasheet plots: spectrum.png, sndr_amplitude.png, dc_tracking.png and ota1_loop_gain.png,
generated from a sign-off run's spec folder by this script (make plots)"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import figures  # noqa: E402
from model.loop import code_volts, simulate  # noqa: E402
from model.parameters import ModelError, load_parameters  # noqa: E402
from model.sndr import SndrError, measure_sndr, power_spectrum  # noqa: E402

FULL_SCALE_V = 0.6
TRACKING_LIMIT_PCT = 0.5
DC_LEVELS = np.linspace(-0.45, 0.45, 121)
FIGURE_SIZE = (8, 5)
DPI = 100
PALETTE = ["#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f"]
DC_FOLDER = re.compile(r"^(?P<corner>.+)_vin_(?P<vin>[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
FIGURE_LINE = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*) = (?P<value>\S+)\s*$")
AMPLITUDE_FIGURE = re.compile(r"^sndr_m(?P<level>[0-9]+(?:\.[0-9]+)?)dbfs_(?P<mode>on|off)_db$")


class PlotError(Exception):
    pass


def progress(message):
    print(f"plots: {message}", flush=True)


# Inputs

def corner_order(corners):
    """tt first, the others in name order."""
    return sorted(corners, key=lambda name: (name != "tt", name))


def read_parameters(spec):
    """Model parameters of every corner whose model run left parameters.json, and the corners
    whose model run left none."""
    folder = spec / "model"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    found, lacking = {}, []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        path = run / "parameters.json"
        if not path.is_file():
            lacking.append(run.name)
            continue
        try:
            found[run.name] = load_parameters(path)
        except ModelError as error:
            raise PlotError(str(error)) from None
        progress(f"read {path}")
    if "tt" not in found:
        raise PlotError(f"{folder / 'tt' / 'parameters.json'} is missing")
    return found, lacking


def printed_figures(path):
    """Figures printed as "name = value" in a bench log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = {}
    for line in path.read_text(errors="replace").split("\n"):
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                values[match["name"]] = float(match["value"])
            except ValueError:
                raise PlotError(f"{path}: {match['name']} is not a number: {match['value']!r}") from None
    return values


def read_amplitude_table(path):
    """SNDR against sine level and the overload-free level, each with the dither mode on and off,
    as the model bench printed them: {mode: (levels, SNDR values, overload-free level)}."""
    values = printed_figures(path)
    expected = [float(level) for level in figures.AMPLITUDE_GRID_DBFS]
    table = {}
    for mode in ("on", "off"):
        points = {}
        for name, value in values.items():
            match = AMPLITUDE_FIGURE.match(name)
            if match and match["mode"] == mode:
                points[-float(match["level"])] = value
        if sorted(points) != expected:
            raise PlotError(f"{path}: the SNDR with dither {mode} is not printed at exactly the levels "
                            f"{expected[0]:g} to {expected[-1]:g} dBFS")
        free = values.get(f"overload_free_{mode}_dbfs")
        if free is None or not math.isfinite(free) or not all(math.isfinite(points[level]) for level in expected):
            raise PlotError(f"{path}: a figure with dither {mode} is missing or not finite")
        table[mode] = (expected, [points[level] for level in expected], free)
    return table


def read_amplitude_tables(spec, corners):
    tables = {}
    for corner in corner_order(corners):
        path = spec / "model" / corner / "command.log"
        tables[corner] = read_amplitude_table(path)
        progress(f"read {path}")
    return tables


def read_dc_runs(spec):
    """(input, loop estimate, OTA1 netlist) of every mod_dc run, per corner, in volts."""
    folder = spec / "mod_dc"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = DC_FOLDER.match(run.name)
        if not match:
            raise PlotError(f"{run} is not named CORNER_vin_LEVEL")
        values = printed_figures(run / "post.log")
        if "dc_estimate_v" not in values or not math.isfinite(values["dc_estimate_v"]):
            raise PlotError(f"{run / 'post.log'} holds no finite dc_estimate_v")
        runs.setdefault(match["corner"], []).append((float(match["vin"]), values["dc_estimate_v"],
                                                      netlist_source(run)))
        progress(f"read {run / 'post.log'}")
    if not runs:
        raise PlotError(f"{folder} holds no runs")
    return {corner: sorted(points) for corner, points in runs.items()}


def read_loop_gain(path):
    """Frequency (Hz), magnitude (dB) and phase (degrees) from an ngspice wrdata file."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["frequency", "mag", "phase"]:
        raise PlotError(f"{path} lacks the header 'frequency mag phase'")
    if any(len(row) != 3 for row in lines[1:]):
        raise PlotError(f"{path} has rows whose width differs from its header")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise PlotError(f"{path} holds a value that is not a number: {error}") from None
    if len(data) < 10:
        raise PlotError(f"{path} holds only {len(data)} points")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise PlotError(f"{path} has frequencies that do not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def netlist_source(folder):
    """'extracted' or 'schematic', from the OTA1 that the run's cells.spice holds."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not re.search(r"^\.subckt\s+ota1\s", text, flags=re.M | re.I):
        return "schematic"
    if re.search(r"^\*\s*ota1, extracted", text, flags=re.M | re.I):
        return "extracted"
    return "schematic"


# Measurements

def worst_corner(sndr_by_corner):
    """Corner of the lowest SNDR; ties go to the first in corner order."""
    if not sndr_by_corner:
        raise PlotError("no corner has an SNDR")
    for corner, value in sndr_by_corner.items():
        if not math.isfinite(value):
            raise PlotError(f"the SNDR at {corner} is not finite")
    return min(corner_order(sndr_by_corner), key=lambda corner: sndr_by_corner[corner])


def spectrum_dbfs(record, sample_rate_hz, full_scale_v=FULL_SCALE_V):
    """Hann-windowed power per bin in dB below a full-scale sine, DC bin left out."""
    power = power_spectrum(record)[1:]
    frequency = np.arange(1, len(power) + 1) * sample_rate_hz / len(record)
    return frequency, 10 * np.log10(np.maximum(power, 1e-30) / (full_scale_v**2 / 2))


def tracking_error_pct(estimate_v, input_v, full_scale_v=FULL_SCALE_V):
    """Signed DC tracking error in %FS, positive when the output reads high."""
    return (np.asarray(estimate_v) - np.asarray(input_v)) / full_scale_v * 100


def unity_crossing(frequency, magnitude_db, phase_deg):
    """Unity-gain frequency (first fall through 0 dB, interpolated on log frequency) and the phase
    margin there."""
    below = np.where((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if len(below) == 0:
        raise PlotError("the loop gain does not fall through 0 dB")
    k = below[0]
    share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_f = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
    phase = phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    return float(10**log_f), float(180 + phase)


def model_record(parameters, level_dbfs=figures.TEST_LEVEL_DBFS):
    """Output record of the model's sine test, in volts, and its SNDR."""
    samples, slope = figures.sine_input(figures.amplitude_v(parameters, level_dbfs), figures.SIGNAL_CYCLES,
                                        figures.RECORD_CLOCKS, parameters.sample_rate_hz, figures.LEAD_CLOCKS)
    codes = simulate(parameters, samples, slope, 0)[0][figures.LEAD_CLOCKS:]
    record = code_volts(codes, parameters)
    result = measure_sndr(record, parameters.sample_rate_hz, parameters.band_edge_hz,
                          signal_bin=figures.SIGNAL_CYCLES, expected_length=figures.RECORD_CLOCKS)
    return record, result.sndr_db


# Plots

def pyplot():
    """matplotlib on the Agg backend, imported only to plot, so the tests of the measurements above
    run without it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def colours(corners):
    return {corner: PALETTE[index % len(PALETTE)] for index, corner in enumerate(corner_order(corners))}


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom", wrap=True)


def save(figure, path, source):
    plt = pyplot()
    figure.savefig(path, dpi=DPI, metadata={"Description": f"Generated by doc/plots.py from {source}"})
    plt.close(figure)
    size = path.stat().st_size
    progress(f"wrote {path} ({size // 1024} kB)")


def plot_spectrum(spec, parameters, shown, note, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    palette = colours(parameters)
    for corner in shown:
        record, sndr = model_record(parameters[corner])
        frequency, level = spectrum_dbfs(record, parameters[corner].sample_rate_hz)
        axes.semilogx(frequency, level, linewidth=0.6, color=palette[corner], label=f"{corner}: SNDR {sndr:.1f} dB")
        progress(f"spectrum at {corner}: SNDR {sndr:.2f} dB")
    band_edge = parameters["tt"].band_edge_hz
    axes.axvline(band_edge, color="0.4", linestyle="--", linewidth=1)
    axes.text(band_edge * 1.08, -15, "20 kHz", color="0.3", fontsize=8)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power per bin (dBFS)")
    axes.set_title(f"Output spectrum, model, {figures.TEST_LEVEL_DBFS:.0f} dBFS sine at "
                   f"{figures.SIGNAL_CYCLES * parameters['tt'].sample_rate_hz / figures.RECORD_CLOCKS / 1e3:.2f} kHz")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right")
    source = f"{spec}/model/{{{','.join(shown)}}}/parameters.json"
    caption(figure, f"Behavioural model with parameters from {source}. {figures.RECORD_CLOCKS} clocks, Hann window.{note}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "spectrum.png", source)


def plot_sndr_amplitude(spec, tables, note, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    # Colour by mode, so the two modes read apart: tt drawn bold, the other corners thin
    mode_colours = {"on": PALETTE[0], "off": PALETTE[1]}
    others = [corner for corner in corner_order(tables) if corner != "tt"]
    for mode in ("on", "off"):
        for corner in corner_order(tables):
            levels, values, _ = tables[corner][mode]
            bold = corner == "tt"
            label = f"dither {mode}, tt" if bold else None
            if corner == (others[0] if others else None):
                label = f"dither {mode}, {', '.join(others)}"
            axes.plot(levels, values, marker="." if bold else None, markersize=4, linewidth=1.4 if bold else 0.7,
                      alpha=1.0 if bold else 0.55, color=mode_colours[mode], label=label)
    for mode, style in (("on", "-"), ("off", "--")):
        corner = min(corner_order(tables), key=lambda name: tables[name][mode][2])
        free = tables[corner][mode][2]
        axes.axvline(free, color="0.2", linestyle=style, linewidth=0.8)
        axes.text(free, 0.02, f" overload-free, dither {mode}: {free:.1f} dBFS ({corner})", rotation=90, fontsize=7,
                  color="0.2", transform=axes.get_xaxis_transform(), va="bottom")
        progress(f"overload-free with dither {mode}: {free:.1f} dBFS at {corner}")
    axes.axvline(figures.TEST_LEVEL_DBFS, color="0.5", linestyle=":", linewidth=1,
                 label=f"test level {figures.TEST_LEVEL_DBFS:.0f} dBFS")
    axes.set_xlim(figures.AMPLITUDE_GRID_DBFS[0] - 1, 0)
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.set_title("SNDR against input amplitude, model, dither mode on and off")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=7, ncol=2)
    source = f"{spec}/model/{{{','.join(corner_order(tables))}}}/command.log"
    caption(figure, f"Behavioural model bench at each corner, from {source}. Overload-free level of the worst "
                    f"corner, comparator thresholds moved by {figures.OFFSET_SIGMAS:.0f} sigma.{note}")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "sndr_amplitude.png", source)


def model_minus_transistors(parameters, runs):
    """Model's loop estimate minus the transistors' at each transistor point of a corner that has
    parameters, in %FS, and the largest in size as (difference, corner, input)."""
    differences = []
    for corner in corner_order(runs):
        if corner not in parameters:
            continue
        for level, estimate, _ in runs[corner]:
            model = figures.dc_estimate(parameters[corner], level)
            differences.append((100 * (model - estimate) / FULL_SCALE_V, corner, level))
    if not differences:
        raise PlotError("no transistor point has model parameters at its corner")
    return differences, max(differences, key=lambda item: abs(item[0]))


def plot_dc_tracking(spec, parameters, runs, note, out):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    palette = colours(set(parameters) | set(runs))
    for corner in corner_order(parameters):
        estimates = [figures.dc_estimate(parameters[corner], level) for level in DC_LEVELS]
        axes.plot(DC_LEVELS, tracking_error_pct(estimates, DC_LEVELS), linewidth=1, color=palette[corner],
                  label=f"{corner} model")
    sources = set()
    for corner in corner_order(runs):
        inputs = np.array([point[0] for point in runs[corner]])
        estimates = np.array([point[1] for point in runs[corner]])
        sources |= {point[2] for point in runs[corner]}
        axes.plot(inputs, tracking_error_pct(estimates, inputs), linestyle="none", marker="o", markersize=5,
                  color=palette[corner], markeredgecolor="black", markeredgewidth=0.5, label=f"{corner} transistors")
    for limit in (-TRACKING_LIMIT_PCT, TRACKING_LIMIT_PCT):
        axes.axhline(limit, color="red", linestyle="--", linewidth=1)
    axes.set_ylim(-1.5 * TRACKING_LIMIT_PCT, 1.5 * TRACKING_LIMIT_PCT)
    axes.set_xlabel("DC input (V differential)")
    axes.set_ylabel("Mean code minus input (%FS)")
    axes.set_title("DC tracking error, model and transistors")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=7, ncol=2)
    netlists = " and ".join(sorted(sources))
    source = f"{spec}/model/*/parameters.json and {spec}/mod_dc/*/post.log"
    caption(figure, f"Lines: behavioural model, loop estimate over {figures.estimate.WINDOW_CLOCKS} clocks, "
                    f"parameters from {spec}/model. Points: whole modulator with OTA1 {netlists}, "
                    f"from {spec}/mod_dc. Dashed: the specification's limit.{note}")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, out / "dc_tracking.png", source)


def read_loop_runs(spec):
    """Loop gain, unity-gain frequency, phase margin and OTA1 netlist of every ota1_loop run."""
    folder = spec / "ota1_loop"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    names = corner_order([path.name for path in folder.iterdir() if path.is_dir()])
    if not names:
        raise PlotError(f"{folder} holds no runs")
    runs = {}
    for name in names:
        path = folder / name / "loop_gain.txt"
        frequency, magnitude, phase = read_loop_gain(path)
        try:
            unity, margin = unity_crossing(frequency, magnitude, phase)
        except PlotError as error:
            raise PlotError(f"{path}: {error}") from None
        runs[name] = (frequency, magnitude, phase, unity, margin, netlist_source(folder / name))
        progress(f"read {path}")
    return runs


def plot_loop_gain(spec, runs, out):
    plt = pyplot()
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    palette = colours(runs)
    for corner, (frequency, magnitude, phase, unity, margin, _) in runs.items():
        label = f"{corner}: {unity / 1e6:.0f} MHz, {margin:.1f} deg margin"
        magnitude_axes.semilogx(frequency, magnitude, color=palette[corner], linewidth=1, label=label)
        phase_axes.semilogx(frequency, phase, color=palette[corner], linewidth=1)
        magnitude_axes.plot(unity, 0, marker="o", markersize=4, color=palette[corner])
    magnitude_axes.axhline(0, color="0.4", linewidth=0.8)
    phase_axes.axhline(-180, color="0.4", linewidth=0.8)
    magnitude_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    sources = " and ".join(sorted({run[5] for run in runs.values()}))
    magnitude_axes.set_title(f"OTA1 differential loop gain in the integrating phase, {sources}")
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude_axes.legend(loc="lower left", fontsize=8)
    source = f"{spec}/ota1_loop/*/loop_gain.txt"
    caption(figure, f"AC analysis of the ota1_loop bench with OTA1 {sources}, from {source}.")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, out / "ota1_loop_gain.png", source)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("spec", nargs="?", default="build/signoff/vindsm/spec", help="spec folder of a sign-off run")
    parser.add_argument("out", nargs="?", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    spec, out = Path(arguments.spec).resolve(), Path(arguments.out)
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec} is missing")
        out.mkdir(parents=True, exist_ok=True)

        # Read every input first, so a missing one fails before the long model runs
        parameters, lacking = read_parameters(spec)
        for corner in lacking:
            progress(f"no parameters.json at {corner}, model left out there")
        runs = read_dc_runs(spec)
        loops = read_loop_runs(spec)
        tables = read_amplitude_tables(spec, parameters)

        # Pick the worst corner by the model's SNDR at -6 dBFS
        sndr = {corner: figures.sndr_db(values) for corner, values in parameters.items()}
        for corner in corner_order(sndr):
            progress(f"model SNDR at {corner}: {sndr[corner]:.2f} dB")
        worst = worst_corner(sndr)
        shown = ["tt"] if worst == "tt" else ["tt", worst]
        progress(f"worst corner: {worst}")

        plot_loop_gain(spec, loops, out)
        note = f" No model parameters at {', '.join(lacking)}." if lacking else ""
        plot_spectrum(spec, parameters, shown, note, out)
        plot_dc_tracking(spec, parameters, runs, note, out)
        differences, (largest, corner, level) = model_minus_transistors(parameters, runs)
        progress(f"model minus transistors over {len(differences)} DC points: at most {largest:+.4f} %FS "
                 f"({corner}, {level:g} V)")
        plot_sndr_amplitude(spec, tables, note, out)
    except (PlotError, ModelError, SndrError) as error:
        print(f"plots: error: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
