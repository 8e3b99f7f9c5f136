"""Tests of the power-up post script on synthetic records"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("powerup_post", ROOT / "benches/powerup_post.py")
powerup_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(powerup_post)

PERIOD = 195.3125e-9
SUPPLY = 1.2
BEFORE = 8
AFTER = powerup_post.SEARCH_CLOCKS + powerup_post.WINDOW_CLOCKS
HEADER = ["time", "v(phi1)", "v(rst_n)", "v(code1)", "v(code0)", "v(xdut.x1p)", "v(xdut.x1n)",
          "v(xdut.x2p)", "v(xdut.x2n)", "v(vin_set)", "v(vdd)"]


def ideal_loop(vin, clocks, gain=0.5, shift=0.0):
    """Codes and integrator values of the ideal loop from rest; x1[k] follows k steps."""
    x1, x2 = [0.0], [0.0]
    codes = []
    for _ in range(clocks):
        y = vin + 2 * x1[-1] + 1.4 * x2[-1]
        code = int(np.clip(np.floor(y / 0.4) + 2, 0, 3))
        volts = 0.6 * (2 * code / 3 - 1)
        codes.append(code)
        x2.append(x2[-1] + 0.5 * x1[-1])
        x1.append(x1[-1] + gain * (vin - volts) + shift)
    return codes, x1, x2


def record(vin=0.18, broken=0, after=AFTER, gain=0.5, shift=0.0, sign=1, spike=None, release=True):
    """A power-up record: broken clocks with code 3 and x1 at 0.6 V after the release, then the
    ideal loop. Clock j after the release registers its code 2 ns after its edge, and its x1 and
    x2 move 120 ns after the edge before it."""
    step = 1e-9
    total = BEFORE + after + 1
    time = np.arange(0, total * PERIOD, step)
    supply = SUPPLY * np.minimum(time / (2 * PERIOD), 1.0)
    phase = np.mod(time, PERIOD)
    phi1 = np.where((phase > 1e-9) & (phase < 93e-9), supply, 0.0)
    release_at = (BEFORE + 0.32) * PERIOD if release else 2 * total * PERIOD
    rst_n = np.where(time > release_at, supply, 0.0)

    codes, x1_loop, x2_loop = ideal_loop(vin, after - broken + 1, gain, shift)
    code = np.zeros(after + 2, dtype=int)
    x1 = np.zeros(after + 2)
    x2 = np.zeros(after + 2)
    code[1:broken + 1] = 3
    x1[0:broken] = 0.6
    for j in range(broken + 1, after + 2):
        code[j] = codes[j - broken - 1]
        x1[j] = sign * x1_loop[j - broken]
        x2[j] = sign * x2_loop[j - broken]
    if spike is not None:
        x2[spike] = 0.45

    clock = np.floor(time / PERIOD).astype(int) - BEFORE
    held_code = np.where(np.mod(time, PERIOD) > 2e-9, code[np.clip(clock, 0, after + 1)],
                         code[np.clip(clock - 1, 0, after + 1)])
    held_code = np.where(clock >= 1, held_code, 0)
    moved = np.floor((time - 120e-9) / PERIOD).astype(int) - BEFORE + 1
    held_x1 = x1[np.clip(moved, 0, after + 1)]
    held_x2 = x2[np.clip(moved, 0, after + 1)]
    columns = [time, phi1, rst_n, supply * (held_code >> 1), supply * (held_code & 1),
               0.6 + held_x1 / 2, 0.6 - held_x1 / 2, 0.6 + held_x2 / 2, 0.6 - held_x2 / 2,
               np.full_like(time, vin), supply]
    return np.array(columns).T


def write(folder, data, header=HEADER):
    path = Path(folder) / "powerup.txt"
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(folder, data, header=HEADER):
    return powerup_post.figures(powerup_post.read_table(write(folder, data, header)))


def test_known_count(tmp_path):
    print("five broken clocks after the release, then the ideal loop: converts at clock 6")
    result = figures(tmp_path, record(broken=5))
    assert result["convert_clocks"] == 6
    assert result["release_us"] == pytest.approx((BEFORE + 0.32) * PERIOD * 1e6, abs=2e-3)
    assert abs(result["mean_code_v"] - 0.18) < 0.012


def test_first_clock(tmp_path):
    print("the ideal loop from the release converts at clock 1")
    assert figures(tmp_path, record(vin=-0.3))["convert_clocks"] == 1


def test_swing_outside_delays(tmp_path):
    print("x2 at 0.45 V across the edge that ends clock 9 moves the count to clock 11")
    assert figures(tmp_path, record(spike=9))["convert_clocks"] == 11


def test_double_step_caught(tmp_path):
    print("integrator steps twice a1 (u - v) never agree with the code")
    with pytest.raises(powerup_post.PostError, match="does not convert"):
        figures(tmp_path, record(gain=1.0))


def test_swapped_sign_caught(tmp_path):
    print("an integrator that moves against the code never converts")
    with pytest.raises(powerup_post.PostError, match="does not convert"):
        figures(tmp_path, record(sign=-1))


def test_mean_off_caught(tmp_path):
    print("a 40 mV step error passes each step check but moves the mean code 80 mV off")
    with pytest.raises(powerup_post.PostError, match="does not convert"):
        figures(tmp_path, record(shift=0.04))


def test_late_conversion_fails(tmp_path):
    print("a loop still broken past the searched clocks gives no count")
    with pytest.raises(powerup_post.PostError, match="does not convert"):
        figures(tmp_path, record(broken=powerup_post.SEARCH_CLOCKS + 1))


def test_short_record_fails(tmp_path):
    print("a record that ends too soon after the release is an error")
    with pytest.raises(powerup_post.PostError, match="clocks follow the release"):
        figures(tmp_path, record(after=40))


def test_missing_release_fails(tmp_path):
    print("a record in which rst_n never rises is an error")
    with pytest.raises(powerup_post.PostError, match="rst_n rises 0 times"):
        figures(tmp_path, record(release=False))


def test_missing_file_fails(tmp_path, capsys):
    print("a missing record is an error")
    assert powerup_post.main(["powerup_post", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().out


def test_missing_column_fails(tmp_path):
    print("a record without the supply is an error")
    with pytest.raises(powerup_post.PostError, match="v\\(vdd\\)"):
        figures(tmp_path, record()[:, :-1], HEADER[:-1])


def test_garbled_value_fails(tmp_path):
    print("a record holding text where a number belongs is an error")
    path = write(tmp_path, record())
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace(lines[500].split()[4], "garbage", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(powerup_post.PostError):
        powerup_post.read_table(path)


def test_time_going_back_fails(tmp_path):
    print("a record whose time goes back is an error, through the reader shared with mod_post")
    data = record()
    data[[500, 501]] = data[[501, 500]]
    with pytest.raises(powerup_post.PostError, match="out of order"):
        powerup_post.read_table(write(tmp_path, data))


def test_code_between_levels_fails(tmp_path):
    print("a code bit at half the supply when it is sampled is an error")
    data = record()
    data[:, 3] = np.where(data[:, 0] > 20 * PERIOD, SUPPLY / 2, data[:, 3])
    with pytest.raises(powerup_post.PostError, match="between logic levels"):
        figures(tmp_path, data)


def test_printed_figures(tmp_path, capsys):
    print("the script prints the count as a figure and exits 0")
    write(tmp_path, record(broken=2))
    assert powerup_post.main(["powerup_post", str(tmp_path)]) == 0
    assert "convert_clocks = 3" in capsys.readouterr().out
