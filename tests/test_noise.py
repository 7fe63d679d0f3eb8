import math

import numpy as np
import pytest

from measure import noise

FREQUENCY = np.geomspace(1.0, 1e9, 181)


def one_pole(pole):
    return 1.0 / (1.0 + (FREQUENCY / pole) ** 2)


def test_ktc_known_answer():
    rms = math.sqrt(noise.ktc_power(1.5e-12, 358.15, osr=64))
    assert rms == pytest.approx(14.4e-6, rel=0.01)


def test_white_noise_through_one_pole():
    density, pole = 4e-14, 600e3
    expected = density * pole * (math.atan(FREQUENCY[-1] / pole) - math.atan(FREQUENCY[0] / pole))
    variance = noise.threshold_variance(FREQUENCY, np.full_like(FREQUENCY, density), one_pole(pole))
    assert variance == pytest.approx(expected, rel=0.01)


def test_difference_doubles_white_noise():
    density, pole = 4e-14, 600e3
    white = np.full_like(FREQUENCY, density)
    single = noise.threshold_variance(FREQUENCY, white, one_pole(pole))
    differential = noise.threshold_variance(FREQUENCY, white, one_pole(pole), noise.HALF_PERIOD_S)
    assert differential == pytest.approx(2 * single, rel=0.03)


def test_difference_removes_flicker():
    # flicker well below 1/T, where two decisions half a period apart see the same value
    flicker = 1e-10 / FREQUENCY
    single = noise.threshold_variance(FREQUENCY, flicker, one_pole(1e3))
    differential = noise.threshold_variance(FREQUENCY, flicker, one_pole(1e3), noise.HALF_PERIOD_S)
    assert differential < single / 10


def test_shaped_band_integral_matches_a_sum():
    frequency = np.linspace(*noise.BAND_HZ, 200001)
    numeric = np.trapezoid(4 * np.sin(np.pi * frequency / noise.CLOCK_HZ) ** 2 / noise.B1 ** 2, frequency)
    assert noise.shaped_band_integral() == pytest.approx(numeric, rel=1e-4)
    assert noise.shaped_band_integral() == pytest.approx(1.2849, rel=1e-3)


def flat_estimate(temp_celsius):
    # 1e-17 V^2/Hz from 1 Hz to 1 GHz behind a flat first-stage gain of 100
    input_referred = np.full_like(FREQUENCY, math.sqrt(1e-17))
    return noise.estimate(FREQUENCY, 100 * input_referred, input_referred, temp_celsius)


def test_flat_spectrum_known_answer():
    # by hand: kT/C of C1 at 358.15 K over OSR 64, C3 and Cd2 and the second ZCD weighted by
    # |1 - z^-1|^2 / b1^2 over 0.5 to 100 Hz (1.2849 Hz), the ZCD's 2e-8 V^2 on a difference over 64
    result = flat_estimate(85.0)
    assert result["noise_ktc1_uv"] == pytest.approx(14.354, rel=2e-3)
    assert result["noise_ktc2_uv"] == pytest.approx(2.152, rel=2e-3)
    assert result["noise_zcd1_uv"] == pytest.approx(17.678, rel=5e-3)
    assert result["noise_zcd2_uv"] == pytest.approx(3.507, rel=5e-3)
    assert result["noise_uv"] == pytest.approx(23.140, rel=3e-3)


def test_temperature_is_taken_in_celsius():
    assert flat_estimate(27.0)["noise_ktc1_uv"] == pytest.approx(13.140, rel=2e-3)
    assert flat_estimate(27.0)["noise_uv"] == pytest.approx(22.391, rel=3e-3)


def spectra_file(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def test_reads_ngspice_columns(tmp_path):
    rows = [(f, 1e-5 / math.sqrt(f), f, 1e-7 / math.sqrt(f)) for f in FREQUENCY]
    frequency, output, input_referred = noise.read_spectra(spectra_file(tmp_path / "spectra.txt", rows))
    assert len(frequency) == len(FREQUENCY)
    assert output[0] / input_referred[0] == pytest.approx(100)


def test_missing_file_raises(tmp_path):
    with pytest.raises(noise.NoiseFileError):
        noise.read_spectra(tmp_path / "absent.txt")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "spectra.txt"
    path.write_text("Error: no such vector onoise_spectrum\n1.0 2.0\n")
    with pytest.raises(noise.NoiseFileError):
        noise.read_spectra(path)


def test_short_or_negative_file_raises(tmp_path):
    rows = [(f, -1e-6, f, 1e-8) for f in FREQUENCY]
    with pytest.raises(noise.NoiseFileError):
        noise.read_spectra(spectra_file(tmp_path / "negative.txt", rows))
    with pytest.raises(noise.NoiseFileError):
        noise.read_spectra(spectra_file(tmp_path / "short.txt", [(1.0, 1e-6, 1.0, 1e-8)]))
