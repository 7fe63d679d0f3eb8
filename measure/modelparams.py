"""Parameters of the real-number model from the block runs of one corner and sample."""

import importlib.util
import math
from pathlib import Path

from measure import noise, transfers

VCM = 0.9
DAC = 0.45
# designed share of the common mode that each integrating CMFB takes out a cycle
CM_GAIN = 0.6
ROOT = Path(__file__).resolve().parent.parent


def branch_noise(noise_uv, clock=noise.CLOCK_HZ, band=noise.BAND_HZ):
    """Rms noise a branch and a transfer that gives noise_uv rms in band at the differential input.

    Each branch's sample is independent and white at the clock, so the differential input
    carries twice a branch's variance, spread evenly from DC to half the clock.
    """
    share = (band[1] - band[0]) / (clock / 2)
    return noise_uv * 1e-6 / math.sqrt(2 * share)


def quantizer_deck_module():
    spec = importlib.util.spec_from_file_location("quantizer_deck", ROOT / "benches" / "blocks" / "quantizer_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def quantizer_threshold(work, header, netlist):
    """Offset and hysteresis of the quantizer from two short threshold sweeps, in volts."""
    generator = quantizer_deck_module()
    cases = generator.timed_cases() + generator.swept_cases(generator.SHORT_SWEEPS)
    path = Path(work) / "quantizer.sp"
    path.write_text(generator.deck(cases, generator.SHORT_SWEEPS, includes=[header, netlist]))
    log = transfers.run_deck(path)
    # Its 1 mV decision-time cases can go either way under mismatch, so only the sweeps are judged.
    figures = transfers.printed_figures(log.read_text(), ["sweeps_out_of_range", "offset_mv", "hysteresis_mv"])
    if figures["sweeps_out_of_range"]:
        raise ValueError(f"{figures['sweeps_out_of_range']:g} of the quantizer's threshold sweeps left their range")
    return {"quantizer_offset": 1e-3 * figures["offset_mv"], "quantizer_hysteresis": 1e-3 * figures["hysteresis_mv"]}


def block_runs(work, header, netlist, temp_celsius):
    """Run the transfer, floor and noise decks in work and return their raw figures."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck = transfers.write_deck(work, header, netlist)
    transfers.run_deck(deck)
    figures = transfers.measure(work / "transfers.txt", vdd_of(header))
    figures.update(transfers.sink_floor(work, header, netlist))
    figures.update(quantizer_threshold(work, header, netlist))
    estimate = noise.run_estimate(work / "noise", nominal_header(header, work), netlist,
                                  ROOT / "spice" / "conveyor.spice", temp_celsius)
    figures["noise_uv"] = estimate["noise_uv"]
    return figures


def fit_model(work, header, netlist, temp_celsius):
    """Block runs in work and the model's parameter file made from them: (figures, file)."""
    figures = block_runs(work, header, netlist, temp_celsius)
    parameters = Path(work) / "model.params"
    write_parameters(parameters, model_parameters(figures, vdd_of(header)))
    return figures, parameters


def input_offset_mv(figures):
    """Differential input that gives the first integrator's zero-input step difference, in mV."""
    return 1e3 * (figures["drift1_p"] - figures["drift1_n"]) / (0.5 * (figures["g1u_p"] + figures["g1u_n"]))


def nominal_header(header, work):
    """The header without mismatch, for the noise estimate.

    The .noise deck holds the ZCD's input at its nominal threshold, and under mismatch the ZCD's
    own offset leaves its first stage off that point, so the estimate is taken without it.
    """
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=1" not in text:
        return header
    path = Path(work) / "header_nominal.spice"
    path.write_text(text.replace(".param MC_MM_SWITCH=1", ".param MC_MM_SWITCH=0"))
    return path


def vdd_of(header):
    """The supply that the signoff header sets, from its .param vdd line."""
    for line in Path(header).read_text().splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] == ".param" and parts[1].startswith("vdd="):
            return float(parts[1].split("=", 1)[1])
    raise ValueError(f"{header} sets no vdd")


def model_parameters(figures, vdd):
    """Map block-run figures onto the model's names.

    The zero-input steps keep only their difference between the branches, because the
    common-mode loops hold the common part, and the model carries those loops as CM_GAIN.
    """
    result = {"vdd": vdd, "vcm": VCM, "dac": DAC, "preset_level": vdd, "cm_gain1": CM_GAIN, "cm_gain2": CM_GAIN}
    for stage in ("1", "2"):
        for branch in ("p", "n"):
            for name in (f"g{stage}u_{branch}", f"g{stage}v_{branch}", f"leak{stage}_{branch}"):
                result[name] = figures[name]
        half = 0.5 * (figures[f"drift{stage}_p"] - figures[f"drift{stage}_n"])
        result[f"z{stage}_p"] = half
        result[f"z{stage}_n"] = -half
        result[f"vo{stage}_cm"] = figures[f"vo{stage}_cm"]
        result[f"vo{stage}_floor"] = figures[f"vo{stage}_floor"]
        result[f"zcd{stage}_delay"] = figures[f"zcd{stage}_delay"]
        result[f"ramp{stage}_slope"] = figures[f"ramp{stage}_slope"]
    result["quantizer_offset"] = figures["quantizer_offset"]
    result["quantizer_hysteresis"] = figures["quantizer_hysteresis"]
    result["noise_rms"] = branch_noise(figures["noise_uv"])
    return result


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            if not math.isfinite(value):
                raise ValueError(f"model parameter {name} is {value}")
            handle.write(f"{name} {value:.9g}\n")
