#!/usr/bin/env python3
"""Model bench: block runs at this corner, the model's parameters, SNDR, overload and common-mode rejection."""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import modelparams, spectrum, sweep  # noqa: E402
from measure.report import print_figures  # noqa: E402

BLOCK_FIGURES = ("g1u_p", "g1u_n", "g1v_p", "g1v_n", "leak1_p", "leak1_n", "g2u_p", "g2u_n", "g2v_p", "g2v_n",
                 "leak2_p", "leak2_n", "zcd1_delay", "zcd2_delay", "ramp1_slope", "ramp2_slope", "vo1_floor",
                 "vo2_floor", "quantizer_offset", "quantizer_hysteresis", "noise_uv")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])

    # block runs and parameters
    figures, parameters = modelparams.fit_model(work / "blocks", os.environ["SIGNOFF_HEADER"],
                                                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]))
    print(f"# block runs at {os.environ['SIGNOFF_CORNER']}, parameters in {parameters}")
    print_figures({f"block_{name}": figures[name] for name in BLOCK_FIGURES})
    print_figures({"offset_mv": modelparams.input_offset_mv(figures)})

    # The ideal loop runs beside the fitted one, so each corner shows what the circuit costs.
    for folder in ("ideal", "fitted", "step", "common"):
        (work / folder).mkdir(exist_ok=True)
    binary = sweep.build(work / "model")
    ideal = sweep.sweep(binary, work / "ideal")
    fitted = sweep.sweep(binary, work / "fitted", params=parameters)
    print(f"# SNDR over {len(sweep.SEEDS)} seeds, {spectrum.LENGTH} bits after {spectrum.SETTLE} cycles")
    print("#   dBFS   ideal  fitted")
    for row_ideal, row_fitted in zip(ideal["rows"], fitted["rows"]):
        print(f"# {row_ideal['dbfs']:6.2f} {row_ideal['sndr_db']:7.2f} {row_fitted['sndr_db']:7.2f}")

    step = sweep.overload(binary, work / "step", params=parameters)
    rejection = sweep.common_mode_rejection(binary, work / "common", params=parameters)
    print("# common-mode rejection, fitted model")
    for row in rejection:
        print(f"#   {row['frequency_hz']:8.4f} Hz {row['rejection_db']:7.2f} dB")

    # for the datasheet's plots
    summary = {"corner": os.environ["SIGNOFF_CORNER"], "ideal": ideal["rows"], "fitted": fitted["rows"],
               "peak_dbfs": fitted["sndr_peak_dbfs"], "rejection": rejection}
    (work / "model_summary.json").write_text(json.dumps(summary, indent=1, default=float))

    print_figures({
        "sndr_peak_db": fitted["sndr_peak_db"],
        "sndr_peak_dbfs": fitted["sndr_peak_dbfs"],
        "sfdr_dbc": fitted["sfdr_dbc"],
        "ideal_sndr_peak_db": ideal["sndr_peak_db"],
        "ideal_sfdr_dbc": ideal["sfdr_dbc"],
        "overload_recovery_cycles": step["overload_recovery_cycles"],
        "cmrr_50hz_db": next(row["rejection_db"] for row in rejection if row["requested_hz"] == sweep.MAINS),
    })
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ChildProcessError, KeyError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
