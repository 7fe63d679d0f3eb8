"""Input-referred circuit noise from the ZCD .noise run and the sampling capacitors."""

import math
import subprocess
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 12.8e3
HALF_PERIOD_S = 0.5 / CLOCK_HZ
OSR = 64
BAND_HZ = (0.5, 100.0)
C1_F = 1.5e-12
C3_F = 1.5e-12
CD2_F = 1.125e-12
B1 = 0.25


class NoiseFileError(ValueError):
    pass


def read_spectra(path):
    """Frequency, output and input-referred noise densities (V/rtHz) from ngspice wrdata."""
    path = Path(path)
    if not path.is_file():
        raise NoiseFileError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseFileError(f"{path} can't be read: {error}") from error
    if data.shape[0] < 10 or data.shape[1] < 4:
        raise NoiseFileError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, expected 4 columns")
    frequency, output, input_referred = data[:, 0], data[:, 1], data[:, 3]
    if not np.array_equal(frequency, data[:, 2]):
        raise NoiseFileError(f"{path}: the two spectra have different frequency points")
    if not (np.all(np.isfinite(data)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)
            and np.all(output > 0) and np.all(input_referred > 0)):
        raise NoiseFileError(f"{path} holds non-positive, unsorted or non-finite values")
    return frequency, output, input_referred


def _loglog(frequency, values, points):
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(values)))


def threshold_variance(frequency, psd, transfer_sq=None, half_period=None, cycles=400, steps=64):
    """Integral of psd * |H|^2 over the tabulated range, optionally times 4 sin^2(pi f half_period).

    psd in V^2/Hz, transfer_sq the normalised |H(f)|^2 (1 when omitted). The weighting is
    integrated exactly up to `cycles` of its period and replaced by its mean of 2 above that,
    because the spectrum hardly changes over one period there.
    """
    frequency = np.asarray(frequency, dtype=float)
    integrand = np.asarray(psd, dtype=float) * (1.0 if transfer_sq is None else np.asarray(transfer_sq, dtype=float))
    low, high = frequency[0], frequency[-1]
    smooth = np.geomspace(low, high, 20000)

    if half_period is None:
        return float(np.trapezoid(_loglog(frequency, integrand, smooth), smooth))

    split = min(high, cycles / half_period)
    fine = np.union1d(smooth[smooth <= split], np.linspace(low, split, cycles * steps + 1))
    weight = 4.0 * np.sin(np.pi * fine * half_period) ** 2
    total = np.trapezoid(_loglog(frequency, integrand, fine) * weight, fine)
    rest = smooth[smooth >= split]
    if len(rest) > 1:
        total += 2.0 * np.trapezoid(_loglog(frequency, integrand, rest), rest)
    return float(total)


def zcd_power(frequency, output, input_referred, half_period=HALF_PERIOD_S, osr=OSR):
    """In-band differential input-referred power (V^2) of the ZCD threshold, and its parts.

    Each decision sees the first stage's output noise referred back through its DC gain. The
    modulator takes the difference of two decisions half a period apart, which weights the
    input-referred PSD with 4 sin^2(pi f T/2) and so cancels the flicker below about 1/T.
    """
    gain = output / input_referred
    transfer_sq = (gain / gain[0]) ** 2
    psd = input_referred ** 2
    single = threshold_variance(frequency, psd, transfer_sq)
    differential = threshold_variance(frequency, psd, transfer_sq, half_period)
    return {"power": differential / osr, "sigma_single": math.sqrt(single),
            "sigma_differential": math.sqrt(differential), "dc_gain": float(gain[0])}


def ktc_power(capacitance, temp_kelvin, osr=OSR):
    """4kT/C over the oversampling ratio, for both branches, sampling and transfer."""
    return 4.0 * BOLTZMANN * temp_kelvin / capacitance / osr


def shaped_band_integral(b1=B1, clock=CLOCK_HZ, band=BAND_HZ):
    """Integral over the band of |1 - z^-1|^2 / b1^2, in Hz.

    Noise added at the second integrator's input reaches the output like the input does, but
    divided by the first integrator's gain b1 / (1 - z^-1), so its input-referred PSD carries
    this weight. The closed form of the integral of 4 sin^2(pi f / fs) is 2f - sin(2 pi f / fs) fs / pi.
    """
    low, high = band

    def primitive(frequency):
        return 2.0 * frequency - math.sin(2.0 * math.pi * frequency / clock) * clock / math.pi

    return (primitive(high) - primitive(low)) / b1 ** 2


