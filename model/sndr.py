"""SNDR of a coherent sine record"""
import dataclasses

import numpy as np

# Bins at and next to DC, which the Hann window spreads an offset into
DC_BINS = 3
# Bins on each side of the signal bin that hold the windowed sine
SIGNAL_SIDE_BINS = 1
COHERENCE_TOLERANCE = 1e-6
HIGHEST_HARMONIC = 5


class SndrError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Sndr:
    sndr_db: float
    signal_power: float
    noise_power: float
    signal_bin: int
    band_bins: int
    harmonic_powers: dict

    @property
    def snr_db(self):
        """Signal over in-band noise with the in-band harmonics left out."""
        return float(10 * np.log10(self.signal_power / (self.noise_power - sum(self.harmonic_powers.values()))))


def power_spectrum(record):
    """One-sided spectrum under a Hann window, scaled so that the bins of a sine sum to its power
    and white noise reads its variance over the bins."""
    count = len(record)
    window = np.hanning(count + 1)[:count]
    spectrum = np.abs(np.fft.rfft(window * (record - np.mean(record)))) ** 2
    return 2 * spectrum / (count * np.sum(window**2))


def check_record(record):
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise SndrError(f"the record is not numeric: {error}") from None
    if record.ndim != 1:
        raise SndrError("the record must be one-dimensional")
    if len(record) == 0:
        raise SndrError("the record is empty")
    if not np.all(np.isfinite(record)):
        raise SndrError("the record holds a value that is not finite")
    return record


def measure_sndr(record, sample_rate_hz, band_edge_hz, signal_hz=None, signal_bin=None, expected_length=None):
    """SNDR of a sine at signal_bin (or signal_hz, which must fall exactly on a bin) in the band from
    DC to band_edge_hz. Noise and distortion is every bin of the band but DC and the sine's own."""
    record = check_record(record)
    count = len(record)
    if expected_length is not None and count != expected_length:
        raise SndrError(f"the record holds {count} samples, {expected_length} were expected")
    if not sample_rate_hz > 0 or not 0 < band_edge_hz <= sample_rate_hz / 2:
        raise SndrError("the band edge must lie between DC and half the sample rate")
    if (signal_hz is None) == (signal_bin is None):
        raise SndrError("give exactly one of signal_hz and signal_bin")
    if signal_hz is not None:
        exact = signal_hz * count / sample_rate_hz
        signal_bin = int(round(exact))
        if abs(exact - signal_bin) > COHERENCE_TOLERANCE:
            raise SndrError(f"{signal_hz} Hz is not coherent with {count} samples at {sample_rate_hz} Hz")
    if int(signal_bin) != signal_bin:
        raise SndrError("the signal bin must be a whole number")
    signal_bin = int(signal_bin)

    band_bins = int(np.floor(band_edge_hz * count / sample_rate_hz + COHERENCE_TOLERANCE))
    if not DC_BINS + SIGNAL_SIDE_BINS <= signal_bin <= band_bins - SIGNAL_SIDE_BINS:
        raise SndrError(f"signal bin {signal_bin} lies outside the band of bins {DC_BINS} to {band_bins}")

    # signal and in-band remainder
    spectrum = power_spectrum(record)
    signal_range = slice(signal_bin - SIGNAL_SIDE_BINS, signal_bin + SIGNAL_SIDE_BINS + 1)
    signal_power = float(np.sum(spectrum[signal_range]))
    in_band = spectrum[DC_BINS:band_bins + 1].copy()
    in_band[signal_range.start - DC_BINS:signal_range.stop - DC_BINS] = 0
    noise_power = float(np.sum(in_band))
    if noise_power <= 0:
        raise SndrError("the band holds no noise, so the SNDR is unbounded")
    if signal_power <= 0:
        raise SndrError("the signal bin holds no power")

    # harmonics that fold into the band, each over the sine's own bins
    harmonic_powers = {}
    for order in range(2, HIGHEST_HARMONIC + 1):
        folded = (order * signal_bin) % count
        folded = min(folded, count - folded)
        taken = [signal_bin] + [order * signal_bin for order in harmonic_powers]
        clear = all(abs(folded - other) > 2 for other in taken)
        if DC_BINS + SIGNAL_SIDE_BINS <= folded <= band_bins - SIGNAL_SIDE_BINS and clear:
            harmonic_powers[order] = float(np.sum(spectrum[folded - SIGNAL_SIDE_BINS:folded + SIGNAL_SIDE_BINS + 1]))
    return Sndr(float(10 * np.log10(signal_power / noise_power)), signal_power, noise_power, signal_bin, band_bins,
                harmonic_powers)


def largest_tone(record, sample_rate_hz, band_edge_hz):
    """Largest in-band tone power (three bins around the peak, so a bin-centred tone reads whole)
    and its frequency, DC bins left out."""
    record = check_record(record)
    count = len(record)
    spectrum = power_spectrum(record)
    band_bins = int(np.floor(band_edge_hz * count / sample_rate_hz + COHERENCE_TOLERANCE))
    if band_bins < DC_BINS + 2:
        raise SndrError("the record is too short to resolve the band")
    summed = spectrum[DC_BINS - 1:band_bins] + spectrum[DC_BINS:band_bins + 1] + spectrum[DC_BINS + 1:band_bins + 2]
    peak = int(np.argmax(summed))
    return float(summed[peak]), (peak + DC_BINS) * sample_rate_hz / count
