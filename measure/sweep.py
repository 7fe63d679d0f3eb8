"""SNDR sweep, common-mode rejection and overload recovery of the real-number model."""

import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure import spectrum
from measure.report import print_figures

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "addsepd_model.sv"
FULL_SCALE = 0.9
AMPLITUDES = tuple(-3.0 + 0.25 * step for step in range(9))
SEEDS = tuple(range(1, 13))

COMMON_FREQUENCIES = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0)
COMMON_PEAK = 0.45
MAINS = 50.0

# The step repeats the transistor overload bench (0.45 V, then 1.0 V for 16 cycles) after a
# long settled stretch whose density is the one the stream must return to.
STEP_LEVEL = 0.45
STEP_PEAK = 1.0
STEP_START = 2048
STEP_LENGTH = 16
STEP_CYCLES = 4096
REFERENCE = 1024
WINDOW = 128
DENSITY_MARGIN = 0.02


def build(folder, top="tb_sine"):
    """Verilate and compile the model with one testbench into folder, on one core."""
    folder = Path(folder).resolve()
    objects = folder / top
    binary = objects / f"V{top}"
    objects.mkdir(parents=True, exist_ok=True)
    binary.unlink(missing_ok=True)
    command = ["verilator", "--binary", "--timing", "-O3", "-j", "1", "--top-module", top,
               "-Mdir", str(objects), str(MODEL), str(ROOT / "model" / f"{top}.sv")]
    # an empty OBJCACHE keeps a ccache that the environment names out of the build
    environment = dict(os.environ, OBJCACHE="")
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ChildProcessError(f"can't start verilator: {error}") from error
    (folder / f"{top}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.is_file():
        tail = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise ChildProcessError(f"building {top} failed ({result.returncode}): " + " | ".join(tail))
    return binary


def run_model(binary, path, cycles, params=None, **plusargs):
    """One run of a model binary; returns its bits, read strictly."""
    path = Path(path)
    path.unlink(missing_ok=True)
    command = [str(binary)] + [f"+{name}={value!r}" if isinstance(value, float) else f"+{name}={value}"
                               for name, value in plusargs.items()]
    command += [f"+cycles={cycles}", f"+out={path}"]
    if params is not None:
        if not Path(params).is_file():
            raise ValueError(f"no parameter file {params}")
        command.append(f"+params={Path(params).resolve()}")
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ChildProcessError(f"can't start {binary}: {error}") from error
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise ChildProcessError(f"{Path(binary).name} exited with {result.returncode}: " + " | ".join(tail))
    return spectrum.read_bits(path, cycles)


def differential_peak(dbfs):
    return FULL_SCALE * 10 ** (dbfs / 20)


def peak(rows):
    """The row of the best SNDR; the lower amplitude wins a tie."""
    if not rows:
        raise ValueError("no amplitudes to choose from")
    return max(rows, key=lambda row: (row["sndr_db"], -row["dbfs"]))


def sweep(binary, folder, params=None, amplitudes=AMPLITUDES, seeds=SEEDS):
    """SNDR at each amplitude with its noise averaged over seeds, and the peak.

    SFDR is that of the peak amplitude, read from its seed-averaged spectrum.
    """
    folder = Path(folder)
    frequency = spectrum.coherent_frequency()
    rows = []
    for dbfs in amplitudes:
        streams = [run_model(binary, folder / f"sine_{dbfs:+.2f}_{seed}.txt", spectrum.LENGTH, params,
                             differential=differential_peak(dbfs), frequency=frequency,
                             settle=spectrum.SETTLE, seed=seed)
                   for seed in seeds]
        rows.append({"dbfs": dbfs, **spectrum.average(streams)})
    best = peak(rows)
    return {
        "rows": rows,
        "sndr_peak_db": best["sndr_db"],
        "sndr_peak_dbfs": best["dbfs"],
        "sfdr_dbc": best["sfdr_dbc"],
        "sfdr_spur_hz": best["spur_hz"],
    }


def equivalent_peak(power, frequency):
    """Differential input, peak volts, that gives the tone at frequency in a stream's spectrum."""
    tone = spectrum.tone_power(power, spectrum.nearest_bin(frequency, 2 * power.size))
    return FULL_SCALE * math.sqrt(2 * tone)


def rejection_db(power, frequency, common):
    return 20 * math.log10(common / equivalent_peak(power, frequency))


def common_mode_rejection(binary, folder, params=None, frequencies=COMMON_FREQUENCIES,
                          common=COMMON_PEAK, seed=1):
    """Rejection of a common-mode sine with no differential input, at each frequency's nearest bin."""
    folder = Path(folder)
    rows = []
    for requested in frequencies:
        frequency = spectrum.coherent_frequency(requested)
        bits = run_model(binary, folder / f"common_{requested:g}.txt", spectrum.LENGTH, params,
                         differential=0.0, common=common, frequency=frequency,
                         settle=spectrum.SETTLE, seed=seed)
        power = spectrum.power_spectrum(spectrum.levels(bits))
        rows.append({"requested_hz": requested, "frequency_hz": frequency,
                     "rejection_db": rejection_db(power, frequency, common)})

    # A stream that carries more differential signal than the common mode put in has been
    # overloaded by it, so its figure is no rejection.
    overloaded = [f"{row['rejection_db']:.1f} dB at {row['frequency_hz']:.4g} Hz"
                  for row in rows if row["rejection_db"] < 0]
    if overloaded:
        raise ValueError("common mode overloads the model: " + ", ".join(overloaded))
    return rows


def recovery_cycles(bits, start=STEP_START, length=STEP_LENGTH):
    """Cycles from the step's end until every later 128-bit window is back at its density.

    The density to return to is that of the REFERENCE bits before the step, and a window is
    back when its density is within DENSITY_MARGIN of it. Counting starts at the first cycle
    after the step, which is cycle 0. A stream still out at the end of the record gets one
    more cycle than it holds after the step.
    """
    bits = np.asarray(bits)
    end = start + length
    if start < REFERENCE or bits.size < end + 2 * WINDOW:
        raise ValueError("the record is too short around the step")
    expected = float(np.mean(bits[start - REFERENCE: start]))
    after = bits[end:].astype(float)
    densities = np.convolve(after, np.ones(WINDOW), mode="valid") / WINDOW
    out = np.nonzero(np.abs(densities - expected) > DENSITY_MARGIN)[0]
    if out.size and out[-1] == densities.size - 1:
        return after.size + 1, expected
    return (int(out[-1]) + 1 if out.size else 0), expected


def overload(binary, folder, params=None, seed=1):
    bits = run_model(binary, Path(folder) / "step.txt", STEP_CYCLES, params, offset=STEP_LEVEL,
                     step=STEP_PEAK, start=STEP_START, length=STEP_LENGTH, settle=0, seed=seed)
    cycles, expected = recovery_cycles(bits)
    return {"overload_recovery_cycles": cycles, "overload_density": expected}


def print_sweep(result, seeds):
    print(f"{'dBFS':>6} {'SNDR dB':>8} {'spread dB':>9} {'SFDR dBc':>8}   ({seeds} seeds each)")
    for row in result["rows"]:
        print(f"{row['dbfs']:6.2f} {row['sndr_db']:8.2f} {row['sndr_spread_db']:9.2f} {row['sfdr_dbc']:8.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="build folder for the model and its bit files")
    parser.add_argument("--params", help="model parameter file; without it the loop is ideal")
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--measure", nargs="+", choices=("sndr", "common-mode", "overload"),
                        default=["sndr"])
    options = parser.parse_args(arguments)
    folder = Path(options.out)
    started = time.monotonic()

    binary = build(folder)

    if "sndr" in options.measure:
        result = sweep(binary, folder, options.params, seeds=tuple(range(1, options.seeds + 1)))
        print_sweep(result, options.seeds)
        print_figures({name: result[name]
                       for name in ("sndr_peak_db", "sndr_peak_dbfs", "sfdr_dbc", "sfdr_spur_hz")})

    if "common-mode" in options.measure:
        rows = common_mode_rejection(binary, folder, options.params)
        print(f"common-mode rejection, {COMMON_PEAK} V peak common mode, no differential input")
        for row in rows:
            print(f"{row['frequency_hz']:10.4f} Hz {row['rejection_db']:7.2f} dB")
        print_figures({"cmrr_50hz_db": next(row["rejection_db"] for row in rows
                                            if row["requested_hz"] == MAINS)})

    if "overload" in options.measure:
        print_figures(overload(binary, folder, options.params))

    print(f"model runs took {time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (ChildProcessError, OSError, ValueError) as error:
        print(f"model figures failed: {error}", file=sys.stderr)
        sys.exit(1)
