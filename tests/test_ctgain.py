import numpy as np
import pytest

from measure import ctgain

STEP = 0.225


def branch(input_gain, dac_gain=0.25, leak=0.0, drift=0.004, sign=1, seed=3):
    """Transfers of one branch that follow the integrator equation exactly."""
    cycles = np.arange(1, 48)
    sampled = np.where(cycles >= 38, -sign * STEP, np.where(cycles >= 28, sign * STEP, 0.0))
    level = np.random.default_rng(seed).choice([-ctgain.DAC_STEP, ctgain.DAC_STEP], size=cycles.size)
    state = np.empty(cycles.size)
    x = 0.05
    for index in range(cycles.size):
        x = x + input_gain * sampled[index] - dac_gain * level[index] + drift - leak * x
        state[index] = x
    return cycles, sampled, level, state


def both(gain_p, gain_n, **extra):
    return {"p": branch(gain_p, sign=1, seed=3, **extra), "n": branch(gain_n, sign=-1, seed=4, **extra)}


def test_exact_ratio_gives_no_error():
    result = ctgain.figures(both(0.25, 0.25))
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["held_pct"] == pytest.approx(100.0, abs=1e-6)
    assert result["dac_gain_p"] == pytest.approx(0.25)


def test_one_percent_high_gain():
    assert ctgain.figures(both(0.2525, 0.25))["gain_error_pct"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("pair", [(0.245, 0.2525), (0.2525, 0.245)])
def test_worst_branch_in_either_order(pair):
    assert ctgain.figures(both(*pair))["gain_error_pct"] == pytest.approx(2.0, rel=1e-4)


def test_swapped_input_sign_is_a_large_error():
    assert ctgain.figures(both(-0.25, 0.25))["gain_error_pct"] == pytest.approx(200.0, rel=1e-4)


def test_half_gain_is_caught():
    assert ctgain.figures(both(0.125, 0.125))["gain_error_pct"] == pytest.approx(50.0, rel=1e-4)


def test_leaking_state():
    result = ctgain.figures(both(0.25, 0.25, leak=0.03))
    assert result["held_pct"] == pytest.approx(97.0, rel=1e-4)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_too_few_quiet_transfers_fail():
    cycles, sampled, level, state = branch(0.25)
    sampled = np.full_like(sampled, STEP)
    with pytest.raises(ValueError):
        ctgain.figures({"p": (cycles, sampled, level, state)})


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError):
        ctgain.main()
