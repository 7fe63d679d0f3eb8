"""Short runs of the real-number model in Icarus, for comparisons with the transistors."""

import subprocess
from pathlib import Path

from measure.spectrum import read_bits

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "addsepd_model.sv"
SINE_BENCH = ROOT / "model" / "tb_sine.sv"
TEST_SOURCES = [MODEL, ROOT / "model" / "testmux_model.sv", ROOT / "rtl" / "test_ctrl.sv",
                ROOT / "model" / "tb_testcount.sv"]


def run_icarus(work, sources, top, plusargs, parameters=None, timeout=600):
    """Compile sources with iverilog into work and run them; a failure raises with the log's name."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    log = work / f"{top}.log"
    overrides = [f"-P{top}.{name}={value!r}" for name, value in (parameters or {}).items()]
    with log.open("w") as handle:
        built = subprocess.run(["iverilog", "-g2012", "-s", top, *overrides, "-o", str(image), *map(str, sources)],
                               stdout=handle, stderr=subprocess.STDOUT)
        if built.returncode:
            raise ValueError(f"iverilog failed on {top}, see {log}")
        ran = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=work, stdout=handle,
                             stderr=subprocess.STDOUT, timeout=timeout)
    if ran.returncode:
        raise ValueError(f"vvp failed on {top} with exit code {ran.returncode}, see {log}")
    return log


def dc_bits(work, parameters, offset, cycles, seed=1):
    """Bits of cycles 1 to cycles after the two reset cycles, with a differential DC input."""
    out = Path(work) / "model_bits.txt"
    out.unlink(missing_ok=True)
    run_icarus(work, [MODEL, SINE_BENCH], "tb_sine",
               [f"+params={parameters}", f"+offset={offset}", "+settle=0", f"+cycles={cycles}",
                f"+seed={seed}", f"+out={out}"])
    return read_bits(out, cycles)


def test_count(work, parameters, select, low_tap, high_tap, seed=1):
    """Count that one production test shifts out, zero input (select 0) or quarter scale (select 1)."""
    log = run_icarus(work, TEST_SOURCES, "tb_testcount", [f"+params={parameters}", f"+select={select}", f"+seed={seed}"],
                     {"LOW_TAP": low_tap, "HIGH_TAP": high_tap})
    lines = [line for line in log.read_text().splitlines() if line.startswith("count = ")]
    if len(lines) != 1:
        raise ValueError(f"{log} holds {len(lines)} count lines")
    return int(lines[0].split("=", 1)[1])
