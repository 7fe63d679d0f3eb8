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


def test_integrator_gain_matches_a_sum():
    frequency = np.linspace(*noise.BAND_HZ, 200001)
    numeric = np.mean(noise.B1 ** 2 / (4 * np.sin(np.pi * frequency / noise.CLOCK_HZ) ** 2))
    assert noise.integrator_power_gain() == pytest.approx(numeric, rel=1e-3)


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
