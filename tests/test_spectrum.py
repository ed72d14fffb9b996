# ----------------------------------------------------------------------------
# test_spectrum.py  known answers for the spectra and SNDR
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from ashdelta import spectrum
from ashdelta.spectrum import SpectrumError

FS = 5.12e6
BAND = 40e3
SHORT = 2 ** 16
LONG = 2 ** 20
AMPLITUDE = 0.5


def sine(n, f, amplitude=AMPLITUDE, phase=0.3):
    return amplitude * np.sin(2 * np.pi * f / FS * np.arange(n) + phase)


def theory_db(amplitude, sigma, band=BAND):
    return 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * 2 * band / FS))


def sigma_for(sndr, amplitude=AMPLITUDE, band=BAND):
    return np.sqrt(amplitude ** 2 / 2 / 10 ** (sndr / 10) / (2 * band / FS))


def first_order_bits(x):
    """0/1 decisions of an ideal first-order loop for inputs in [-1, 1]."""
    level = np.floor(np.cumsum((x + 1) / 2))
    return np.diff(level, prepend=0).astype(int)


# ----------------------------------------------------------------------------
# Normalisation
# ----------------------------------------------------------------------------
def test_white_noise_sums_to_its_variance():
    sigma = 0.3
    noise = np.random.default_rng(1).normal(0, sigma, LONG)
    for window in ("blackman", "rect"):
        power = spectrum.power_spectrum(noise, window)
        assert power.size == LONG // 2 + 1
        assert power.sum() == pytest.approx(sigma ** 2, rel=0.01)


def test_dc_and_nyquist_bins_are_not_doubled():
    constant = np.full(64, 0.7)
    alternating = 0.7 * (-1.0) ** np.arange(64)
    assert spectrum.power_spectrum(constant, "rect")[0] == pytest.approx(0.49)
    assert spectrum.power_spectrum(alternating, "rect")[-1] == pytest.approx(0.49)


@pytest.mark.parametrize("offset", [0.0, 0.1, 0.25, 0.5])
def test_sine_lobe_sums_to_half_the_square_of_the_amplitude(offset):
    peak = 167
    power = spectrum.power_spectrum(sine(SHORT, (peak + offset) * FS / SHORT))
    assert power[peak - 3:peak + 4].sum() == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-5)


# ----------------------------------------------------------------------------
# Sine in white noise
# ----------------------------------------------------------------------------
def test_bin_centred_sine_in_noise_rect():
    f = spectrum.coherent_frequency(5e3, FS, LONG)
    sigma = sigma_for(70.0)
    rng = np.random.default_rng(2)
    records = [sine(LONG, f) + rng.normal(0, sigma, LONG) for _ in range(8)]
    sndr = spectrum.averaged_sndr_db(records, FS, f, BAND, window="rect")
    assert sndr == pytest.approx(theory_db(AMPLITUDE, sigma), abs=0.1)


def test_off_bin_sine_in_noise_blackman():
    # 13 kHz sits 0.4 bin off the grid, where the window's sidelobes leak about
    # -55 dBc into the band, so the noise is set 25 dB above that floor.
    f = 13e3
    sigma = sigma_for(30.0)
    rng = np.random.default_rng(3)
    records = [sine(LONG, f) + rng.normal(0, sigma, LONG) for _ in range(8)]
    sndr = spectrum.averaged_sndr_db(records, FS, f, BAND)
    assert sndr == pytest.approx(theory_db(AMPLITUDE, sigma), abs=0.1)


# ----------------------------------------------------------------------------
# Signal lobe
# ----------------------------------------------------------------------------
def test_lobe_keeps_the_tone_out_of_the_noise(monkeypatch):
    f = spectrum.coherent_frequency(13e3, FS, LONG)
    sigma = 1e-8
    record = sine(LONG, f) + np.random.default_rng(4).normal(0, sigma, LONG)
    power = spectrum.power_spectrum(record)

    sndr = spectrum.sndr_db(power, FS, f, BAND)
    assert sndr > 120
    assert sndr == pytest.approx(theory_db(AMPLITUDE, sigma), abs=0.3)

    monkeypatch.setitem(spectrum.LOBE, "blackman", 1)
    assert spectrum.sndr_db(power, FS, f, BAND) < 30


