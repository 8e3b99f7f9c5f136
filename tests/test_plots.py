"""Tests of the datasheet plots' inputs and measurements"""
import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest
from model.parameters import Parameters

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc/plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

EXTRACTED = "* ota1, extracted by Magic\n.subckt ota1 inp inn outp outn\n.ends ota1\n"
SCHEMATIC = "* ota1\n.subckt ota1 inp inn outp outn\n.ends ota1\n"


def dc_run(spec_folder, name, estimate, cells=EXTRACTED):
    folder = spec_folder / "mod_dc" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"reading x\nmean_code_v = 0.1\ndc_estimate_v = {estimate}\ntrack_err_pct = 0.2\n")
    (folder / "cells.spice").write_text(cells)
    return folder


def loop_file(path, frequency, loop):
    lines = [" frequency mag phase"]
    lines += [f" {f:.10e} {20 * np.log10(abs(g)):.10e} {np.degrees(np.unwrap([np.angle(g)]))[0]:.10e}"
              for f, g in zip(frequency, loop)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_worst_corner_in_both_orders():
    print("the worst corner is the one of the lowest SNDR, whichever order the corners come in")
    assert plots.worst_corner({"tt": 80.0, "ss_hot": 77.5, "ss_cold": 79.0}) == "ss_hot"
    assert plots.worst_corner({"ss_cold": 79.0, "ss_hot": 77.5, "tt": 80.0}) == "ss_hot"
    assert plots.worst_corner({"tt": 76.0, "ss_hot": 77.5}) == "tt"
    assert plots.worst_corner({"ss_hot": 77.5, "tt": 76.0}) == "tt"


def test_worst_corner_of_nothing_fails():
    print("no SNDR, or one that is not finite, fails")
    with pytest.raises(plots.PlotError):
        plots.worst_corner({})
    with pytest.raises(plots.PlotError, match="ss_hot"):
        plots.worst_corner({"tt": 80.0, "ss_hot": float("nan")})


def test_spectrum_level_of_a_known_sine():
    print("a coherent sine at half of full scale reads -6.02 dBFS over its three Hann bins, at its frequency")
    count, rate = 4096, 5.12e6
    record = 0.3 * np.sin(2 * np.pi * 101 * np.arange(count) / count)
    frequency, level = plots.spectrum_dbfs(record, rate)
    peak = int(np.argmax(level))
    assert frequency[peak] == pytest.approx(101 * rate / count)
    total = 10 * np.log10(np.sum(10 ** (level[peak - 1:peak + 2] / 10)))
    assert total == pytest.approx(-6.02, abs=0.01)
    assert level[peak] == pytest.approx(-6.02 - 1.76, abs=0.01)


def test_tracking_error_sign_and_scale():
    print("an output 3 mV above its input is +0.5 %FS, 3 mV below is -0.5 %FS")
    assert plots.tracking_error_pct(0.183, 0.18) == pytest.approx(0.5)
    assert plots.tracking_error_pct(-0.303, -0.3) == pytest.approx(-0.5)
    assert np.allclose(plots.tracking_error_pct([0.1, 0.2], [0.1, 0.203]), [0.0, -0.5])


def test_unity_crossing_of_an_integrator_with_a_second_pole():
    print("a loop 1e7/(jf (1 + jf/1e8)) crosses 0 dB near 9.5 MHz with 84.5 deg of margin")
    frequency = np.logspace(5, 9.5, 181)
    loop = 1e7 / (1j * frequency * (1 + 1j * frequency / 1e8))
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    unity, margin = plots.unity_crossing(frequency, magnitude, phase)

    # exact: f^2 (1 + f^2 / 1e16) = 1e14
    exact = np.sqrt((-1 + np.sqrt(1 + 4e14 / 1e16)) / 2 * 1e16)
    assert unity == pytest.approx(exact, rel=1e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(exact / 1e8)), abs=0.05)


def test_unity_crossing_needs_a_crossing():
    print("a loop gain that stays above 0 dB fails")
    frequency = np.logspace(5, 6, 20)
    with pytest.raises(plots.PlotError, match="0 dB"):
        plots.unity_crossing(frequency, np.full(20, 40.0), np.full(20, -90.0))


