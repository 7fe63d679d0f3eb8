import numpy as np
import pytest

from conftest import VDD, build_record, write_record
from measure import overload

CYCLES = overload.LAST_CYCLE
NORMAL = (0.95, 0.85)
STEP = range(overload.STEP_CYCLES[0], overload.STEP_CYCLES[1] + 1)


def ones(density, cycles=CYCLES):
    """A bit stream whose every run of 128 bits holds exactly density * 128 ones."""
    period = 4 if density == 0.75 else 2
    pattern = [1, 1, 1, 0] if period == 4 else [1, 0]
    return [pattern[index % period] for index in range(cycles)]


def overload_record(clip_after=5, lockup=False, density=0.75, step=True, vtop_kick=0.0):
    """A run that clips in the step and for clip_after cycles after the return, or for ever."""
    vo1 = [NORMAL] * CYCLES
    vo2 = [NORMAL] * CYCLES
    stalls1 = set()
    clipping = set(STEP) if step else set()
    last = CYCLES if lockup else overload.RETURN_CYCLE + clip_after - 1
    clipping |= set(range(overload.RETURN_CYCLE, last + 1))
    for cycle in clipping:
        vo2[cycle - 1] = (VDD - 0.05, 0.24) if cycle % 2 else (0.24, VDD - 0.05)
        stalls1.add((cycle, 0))
    return build_record(CYCLES, ones(density), vo1, vo2, stalls1=stalls1, vtop_kick=vtop_kick)


def test_good_recovery():
    result = overload.figures(overload_record(clip_after=5), VDD)
    assert result["recovery_cycles"] == 5
    assert result["last_clip_cycle"] == 5
    assert result["density_first_cycle"] == overload.RETURN_CYCLE + 5
    assert result["density"] == pytest.approx(0.75)
    assert result["step_clip_cycles"] == len(STEP)
    assert overload.verdict(result, CYCLES - overload.RETURN_CYCLE + 1) == []


def test_longer_clipping_takes_longer():
    assert overload.figures(overload_record(clip_after=20), VDD)["recovery_cycles"] == 20


def test_recovery_that_never_comes_fails():
    result = overload.figures(overload_record(lockup=True), VDD)
    assert result["last_clip_cycle"] == CYCLES - overload.RETURN_CYCLE + 1
    assert "density" not in result
    assert overload.verdict(result, CYCLES - overload.RETURN_CYCLE + 1)


def test_wrong_density_after_recovery_fails():
    result = overload.figures(overload_record(density=0.5), VDD)
    assert result["density"] == pytest.approx(0.5)
    assert overload.verdict(result, CYCLES - overload.RETURN_CYCLE + 1)


def test_step_that_never_overloads_fails():
    result = overload.figures(overload_record(clip_after=0, step=False), VDD)
    assert result["step_clip_cycles"] == 0
    assert overload.verdict(result, CYCLES - overload.RETURN_CYCLE + 1)


def test_slow_common_mode_counts_in_either_integrator():
    steady = np.full(160, 0.9)
    slow = 0.9 + 0.3 * 0.85 ** np.arange(160)
    clipped = np.zeros(160, dtype=bool)
    for first, second in [(steady, slow), (slow, steady)]:
        result = overload.recovery(clipped, {"cm1": (first, first), "cm2": (second, second)})
        assert result["recovery_cycles"] == 16


def test_ripple_with_the_bit_pattern_is_settled():
    ripple = 0.9 + 0.012 * np.array([1, -1, 0, 1] * 40)
    assert overload.common_settle(ripple) == 0


def test_drift_at_the_end_is_not_settled():
    # 0.9 V for most of the record, then a drift of 40 mV over the last 32 cycles
    drift = np.concatenate([np.full(128, 0.9), 0.9 + np.linspace(0, 0.04, 32)])
    assert overload.common_settle(drift) == 161


def test_period_two_cycle_is_not_settled():
    lockup = 0.9 + 0.2 * np.array([1, -1] * 80)
    assert overload.common_settle(lockup) == 161


def test_vtop_offset_after_a_stall():
    result = overload.figures(overload_record(vtop_kick=-0.005), VDD)
    assert result["stalls"] == len(STEP) + 5
    assert result["vtop_stall_mv"] == pytest.approx(5, rel=1e-3)
    assert result["vtop_state_mv"] == pytest.approx(1.25, rel=1e-3)
    assert result["vtop_disturbed_mv"] == pytest.approx(5, rel=1e-3)
    assert result["vtop_settled_mv"] == pytest.approx(0, abs=1e-6)


def test_short_window_has_no_density():
    assert overload.window_density([1] * 200, 73) is None
    assert overload.window_density([1, 0] * 100, 72) == pytest.approx(0.5)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError):
        overload.main()


def test_record_without_vtop_fails(tmp_path, monkeypatch):
    record = overload_record()
    del record["v(xdut.vtop)"]
    write_record(tmp_path / "overload.txt", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError):
        overload.main()


def test_good_record_from_file(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "overload.txt", overload_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    overload.main()
    assert "recovery_cycles = 5" in capsys.readouterr().out
