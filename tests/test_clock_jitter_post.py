"""Tests of the clock jitter post script on synthetic runs"""
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("clock_jitter_post", ROOT / "benches/clock_jitter_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

CELLS = """* cells
.subckt clockgen phi1 phi2 p1 vdd vss
XMN1IA n1b phi1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP1IA n1b phi1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMN1IB n1 n1b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMP1IB n1 n1b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
XMN1X1 x1 n1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMP1X1 x1 n1
+ vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2
XMN1X2 p1 x1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3
XMP1X2 p1 x1 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=5
XCP6 n1 vss cparasitic c=4f
.ends clockgen
.subckt other a b vdd vss
XMN9 p1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends other
"""

# Slew of each node at half supply (V/ns), and each stage's own noise (V2) and gain
SLEWS = {"phi1": 2.5, "n1b": 6.0, "n1": 15.0, "x1": 20.0, "p1": 5.0}
NOISE = {"n1b": 4e-6, "n1": 9e-6, "x1": 1.6e-5, "p1": 2.5e-5}
GAINS = {"n1b": 16.0, "n1": 12.0, "x1": 18.0, "p1": 20.0}
SOURCE_NOISE = 1e-6
DEVICES = {"n1b": ("xmn1ia", "xmp1ia"), "n1": ("xmn1ib", "xmp1ib"), "x1": ("xmn1x1", "xmp1x1"),
           "p1": ("xmn1x2", "xmp1x2")}


def raw_text(vectors):
    """An ngspice ASCII raw file of one integrated-noise point."""
    names = list(vectors)
    lines = ["Title: test", "Plotname: Integrated Noise - V^2 or A^2", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2" for index, name in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{vectors[names[0]]:.12e}")
    lines += [f"\t{vectors[name]:.12e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def stage_vectors(node, number, noise=NOISE):
    """Device totals, one split into components, and an unrelated device, at one stage's node."""
    vectors = {"onoise_total": 1.0}
    nmos, pmos = DEVICES[node]
    vectors[f"onoise_total_n.xclk.{nmos}.nsg13_lv_nmos"] = 0.25 * noise[node]
    vectors[f"onoise_total_n.xclk.{nmos}.nsg13_lv_nmos_flicker"] = 0.2 * noise[node]
    vectors[f"onoise_total_n.xclk.{pmos}.nsg13_lv_pmos"] = 0.75 * noise[node]
    vectors["onoise_total_n.xclk.xmn1y1.nsg13_lv_nmos"] = 0.5
    vectors["onoise_total_rphi1"] = SOURCE_NOISE
    return vectors


def edge_text(slews=SLEWS, early_crossing=True):
    """Nodes at rest, then each crossing half of 1.2 V after the edge starts, alternate senses."""
    time = np.arange(90e-9, 100e-9, 5e-12)
    lines = [" time v(vdd) v(phi1) v(xclk.n1b) v(xclk.n1) v(xclk.x1) v(p1)"]
    columns = []
    for index, node in enumerate(("phi1",) + post.PATH_NODES):
        sense = -1 if index % 2 == 0 else 1
        crossing = 92.8e-9 + 0.2e-9 * index
        ramp = np.clip(0.6 + sense * slews[node] * 1e9 * (time - crossing), 0, 1.2)
        if early_crossing and index == 1:
            # A glitch through half supply before the edge, which must be ignored
            ramp = np.where((time > 90.5e-9) & (time < 91e-9), 1.0, ramp)
        columns.append(ramp)
    for point, instant in enumerate(time):
        values = [instant, 1.2] + [column[point] for column in columns]
        lines.append(" " + " ".join(f"{value:.12e}" for value in values))
    return "\n".join(lines) + "\n"


def write_run(folder, noise=NOISE, slews=SLEWS, gains=GAINS, cells=CELLS, skip=None):
    folder = Path(folder)
    (folder / post.CELLS_NAME).write_text(cells)
    (folder / post.EDGE_RECORD).write_text(edge_text(slews))
    for number, node in enumerate(post.PATH_NODES, start=1):
        if number != skip:
            (folder / post.NOISE_RECORD.format(number)).write_text(raw_text(stage_vectors(node, number, noise)))
        (folder / post.GAIN_RECORD.format(number)).write_text(
            f" frequency           gain\n 1.000000000000e+03  {gains[node]:.12e}\n")


def expected_ps(noise=NOISE, slews=SLEWS, gains=GAINS):
    total = 0.0
    for node in post.PATH_NODES:
        power = noise[node] + (SOURCE_NOISE if node == "n1b" else 0.0)
        total += (math.sqrt(power) / gains[node] / (slews[post.INPUTS[node]] * 1e9)) ** 2
    return 1e12 * math.sqrt(total)


def test_path_jitter_known_answer(tmp_path):
    print("clock jitter: known stage noise and slews")
    write_run(tmp_path)
    result = post.figures(tmp_path)
    assert result["jitter_ps"] == pytest.approx(expected_ps(), rel=1e-3)
    assert result["slew_x1_v_per_ns"] == pytest.approx(20.0, rel=1e-3)
    assert result["slew_phi1_v_per_ns"] == pytest.approx(2.5, rel=1e-3)
    assert result["gain_n1"] == 12.0
    assert result["noise_n1b_mv"] == pytest.approx(1e3 * math.sqrt(NOISE["n1b"] + SOURCE_NOISE), rel=1e-6)
    assert result["jitter_p1_fs"] == pytest.approx(1e15 * math.sqrt(NOISE["p1"]) / 20.0 / 20e9, rel=1e-3)


def test_doubled_gain_halves_jitter(tmp_path):
    print("clock jitter: twice the gain at every stage")
    write_run(tmp_path, gains={node: 2 * gain for node, gain in GAINS.items()})
    assert post.figures(tmp_path)["jitter_ps"] == pytest.approx(expected_ps() / 2, rel=1e-3)


def test_doubled_slew_halves_jitter(tmp_path):
    print("clock jitter: twice the slew at every stage")
    write_run(tmp_path, slews={node: 2 * slew for node, slew in SLEWS.items()})
    assert post.figures(tmp_path)["jitter_ps"] == pytest.approx(expected_ps() / 2, rel=1e-3)


def test_worst_stage_in_either_order(tmp_path):
    print("clock jitter: the noisy stage first and last")
    first = dict(NOISE, n1b=1e-3)
    last = dict(NOISE, p1=1e-2)
    write_run(tmp_path, noise=first)
    result = post.figures(tmp_path)
    assert result["jitter_n1b_fs"] > 3 * result["jitter_p1_fs"]
    assert result["jitter_ps"] == pytest.approx(expected_ps(noise=first), rel=1e-3)
    write_run(tmp_path, noise=last)
    result = post.figures(tmp_path)
    assert result["jitter_p1_fs"] > 3 * result["jitter_n1b_fs"]
    assert result["jitter_ps"] == pytest.approx(expected_ps(noise=last), rel=1e-3)


def test_stage_devices_from_clockgen_only():
    stages = post.stage_devices(CELLS)
    assert stages["p1"] == ["xmn1x2", "xmp1x2"]
    assert stages["x1"] == ["xmn1x1", "xmp1x1"]


def test_missing_noise_run_fails(tmp_path, capsys):
    write_run(tmp_path, skip=3)
    assert post.main(["post", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().out


def test_missing_gain_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / post.GAIN_RECORD.format(4)).unlink()
    assert post.main(["post", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().out


def test_garbled_noise_run_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / post.NOISE_RECORD.format(2)).write_text("Title: test\nNo. Variables: 2\n")
    assert post.main(["post", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().out


def test_stage_device_absent_fails(tmp_path):
    write_run(tmp_path, cells=CELLS.replace("XMP1X2 p1 x1", "XMP1X9 p1 x1"))
    with pytest.raises(post.mod_post.PostError, match="xmp1x9"):
        post.figures(tmp_path)


def test_node_without_driver_fails(tmp_path):
    write_run(tmp_path, cells=CELLS.replace("XMN1X1 x1", "XMN1X1 x9").replace("XMP1X1 x1", "XMP1X1 x9"))
    with pytest.raises(post.mod_post.PostError, match="drives x1"):
        post.figures(tmp_path)


def test_edge_that_never_crosses_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / post.EDGE_RECORD).read_text().split("\n")
    cut = [line for line in text if not line.strip() or line.startswith(" time")
           or float(line.split()[0]) < 92.5e-9]
    (tmp_path / post.EDGE_RECORD).write_text("\n".join(cut))
    with pytest.raises(post.mod_post.PostError):
        post.figures(tmp_path)
