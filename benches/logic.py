#!/usr/bin/env python3
"""Icarus benches of the test controller: the self-checking bench and the reset bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "test_ctrl.sv"
MODELS = [ROOT / "model" / "addsepd_model.sv", ROOT / "model" / "testmux_model.sv"]
BENCH = ROOT / "benches" / "logic" / "tb_test_ctrl.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "tb_test_ctrl_reset.sv"

# A hang guard only. Each bench finishes after a fixed number of cycles in about a second.
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def call(command, log, cwd):
    """Run one tool with its output in a log file, and return that output."""
    try:
        run = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s")
    except OSError as error:
        raise BenchError(f"{command[0]} can't be started: {error}")
    log.write_text(run.stdout)
    if run.returncode:
        raise BenchError(f"{command[0]} failed with exit code {run.returncode}, see {log}")
    return run.stdout


def figure(text, name, source):
    """The one integer that a bench printed as 'name = N'."""
    found = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{source} printed {len(found)} lines of {name}, expected one")
    return int(found[0])


def simulate(work, name, top, sources):
    binary = work / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    call(["iverilog", "-g2012", "-o", str(binary), "-s", top, *map(str, sources)],
         work / f"{name}.compile.log", work)
    output = call(["vvp", "-n", str(binary)], work / f"{name}.log", work)
    if figure(output, "checks", name) <= 0:
        raise BenchError(f"{name} made no checks")
    return output


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        bench = simulate(work, "tb_test_ctrl", "tb_test_ctrl", [BENCH, CONTROLLER, *MODELS])
        failures = figure(bench, "failures", "tb_test_ctrl")
        counts = {name: figure(bench, name, "tb_test_ctrl") for name in ("model_count_zero", "model_count_quarter")}

        # RTL simulation takes an unknown condition as false, which can hide a register without
        # a reset, so the reset bench also runs on a generic gate netlist of the controller.
        gates = work / "test_ctrl_gates.v"
        gates.unlink(missing_ok=True)
        call(["yosys", "-q", "-p", f"read_verilog -sv {CONTROLLER}; synth -flatten -top test_ctrl; "
              f"write_verilog -noattr {gates}"], work / "yosys.log", work)
        cells = Path(call(["yosys-config", "--datdir"], work / "yosys-config.log", work).strip()) / "simcells.v"
        unknowns = {}
        for view, sources in (("rtl", [CONTROLLER]), ("gates", [gates, cells])):
            output = simulate(work, f"tb_test_ctrl_reset_{view}", "tb_test_ctrl_reset",
                              [RESET_BENCH, *sources, *MODELS])
            unknowns[view] = figure(output, "reset_unknowns", f"tb_test_ctrl_reset on the {view}")
    except BenchError as error:
        print(f"logic bench: {error}")
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns['rtl'] + unknowns['gates']}")
    print(f"reset_unknowns_rtl = {unknowns['rtl']}")
    print(f"reset_unknowns_gates = {unknowns['gates']}")
    for name, value in counts.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
