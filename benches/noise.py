#!/usr/bin/env python3
"""Input-referred noise of the modulator: ZCD threshold noise from .noise plus kT/C."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.noise import NoiseFileError, run_estimate  # noqa: E402


def main():
    try:
        result = run_estimate(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              ROOT / "spice" / "conveyor.spice", float(os.environ["SIGNOFF_TEMP"]))
    except NoiseFileError as error:
        print(f"no noise estimate: {error}")
        return 1
    zcd = result["zcd"]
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