@pytest.mark.parametrize("offset", [0.1, 0.25, 0.5])
def test_off_bin_tone_reads_the_sidelobe_floor(monkeypatch, offset):
    # Off the grid, Blackman sidelobes cap a pure tone near 55 dB at 2^16 points,
    # which is why the model uses coherent_frequency.
    f = (167 + offset) * FS / SHORT
    record = sine(SHORT, f) + np.random.default_rng(5).normal(0, 1e-8, SHORT)
    power = spectrum.power_spectrum(record)

    sndr = spectrum.sndr_db(power, FS, f, BAND)
    assert 54 < sndr < 70

    monkeypatch.setitem(spectrum.LOBE, "blackman", 2)
    assert spectrum.sndr_db(power, FS, f, BAND) < sndr - 1
    monkeypatch.setitem(spectrum.LOBE, "blackman", 1)
    assert spectrum.sndr_db(power, FS, f, BAND) < 25


# ----------------------------------------------------------------------------
# Harmonics and scale
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("dbc", [-40.0, -60.0])
def test_harmonic_in_band_is_distortion(dbc):
    f = spectrum.coherent_frequency(13e3, FS, SHORT)
    third = AMPLITUDE * 10 ** (dbc / 20)
    clean = sine(SHORT, f) + np.random.default_rng(6).normal(0, 1e-8, SHORT)
    distorted = clean + sine(SHORT, 3 * f, third)
    assert 3 * f < BAND

    without = spectrum.averaged_sndr_db([clean], FS, f, BAND)
    with_third = spectrum.averaged_sndr_db([distorted], FS, f, BAND)
    assert without > 120
    assert with_third == pytest.approx(-dbc, abs=0.01)


def test_harmonic_above_band_is_ignored():
    f = spectrum.coherent_frequency(13e3, FS, SHORT)
    clean = sine(SHORT, f) + np.random.default_rng(7).normal(0, sigma_for(70.0), SHORT)
    distorted = clean + sine(SHORT, 5 * f, AMPLITUDE / 10)
    assert 5 * f > BAND

    without = spectrum.averaged_sndr_db([clean], FS, f, BAND)
    with_fifth = spectrum.averaged_sndr_db([distorted], FS, f, BAND)
    assert with_fifth == pytest.approx(without, abs=1e-6)


@pytest.mark.parametrize("spur, counted", [(BAND, True), (BAND + FS / SHORT, False)])
def test_band_edge_bin_is_counted(spur, counted):
    f = spectrum.coherent_frequency(13e3, FS, SHORT)
    record = sine(SHORT, f) + sine(SHORT, spur, AMPLITUDE / 1000)
    record += np.random.default_rng(11).normal(0, 1e-8, SHORT)
    sndr = spectrum.averaged_sndr_db([record], FS, f, BAND, window="rect")
    if counted:
        assert sndr == pytest.approx(60.0, abs=0.01)
    else:
        assert sndr > 120


@pytest.mark.parametrize("window", ["blackman", "rect"])
def test_dc_offset_is_left_out(window):
    f = spectrum.coherent_frequency(5e3, FS, SHORT)
    record = 0.2 + sine(SHORT, f) + np.random.default_rng(12).normal(0, 1e-8, SHORT)
    assert spectrum.averaged_sndr_db([record], FS, f, BAND, window) > 120


def test_twice_the_signal_adds_6_02_db():
    f = spectrum.coherent_frequency(5e3, FS, SHORT)
    noise = np.random.default_rng(8).normal(0, sigma_for(60.0), SHORT)
    small = spectrum.averaged_sndr_db([sine(SHORT, f, 0.25) + noise], FS, f, BAND)
    large = spectrum.averaged_sndr_db([sine(SHORT, f, 0.5) + noise], FS, f, BAND)
    assert large - small == pytest.approx(20 * np.log10(2), abs=0.01)


# ----------------------------------------------------------------------------
# Bitstreams
# ----------------------------------------------------------------------------
def modulated(count, f):
    rng = np.random.default_rng(9)
    return [first_order_bits(sine(SHORT, f, phase=rng.uniform(0, 2 * np.pi)))
            for _ in range(count)]


def test_zero_one_stream_reads_as_its_plus_minus_one_form():
    f = spectrum.coherent_frequency(1e3, FS, SHORT)
    zero_one = modulated(4, f)
    plus_minus = [2 * bits - 1 for bits in zero_one]
    assert set(np.unique(zero_one)) == {0, 1}

    np.testing.assert_array_equal(spectrum.bitstream(zero_one[0], SHORT), plus_minus[0])
    averaged = spectrum.averaged_sndr_db(zero_one, FS, f, BAND, length=SHORT)
    assert averaged == spectrum.averaged_sndr_db(plus_minus, FS, f, BAND, length=SHORT)
    assert averaged > 40
    np.testing.assert_array_equal(
        spectrum.record_sndr_db(zero_one, FS, f, BAND, length=SHORT),
        spectrum.record_sndr_db(plus_minus, FS, f, BAND, length=SHORT))


