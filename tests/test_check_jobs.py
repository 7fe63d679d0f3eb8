import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def side_configs():
    return [path for path in (ROOT / "signoff").glob("*.toml")
            if not path.name.endswith(".limits.toml") and path.name != "addsepd.toml"]


def planned_jobs(cores):
    """The -j of each signoff run that make check would start on this many cores."""
    plan = subprocess.run(["make", "-n", "check", f"JOBS={cores}"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout
    main = re.findall(r"signoff run signoff/addsepd\.toml -j (\d+)", plan)
    side = re.findall(r"signoff run \$config -j (\d+)", plan)
    if len(main) != 1 or len(side) != 1:
        raise ValueError(f"make -n check printed {len(main)} main and {len(side)} side signoff runs")
    return int(main[0]), int(side[0])


@pytest.mark.parametrize("cores", [1, 2, 3, 8, 16])
def test_check_never_starts_more_runs_than_cores(cores):
    main, side = planned_jobs(cores)
    sides = len(side_configs())
    assert side == 1
    assert main == max(1, cores - sides)
    if cores > sides:
        assert main + sides * side == cores
