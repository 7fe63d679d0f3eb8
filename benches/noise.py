#!/usr/bin/env python3
"""Input-referred noise of the modulator: ZCD threshold noise from .noise plus kT/C."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.noise import NoiseFileError, estimate, read_spectra  # noqa: E402

DECK = """* conveyor ZCD noise at its threshold
.include {header}
.include {netlist}
.include {conveyor}
.options sparse

vdd vdd 0 {{vdd}}

* the modulator's own bias block, timer held in reset
xbias vdd 0 vbn vbnc vbp tmr_rst timeout bias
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


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    spectra = work / "noise_spectra.txt"
    operating = work / "noise_op.txt"
    for stale in (spectra, operating):
        stale.unlink(missing_ok=True)
    deck = work / "noise.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                conveyor=ROOT / "spice" / "conveyor.spice",
                                spectra=spectra, operating=operating))

    log = work / "noise.log"
    with log.open("w") as handle:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if run.returncode:
        print(f"ngspice failed with exit code {run.returncode}, see {log}")
        return 1

    try:
        frequency, output, input_referred = read_spectra(spectra)
    except NoiseFileError as error:
        print(f"no noise spectra: {error}")
        return 1

    result = estimate(frequency, output, input_referred, float(os.environ["SIGNOFF_TEMP"]))
    zcd = result["zcd"]
    if zcd["dc_gain"] < 10:
        print(f"the ZCD first stage has a DC gain of {zcd['dc_gain']:.2f}, so it is not biased at its threshold")
        return 1
    print(f"# corner {os.environ['SIGNOFF_CORNER']} at {os.environ['SIGNOFF_TEMP']} C and {os.environ['SIGNOFF_VDD']} V")
    print("# This is an estimate of circuit noise alone, without quantization noise.")
    print(f"# ZCD first stage DC gain {zcd['dc_gain']:.1f}, threshold noise {zcd['sigma_single'] * 1e6:.1f} uV rms "
          f"per decision and {zcd['sigma_differential'] * 1e6:.1f} uV rms on the difference of two decisions")
    print("# kT/C covers C1 directly, and C3 with Cd2 through the first integrator's gain. The second ZCD is")
    print("# referred the same way. vtop's divider noise is inside C1's kT/C, which holds for the whole RC network")
    print("# that C1 samples from.")
    print("# Left out: the CMFB sense capacitors and the held thresholds, which act on the common mode only,")
    print("# and Cq, whose noise the loop shapes like quantization noise.")
    for name in ("noise_uv", "noise_zcd1_uv", "noise_ktc1_uv", "noise_ktc2_uv", "noise_zcd2_uv"):
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