def test_record_sndr_is_each_record_alone():
    f = spectrum.coherent_frequency(1e3, FS, SHORT)
    records = modulated(3, f)
    each = spectrum.record_sndr_db(records, FS, f, BAND, length=SHORT)
    assert each.shape == (3,)
    for record, sndr in zip(records, each):
        assert sndr == spectrum.averaged_sndr_db([record], FS, f, BAND, length=SHORT)
    assert len(set(each)) == 3


def test_truncated_record_fails():
    f = spectrum.coherent_frequency(1e3, FS, SHORT)
    records = modulated(2, f)
    records[1] = records[1][:-1]
    with pytest.raises(SpectrumError):
        spectrum.averaged_sndr_db(records, FS, f, BAND, length=SHORT)
    with pytest.raises(SpectrumError):
        spectrum.record_sndr_db(records, FS, f, BAND, length=SHORT)
    with pytest.raises(SpectrumError):
        spectrum.averaged_sndr_db(records, FS, f, BAND)


@pytest.mark.parametrize("stream, bad", [
    ("plus_minus", 0.5), ("plus_minus", 2.0), ("plus_minus", np.nan),
    ("plus_minus", 0.0), ("zero_one", -1.0), ("zero_one", 0.5), ("zero_one", np.inf)])
def test_garbled_bitstream_fails(stream, bad):
    f = spectrum.coherent_frequency(1e3, FS, SHORT)
    bits = modulated(1, f)[0].astype(float)
    if stream == "plus_minus":
        bits = 2 * bits - 1
    bits[1000] = bad
    with pytest.raises(SpectrumError):
        spectrum.bitstream(bits, SHORT)
    with pytest.raises(SpectrumError):
        spectrum.averaged_sndr_db([bits], FS, f, BAND, length=SHORT)


@pytest.mark.parametrize("values", [[], np.ones((2, 8)), np.array(["1", "0"]),
                                    np.ones(8, dtype=complex)])
def test_empty_or_malformed_record_fails(values):
    with pytest.raises(SpectrumError):
        spectrum.bitstream(values, 8)


def test_empty_input_fails():
    f = spectrum.coherent_frequency(1e3, FS, SHORT)
    with pytest.raises(SpectrumError):
        spectrum.averaged_sndr_db([], FS, f, BAND, length=SHORT)
    with pytest.raises(SpectrumError):
        spectrum.averaged_sndr_db([[]], FS, f, BAND)
    with pytest.raises(SpectrumError):
        spectrum.averaged_sndr_db([np.array([0.1, np.nan])], FS, f, BAND)


# ----------------------------------------------------------------------------
# Bins and limits
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("f, odd", [(1e3, 13), (5.1e3, 65), (13e3, 167), (35.1e3, 449)])
def test_coherent_frequency_takes_the_nearest_odd_bin(f, odd):
    coherent = spectrum.coherent_frequency(f, FS, SHORT)
    assert coherent == pytest.approx(odd * FS / SHORT, rel=1e-12)
    assert np.gcd(odd, SHORT) == 1


def test_coherent_frequency_needs_a_power_of_two():
    with pytest.raises(SpectrumError):
        spectrum.coherent_frequency(1e3, FS, 3 * 2 ** 14)
    with pytest.raises(SpectrumError):
        spectrum.coherent_frequency(FS / 2, FS, SHORT)


def test_sndr_refuses_what_it_cannot_measure():
    f = spectrum.coherent_frequency(5e3, FS, SHORT)
    power = spectrum.power_spectrum(sine(SHORT, f) + np.random.default_rng(10).normal(0, 1e-3, SHORT))
    cases = [
        (power, f, FS),
        (power, f, BAND * 200),
        (power, 2 * FS / SHORT, BAND),
        (np.where(np.arange(power.size) == 5, np.nan, power), f, BAND),
        (np.where(np.abs(np.arange(power.size) - 65) <= 3, 1.0, 0.0), f, BAND)]
    for case, f_signal, band in cases:
        with pytest.raises(SpectrumError):
            spectrum.sndr_db(case, FS, f_signal, band)
    with pytest.raises(SpectrumError):
        spectrum.sndr_db(power, FS, 50e3, BAND)
    with pytest.raises(SpectrumError):
        spectrum.sndr_db(power, FS, f, BAND, window="hann")
    with pytest.raises(SpectrumError):
        spectrum.power_spectrum(np.ones(SHORT), window="hann")
