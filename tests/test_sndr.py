"""Tests of the SNDR measurement on coherent sines"""
import numpy as np
import pytest

from model.sndr import DC_BINS, SndrError, measure_sndr

RATE = 5.12e6
BAND = 20e3
COUNT = 65536
CYCLES = 83
AMPLITUDE = 0.3


def sine(amplitude=AMPLITUDE, cycles=CYCLES, count=COUNT):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.4)


def white(sigma, seed=7, count=COUNT):
    return sigma * np.random.default_rng(seed).standard_normal(count)


def expected_sndr(sigma, amplitude=AMPLITUDE):
    band_bins = int(BAND * COUNT / RATE)
    counted = band_bins - DC_BINS + 1 - 3
    return 10 * np.log10((amplitude**2 / 2) / (sigma**2 * counted / (COUNT / 2)))


def test_known_noise():
    print("sine of 0.3 V with white noise of known variance")
    sigma = 1e-4
    result = measure_sndr(sine() + white(sigma), RATE, BAND, signal_bin=CYCLES)
    print(f"SNDR {result.sndr_db:.2f} dB, expected {expected_sndr(sigma):.2f} dB")
    assert result.sndr_db == pytest.approx(expected_sndr(sigma), abs=0.5)
    assert result.signal_power == pytest.approx(AMPLITUDE**2 / 2, rel=0.01)


def test_noise_doubled():
    print("twice the noise power reads 3 dB lower")
    sigma = 1e-4
    once = measure_sndr(sine() + white(sigma), RATE, BAND, signal_bin=CYCLES).sndr_db
    twice = measure_sndr(sine() + white(sigma * np.sqrt(2)), RATE, BAND, signal_bin=CYCLES).sndr_db
    assert once - twice == pytest.approx(3.0, abs=0.5)


def test_frequency_and_bin_agree():
    record = sine() + white(1e-4)
    by_bin = measure_sndr(record, RATE, BAND, signal_bin=CYCLES).sndr_db
    by_frequency = measure_sndr(record, RATE, BAND, signal_hz=CYCLES * RATE / COUNT).sndr_db
    assert by_bin == by_frequency


def test_band_edge_honoured():
    print("a strong tone just above the band edge is left out, and counted with a wider band")
    sigma = 1e-4
    tone_bin = int(BAND * COUNT / RATE) + 20
    record = sine() + white(sigma) + sine(0.01, tone_bin)
    inside = measure_sndr(record, RATE, BAND, signal_bin=CYCLES).sndr_db
    assert inside == pytest.approx(expected_sndr(sigma), abs=0.5)
    wider = measure_sndr(record, RATE, 2 * BAND, signal_bin=CYCLES).sndr_db
    assert wider < 40


def test_band_edge_and_signal_swapped():
    record = sine() + white(1e-4)
    with pytest.raises(SndrError):
        measure_sndr(record, RATE, CYCLES * RATE / COUNT, signal_hz=BAND)


def test_wrong_signal_bin():
    print("a bin next to the sine's own reads the sine as noise")
    record = sine() + white(1e-4)
    assert measure_sndr(record, RATE, BAND, signal_bin=CYCLES + 3).sndr_db < 0
    with pytest.raises(SndrError):
        measure_sndr(record, RATE, BAND, signal_bin=400)


def test_harmonic_read():
    print("a third harmonic at -80 dBc reads within 0.2 dB")
    amplitude3 = AMPLITUDE * 1e-4
    result = measure_sndr(sine() + sine(amplitude3, 3 * CYCLES) + white(1e-6), RATE, BAND, signal_bin=CYCLES)
    measured = 10 * np.log10(result.harmonic_powers[3] / result.signal_power)
    assert measured == pytest.approx(-80.0, abs=0.2)
    assert result.snr_db > result.sndr_db + 10


@pytest.mark.parametrize("record", [None, [], np.array([np.nan] * COUNT), np.array([np.inf] * COUNT),
                                    "garbled", np.zeros((2, COUNT))])
def test_bad_records_fail(record):
    with pytest.raises(SndrError):
        measure_sndr(record, RATE, BAND, signal_bin=CYCLES)


def test_wrong_length_fails():
    with pytest.raises(SndrError):
        measure_sndr(sine()[:-1], RATE, BAND, signal_bin=CYCLES, expected_length=COUNT)
    with pytest.raises(SndrError):
        measure_sndr(sine()[:-1], RATE, BAND, signal_hz=CYCLES * RATE / COUNT)


def test_silent_band_fails():
    with pytest.raises(SndrError):
        measure_sndr(np.zeros(COUNT), RATE, BAND, signal_bin=CYCLES)
