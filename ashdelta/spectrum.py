# ----------------------------------------------------------------------------
# spectrum.py  power spectra and SNDR of modulator bitstreams
# ----------------------------------------------------------------------------
from functools import lru_cache

import numpy as np
from scipy.signal import windows

# Bins each side of a tone's peak that hold its main lobe
LOBE = {"blackman": 3, "rect": 0}


class SpectrumError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def bitstream(values, length):
    """One record of exactly length decisions as floats of +-1; 0/1 input maps to -1/+1."""
    bits = np.asarray(values)
    if bits.ndim != 1:
        raise SpectrumError(f"a record must be 1-D, not {bits.ndim}-D")
    if bits.size == 0:
        raise SpectrumError("empty record")
    if bits.size != length:
        raise SpectrumError(f"record of {bits.size} decisions, {length} expected")
    if bits.dtype.kind not in "biuf":
        raise SpectrumError(f"record of type {bits.dtype}, not decisions")

    bits = bits.astype(float)
    if np.all((bits == -1) | (bits == 1)):
        return bits
    if np.all((bits == 0) | (bits == 1)):
        return 2 * bits - 1
    raise SpectrumError("record holds values other than +-1 or 0/1")


def samples(values):
    """One record of finite real samples as a float array."""
    record = np.asarray(values)
    if record.ndim != 1 or record.size == 0:
        raise SpectrumError("a record must be 1-D and not empty")
    if record.dtype.kind not in "biuf":
        raise SpectrumError(f"record of type {record.dtype}, not real samples")
    record = record.astype(float)
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds a value that is not finite")
    return record


def checked_records(records, length=None):
    """Each record checked in turn, as a bitstream when length is given; all of one length."""
    size = None
    for record in records:
        record = samples(record) if length is None else bitstream(record, length)
        if size is not None and record.size != size:
            raise SpectrumError(f"records of {size} and {record.size} samples")
        size = record.size
        yield record
    if size is None:
        raise SpectrumError("no records")


def coherent_frequency(f, fs, n):
    """Frequency of the odd FFT bin nearest f, for an n that is a power of two."""
    if n < 4 or n & (n - 1):
        raise SpectrumError(f"record length {n} is not a power of two")
    odd = 2 * np.floor(f / fs * n / 2) + 1
    if not 0 < odd < n / 2:
        raise SpectrumError(f"{f} Hz has no odd bin below fs/2")
    return odd * fs / n


# ----------------------------------------------------------------------------
# Spectra and SNDR
# ----------------------------------------------------------------------------
@lru_cache(maxsize=4)
def window_of(name, n):
    """Window weights, shared between calls and so read-only."""
    if name == "blackman":
        weights = windows.blackman(n, sym=False)
    elif name == "rect":
        weights = np.ones(n)
    else:
        raise SpectrumError(f"unknown window {name!r}")
    weights.setflags(write=False)
    return weights


def power_spectrum(record, window="blackman"):
    """One-sided spectrum in which a sine's lobe sums to A^2/2 and white noise to its variance."""
    record = samples(record)
    n = record.size
    if n % 2:
        raise SpectrumError(f"record of {n} samples, an even length is needed")
    weights = window_of(window, n)

    power = 2 * np.abs(np.fft.rfft(record * weights)) ** 2 / (n * np.sum(weights ** 2))
    power[0] /= 2
    power[-1] /= 2
    return power


def sndr_db(spectrum, fs, f_signal, band, window="blackman"):
    """SNDR of a one-sided power spectrum, noise and distortion summed up to band."""
    spectrum = np.asarray(spectrum, dtype=float)
    if spectrum.ndim != 1 or spectrum.size < 2:
        raise SpectrumError("a spectrum must be 1-D with two bins or more")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise SpectrumError("spectrum holds a negative or non-finite value")
    if window not in LOBE:
        raise SpectrumError(f"unknown window {window!r}")
    half_width = LOBE[window]
    n = 2 * (spectrum.size - 1)

    # bins of the tone and the band
    signal_bin = int(round(f_signal / fs * n))
    band_bin = int(np.floor(band / fs * n))
    if not 0 < band_bin < spectrum.size:
        raise SpectrumError(f"band edge {band} Hz lies outside the spectrum")
    if signal_bin - half_width <= half_width or signal_bin + half_width >= spectrum.size:
        raise SpectrumError(f"signal lobe at {f_signal} Hz overlaps DC or leaves the spectrum")
    if signal_bin > band_bin:
        raise SpectrumError(f"signal at {f_signal} Hz lies above the band")

    # Noise under the DC and signal lobes is dropped, not extrapolated, so white
    # noise reads 0.09 dB low against its full-band value with 512 band bins.
    lobe = slice(signal_bin - half_width, signal_bin + half_width + 1)
    noise_bins = np.zeros(spectrum.size, dtype=bool)
    noise_bins[half_width + 1:band_bin + 1] = True
    noise_bins[lobe] = False

    signal = spectrum[lobe].sum()
    noise = spectrum[noise_bins].sum()
    if noise <= 0 or signal <= 0:
        raise SpectrumError("no signal or no noise in the band")
    return 10 * np.log10(signal / noise)


def averaged_sndr_db(records, fs, f_signal, band, window="blackman", length=None):
    """SNDR of the mean of the records' power spectra."""
    spectra = [power_spectrum(record, window) for record in checked_records(records, length)]
    return sndr_db(np.mean(spectra, axis=0), fs, f_signal, band, window)


def record_sndr_db(records, fs, f_signal, band, window="blackman", length=None):
    """SNDR of each record on its own."""
    return np.array([sndr_db(power_spectrum(record, window), fs, f_signal, band, window)
                     for record in checked_records(records, length)])
