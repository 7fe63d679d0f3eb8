"""Figures of the whole-modulator DC run (benches/dc.sp)."""

import os
import re
from pathlib import Path

import numpy as np

from measure import modelparams, modelrun
from measure.cycles import PERIOD, cycle_start, held_after_transfer, phase_windows, transfer_ends
from measure.devices import count_mosfets, read_deck
from measure.report import print_figures, run
from measure.waves import mean_over, read_table, sample

CYCLES = 160
MEASURED = (33, 160)
INPUT = 0.45
REFERENCE_PINS = {"vcm": "vvcm", "vrefp": "vrfp", "vrefn": "vrfn"}
COLUMNS = ["v(dout)", "v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.tr1)", "v(xdut.tr2)",
           "v(xdut.vo1)", "v(xdut.vo2)", "i(vsup)"] + [
           column for pin, source in REFERENCE_PINS.items() for column in (f"v({pin})", f"i({source})")]


def bits(time, dout, vdd, first, last):
    """dout of each cycle, read three quarters into the cycle (it changes at the rising edge)."""
    at = [cycle_start(cycle) + 0.75 * PERIOD for cycle in range(first, last + 1)]
    return (sample(time, dout, at) > vdd / 2).astype(int)


def supply_power(time, current, vdd, first, last):
    """Mean power drawn from the supply over whole cycles; ngspice gives the source current negative."""
    return -vdd * mean_over(time, current, cycle_start(first), cycle_start(last + 1))


def pin_power(time, voltage, current, first, last):
    """Mean power delivered into an input pin by its bench source (negative where the pin returns it)."""
    return -mean_over(time, voltage * current, cycle_start(first), cycle_start(last + 1))


def latest_done(ends, windows):
    """Longest time from a phase edge to the end of its transfer (a stalled one counts its whole phase)."""
    return max(end - rise for (rise, _), end in zip(windows, ends))


def figures(table, vdd):
    time = table["time"]
    first, last = MEASURED
    start, stop = cycle_start(first), cycle_start(last + 1)
    windows = (phase_windows(time, table["v(xdut.ph1)"], vdd, start, stop)
               + phase_windows(time, table["v(xdut.ph2)"], vdd, start, stop))
    if len(windows) != 2 * (last - first + 1):
        raise ValueError(f"found {len(windows)} phases where {2 * (last - first + 1)} were expected")

    result = {
        "density": float(bits(time, table["v(dout)"], vdd, first, last).mean()),
        "power_uw": supply_power(time, table["i(vsup)"], vdd, first, last) * 1e6,
    }
    for pin, source in REFERENCE_PINS.items():
        power = pin_power(time, table[f"v({pin})"], table[f"i({source})"], first, last)
        result[f"{pin}_power_uw"] = power * 1e6
    for stage in ("1", "2"):
        ends = transfer_ends(time, table[f"v(xdut.tr{stage})"], windows, vdd)
        held = held_after_transfer(time, table[f"v(xdut.vo{stage})"], windows, ends)
        result[f"done{stage}_us"] = latest_done(ends, windows) * 1e6
        result[f"vo{stage}_min"] = float(held.min())
        result[f"vo{stage}_max"] = float(held.max())
    return result


def run_cost(log_text, cycles):
    """Accepted timepoints per cycle and ms per timepoint from ngspice's rusage lines."""
    points = re.search(r"^Accepted timepoints\s*=\s*(\d+)", log_text, re.M)
    seconds = re.search(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)", log_text, re.M)
    if not (points and seconds):
        raise ValueError("the run log holds no timepoint or analysis-time line")
    points, seconds = int(points.group(1)), float(seconds.group(1))
    if points <= 0:
        raise ValueError("the run log reports no accepted timepoints")
    return {"points_per_cycle": points / cycles, "ms_per_point": seconds / points * 1e3}


def run_header(folder, work):
    """The header of this run: the lines of its run.sp ahead of the cells.

    signoff names a header file for a post script too but writes none for a deck bench, so the
    header is taken from the deck that it ran, which carries the corner, the sample and its seed.
    """
    named = Path(os.environ.get("SIGNOFF_HEADER", ""))
    if named.is_file():
        return named
    lines = Path(folder, "run.sp").read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise ValueError(f"{folder}/run.sp has no .include cells.spice line to end its header")
    path = Path(work) / "header.spice"
    Path(work).mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines[1:lines.index(".include cells.spice")]) + "\n")
    return path


def agreement(folder, transistor_bits):
    """The model over the same cycles, with parameters from block runs of this run's corner and sample."""
    work = Path(folder) / "model"
    figures, parameters = modelparams.fit_model(work, run_header(folder, work), os.environ["SIGNOFF_NETLIST"],
                                                float(os.environ["SIGNOFF_TEMP"]))
    model_bits = modelrun.dc_bits(work, parameters, INPUT, CYCLES)
    first, last = MEASURED
    model = float(model_bits[first - 1:last].mean())
    transistors = float(transistor_bits[first - 1:last].mean())
    return {"model_density": model, "density_error": abs(model - transistors),
            "model_offset_mv": modelparams.input_offset_mv(figures)}


def mismatch_seed(text):
    """The sample's seed from $SIGNOFF_SEED, or None for a run without mismatch; anything else fails."""
    text = text.strip()
    if not text:
        return None
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"SIGNOFF_SEED is {text!r}, neither empty nor a seed")
    return int(text)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = mismatch_seed(os.environ["SIGNOFF_SEED"])
    table = read_table(os.path.join(folder, "dc.txt"), COLUMNS)

    stream = bits(table["time"], table["v(dout)"], vdd, 1, CYCLES)
    np.savetxt(os.path.join(folder, "dc_bits.txt"), stream, fmt="%d")

    result = figures(table, vdd)
    with open(os.path.join(folder, "run.log")) as handle:
        result.update(run_cost(handle.read(), CYCLES + 2))
    result["mosfets"] = count_mosfets(read_deck(os.path.join(folder, "run.sp")))
    print_figures(result)

    # model_agreement is judged only at the corners without mismatch, so a sample skips the
    # model's block runs, which serve nothing else here.
    if seed is not None:
        print(f"# no model comparison in mismatch sample {seed}, which model_agreement does not judge")
        return
    print_figures(agreement(folder, stream))


if __name__ == "__main__":
    run(main, "dc")
