import numpy as np
import pytest

from measure import cmfb

LEVEL = 0.88
AFTER = cmfb.LAST_CYCLE - cmfb.DISTURBED_CYCLE + 1


def decaying(step, pole, cycles=AFTER, level=LEVEL):
    return level + step * pole ** np.arange(cycles)


def steady(cycles=4, level=LEVEL):
    return np.full(cycles, level)


def both(before, after):
    return {"cm1": (before, before), "cm2": (before, before)}, {"cm1": (after, after), "cm2": (after, after)}


def test_known_settling():
    # 0.3 V decaying by 0.7 a cycle is inside 25 mV from the eighth cycle on
    cycles, excursion = cmfb.settle_cycles(decaying(0.3, 0.7), LEVEL)
    assert cycles == 7
    assert excursion == pytest.approx(0.3, rel=1e-3)


def test_slower_loop_takes_longer():
    assert cmfb.settle_cycles(decaying(0.3, 0.85), LEVEL)[0] == 16


def test_runaway_to_a_rail_never_settles():
    # the loop turns away after the kick and ends flat on a rail, far from where it was held
    rail = np.minimum(LEVEL + 0.3 * 1.5 ** np.arange(AFTER), 1.8)
    assert cmfb.settle_cycles(rail, LEVEL)[0] == AFTER + 1


def test_loop_that_never_corrects_never_settles():
    held = np.full(AFTER, LEVEL + 0.3)
    assert cmfb.settle_cycles(held, LEVEL)[0] == AFTER + 1


def test_drift_through_the_band_at_the_end_is_not_settled():
    # a steady ramp from 0.3 V above the level to 20 mV below it, inside the band only at its end
    drift = np.linspace(LEVEL + 0.3, LEVEL - 0.02, AFTER)
    assert np.all(np.abs(drift[-cmfb.FLAT_CYCLES:] - LEVEL) < cmfb.BAND)
    assert cmfb.settle_cycles(drift, LEVEL)[0] == AFTER + 1


def test_level_is_taken_before_the_kick():
    # the record ends 40 mV away from where the loop held before the kick
    shifted = decaying(0.3, 0.5, level=LEVEL + 0.04)
    before, after = both(steady(), shifted)
    assert cmfb.figures(before, after)["settle_cycles"] == AFTER + 1


def test_unsteady_level_before_the_kick_fails():
    with pytest.raises(ValueError):
        cmfb.reference_level([0.80, 0.84, 0.88, 0.92])


def test_worst_of_both_integrators_in_either_order():
    fast, slow = decaying(0.3, 0.5), decaying(0.3, 0.85)
    before = {"cm1": (steady(), steady()), "cm2": (steady(), steady())}
    for first, second in [(fast, slow), (slow, fast)]:
        result = cmfb.figures(before, {"cm1": (first, first), "cm2": (second, second)})
        assert result["settle_cycles"] == 16


def test_common_mode_is_the_branch_mean():
    p = decaying(0.6, 0.7)
    n = np.full_like(p, LEVEL)
    before = {"cm1": (steady(level=LEVEL + 0.01), steady(level=LEVEL - 0.01))}
    result = cmfb.figures(before, {"cm1": (p, n)})
    # the mean of the two branches starts 0.3 V off a level of 0.88 V
    assert result["cm1_step_mv"] == pytest.approx(300, rel=1e-3)
    assert result["cm1_level_v"] == pytest.approx(LEVEL)


def test_too_small_a_kick_fails():
    before, after = both(steady(), decaying(0.1, 0.7))
    with pytest.raises(ValueError):
        cmfb.figures(before, after)


def test_too_short_a_record_fails():
    with pytest.raises(ValueError):
        cmfb.settle_cycles([0.9] * 3, 0.9)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError):
        cmfb.main()


def square(time, edges, vdd=1.8):
    """A logic level that is high between each (rise, fall) pair, with 1 ns edges."""
    level = np.zeros_like(time)
    for rise, fall in edges:
        level += np.clip((time - rise) / 1e-9, 0, 1) - np.clip((time - fall) / 1e-9, 0, 1)
    return vdd * level


def preset_case(zcd_edges):
    time = np.linspace(0, 20e-6, 200001)
    transfer = square(time, [(1e-6, 5e-6), (11e-6, 15e-6)])
    done = square(time, [(1.42e-6, 5e-6), (11.42e-6, 15e-6)])
    return time, transfer, square(time, zcd_edges), done


def test_preset_need_is_the_last_zcd_rise_inside_the_preset():
    time, transfer, zcd, done = preset_case([(1.1e-6, 3e-6), (11.2e-6, 13e-6)])
    preset, need, clips = cmfb.preset_figures(time, transfer, zcd, done, 1.8)
    assert preset == pytest.approx(420e-9, abs=2e-9)
    assert need == pytest.approx(200e-9, abs=2e-9)
    assert clips == 0


def test_zcd_already_high_needs_nothing_and_a_low_one_is_a_clip():
    time, transfer, zcd, done = preset_case([(0.5e-6, 3e-6)])
    preset, need, clips = cmfb.preset_figures(time, transfer, zcd, done, 1.8)
    assert need == 0
    assert clips == 1


def test_no_zcd_inside_any_preset_fails():
    time, transfer, zcd, done = preset_case([])
    with pytest.raises(ValueError):
        cmfb.preset_figures(time, transfer, zcd, done, 1.8)


def test_margin_is_the_smaller_of_the_two_integrators():
    time, transfer, zcd, done = preset_case([(1.1e-6, 3e-6), (11.2e-6, 13e-6)])
    _, _, slow_zcd, _ = preset_case([(1.3e-6, 3e-6), (11.1e-6, 13e-6)])
    table = {"time": time, "v(xdut.tr1)": transfer, "v(xdut.zcd1)": zcd, "v(xdut.xphase.st1d)": done,
             "v(xdut.tr2)": transfer, "v(xdut.zcd2)": slow_zcd, "v(xdut.xphase.st2d)": done}
    result = cmfb.preset_margins(table, 1.8)
    assert result["preset_margin_pct"] == pytest.approx((420 - 300) / 300 * 100, abs=1.5)
