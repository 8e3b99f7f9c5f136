#!/usr/bin/env python3
"""Shortest bench of each block at the crossings of the specification's ranges"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "crossings"

# ss_cold with wcs passives, ff at the low supply and 105 C, ff with wcs passives
CROSSINGS = '''
[[corner]]
name = "ss_cold_wcs"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vrefp = 0.9, vrefn = 0.3, vicm = 0.6}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 105
params = {vrefp = 0.9, vrefn = 0.3, vicm = 0.6}

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vrefp = 0.9, vrefn = 0.3, vicm = 0.6}
'''

BENCHES = ["ota1_settle", "ota1_gain", "ota1_loop", "ota1_noise", "ota2_loop", "bias_startup", "comp_decide",
           "quant_levels", "clk_edges", "dacdrv_timing", "chop_timing"]


def write_configuration():
    """A copy of the modulator's configuration whose limits carry the crossings as more corners."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    limits = (ROOT / "signoff/vindsm.limits.toml").read_text()
    marker = "\n[[spec]]"
    head, tail = limits.split(marker, 1)
    (FOLDER / "vindsm.limits.toml").write_text(head + CROSSINGS + marker + tail)
    config = (ROOT / "signoff/vindsm.toml").read_text()
    config = config.replace('include = "signoff/vindsm.limits.toml"',
                            'include = "build/crossings/vindsm.limits.toml"')

    # Drop the rows that move a corner's temperature. With --corner they would rerun every crossing
    # at their own temperature, which is no crossing at all.
    blocks = config.split("\n[[")
    kept = [block for block in blocks if not (block.startswith("spec]]") and "\nat = {temp" in block)]
    (FOLDER / "vindsm.toml").write_text("\n[[".join(kept))


def main():
    write_configuration()
    corners = "ss_cold_wcs,ff_hot_low,ff_wcs"
    failed = 0
    for bench in sys.argv[1:] or BENCHES:
        print(f"crossings: {bench} at {corners}", flush=True)
        command = ["signoff", "sim", "build/crossings/vindsm.toml", bench, "--corner", corners, "--samples", "0",
                   "-j", "3", "--out", f"build/crossings/{bench}"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        for line in result.stdout.splitlines():
            if not line.startswith("Not a sign-off"):
                print(f"  {line}")
        if result.returncode != 0:
            failed += 1
            print(f"  crossings: {bench} exited {result.returncode}: {result.stderr.strip()[-300:]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