def test_loop_gain_file_read(tmp_path):
    print("a wrdata file of frequency, mag and phase reads back")
    frequency = np.logspace(5, 9, 50)
    path = tmp_path / "ota1_loop" / "tt" / "loop_gain.txt"
    loop_file(path, frequency, 1e7 / (1j * frequency))
    read_frequency, magnitude, phase = plots.read_loop_gain(path)
    assert np.allclose(read_frequency, frequency)
    assert magnitude[0] == pytest.approx(40.0, abs=1e-6)
    assert phase[0] == pytest.approx(-90.0, abs=1e-6)


@pytest.mark.parametrize("text, message", [
    ("frequency mag\n1 2\n", "header"),
    (" frequency mag phase\n" + "1e5 40 -90\n" * 3, "only 3"),
    (" frequency mag phase\n" + "".join(f"{1e5 * (k + 1)} 40 -90\n" for k in range(12)) + "2e6 x -90\n",
     "not a number"),
    (" frequency mag phase\n" + "".join(f"{1e5 * (12 - k)} 40 -90\n" for k in range(12)), "do not rise"),
    (" frequency mag phase\n" + "".join(f"{1e5 * (k + 1)} 40\n" for k in range(12)), "width"),
])
def test_garbled_loop_gain_fails(tmp_path, text, message):
    print(f"a garbled loop gain file fails: {message}")
    path = tmp_path / "loop_gain.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_loop_gain(path)


def test_missing_loop_gain_fails(tmp_path):
    print("an ota1_loop run without loop_gain.txt fails and names it")
    (tmp_path / "ota1_loop" / "tt").mkdir(parents=True)
    (tmp_path / "ota1_loop" / "tt" / "cells.spice").write_text(EXTRACTED)
    with pytest.raises(plots.PlotError, match="loop_gain.txt is missing"):
        plots.read_loop_runs(tmp_path)


def test_dc_runs_read_by_corner(tmp_path):
    print("mod_dc runs group by corner, with the input from the folder name and the estimate from post.log")
    dc_run(tmp_path, "ss_cold_vin_-0.21", -0.2115)
    dc_run(tmp_path, "ss_cold_vin_0.18", 0.1791)
    dc_run(tmp_path, "tt_vin_0.0", 0.0004, cells=SCHEMATIC)
    runs = plots.read_dc_runs(tmp_path)
    assert runs["ss_cold"] == [(-0.21, -0.2115, "extracted"), (0.18, 0.1791, "extracted")]
    assert runs["tt"] == [(0.0, 0.0004, "schematic")]


def test_dc_run_without_estimate_fails(tmp_path):
    print("a post.log without dc_estimate_v fails and names the file")
    folder = dc_run(tmp_path, "tt_vin_0.3", 0.3)
    (folder / "post.log").write_text("error: only 40 clocks were simulated\n")
    with pytest.raises(plots.PlotError, match="tt_vin_0.3/post.log holds no finite dc_estimate_v"):
        plots.read_dc_runs(tmp_path)


