"""SNDR and SFDR of a one-bit stream."""

from pathlib import Path

import numpy as np

CLOCK = 12800.0
LENGTH = 2**18
SETTLE = 1024
TARGET = 30.0
BAND = (0.5, 100.0)
SIGNAL_BINS = 4

# 4-term Blackman-Harris (-92 dB side lobes), used in its periodic form so that a coherent
# tone occupies exactly its bin and three on either side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


def blackman_harris(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** order * weight * np.cos(order * phase)
               for order, weight in enumerate(BLACKMAN_HARRIS))


def bin_width(length=LENGTH, clock=CLOCK):
    return clock / length


def nearest_bin(frequency=TARGET, length=LENGTH, clock=CLOCK):
    return int(round(frequency / bin_width(length, clock)))


def coherent_frequency(frequency=TARGET, length=LENGTH, clock=CLOCK):
    """The bin frequency nearest the one asked for, so that the record holds whole periods."""
    return nearest_bin(frequency, length, clock) * bin_width(length, clock)


def levels(bits):
    """A 0/1 stream as -1/+1 levels."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("a bit stream must be a non-empty one-dimensional array")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("a bit stream may hold only 0 and 1")
    return 2.0 * bits.astype(float) - 1.0


def read_bits(path, length=LENGTH):
    """The stream the model testbench writes: exactly length characters 0 or 1 and one newline."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no bit file {path}")
    text = path.read_bytes()
    if text.endswith(b"\n"):
        text = text[:-1]
    if len(text) != length:
        raise ValueError(f"{path} holds {len(text)} bits, not {length}")
    bits = np.frombuffer(text, dtype=np.uint8) - ord("0")
    if (bits > 1).any():
        raise ValueError(f"{path} holds a character other than 0 and 1")
    return bits


def power_spectrum(samples, window=None):
    """One-sided power per bin, from DC to just below half the clock.

    The scale is the window's power gain, so a sine of amplitude A sums to A**2 / 2 over its
    bins and white noise of variance s**2 gives 2 s**2 / N a bin, whatever the window.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 * (SIGNAL_BINS + 1):
        raise ValueError("a record must be a one-dimensional array of samples")
    if window is None:
        window = blackman_harris(samples.size)
    window = np.asarray(window, dtype=float)
    if window.shape != samples.shape:
        raise ValueError("the window and the record differ in length")
    transform = np.fft.rfft(samples * window)[: samples.size // 2]
    power = np.abs(transform) ** 2 / (samples.size * np.sum(window**2))
    power[1:] *= 2
    return power


def band_bins(length, clock=CLOCK, band=BAND):
    width = bin_width(length, clock)
    return int(np.ceil(band[0] / width)), int(np.floor(band[1] / width))


def tone_power(power, tone_bin):
    """Power of a coherent tone, summed over its bin and SIGNAL_BINS either side."""
    if tone_bin - SIGNAL_BINS < 1 or tone_bin + SIGNAL_BINS >= power.size:
        raise ValueError(f"bin {tone_bin} lies too near DC or half the clock")
    return float(np.sum(power[tone_bin - SIGNAL_BINS: tone_bin + SIGNAL_BINS + 1]))


def figures(power, frequency=TARGET, clock=CLOCK, band=BAND):
    """Signal, noise and distortion, largest spur, SNDR and SFDR of a one-sided power spectrum.

    The signal is taken at the bin nearest frequency and is not searched for, so a tone that
    sits elsewhere counts as distortion. Noise and distortion are every bin of the band outside
    the signal's. The spur is the largest group of 2 SIGNAL_BINS + 1 adjacent bins of the band
    with the signal's bins left out.
    """
    length = 2 * power.size
    signal_bin = nearest_bin(frequency, length, clock)
    first, last = band_bins(length, clock, band)
    if signal_bin - SIGNAL_BINS < first or signal_bin + SIGNAL_BINS > last:
        raise ValueError(f"the signal at {frequency} Hz does not lie inside the band")

    in_band = power[first: last + 1].copy()
    in_band[signal_bin - SIGNAL_BINS - first: signal_bin + SIGNAL_BINS + 1 - first] = 0.0
    signal = tone_power(power, signal_bin)
    noise = float(np.sum(in_band))

    group = 2 * SIGNAL_BINS + 1
    sums = np.convolve(in_band, np.ones(group), mode="valid")
    largest = int(np.argmax(sums))
    spur = float(sums[largest])
    spur_bin = first + largest + int(np.argmax(in_band[largest: largest + group]))

    if noise <= 0 or spur <= 0:
        raise ValueError("the band holds no noise, so no ratio can be taken")
    return {
        "signal": signal,
        "noise": noise,
        "spur": spur,
        "spur_hz": spur_bin * bin_width(length, clock),
        "sndr_db": 10 * np.log10(signal / noise),
        "sfdr_dbc": 10 * np.log10(signal / spur),
    }


def stream_figures(bits, frequency=TARGET, window=None):
    return figures(power_spectrum(levels(bits), window), frequency)


def average(streams, frequency=TARGET, window=None):
    """Figures of several seeds' streams at one amplitude.

    Signal and noise powers are the means over the streams, and SFDR is read from their mean
    spectrum, which keeps its spurs while the noise between them averages out.
    """
    spectra = [power_spectrum(levels(bits), window) for bits in streams]
    if not spectra:
        raise ValueError("no streams to average")
    if len({spectrum.size for spectrum in spectra}) != 1:
        raise ValueError("the streams differ in length")
    each = [figures(spectrum, frequency) for spectrum in spectra]
    signal = float(np.mean([result["signal"] for result in each]))
    noise = float(np.mean([result["noise"] for result in each]))
    mean_spectrum = np.mean(spectra, axis=0)
    result = figures(mean_spectrum, frequency)
    return {
        "signal": signal,
        "noise": noise,
        "sndr_db": 10 * np.log10(signal / noise),
        "sfdr_dbc": result["sfdr_dbc"],
        "spur_hz": result["spur_hz"],
        "streams": len(spectra),
        "sndr_spread_db": float(np.ptp([result["sndr_db"] for result in each])),
    }
