import numpy as np
import pytest

from measure import cmfb


def decaying(step, pole, cycles=41, settled=0.88):
    return settled + step * pole ** np.arange(cycles)


def test_known_settling():
    # 0.3 V decaying by 0.7 a cycle is inside 25 mV from the eighth cycle on
    cycles, excursion = cmfb.settle_cycles(decaying(0.3, 0.7))
    assert cycles == 7
    assert excursion == pytest.approx(0.3, rel=1e-3)


def test_slower_loop_takes_longer():
    assert cmfb.settle_cycles(decaying(0.3, 0.85))[0] == 16


def test_worst_of_both_integrators_in_either_order():
    fast, slow = decaying(0.3, 0.5), decaying(0.3, 0.85)
    for first, second in [(fast, slow), (slow, fast)]:
        result = cmfb.figures({"cm1": (first, first), "cm2": (second, second)})
        assert result["settle_cycles"] == 16


def test_common_mode_is_the_branch_mean():
    p = decaying(0.6, 0.7)
    n = np.full_like(p, 0.88)
    # the mean of the two branches starts 0.3 V off
    assert cmfb.figures({"cm1": (p, n), "cm2": (p, n)})["cm1_step_mv"] == pytest.approx(300, rel=1e-3)


def test_too_small_a_kick_fails():
    quiet = decaying(0.1, 0.7)
    with pytest.raises(ValueError):
        cmfb.figures({"cm1": (quiet, quiet), "cm2": (quiet, quiet)})


def test_too_short_a_record_fails():
    with pytest.raises(ValueError):
        cmfb.settle_cycles([0.9] * 5)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError):
        cmfb.main()