def test_dc_run_with_garbled_estimate_fails(tmp_path):
    print("a dc_estimate_v that is not a number fails")
    folder = dc_run(tmp_path, "tt_vin_0.3", 0.3)
    (folder / "post.log").write_text("dc_estimate_v = 0.3x\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_dc_runs(tmp_path)


def test_dc_run_named_oddly_fails(tmp_path):
    print("a mod_dc folder that is not CORNER_vin_LEVEL fails")
    dc_run(tmp_path, "tt_level_0.3", 0.3)
    with pytest.raises(plots.PlotError, match="CORNER_vin_LEVEL"):
        plots.read_dc_runs(tmp_path)


def test_parameters_need_tt(tmp_path):
    print("model parameters without tt fail; a corner without parameters.json is listed")
    for corner in ("ss_hot", "ss_cold"):
        (tmp_path / "model" / corner).mkdir(parents=True)
    shutil.copy(ROOT / "tests/cases/model_example.json", tmp_path / "model" / "ss_hot" / "parameters.json")
    with pytest.raises(plots.PlotError, match="tt/parameters.json is missing"):
        plots.read_parameters(tmp_path)
    (tmp_path / "model" / "tt").mkdir()
    shutil.copy(ROOT / "tests/cases/model_example.json", tmp_path / "model" / "tt" / "parameters.json")
    found, lacking = plots.read_parameters(tmp_path)
    assert sorted(found) == ["ss_hot", "tt"]
    assert lacking == ["ss_cold"]


def test_garbled_parameters_fail(tmp_path):
    print("a parameters.json with an unknown name fails")
    (tmp_path / "model" / "tt").mkdir(parents=True)
    data = json.loads((ROOT / "tests/cases/model_example.json").read_text())
    data["ota3_gain_db"] = 40
    (tmp_path / "model" / "tt" / "parameters.json").write_text(json.dumps(data))
    with pytest.raises(plots.PlotError, match="unknown parameters"):
        plots.read_parameters(tmp_path)


def test_netlist_source(tmp_path):
    print("cells.spice tells an extracted OTA1 from its schematic, and a missing one fails")
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert plots.netlist_source(tmp_path) == "extracted"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert plots.netlist_source(tmp_path) == "schematic"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(plots.PlotError, match="cells.spice is missing"):
        plots.netlist_source(tmp_path)


def test_main_fails_on_a_missing_folder(tmp_path, capsys):
    print("a spec folder without model runs fails and names the folder")
    assert plots.main([str(tmp_path), str(tmp_path / "out")]) == 1
    assert "model is missing" in capsys.readouterr().out


def test_spectrum_record_gives_the_model_figure():
    print("the spectrum's record gives the SNDR that the model bench reports at -6 dBFS")
    parameters = plots.load_parameters(ROOT / "tests/cases/model_example.json")
    record, sndr = plots.model_record(parameters)
    assert len(record) == plots.figures.RECORD_CLOCKS
    assert sndr == pytest.approx(plots.figures.sndr_db(parameters), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_model_minus_transistors_takes_the_largest(order):
    print("the largest model-minus-transistor difference is found whatever the order of the points")
    ideal = Parameters()
    points = [(0.1, 0.1 + 0.0006, "extracted"), (-0.2, -0.2 - 0.0012, "extracted")][::order]
    differences, (largest, corner, level) = plots.model_minus_transistors({"tt": ideal}, {"tt": points})
    assert len(differences) == 2
    assert largest == pytest.approx(0.2, abs=1e-3)
    assert (corner, level) == ("tt", -0.2)


def test_model_minus_transistors_needs_a_shared_corner():
    print("transistor points at corners without parameters give nothing to compare")
    with pytest.raises(plots.PlotError, match="no transistor point"):
        plots.model_minus_transistors({"tt": Parameters()}, {"ss_hot": [(0.1, 0.1, "extracted")]})


def amplitude_log(path, skip=None, overload=True):
    lines = ["model: parameter dither False", "sndr_db = 79.3"]
    for mode, offset in (("on", 1.0), ("off", 0.0)):
        for level in range(-40, -2):
            if (level, mode) != skip:
                lines.append(f"sndr_m{-level}dbfs_{mode}_db = {level + 120 + offset}")
        if overload:
            lines.append(f"overload_free_{mode}_dbfs = {-11.8 if mode == 'on' else -1.1}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_amplitude_table_read(tmp_path):
    print("the model bench's SNDR at -40 to -3 dBFS and its overload-free level are read for both modes")
    table = plots.read_amplitude_table(amplitude_log(tmp_path / "command.log"))
    levels, values, free = table["on"]
    assert levels == [float(level) for level in range(-40, -2)]
    assert values[0] == 81.0 and values[-1] == 118.0
    assert free == -11.8
    assert table["off"][1][0] == 80.0 and table["off"][2] == -1.1


def test_amplitude_table_with_a_level_missing_fails(tmp_path):
    print("a level missing from one mode's table fails and names the mode")
    with pytest.raises(plots.PlotError, match="dither off"):
        plots.read_amplitude_table(amplitude_log(tmp_path / "command.log", skip=(-17, "off")))


def test_amplitude_table_without_overload_level_fails(tmp_path):
    print("a table without the overload-free level fails")
    with pytest.raises(plots.PlotError, match="missing or not finite"):
        plots.read_amplitude_table(amplitude_log(tmp_path / "command.log", overload=False))
