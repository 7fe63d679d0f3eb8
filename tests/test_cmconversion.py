import numpy as np
import pytest

from measure.cmconversion import by_level, fit_conversion, run_vdd


def synthetic(c, a, cycles=128, seed=1):
    """Held outputs whose common mode takes c of each differential step and keeps a of the last."""
    rng = np.random.default_rng(seed)
    d = rng.choice([-0.4, -0.1, 0.2, 0.45], size=cycles)
    cm = np.zeros(cycles)
    for k in range(1, cycles):
        cm[k] = a * cm[k - 1] + c * (d[k] - d[k - 1])
    cm += 0.9
    return cm + d / 2, cm - d / 2


@pytest.mark.parametrize("c", [-0.0087, 0.003, 0.0])
def test_known_conversion_is_found(c):
    a_fit, c_fit, b_fit, residual = fit_conversion(*synthetic(c, 0.35))
    assert c_fit == pytest.approx(c, abs=1e-9)
    assert a_fit == pytest.approx(0.35, abs=1e-6) or c == 0.0
    assert residual < 1e-9


def test_branches_swapped_flip_the_sign():
    p, n = synthetic(0.004, 0.2)
    assert fit_conversion(n, p)[1] == pytest.approx(-0.004, abs=1e-9)


def test_short_or_uneven_records_fail():
    p, n = synthetic(0.004, 0.2, cycles=10)
    with pytest.raises(ValueError):
        fit_conversion(p, n)
    p, n = synthetic(0.004, 0.2)
    with pytest.raises(ValueError):
        fit_conversion(p, n[:-1])


def test_still_difference_fails():
    with pytest.raises(ValueError):
        fit_conversion(np.full(40, 1.0), np.full(40, 0.8))


def test_vdd_lines_must_agree(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\n.param vdd=1.71\n.param vdd=1.71\n")
    assert run_vdd(tmp_path) == 1.71
    (tmp_path / "run.sp").write_text("* deck\n")
    with pytest.raises(ValueError):
        run_vdd(tmp_path)
    (tmp_path / "run.sp").write_text("* deck\n.param vdd=1.71\n.param vdd=1.8\n")
    with pytest.raises(ValueError):
        run_vdd(tmp_path)


def test_levels_group_by_the_lower_branch():
    p = np.array([1.0, 0.7, 0.95, 0.88])
    n = np.array([0.6, 1.1, 0.86, 0.9])
    rows = by_level(p, n, [0.55, 0.75, 0.95])
    mean = ((p + n) / 2).mean()
    assert rows[0][:3] == (0.55, 0.75, 2)
    assert rows[0][3] == pytest.approx((0.8 + 0.9) / 2 - mean)
    assert rows[1][:3] == (0.75, 0.95, 2)
    assert rows[1][3] == pytest.approx((0.905 + 0.89) / 2 - mean)


def cycles_table(cycles, vdd=1.8, step=20e-9):
    """A record of whole cycles: each phase opens a 3 us transfer; vo2 and vx2 step after it ends.

    After each transfer the pair moves together by a shift that the C4 voltage does not see.
    """
    from measure.cycles import PERIOD, cycle_start

    time = np.arange(cycle_start(1) - 1e-6, cycle_start(cycles + 1) + 1e-6, step)
    table = {name: np.zeros_like(time) for name in ("v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.tr2)")}
    vo2, vx2 = np.full_like(time, 0.9), np.full_like(time, 0.8)
    expected = ([], [])
    for k in range(cycles):
        for branch, phase in enumerate(("v(xdut.ph1)", "v(xdut.ph2)")):
            start = cycle_start(k + 1) + branch * PERIOD / 2 + 20e-9
            end = start + 3e-6
            table[phase][(time > start) & (time < start + PERIOD / 2 - 40e-9)] = vdd
            table["v(xdut.tr2)"][(time > start + 0.5e-6) & (time < end)] = vdd
            level = 0.6 + 0.1 * k + 0.05 * branch
            shift = 0.02 * (k + 1) * (-1) ** branch
            after = time >= end
            vo2[after], vx2[after] = level + shift, 0.8 + shift
            expected[branch].append(level - 0.8)
    table.update({"time": time, "v(xdut.vo2)": vo2, "v(xdut.xint2.vx2)": vx2})
    return table, expected


def test_state_reads_the_c4_voltage_at_the_held_instants():
    from measure.cycles import branch_states

    table, expected = cycles_table(3)
    p, n = branch_states(table, "2", 1.8, 1, 3, signal=table["v(xdut.vo2)"] - table["v(xdut.xint2.vx2)"])
    assert p == pytest.approx(expected[0], abs=1e-9)
    assert n == pytest.approx(expected[1], abs=1e-9)
    held_p, _ = branch_states(table, "2", 1.8, 1, 3)
    assert held_p == pytest.approx([0.62, 0.74, 0.86], abs=1e-9)


def test_state_needs_the_vx2_column(tmp_path):
    from measure.cmconversion import held_outputs
    from measure.dc import COLUMNS

    table, _ = cycles_table(2)
    names = ["time", *COLUMNS]
    columns = [table.get(name, np.zeros_like(table["time"])) for name in names]
    (tmp_path / "dc.txt").write_text(" ".join(names) + "\n" + "\n".join(
        " ".join(f"{column[k]:.9e}" for column in columns) for k in range(len(table["time"]))))
    (tmp_path / "run.sp").write_text("* deck\n.param vdd=1.8\n")
    with pytest.raises(ValueError, match="lacks the columns v\\(xdut.xint2.vx2\\)"):
        held_outputs(tmp_path, state=True)
