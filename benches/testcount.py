#!/usr/bin/env python3
"""Test counts of one mismatch sample: block runs and the divider set the model, which runs with the controller."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import divider, modelparams, modelrun  # noqa: E402
from measure.report import print_figures  # noqa: E402


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    # the sample's own seed draws the model's noise; a run without mismatch has none
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    figures, parameters = modelparams.fit_model(work / "blocks", header, netlist, float(os.environ["SIGNOFF_TEMP"]))
    taps = divider.run_divider(work / "divider", header, netlist)

    # The model's references are ideal, so the taps keep the divider's ratio to the pins around mid-scale.
    ratio = taps["quarter_ratio"]
    low, high = 0.5 - ratio / 2, 0.5 + ratio / 2
    counts = {name: modelrun.test_count(work / name, parameters, select, low, high, seed)
              for name, select in (("count_zero", 0), ("count_quarter", 1))}

    print_figures({**counts, "offset_mv": modelparams.input_offset_mv(figures), "quarter_ratio": ratio,
                   "g1u_p": figures["g1u_p"], "g1u_n": figures["g1u_n"]})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ChildProcessError, KeyError, OSError, ValueError) as error:
        print(f"testcount bench failed: {error}", file=sys.stderr)
        sys.exit(1)
