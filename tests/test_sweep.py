import math
import sys

import numpy as np
import pytest

from measure import spectrum, sweep

# Stands in for the model binary: a first-order loop on the sine that the plusargs ask for.
FIRST_ORDER = """#!{python}
import math, sys
options = dict(argument[1:].split("=", 1) for argument in sys.argv[1:])
amplitude = float(options.get("differential", 0)) / 0.9
frequency = float(options.get("frequency", 30))
settle, cycles = int(options.get("settle", 0)), int(options["cycles"])
state, bits = 0.0, []
for cycle in range(settle + cycles):
    bit = state >= 0
    state += amplitude * math.sin(2 * math.pi * frequency * cycle / 12800) - (1 if bit else -1)
    if cycle >= settle:
        bits.append("1" if bit else "0")
open(options["out"], "w").write("".join(bits) + "\\n")
"""

# sign of a sine at the asked frequency: a tone far larger than any input
SQUARE = """#!{python}
import math, sys
options = dict(argument[1:].split("=", 1) for argument in sys.argv[1:])
frequency, cycles = float(options["frequency"]), int(options["cycles"])
text = "".join("1" if math.sin(2 * math.pi * frequency * (cycle + 0.5) / 12800) > 0 else "0"
               for cycle in range(cycles))
open(options["out"], "w").write(text + "\\n")
"""


def script(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text.replace("{python}", sys.executable))
    path.chmod(0o755)
    return path


def shell(tmp_path, name, body):
    return script(tmp_path, name, "#!/bin/sh\n" + body + "\n")


def test_differential_peak_of_dbfs():
    assert sweep.differential_peak(0.0) == pytest.approx(0.9)
    assert sweep.differential_peak(-6.0206) == pytest.approx(0.45, rel=1e-4)
    assert sweep.AMPLITUDES[0] == -3.0 and sweep.AMPLITUDES[-1] == -1.0 and len(sweep.AMPLITUDES) == 9


@pytest.mark.parametrize("values", [(69.0, 70.5, 68.0), (68.0, 70.5, 69.0)])
def test_peak_takes_the_best_in_either_order(values):
    rows = [{"dbfs": dbfs, "sndr_db": value} for dbfs, value in zip((-2.0, -1.75, -1.5), values)]
    assert sweep.peak(rows)["dbfs"] == -1.75
    assert sweep.peak(list(reversed(rows)))["dbfs"] == -1.75


def test_peak_tie_goes_to_the_lower_amplitude():
    rows = [{"dbfs": -1.5, "sndr_db": 70.0}, {"dbfs": -2.0, "sndr_db": 70.0}]
    assert sweep.peak(rows)["dbfs"] == -2.0
    with pytest.raises(ValueError):
        sweep.peak([])


def test_sweep_reads_each_amplitude_at_its_level(tmp_path):
    binary = script(tmp_path, "model", FIRST_ORDER)
    result = sweep.sweep(binary, tmp_path, amplitudes=(-6.0, -3.0), seeds=(1, 2))
    for row in result["rows"]:
        # a sine at amplitude dBFS has a power of 10 ** (dBFS / 10) / 2 in a +-1 stream
        assert row["signal"] == pytest.approx(10 ** (row["dbfs"] / 10) / 2, rel=0.02)
        assert row["streams"] == 2
    assert result["sndr_peak_dbfs"] in (-6.0, -3.0)
    best = max(result["rows"], key=lambda row: row["sndr_db"])
    assert result["sndr_peak_db"] == best["sndr_db"]


def test_failed_build_raises(tmp_path, monkeypatch):
    shell(tmp_path, "verilator", "echo '%Error: broken' >&2; exit 1")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ChildProcessError):
        sweep.build(tmp_path / "model")


def test_build_without_verilator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ChildProcessError):
        sweep.build(tmp_path / "model")


def test_failed_run_raises(tmp_path):
    binary = shell(tmp_path, "model", "exit 3")
    with pytest.raises(ChildProcessError):
        sweep.run_model(binary, tmp_path / "bits.txt", 16)


def test_run_that_writes_nothing_raises_even_over_an_old_file(tmp_path):
    old = tmp_path / "bits.txt"
    old.write_text("01" * 8 + "\n")
    binary = shell(tmp_path, "model", "exit 0")
    with pytest.raises(ValueError):
        sweep.run_model(binary, old, 16)


def test_short_run_raises(tmp_path):
    binary = shell(tmp_path, "model", 'for argument; do case $argument in +out=*) printf 0101 > "${argument#+out=}";; esac; done')
    with pytest.raises(ValueError):
        sweep.run_model(binary, tmp_path / "bits.txt", 16)


def test_missing_parameter_file_raises(tmp_path):
    binary = script(tmp_path, "model", FIRST_ORDER)
    with pytest.raises(ValueError):
        sweep.run_model(binary, tmp_path / "bits.txt", 16, params=tmp_path / "fitted.txt")


def test_rejection_of_a_known_tone():
    frequency = spectrum.coherent_frequency(50.0)
    time = np.arange(spectrum.LENGTH) / spectrum.CLOCK
    power = spectrum.power_spectrum(0.01 * np.sin(2 * np.pi * frequency * time))
    # 0.01 of full scale is 9 mV differential, against 0.45 V of common mode
    assert sweep.equivalent_peak(power, frequency) == pytest.approx(0.009, rel=1e-3)
    assert sweep.rejection_db(power, frequency, 0.45) == pytest.approx(20 * math.log10(50), abs=0.01)


def test_common_mode_larger_than_its_input_raises(tmp_path):
    binary = script(tmp_path, "model", SQUARE)
    with pytest.raises(ValueError):
        sweep.common_mode_rejection(binary, tmp_path, frequencies=(50.0,))


def step_stream(disturbances, cycles=sweep.STEP_CYCLES):
    """Density 0.75 as 1110, ones through the step, and runs of zeros at (first, last) after it."""
    bits = np.array([0 if index % 4 == 3 else 1 for index in range(cycles)], dtype=np.uint8)
    end = sweep.STEP_START + sweep.STEP_LENGTH
    bits[sweep.STEP_START: end] = 1
    for first, last in disturbances:
        bits[end + first: end + last] = 0
    return bits


def test_recovery_known_answer():
    # The pattern after the step starts at 1110 with its first 40 bits zeroed. The window at 36
    # holds 4 zeros and 93 ones (0.727), the one at 37 holds 94 ones (0.734, inside 0.02).
    cycles, expected = sweep.recovery_cycles(step_stream([(0, 40)]))
    assert expected == pytest.approx(0.75)
    assert cycles == 37


@pytest.mark.parametrize("disturbances", [[(0, 40), (500, 520)], [(0, 20), (500, 540)]])
def test_recovery_waits_for_the_last_excursion(disturbances):
    cycles, _ = sweep.recovery_cycles(step_stream(disturbances))
    assert cycles > 500


def test_no_recovery_counts_past_the_record():
    bits = step_stream([(0, sweep.STEP_CYCLES)])
    cycles, _ = sweep.recovery_cycles(bits)
    assert cycles == sweep.STEP_CYCLES - sweep.STEP_START - sweep.STEP_LENGTH + 1


def test_recovery_needs_a_long_record():
    with pytest.raises(ValueError):
        sweep.recovery_cycles(step_stream([])[: sweep.STEP_START + 100])
