import math

import numpy as np
import pytest

from measure import spectrum

N = spectrum.LENGTH
CLOCK = spectrum.CLOCK
WIDTH = CLOCK / N
SIGNAL_BIN = 614
TIME = np.arange(N) / CLOCK

# bins 11 (0.537 Hz) to 2048 (100 Hz), less the signal's 9
NOISE_BINS = 2048 - 11 + 1 - 9


def sine(amplitude, frequency):
    return amplitude * np.sin(2 * np.pi * frequency * TIME + 0.3)


def white(sigma, seed=1):
    return np.random.default_rng(seed).normal(0.0, sigma, N)


def expected_sndr(amplitude, sigma):
    # white noise of variance sigma**2 spreads over N/2 bins of the one-sided spectrum
    return 10 * math.log10((amplitude**2 / 2) / (sigma**2 * NOISE_BINS / (N / 2)))


def measured(samples, window=None, frequency=spectrum.TARGET):
    return spectrum.figures(spectrum.power_spectrum(samples, window), frequency)


def test_signal_bin_is_the_one_nearest_30_hz():
    assert spectrum.nearest_bin() == SIGNAL_BIN
    assert spectrum.coherent_frequency() == pytest.approx(29.98046875)
    assert spectrum.band_bins(N) == (11, 2048)


