"""Tests of the ramp post script on synthetic records"""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("ramp_post", ROOT / "benches/ramp_post.py")
ramp_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ramp_post)

from test_mod_post import PERIOD, record, write  # noqa: E402

EDGE = 1e-9
START, END, RAMP_CLOCKS, CLOCKS = -0.45, 0.45, 96, 110


def ramp(time):
    clocks = np.clip(time / PERIOD - 12, 0, RAMP_CLOCKS)
    return START + (END - START) * clocks / RAMP_CLOCKS


def ideal_ramp(clocks=CLOCKS, wrong_clock=None):
    """Codes and integrator 1 levels of the ideal loop on the ramp, the input held when phase 1 ends."""
    x1 = x2 = shift = 0.0
    codes, levels = [0], [0.0]
    for n in range(clocks - 1):
        u = float(ramp(n * PERIOD + EDGE + ramp_post.SAMPLING_DELAY))
        y = u + 2 * x1 + 1.4 * x2
        code = int(np.searchsorted([-0.4, 0.0, 0.4], y))
        x1, x2 = x1 + 0.5 * (u - ramp_post.code_volts(code)), x2 + 0.5 * x1
        codes.append(code)
        shift += 0.3 if n == wrong_clock else 0.0
        levels.append(x1 + shift)
    levels = np.array(levels)

    def shape(time):
        index = np.floor((time - 120e-9) / PERIOD).astype(int) + 1
        return levels[np.clip(index, 0, len(levels) - 1)]
    return codes, shape


def ramp_record(clocks=CLOCKS, wrong_clock=None):
    codes, shape = ideal_ramp(clocks, wrong_clock)
    data = record(codes, x1=shape)
    data[:, 8] = ramp(data[:, 0])

    # End the record inside the last clock, as the deck's run does
    return data[data[:, 0] <= (clocks - 0.05) * PERIOD]


def test_ideal_ramp_tracks_exactly(tmp_path):
    print("the ideal loop on the ramp gives no DAC error and the loop estimate equals the mean input")
    result = ramp_post.figures(ramp_post.read_table(write(tmp_path, ramp_record())))
    assert result["dac_errors"] == 0
    assert result["ramp_err_pct"] == pytest.approx(0.0, abs=1e-3)
    assert result["clocks"] == CLOCKS


def test_input_taken_when_phase_1_ends(tmp_path):
    print("the mean input is the ramp at the ends of phase 1, not at the rising edges")
    result = ramp_post.figures(ramp_post.read_table(write(tmp_path, ramp_record())))
    edges = np.arange(12, CLOCKS - 1) * PERIOD + EDGE
    assert result["mean_input_v"] == pytest.approx(np.mean(ramp(edges + ramp_post.SAMPLING_DELAY)), abs=1e-6)
    assert abs(result["mean_input_v"] - np.mean(ramp(edges))) > 1e-3


def test_wrong_step_is_counted(tmp_path):
    print("one integrator step that does not follow its code and input counts one DAC error")
    data = ramp_record(wrong_clock=60)
    assert ramp_post.figures(ramp_post.read_table(write(tmp_path, data)))["dac_errors"] == 1


def test_short_run_fails(tmp_path):
    print("a run that stopped after a few clocks gives no figures")
    with pytest.raises(ramp_post.PostError, match="clocks were simulated"):
        ramp_post.figures(ramp_post.read_table(write(tmp_path, ramp_record(clocks=20))))


def test_missing_record_fails(tmp_path, capsys):
    print("a missing record fails")
    assert ramp_post.main(["ramp_post", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().out
