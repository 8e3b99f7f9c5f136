"""Tests of the OTA1 noise post script on synthetic noise runs"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ota1_noise_post", ROOT / "benches/ota1_noise_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

FREQUENCY = np.geomspace(10, 10e9, 361)
BAND = post.BAND
RATE = post.SAMPLE_RATE

CELLS = """* cells
.subckt ota1 inp inn outp outn vdd vss
XM1 folda gatea tail tail sg13_lv_pmos w=60u l=0.35u ng=10
XMNCP outp gatep sourcep vss sg13_lv_nmos w=12u l=0.35u ng=2
.ends ota1
"""


def raw_text(vectors):
    """An ngspice ASCII raw file of one real plot with the given vectors."""
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    columns = [FREQUENCY] + [np.broadcast_to(value, FREQUENCY.shape) for value in vectors.values()]
    for point in range(len(FREQUENCY)):
        lines.append(f" {point}\t{columns[0][point]:.12e}")
        lines += [f"\t{column[point]:.12e}" for column in columns[1:]]
    return "\n".join(lines) + "\n"


def device_vectors(path, model, white, flicker_constant, gate=0.0):
    """A device total and its thermal, flicker and gate-current components."""
    flicker = flicker_constant / FREQUENCY
    base = f"onoise_n.xint1.xota.{path}.n{model}"
    return {base: white + flicker + gate, base + "_flicker": flicker, base + "_idid": np.full_like(FREQUENCY, white),
            base + "_igig": np.full_like(FREQUENCY, gate)}


def write_run(folder, pair_white=1e-16, pair_flicker=1e-12, cascode_white=2e-17, cascode_flicker=3e-13,
              pair_gate=0.0, extra=None, cells=CELLS):
    """A noise run with an input-pair device inside the choppers and a cascode outside."""
    vectors = {}
    vectors.update(device_vectors("xm1", "sg13_lv_pmos", pair_white, pair_flicker, pair_gate))
    vectors.update(device_vectors("xmncp", "sg13_lv_nmos", cascode_white, cascode_flicker))
    total = sum(vectors[name] for name in vectors if name.endswith(("_pmos", "_nmos")))
    vectors["onoise_spectrum"] = total
    if extra:
        vectors.update(extra)
    (Path(folder) / post.RAW_NAME).write_text(raw_text(vectors))
    (Path(folder) / post.CELLS_NAME).write_text(cells)


def run_terms(folder):
    names, table = post.read_raw(Path(folder) / post.RAW_NAME)
    devices = post.ota1_devices(Path(folder) / post.CELLS_NAME)
    return post.noise_terms(names, table, devices)


def odd_count():
    return len(np.arange(1, int(2 * FREQUENCY[-1] / RATE) + 1, 2))


def alias_count():
    return int(FREQUENCY[-1] / RATE)


def test_white_inside_and_outside(tmp_path):
    print("test: white densities, one chopped device and one not")
    write_run(tmp_path, pair_flicker=0.0, cascode_flicker=0.0)
    terms = run_terms(tmp_path)
    chopped = 2 * BAND * 1e-16 * odd_count()
    unchopped = 2e-17 * (BAND - 10) + 2 * BAND * 2e-17 * alias_count()
    assert terms["white"] == pytest.approx(chopped + unchopped, rel=0.01)
    assert terms["flicker"] == pytest.approx(0.0, abs=1e-30)


def test_flicker_of_unchopped_device_counts_in_band(tmp_path):
    print("test: flicker outside the choppers lands in band, inside it does not")
    write_run(tmp_path, pair_white=0.0, cascode_white=0.0)
    terms = run_terms(tmp_path)
    inside = 2 * BAND * 1e-12 * np.sum(1 / (RATE / 2 * np.arange(1, 2 * odd_count(), 2)))
    outside_direct = 3e-13 * np.log(BAND / 10)
    outside_aliases = 2 * BAND * 3e-13 * np.sum(1 / (RATE * np.arange(1, alias_count() + 1)))
    assert terms["flicker"] == pytest.approx(inside + outside_direct + outside_aliases, rel=0.01)
    unchopped_inside = 1e-12 * np.log(BAND / 10)
    assert terms["flicker_unchopped"] == pytest.approx(unchopped_inside + outside_direct, rel=0.05)


def test_factor_of_two_is_seen(tmp_path):
    print("test: doubling a density doubles its term")
    write_run(tmp_path, pair_flicker=0.0, cascode_flicker=0.0, cascode_white=0.0)
    single = run_terms(tmp_path)["white"]
    write_run(tmp_path, pair_white=2e-16, pair_flicker=0.0, cascode_flicker=0.0, cascode_white=0.0)
    double = run_terms(tmp_path)["white"]
    assert double == pytest.approx(2 * single, rel=1e-3)


def test_swapped_sides_change_the_figure(tmp_path):
    print("test: the same flicker inside and outside the choppers gives different figures")
    write_run(tmp_path, pair_white=0.0, cascode_white=0.0, pair_flicker=1e-12, cascode_flicker=0.0)
    inside = run_terms(tmp_path)["flicker"]
    write_run(tmp_path, pair_white=0.0, cascode_white=0.0, pair_flicker=0.0, cascode_flicker=1e-12)
    outside = run_terms(tmp_path)["flicker"]
    assert outside > 20 * inside


def test_gate_current_is_apart(tmp_path):
    print("test: gate-current noise is reported apart")
    write_run(tmp_path, pair_gate=1e-15)
    with_gate = run_terms(tmp_path)
    write_run(tmp_path)
    without_gate = run_terms(tmp_path)
    assert with_gate["gate"] == pytest.approx(2 * BAND * 1e-15 * odd_count(), rel=0.01)
    assert with_gate["white"] == pytest.approx(without_gate["white"], rel=1e-6)


def test_missing_file_fails(tmp_path):
    print("test: a missing raw file fails")
    with pytest.raises(post.PostError):
        post.read_raw(tmp_path / post.RAW_NAME)


def test_garbled_file_fails(tmp_path):
    print("test: a cut raw file fails")
    write_run(tmp_path)
    path = tmp_path / post.RAW_NAME
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(post.PostError):
        post.read_raw(path)


def test_parts_that_do_not_add_up_fail(tmp_path):
    print("test: a spectrum that the devices do not explain fails")
    write_run(tmp_path, extra={"onoise_spectrum": np.full_like(FREQUENCY, 1e-10)})
    with pytest.raises(post.PostError):
        run_terms(tmp_path)


def test_unknown_device_fails(tmp_path):
    print("test: a noise source of a device missing from the netlist fails")
    write_run(tmp_path, cells=CELLS.replace("XMNCP", "XMOTHER"))
    with pytest.raises(post.PostError):
        run_terms(tmp_path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("test: the script prints its figures")
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    out = capsys.readouterr().out
    for name in ("flicker_v2", "white_v2", "total_v2", "gate_current_v2"):
        assert f"{name} = " in out


def test_main_fails_without_run(tmp_path, monkeypatch):
    print("test: the script fails when the run left nothing")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
