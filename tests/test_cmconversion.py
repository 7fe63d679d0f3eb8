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
