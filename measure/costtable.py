"""Timepoints and transient time of every ngspice run under a signoff run folder, per bench.

    python -m measure.costtable build/signoff/addsepd build/signoff/integrator1

Each ngspice log that prints its accepted timepoints (rusage) or its data rows counts once. The
bench is the folder under spec/ that holds the log. ngspice's "Transient analysis time" is elapsed
(wall-clock) time, not CPU time: with a core shared, or its time taken by the host, it grows while
the CPU time does not. The table goes to the README's cost section.
"""

import re
import sys
from pathlib import Path

ACCEPTED = re.compile(r"Accepted timepoints\s*=\s*(\d+)")
ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")
TRANSIENT = re.compile(r"Transient analysis time\s*=\s*([\d.]+)")


def read_log(path):
    """(accepted timepoints, transient seconds) of one ngspice log, or None if it has neither."""
    text = path.read_text(errors="replace")
    points = ACCEPTED.findall(text) or ROWS.findall(text)
    seconds = TRANSIENT.findall(text)
    if not points:
        return None
    return int(points[-1]), float(seconds[-1]) if seconds else None


def bench_of(path, root):
    parts = path.relative_to(root).parts
    if "spec" in parts:
        index = parts.index("spec")
        if index + 1 < len(parts):
            return parts[index + 1]
    return parts[0]


def collect(roots):
    """bench -> [runs, timepoints, seconds, runs without a time]"""
    table = {}
    for root in roots:
        root = Path(root)
        if not root.is_dir():
            raise SystemExit(f"costtable: {root} is not a folder")
        for path in sorted(root.rglob("*.log")):
            found = read_log(path)
            if found is None:
                continue
            points, seconds = found
            row = table.setdefault(bench_of(path, root), [0, 0, 0.0, 0])
            row[0] += 1
            row[1] += points
            if seconds is None:
                row[3] += 1
            else:
                row[2] += seconds
    if not table:
        raise SystemExit("costtable: no ngspice log with a timepoint count")
    return table


def main(argv=None):
    roots = (argv if argv is not None else sys.argv[1:])
    if not roots:
        raise SystemExit(__doc__)
    table = collect(roots)
    print("| Bench | ngspice runs | Accepted timepoints | Transient time (elapsed) | ms a timepoint |")
    print("| --- | --- | --- | --- | --- |")
    total = [0, 0, 0.0]
    for bench in sorted(table, key=lambda name: -table[name][1]):
        runs, points, seconds, untimed = table[bench]
        total[0] += runs
        total[1] += points
        total[2] += seconds
        timed = "" if untimed == 0 else f" ({untimed} untimed)"
        rate = f"{seconds / points * 1e3:.2f}" if untimed == 0 and points else "n/a"
        print(f"| {bench} | {runs} | {points:,} | {seconds / 60:.1f} min{timed} | {rate} |")
    print(f"| all | {total[0]} | {total[1]:,} | {total[2] / 60:.1f} min | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