def test_blackman_harris_values():
    window = spectrum.blackman_harris(N)
    assert window[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168)
    assert window[N // 2] == pytest.approx(1.0)
    assert window.mean() == pytest.approx(0.35875)


def test_sine_in_white_noise_known_answer():
    amplitude, sigma = 0.5, 2e-3
    result = measured(sine(amplitude, spectrum.coherent_frequency()) + white(sigma))
    # 0.125 against 4e-6 * 2029 / 131072 = 6.19e-8
    assert expected_sndr(amplitude, sigma) == pytest.approx(63.05, abs=0.01)
    assert result["sndr_db"] == pytest.approx(expected_sndr(amplitude, sigma), abs=0.5)
    assert result["signal"] == pytest.approx(amplitude**2 / 2, rel=0.01)
    assert result["noise"] == pytest.approx(sigma**2 * NOISE_BINS / (N / 2), rel=0.1)


@pytest.mark.parametrize("window", [np.hanning(N), 3.0 * spectrum.blackman_harris(N)], ids=["hann", "scaled"])
def test_window_gains_cancel(window):
    amplitude, sigma = 0.5, 2e-3
    result = measured(sine(amplitude, spectrum.coherent_frequency()) + white(sigma), window)
    assert result["signal"] == pytest.approx(amplitude**2 / 2, rel=0.01)
    assert result["sndr_db"] == pytest.approx(expected_sndr(amplitude, sigma), abs=0.5)


def test_dc_is_left_out():
    amplitude, sigma = 0.5, 2e-3
    samples = sine(amplitude, spectrum.coherent_frequency()) + white(sigma)
    assert measured(samples + 0.3)["sndr_db"] == pytest.approx(measured(samples)["sndr_db"], abs=0.01)


def test_signal_off_its_bin_counts_as_distortion():
    amplitude, sigma = 0.5, 2e-3
    off = (SIGNAL_BIN + 6) * WIDTH
    result = measured(sine(amplitude, off) + white(sigma))
    assert result["sndr_db"] < 0
    assert result["spur_hz"] == pytest.approx(off, abs=WIDTH)


def test_signal_outside_the_band_raises():
    with pytest.raises(ValueError):
        measured(sine(0.5, 120.0) + white(2e-3), frequency=120.0)


@pytest.mark.parametrize("frequency, counted", [(99.0, True), (105.0, False), (0.3, False)])
def test_band_edges(frequency, counted):
    amplitude, sigma = 0.5, 2e-5
    tone = (round(frequency / WIDTH) + 0.5) * WIDTH
    clean = measured(sine(amplitude, spectrum.coherent_frequency()) + white(sigma))
    result = measured(sine(amplitude, spectrum.coherent_frequency()) + sine(1e-3, tone) + white(sigma))
    assert (result["sndr_db"] < clean["sndr_db"] - 10) == counted


def test_rectangular_window_leaks_a_strong_tone_into_the_band():
    amplitude, sigma = 0.5, 2e-4
    # a full-scale tone half a bin off the grid at 400 Hz, far outside the band
    blocker = sine(1.0, (round(400 / WIDTH) + 0.5) * WIDTH)
    samples = sine(amplitude, spectrum.coherent_frequency()) + blocker + white(sigma)
    shaped = measured(samples)
    rectangular = measured(samples, np.ones(N))
    assert shaped["sndr_db"] == pytest.approx(expected_sndr(amplitude, sigma), abs=0.5)
    assert rectangular["sndr_db"] < shaped["sndr_db"] - 10


@pytest.mark.parametrize("second, third", [(-90, -85), (-85, -90)])
def test_sfdr_takes_the_larger_harmonic(second, third):
    amplitude = 0.5
    fundamental = spectrum.coherent_frequency()
    samples = (sine(amplitude, fundamental)
               + sine(amplitude * 10 ** (second / 20), 2 * fundamental)
               + sine(amplitude * 10 ** (third / 20), 3 * fundamental)
               + white(1e-7))
    result = measured(samples)
    assert result["sfdr_dbc"] == pytest.approx(85, abs=0.2)
    larger = 2 if second > third else 3
    assert result["spur_hz"] == pytest.approx(larger * fundamental, abs=WIDTH)


def quantized(amplitude, dither, seed):
    """A one-bit stream of a sine with a dither large enough to linearise the comparator."""
    noise = np.random.default_rng(seed).uniform(-dither, dither, N)
    return (sine(amplitude, spectrum.coherent_frequency()) + noise > 0).astype(np.uint8)


def test_stream_levels_are_plus_and_minus_one():
    assert list(spectrum.levels(np.array([0, 1, 1, 0]))) == [-1.0, 1.0, 1.0, -1.0]
    for bad in ([0, 2, 1], [-1, 0, 1], []):
        with pytest.raises(ValueError):
            spectrum.levels(np.array(bad))


def test_average_takes_the_mean_of_powers():
    streams = [quantized(0.2, 1.0, seed=1), quantized(0.2, 1.0, seed=2), quantized(0.2, 3.0, seed=3)]
    each = [spectrum.stream_figures(bits) for bits in streams]
    result = spectrum.average(streams)
    signal = np.mean([item["signal"] for item in each])
    noise = np.mean([item["noise"] for item in each])
    assert result["sndr_db"] == pytest.approx(10 * math.log10(signal / noise), abs=1e-9)
    # one stream with less signal and the same noise pulls a mean of dB figures well down
    assert np.mean([item["sndr_db"] for item in each]) < result["sndr_db"] - 1
    assert result["streams"] == 3


def test_average_needs_streams_of_one_length():
    with pytest.raises(ValueError):
        spectrum.average([])
    with pytest.raises(ValueError):
        spectrum.average([quantized(0.2, 1.0, 1), quantized(0.2, 1.0, 2)[: N // 2]])


def write(path, text):
    path.write_bytes(text.encode())
    return path


def test_bit_file_round_trip(tmp_path):
    path = write(tmp_path / "bits.txt", "0110" * (N // 4) + "\n")
    bits = spectrum.read_bits(path)
    assert bits.size == N and list(bits[:4]) == [0, 1, 1, 0]
    assert list(spectrum.read_bits(write(tmp_path / "short.txt", "101"), length=3)) == [1, 0, 1]


def test_missing_bit_file_fails(tmp_path):
    with pytest.raises(ValueError):
        spectrum.read_bits(tmp_path / "bits.txt")


@pytest.mark.parametrize("text", [
    "01" * (N // 2 - 1) + "\n",
    "01" * (N // 2) + "1\n",
    "01" * (N // 2 - 1) + "0x\n",
    "01" * (N // 2 - 1) + "02\n",
    "01" * (N // 2 - 1) + "0 \n",
    "01" * (N // 2) + "\r\n",
    "01" * (N // 2) + "\n\n",
    "",
], ids=["short", "long", "letter", "digit", "space", "crlf", "two-newlines", "empty"])
def test_garbled_bit_file_fails(tmp_path, text):
    with pytest.raises(ValueError):
        spectrum.read_bits(write(tmp_path / "bits.txt", text))
