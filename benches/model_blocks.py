#!/usr/bin/env python3
"""Block simulations for the behavioural model"""
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "vindsm.toml"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
FAILURES = ("timestep too small", "error:", "simulation(s) aborted")


class BlockError(Exception):
    pass


def environment():
    """The sign-off's settings of this run, which must all be present."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by the sign-off: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def leaf_cells(netlist):
    """The sign-off's netlist of the drawn cells, followed by the schematics of the others."""
    library = tomllib.loads(CONFIG.read_text())["library"]
    text = Path(netlist).read_text()
    given = set(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I))
    parts = [text]
    for cell in library["cells"]:
        if cell not in given:
            parts.append((ROOT / library["schematic"].format(cell=cell)).read_text())
    return "\n".join(parts)


def spice_init(folder):
    """ngspice start-up file with the kit's compact models, one thread."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = models / f"{name}.osdi"
        if not path.is_file():
            raise BlockError(f"missing compact model {path}")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(deck, header, parameters):
    """A bench deck with the corner's header and cells, the project's includes written out in
    place and the given parameters set last, where they override the deck's own."""
    lines = Path(deck).read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, flags=re.I)
        if match and not Path(match.group(1)).is_absolute():
            line = project_file(match.group(1))
        if re.match(r"^\.end\s*$", line, flags=re.I):
            break
        body.append(line.replace("$ROOT", str(ROOT)))
    settings = [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join([lines[0], f".include {header}", ".include cells.spice", *body, *settings,
                      ".end", ""])


def project_file(name):
    """Text of a file of the project that a deck includes. The design files name the built DWA logic
    by $ROOT, which ngspice does not expand, so they are written into the deck with the root in
    its place, as the sign-off does for its own decks."""
    path = ROOT / name
    if not path.is_file():
        raise BlockError(f"{name}, included by a deck, is missing")
    return path.read_text().rstrip("\n").replace("$ROOT", str(ROOT))


def simulate(deck, folder, settings, parameters=None, post=None):
    """Run one bench deck in its own folder and return the figures that it prints."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    (folder / "cells.spice").write_text(leaf_cells(settings["SIGNOFF_NETLIST"]))
    (folder / "run.sp").write_text(compose(ROOT / deck, settings["SIGNOFF_HEADER"], parameters or {}))
    print(f"model: {Path(deck).stem} {parameters or ''} in {folder.name}", flush=True)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    if status != 0:
        raise BlockError(f"{folder / 'run.log'}: ngspice exited with {status}")
    for failure in FAILURES:
        if failure in text.lower():
            raise BlockError(f"{folder / 'run.log'}: ngspice reports '{failure}'")
    if post:
        environment_post = dict(os.environ, SIGNOFF_DIR=str(folder))
        result = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, env=environment_post,
                                capture_output=True, text=True)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BlockError(f"{folder / 'post.log'}: {post} exited with {result.returncode}")
        text += "\n" + result.stdout
    return read_figures(text, folder)


def read_figures(text, folder="."):
    """The 'name = value' lines of a run, each value a number or, where the run printed a word in
    its place, that word."""
    figures = {}
    for line in text.split("\n"):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            figures[match.group(1)] = match.group(2)
    return figures


def need(figures, names, where):
    """The named figures of a run, each of which must be there as a finite number."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlockError(f"{where} printed no {', '.join(missing)}")
    words = [f"{name} = {figures[name]}" for name in names
             if isinstance(figures[name], str) or not math.isfinite(figures[name])]
    if words:
        raise BlockError(f"{where} printed {', '.join(words)}, not a number")
    return [figures[name] for name in names]
