import numpy as np
import pytest

from conftest import VDD, build_record, write_record
from measure import cmupset

CYCLES = cmupset.LAST_CYCLE
KICK = cmupset.DISTURBED_CYCLE
LEVEL = 0.88
THRESHOLD = 0.8
AVAILABLE = CYCLES - KICK + 1


def cmupset_record(upset=0.8, pole=0.6, clip=3, lockup=False):
    """The second loop kicked down by upset at KICK, stalling for clip cycles or clipping for ever."""
    vo1 = [(LEVEL + 0.1, LEVEL - 0.1)] * CYCLES
    vo2 = [(LEVEL + 0.1, LEVEL - 0.1)] * CYCLES
    vt2 = [THRESHOLD] * CYCLES
    for cycle in range(KICK, CYCLES + 1):
        error = upset * pole ** (cycle - KICK)
        vt2[cycle - 1] = THRESHOLD - error
        vo2[cycle - 1] = (LEVEL - error + 0.1, LEVEL - error - 0.1)
    stalls = {(cycle, 1) for cycle in range(KICK, KICK + clip)}
    if lockup:
        for cycle in range(KICK + clip, CYCLES + 1):
            vo2[cycle - 1] = (VDD - 0.05, 0.24) if cycle % 2 else (0.24, VDD - 0.05)
    return build_record(CYCLES, [1, 0] * CYCLES, vo1, vo2, stalls2=stalls, vt2=vt2)


def test_good_recovery():
    result = cmupset.figures(cmupset_record(), VDD)
    assert result["upset2_mv"] == pytest.approx(800, rel=1e-3)
    assert result["upset1_mv"] == pytest.approx(0, abs=1e-6)
    assert result["cm2_step_mv"] == pytest.approx(800, rel=1e-3)
    assert result["clip_cycles"] == 3
    assert result["last_clip_cycle"] == 3
    assert result["clip_cycles_tail"] == 0
    # 0.8 V decaying by 0.6 a cycle is inside 25 mV from the eighth cycle on
    assert result["cm2_cycles"] == 7
    assert result["cm1_cycles"] == 0
    assert result["stalls"] == 0
    assert cmupset.verdict(result, AVAILABLE) == []


def test_vtop_offset_after_a_first_stall():
    vo = [(LEVEL + 0.1, LEVEL - 0.1)] * CYCLES
    record = build_record(CYCLES, [1, 0] * CYCLES, vo, vo, stalls1={(KICK + 1, 0)}, vtop_kick=0.003)
    result = cmupset.figures(record, VDD)
    assert result["stalls"] == 1
    assert result["vtop_stall_mv"] == pytest.approx(3, rel=1e-3)
    assert result["vtop_state_mv"] == pytest.approx(0.75, rel=1e-3)


def test_persistent_clipping_fails():
    result = cmupset.figures(cmupset_record(lockup=True), VDD)
    assert result["clip_cycles"] == AVAILABLE
    assert result["clip_cycles_tail"] == cmupset.PERSIST
    assert result["settle_cycles"] == AVAILABLE + 1
    assert cmupset.verdict(result, AVAILABLE)


def test_clipping_late_in_the_record_fails():
    result = cmupset.clipping_figures(np.arange(AVAILABLE) == AVAILABLE - 2)
    assert result == {"clip_cycles": 1, "last_clip_cycle": AVAILABLE - 1, "clip_cycles_tail": 1}


def test_small_upset_fails():
    result = cmupset.figures(cmupset_record(upset=0.4, clip=0), VDD)
    assert result["cm2_step_mv"] == pytest.approx(400, rel=1e-3)
    assert cmupset.verdict(result, AVAILABLE)


def test_slow_loop_sets_the_settling_in_either_order():
    before = {"cm1": (np.full(4, LEVEL), np.full(4, LEVEL)), "cm2": (np.full(4, LEVEL), np.full(4, LEVEL))}
    fast = LEVEL + 0.3 * 0.5 ** np.arange(AVAILABLE)
    slow = LEVEL + 0.3 * 0.85 ** np.arange(AVAILABLE)
    for first, second in [(fast, slow), (slow, fast)]:
        result = cmupset.settling_figures(before, {"cm1": (first, first), "cm2": (second, second)})
        assert result["settle_cycles"] == 16


def test_ripple_after_settling_is_settled():
    ripple = LEVEL + 0.3 * 0.6 ** np.arange(AVAILABLE) + 0.0075 * np.array([1, -1, 0, 1] * 8)[:AVAILABLE]
    # 0.3 V decaying by 0.6 a cycle with 7.5 mV of ripple is inside 25 mV from the sixth cycle on
    assert cmupset.settle_cycles(ripple, LEVEL)[0] == 5


def test_drift_at_the_end_is_not_settled():
    # inside the band at the end, but moving by 24 mV over the last eight cycles
    drift = np.concatenate([np.full(AVAILABLE - 8, LEVEL), LEVEL + np.linspace(0, 0.024, 8)])
    assert cmupset.settle_cycles(drift, LEVEL)[0] == AVAILABLE + 1


def test_held_off_level_is_not_settled():
    assert cmupset.settle_cycles(np.full(AVAILABLE, LEVEL + 0.04), LEVEL)[0] == AVAILABLE + 1


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError):
        cmupset.main()


def test_garbled_record_fails(tmp_path, monkeypatch):
    path = tmp_path / "cmupset.txt"
    write_record(path, cmupset_record())
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError):
        cmupset.main()
