"""Tests of the sine post script on synthetic records"""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("sine_post", ROOT / "benches/sine_post.py")
sine_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sine_post)

from mod_post import COLUMNS  # noqa: E402
from test_mod_post import HEADER, PERIOD, record, write  # noqa: E402

RECORD, CYCLES, AMPLITUDE = 2048, 7, 0.3
CLOCKS = RECORD + 20


def sine(time, cycles=CYCLES, length=RECORD):
    return AMPLITUDE * np.sin(2 * np.pi * cycles * time / (length * PERIOD))


def ideal_codes(clocks=CLOCKS, cycles=CYCLES, length=RECORD):
    """Codes of the ideal second-order loop with a 2-bit quantizer on the sine."""
    x1 = x2 = 0.0
    codes = []
    for n in range(clocks):
        u = float(sine(n * PERIOD, cycles, length))
        y = u + 2 * x1 + 1.4 * x2
        code = int(np.searchsorted([-0.4, 0.0, 0.4], y))
        x1, x2 = x1 + 0.5 * (u - sine_post.code_volts(code)), x2 + 0.5 * x1
        codes.append(code)
    return codes


def sine_record(codes, cycles=CYCLES, length=RECORD):
    data = record(codes)
    data[:, 8] = sine(data[:, 0], cycles, length)

    # End inside the last clock, as the deck's run does. Every eighth time point keeps the file
    # small, and the codes are steady 50 ns after each edge.
    return data[data[:, 0] <= (len(codes) - 0.05) * PERIOD][::8]


def as_table(data):
    return {key: data[:, HEADER.index(name)] for key, name in COLUMNS.items()}


def test_ideal_loop_sndr(tmp_path):
    print("the ideal loop at -6 dBFS gives the signal level and a high SNDR in the 8 bins of the band")
    result = sine_post.figures(as_table(sine_record(ideal_codes())), RECORD, CYCLES)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.3)
    assert result["sndr_db"] > 85
    assert result["band_bins"] == 8
    assert result["clocks"] == CLOCKS


def test_matches_direct_measurement():
    print("the SNDR is that of the last RECORD codes measured directly")
    codes = ideal_codes()
    result = sine_post.figures(as_table(sine_record(codes)), RECORD, CYCLES)
    direct = sine_post.measure_sndr(sine_post.code_volts(codes[-RECORD:]), 5.12e6, 20e3, signal_bin=CYCLES)
    assert result["sndr_db"] == pytest.approx(direct.sndr_db, abs=1e-9)


def test_settling_clocks_left_out():
    print("codes spoiled in the first clocks do not change the SNDR, spoiled in the last ones they do")
    codes = ideal_codes()
    clean = sine_post.figures(as_table(sine_record(codes)), RECORD, CYCLES)["sndr_db"]
    early = [3] * 15 + codes[15:]
    assert sine_post.figures(as_table(sine_record(early)), RECORD, CYCLES)["sndr_db"] == pytest.approx(clean)
    late = codes[:-40] + [3] * 40
    assert sine_post.figures(as_table(sine_record(late)), RECORD, CYCLES)["sndr_db"] < clean - 20


def test_swapped_bits_lower_the_sndr():
    print("codes read with their two bits swapped give a far lower SNDR")
    codes = ideal_codes()
    swapped = [((code & 1) << 1) | (code >> 1) for code in codes]
    clean = sine_post.figures(as_table(sine_record(codes)), RECORD, CYCLES)["sndr_db"]
    assert sine_post.figures(as_table(sine_record(swapped)), RECORD, CYCLES)["sndr_db"] < clean - 20


def test_wrong_cycles_fails():
    print("cycles that differ from the input's tone fail")
    with pytest.raises(sine_post.PostError, match="tone is at bin 7"):
        sine_post.figures(as_table(sine_record(ideal_codes())), RECORD, 5)


def test_record_not_power_of_two_fails():
    print("a record that is not a power of two fails")
    with pytest.raises(sine_post.PostError, match="power of two"):
        sine_post.figures(as_table(sine_record(ideal_codes())), 2000, CYCLES)


def test_short_run_fails():
    print("a run shorter than the settling clocks and the record fails")
    with pytest.raises(sine_post.PostError, match="clocks were simulated"):
        sine_post.figures(as_table(sine_record(ideal_codes(clocks=RECORD))), RECORD, CYCLES)


def test_short_record_cannot_resolve_the_band():
    print("a record whose band holds no bin around the tone fails")
    with pytest.raises(sine_post.PostError, match="outside the band"):
        sine_post.figures(as_table(sine_record(ideal_codes(90, 3, 64), 3, 64)), 64, 3)


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    print("main reads modulator.txt and the deck parameters as the sign-off passes them")
    write(tmp_path, sine_record(ideal_codes()))
    monkeypatch.setenv("SIGNOFF_RECORD", "2048.0")
    monkeypatch.setenv("SIGNOFF_CYCLES", "7")
    assert sine_post.main(["sine_post", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "sndr_db = " in printed and "clocks = 2068" in printed


def test_missing_parameter_fails(tmp_path, monkeypatch, capsys):
    print("a run without the record parameter fails and names it")
    write(tmp_path, sine_record(ideal_codes(clocks=100)))
    monkeypatch.delenv("SIGNOFF_RECORD", raising=False)
    monkeypatch.setenv("SIGNOFF_CYCLES", "7")
    assert sine_post.main(["sine_post", str(tmp_path)]) == 1
    assert "record" in capsys.readouterr().out


def test_garbled_parameter_fails(monkeypatch):
    print("a record parameter that is not a whole number fails")
    monkeypatch.setenv("SIGNOFF_RECORD", "64.5")
    with pytest.raises(sine_post.PostError, match="whole number"):
        sine_post.deck_setting("record")


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    print("a missing modulator.txt fails")
    monkeypatch.setenv("SIGNOFF_RECORD", "64")
    monkeypatch.setenv("SIGNOFF_CYCLES", "3")
    assert sine_post.main(["sine_post", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().out
