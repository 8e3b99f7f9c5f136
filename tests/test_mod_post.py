"""Tests of the modulator post script on synthetic records"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("mod_post", ROOT / "benches/mod_post.py")
mod_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mod_post)

PERIOD = 195.3125e-9
SUPPLY = 1.2
HEADER = ["time", "v(phi1)", "v(code1)", "v(code0)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)",
          "v(xdut.x2n)", "v(vin_set)", "v(vdd)", "i(vsupply)", "v(refp_src)", "i(vrefp)", "v(refn_src)", "i(vrefn)"]


def record(codes, vin=0.0, x1=lambda t: 0 * t, x2=lambda t: 0 * t, i_vdd=-100e-6, i_refp=-10e-6, i_refn=10e-6):
    """A record whose code changes 1 ns after each phase 1 rising edge, as the logic does."""
    step = 1e-9
    time = np.arange(0, (len(codes) + 0.9) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    phi1 = np.where((phase > 1e-9) & (phase < 93e-9), SUPPLY, 0.0)
    clock = np.floor((time - 2e-9) / PERIOD).astype(int)
    held = np.where(clock >= 0, np.asarray(codes)[np.clip(clock, 0, len(codes) - 1)], 0)
    columns = [time, phi1, SUPPLY * (held >> 1), SUPPLY * (held & 1), 0.6 + x1(time) / 2, 0.6 - x1(time) / 2,
               0.6 + x2(time) / 2, 0.6 - x2(time) / 2, np.full_like(time, vin), np.full_like(time, SUPPLY),
               np.full_like(time, i_vdd), np.full_like(time, 0.9), np.full_like(time, i_refp),
               np.full_like(time, 0.3), np.full_like(time, i_refn)]
    return np.array(columns).T


def write(folder, data, header=HEADER):
    path = Path(folder) / "modulator.txt"
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def stream(pattern, settle_code=0, clocks=170):
    """settle_code for the settling clocks, then pattern repeated."""
    codes = [settle_code] * mod_post.SETTLE_CLOCKS
    while len(codes) < clocks:
        codes += list(pattern)
    return codes[:clocks]


def test_known_mean(tmp_path):
    print("a stream of codes 2 and 3 averages to 0.4 V exactly")
    result = mod_post.figures(mod_post.read_table(write(tmp_path, record(stream([2, 3]), vin=0.4))))
    assert result["mean_code_v"] == pytest.approx(0.4, abs=1e-9)
    assert result["track_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_code_bits_not_swapped(tmp_path):
    print("codes 1 and 3 average to 0.2 V; swapped bits would give 0.4 V")
    result = mod_post.figures(mod_post.read_table(write(tmp_path, record(stream([1, 3]), vin=0.2))))
    assert result["mean_code_v"] == pytest.approx(0.2, abs=1e-9)


def test_sign_of_error(tmp_path):
    print("an input of the opposite sign is a large error, not none")
    result = mod_post.figures(mod_post.read_table(write(tmp_path, record(stream([0, 1]), vin=0.4))))
    assert result["mean_code_v"] == pytest.approx(-0.4, abs=1e-9)
    assert result["track_err_pct"] == pytest.approx(0.8 / 0.6 * 100, rel=1e-6)


def test_settling_clocks_left_out(tmp_path):
    print("the settling clocks hold code 0 and must not enter the mean")
    result = mod_post.figures(mod_post.read_table(write(tmp_path, record(stream([3], settle_code=0), vin=0.6))))
    assert result["mean_code_v"] == pytest.approx(0.6, abs=1e-9)


def test_window_weights_ends_lightly():
    print("a triangular window weighs the middle more than the ends")
    values = np.zeros(128)
    values[0] = 1.0
    end = mod_post.triangular_mean(values)
    values[:] = 0.0
    values[64] = 1.0
    middle = mod_post.triangular_mean(values)
    assert middle == pytest.approx(64 / (64 * 65), rel=1e-9)
    assert end == pytest.approx(1 / (64 * 65), rel=1e-9)


def test_rising_edges_not_falling():
    print("edges are the rising crossings of phase 1")
    time = np.linspace(0, 3 * PERIOD, 3001)
    phase = np.mod(time, PERIOD)
    phi1 = np.where((phase > 10e-9) & (phase < 100e-9), SUPPLY, 0.0)
    edges = mod_post.rising_edges(time, phi1, SUPPLY / 2)
    assert len(edges) == 3
    assert np.allclose(np.mod(edges, PERIOD), 10e-9, atol=1e-9)


@pytest.mark.parametrize("positive, negative", [(0.30, -0.35), (0.35, -0.30)])
def test_swing_takes_larger_side(tmp_path, positive, negative):
    print(f"swing of a record peaking at {positive} and {negative} V")
    def shape(time):
        return np.where(np.mod(time, 4 * PERIOD) < 2 * PERIOD, positive, negative) * (time > 40 * PERIOD)
    result = mod_post.figures(mod_post.read_table(write(tmp_path, record(stream([2]), x1=shape, x2=lambda t: shape(t) / 2))))
    assert result["swing1_v"] == pytest.approx(0.35, abs=1e-9)
    assert result["swing2_v"] == pytest.approx(0.175, abs=1e-9)


def test_swing_leaves_out_settling(tmp_path):
    print("a start-up excursion in the settling clocks is not a swing")
    def shape(time):
        return np.where(time < 10 * PERIOD, 0.9, 0.1)
    result = mod_post.figures(mod_post.read_table(write(tmp_path, record(stream([2]), x1=shape))))
    assert result["swing1_v"] == pytest.approx(0.1, abs=1e-9)


def test_power_sums_sources(tmp_path):
    print("power is 1.2 V x 100 uA + 0.9 V x 10 uA - 0.3 V x 10 uA")
    result = mod_post.figures(mod_post.read_table(write(tmp_path, record(stream([2])))))
    assert result["power_mw"] == pytest.approx(0.126, rel=1e-6)


def test_power_is_not_doubled_or_negated(tmp_path):
    print("a supply that draws twice as much reads twice the supply share")
    result = mod_post.figures(mod_post.read_table(write(tmp_path, record(stream([2]), i_vdd=-200e-6))))
    assert result["power_mw"] == pytest.approx(0.246, rel=1e-6)


def test_missing_file_fails(tmp_path, capsys):
    print("a missing record is an error")
    assert mod_post.main(["mod_post", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().out


def test_missing_column_fails(tmp_path):
    print("a record without the reference current is an error")
    data = record(stream([2]))
    with pytest.raises(mod_post.PostError, match="i\\(vrefn\\)"):
        mod_post.read_table(write(tmp_path, data[:, :-1], HEADER[:-1]))


def test_garbled_value_fails(tmp_path):
    print("a record holding text where a number belongs is an error")
    path = write(tmp_path, record(stream([2])))
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace(lines[40].split()[3], "garbage", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(mod_post.PostError):
        mod_post.read_table(path)


def test_truncated_row_fails(tmp_path):
    print("a record cut off in the middle of a row is an error")
    path = write(tmp_path, record(stream([2])))
    path.write_text(path.read_text()[:-40])
    with pytest.raises(mod_post.PostError):
        mod_post.read_table(path)


def test_not_finite_fails(tmp_path):
    print("a record holding nan is an error")
    data = record(stream([2]))
    data[100, 4] = np.nan
    with pytest.raises(mod_post.PostError):
        mod_post.read_table(write(tmp_path, data))


def test_time_going_back_fails(tmp_path):
    print("a record whose time goes back is an error")
    data = record(stream([2]))
    data[[100, 101]] = data[[101, 100]]
    with pytest.raises(mod_post.PostError, match="out of order"):
        mod_post.read_table(write(tmp_path, data))


def test_repeated_time_keeps_later_row(tmp_path):
    print("two rows printed with the same time: the later one is kept, and the figures hold")
    data = record(stream([2, 3]), vin=0.4)
    repeated = np.insert(data, 101, data[101], axis=0)
    repeated[101, 4] = 0.0
    table = mod_post.read_table(write(tmp_path, repeated))
    assert len(table["time"]) == len(data)
    assert table["x1p"][101] == pytest.approx(data[101, 4])
    assert mod_post.figures(table)["mean_code_v"] == pytest.approx(0.4, abs=1e-9)


def test_short_run_fails(tmp_path):
    needed = mod_post.SETTLE_CLOCKS + mod_post.WINDOW_CLOCKS + 1
    print(f"a run shorter than the {needed} clocks that the window needs is an error")
    with pytest.raises(mod_post.PostError, match="clocks"):
        # record() ends 0.9 of a clock after its last code, which holds one more phase 1 edge
        mod_post.figures(mod_post.read_table(write(tmp_path, record(stream([2], clocks=needed - 2)))))


def test_undecided_code_fails(tmp_path):
    print("a code bit halfway between levels is an error")
    data = record(stream([2]))
    data[:, 2] = SUPPLY / 2
    with pytest.raises(mod_post.PostError, match="between"):
        mod_post.figures(mod_post.read_table(write(tmp_path, data)))


def loop_x1(codes, vin, wrong_clock=None, error=0.0):
    """Integrator 1 output that steps by 0.5 (u - v) + error in phase 2 of every clock, as the loop
    does with a circuit error of error volts a step."""
    levels = [0.0]
    for n in range(len(codes) - 1):
        step = 0.5 * (vin - mod_post.code_volts(codes[n + 1])) + error
        levels.append(levels[-1] + step + (0.3 if n == wrong_clock else 0.0))
    levels = np.array(levels)

    def shape(time):
        index = np.floor((time - 120e-9) / PERIOD).astype(int) + 1
        return levels[np.clip(index, 0, len(levels) - 1)]
    return shape


def test_consistent_steps_count_no_dac_error(tmp_path):
    print("integrator steps that follow the codes give no DAC error")
    codes = stream([2, 1, 2, 3])
    data = record(codes, vin=0.2, x1=loop_x1(codes, 0.2))
    assert mod_post.figures(mod_post.read_table(write(tmp_path, data)))["dac_errors"] == 0


def test_one_wrong_step_is_counted(tmp_path):
    print("one integrator step that does not follow its code counts one DAC error")
    codes = stream([2, 1, 2, 3])
    data = record(codes, vin=0.2, x1=loop_x1(codes, 0.2, wrong_clock=mod_post.SETTLE_CLOCKS + 20))
    assert mod_post.figures(mod_post.read_table(write(tmp_path, data)))["dac_errors"] == 1


def test_main_prints_figures(tmp_path, capsys):
    print("the script prints each figure as name = number")
    write(tmp_path, record(stream([2, 3]), vin=0.4))
    assert mod_post.main(["mod_post", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for name in ("track_err_pct", "swing1_v", "swing2_v", "power_mw", "dac_errors"):
        assert f"{name} = " in out


def ideal_loop_codes(vin, clocks=120):
    """Codes of the ideal loop of the architecture (a1 = a2 = 0.5, k1 = 2, k2 = 1.4), registered one
    clock after the quantizer input that sets them, as the logic does."""
    x1 = x2 = 0.0
    codes = [0]
    for _ in range(clocks - 1):
        y = vin + 2 * x1 + 1.4 * x2
        code = int(np.searchsorted([-0.4, 0.0, 0.4], y))
        x1, x2 = x1 + 0.5 * (vin - mod_post.code_volts(code)), x2 + 0.5 * x1
        codes.append(code)
    return codes


def test_loop_estimate_recovers_input(tmp_path):
    print("at -0.21 V the ideal loop's window mean misses the input; the loop estimate does not")
    codes = ideal_loop_codes(-0.21)
    data = record(codes, vin=-0.21, x1=loop_x1(codes, -0.21))
    result = mod_post.figures(mod_post.read_table(write(tmp_path, data)))
    assert abs(result["mean_code_v"] + 0.21) > 1e-3
    assert result["dc_estimate_v"] == pytest.approx(-0.21, abs=1e-9)
    assert result["track_err_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("error", [1.5e-3, -1.5e-3])
def test_loop_estimate_sees_step_error(tmp_path, error):
    print(f"an integrator error of {error} V a step reads as {error / 0.5} V at the input, 0.5 %FS")
    codes = ideal_loop_codes(0.18)
    data = record(codes, vin=0.18, x1=loop_x1(codes, 0.18, error=error))
    result = mod_post.figures(mod_post.read_table(write(tmp_path, data)))
    assert result["dc_estimate_v"] == pytest.approx(0.18 + error / 0.5, abs=1e-9)
    assert result["track_err_pct"] == pytest.approx(0.5, abs=1e-6)


def test_loop_estimate_needs_one_more_sample():
    print("codes and integrator samples that do not pair are an error")
    with pytest.raises(mod_post.PostError, match="one integrator sample"):
        mod_post.loop_estimate([1, 2, 3], [0.0, 0.1, 0.2])