def second_integrator_power(variance, clock=CLOCK_HZ):
    """In-band input-referred power (V^2) of white noise of the given variance per sample at the
    second integrator's input, spread over 0 to fs/2."""
    return variance * 2.0 / clock * shaped_band_integral(clock=clock)


def second_integrator_ktc(temp_kelvin, c3=C3_F, cd2=CD2_F):
    """Variance per sample of kT/C of C3 and Cd2, for both branches, at the second integrator's input.

    Cd2's charge noise appears at that input scaled by C3, so both capacitors add up as
    4kT (C3 + Cd2) / C3^2.
    """
    return 4.0 * BOLTZMANN * temp_kelvin * (c3 + cd2) / c3 ** 2


def estimate(frequency, output, input_referred, temp_celsius):
    """Input-referred rms noise in uV: total and its parts.

    The second ZCD is the same circuit as the first, so its threshold noise per pair of
    decisions is the first one's. A threshold error on the second island moves the charge of C3
    and Cd2, which is (C3 + Cd2) / C3 times that error at the second integrator's input.
    """
    kelvin = temp_celsius + 273.15
    zcd = zcd_power(frequency, output, input_referred)
    parts = {
        "zcd1": zcd["power"],
        "ktc1": ktc_power(C1_F, kelvin),
        "ktc2": second_integrator_power(second_integrator_ktc(kelvin)),
        "zcd2": second_integrator_power((zcd["sigma_differential"] * (C3_F + CD2_F) / C3_F) ** 2),
    }
    result = {"noise_uv": math.sqrt(sum(parts.values())) * 1e6}
    result.update({f"noise_{name}_uv": math.sqrt(power) * 1e6 for name, power in parts.items()})
    result["zcd"] = zcd
    return result


DECK = """* conveyor ZCD noise at its threshold
.include {header}
.include {netlist}
.include {conveyor}
.options sparse

vdd vdd 0 {{vdd}}

* the modulator's own bias block, timer held in reset
xbias vdd 0 vbn vbnc vbp tmr_rst tmr_rst timeout bias
vtmr tmr_rst 0 0

* island and threshold at 0.8 V, where the common-mode loop holds them, loads as in the first integrator
* vo is held where a ramp ends, so the sink stays in saturation for the operating point.
vx vx 0 dc 0.8 ac 1
vt vt 0 0.8
cint vx vo 6p
cc1 vx c1b 1.5p
vc1b c1b 0 0.45
cload vo vcmo 1.5p
vcmo vcmo 0 0.9
vo vo 0 0.6
vpre pre_b 0 {{vdd}}
vramp ramp 0 {{vdd}}
czout zout 0 3f

xdut vdd 0 vx vt vo zout pre_b ramp vbn vbnc conveyor units=10

.control
set num_threads=1
op
print v(xdut.xzcd.n1) v(xdut.xzcd.n2) v(xdut.xzcd.tail) > {operating}
noise v(xdut.xzcd.n1) vx dec 20 1 1g
setplot noise1
wrdata {spectra} onoise_spectrum inoise_spectrum
.endc
.end
"""


def run_estimate(work, header, netlist, conveyor, temp_celsius):
    """Run the ZCD .noise deck in work and return the estimate; a failed run or a ZCD off its threshold raises."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    spectra = work / "noise_spectra.txt"
    operating = work / "noise_op.txt"
    for stale in (spectra, operating):
        stale.unlink(missing_ok=True)
    deck = work / "noise.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, conveyor=conveyor,
                                spectra=spectra, operating=operating))

    log = work / "noise.log"
    with log.open("w") as handle:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if run.returncode:
        raise NoiseFileError(f"ngspice failed with exit code {run.returncode}, see {log}")

    frequency, output, input_referred = read_spectra(spectra)
    result = estimate(frequency, output, input_referred, temp_celsius)
    if result["zcd"]["dc_gain"] < 10:
        raise NoiseFileError(f"the ZCD first stage has a DC gain of {result['zcd']['dc_gain']:.2f}, "
                             "so it is not biased at its threshold")
    return result
