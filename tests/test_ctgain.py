import numpy as np
import pytest

from measure import ctgain
from measure.cycles import FIRST_CYCLE_START, PERIOD

STEP = ctgain.STEP
VDD = 1.8
VCM = 0.9


def branch(input_gain, dac_gain=0.25, leak=0.0, drift=0.004, sign=1, seed=3, threshold=None):
    """Transfers of one branch that follow the integrator equation exactly."""
    cycles = np.arange(1, 20)
    sampled = np.where(cycles >= 16, -sign * STEP, np.where(cycles >= 12, sign * STEP, 0.0))
    level = np.random.default_rng(seed).choice([-ctgain.DAC_STEP, ctgain.DAC_STEP], size=cycles.size)
    if threshold is None:
        threshold = np.full(cycles.size, 0.82)
    state = np.empty(cycles.size)
    x = 0.05
    for index in range(cycles.size):
        x = (x + input_gain * sampled[index] - dac_gain * level[index] + drift - leak * x
             + ctgain.RATIO * (threshold[index] - 0.82))
        state[index] = x
    return cycles, sampled, level, threshold, state


def both(gain_p, gain_n, **extra):
    return {"p": branch(gain_p, sign=1, seed=3, **extra), "n": branch(gain_n, sign=-1, seed=4, **extra)}


def test_exact_ratio_gives_no_error():
    result = ctgain.figures(both(0.25, 0.25))
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["held_pct"] == pytest.approx(100.0, abs=1e-6)
    assert result["dac_gain_p"] == pytest.approx(0.25)
    assert result["offset_mv"] == pytest.approx(0.0, abs=1e-6)


def test_exact_transfers_leave_no_residual():
    result = ctgain.figures(both(0.25, 0.25))
    for name in ("p", "n"):
        for label in ("zero", "pos", "neg"):
            assert result[f"residual_{name}_{label}_mv"] == pytest.approx(0.0, abs=1e-9)


def test_one_disturbed_transfer_shows_in_its_own_residual():
    cycles, sampled, level, threshold, state = branch(0.25)
    # 1 mV more on the first positive step, which the mean gain spreads over its four transfers
    first = np.argmax(sampled > 0)
    state = state + 1e-3 * (np.arange(state.size) >= first)
    result = ctgain.figures({"p": (cycles, sampled, level, threshold, state), "n": branch(0.25, sign=-1, seed=4)})
    assert result["residual_p_pos_mv"] == pytest.approx(0.5, rel=1e-6)
    for other in ("residual_p_zero_mv", "residual_p_neg_mv", "residual_n_pos_mv"):
        assert result[other] == pytest.approx(0.0, abs=1e-9)


def test_one_percent_high_gain():
    assert ctgain.figures(both(0.2525, 0.25))["gain_error_pct"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("pair", [(0.245, 0.2525), (0.2525, 0.245)])
def test_worst_branch_in_either_order(pair):
    assert ctgain.figures(both(*pair))["gain_error_pct"] == pytest.approx(2.0, rel=1e-4)


def test_swapped_input_sign_is_a_large_error():
    assert ctgain.figures(both(-0.25, 0.25))["gain_error_pct"] == pytest.approx(200.0, rel=1e-4)


def test_half_gain_is_caught():
    assert ctgain.figures(both(0.125, 0.125))["gain_error_pct"] == pytest.approx(50.0, rel=1e-4)


@pytest.mark.parametrize("leaks", [(0.03, 0.01), (0.01, 0.03)])
def test_worst_leak_in_either_order(leaks):
    branches = {"p": branch(0.25, leak=leaks[0], sign=1, seed=3), "n": branch(0.25, leak=leaks[1], sign=-1, seed=4)}
    result = ctgain.figures(branches)
    assert result["held_pct"] == pytest.approx(97.0, rel=1e-4)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_threshold_moves_are_not_gain():
    threshold = 0.82 + 0.004 * np.random.default_rng(9).standard_normal(19)
    result = ctgain.figures(both(0.25, 0.25, threshold=threshold))
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("drifts, offset", [((0.001, 0.0), 4.0), ((0.0, 0.001), -4.0)])
def test_offset_sign_follows_the_branches(drifts, offset):
    branches = {"p": branch(0.25, drift=drifts[0], sign=1, seed=3), "n": branch(0.25, drift=drifts[1], sign=-1, seed=4)}
    assert ctgain.figures(branches)["offset_mv"] == pytest.approx(offset, rel=1e-6)


def test_too_few_quiet_transfers_fail():
    cycles, sampled, level, threshold, state = branch(0.25)
    sampled = np.full_like(sampled, STEP)
    with pytest.raises(ValueError):
        ctgain.figures({"p": (cycles, sampled, level, threshold, state), "n": branch(0.25, sign=-1, seed=4)})


def test_one_branch_alone_fails():
    with pytest.raises(ValueError):
        ctgain.figures({"p": branch(0.25)})


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError):
        ctgain.main()


# Synthetic bench record
#
# A made-up record of the ctgain bench with known gains, DAC gains, drifts and leaks, in which
# every quantity holds its true value only around the instant the measurement must read it. The
# inputs move on to the next transfer's value just after their sampling phase ends, refp1_b is
# low only while a positive transfer runs, vo1 - vx1 carries the ramp during a transfer and a
# switch drop for 0.6 us after done, and the threshold moves on to the next cycle's value after
# the second transfer. A read at another instant, a swapped branch or a flipped sign shows as an
# error far above the tolerances of the test.

GAP = 30e-9
EDGE = 5e-9
PRESET = 0.25e-6
THRESHOLD_REST = 0.82
OVERSHOOT = 0.04
TRUTH = {
    "p": {"pos": 0.2510, "neg": 0.2495, "dac": 0.2490, "drift": 0.0004, "leak": 0.002},
    "n": {"pos": 0.2480, "neg": 0.2505, "dac": 0.2500, "drift": -0.0002, "leak": 0.001},
}


class Wave:
    def __init__(self):
        self.points = []

    def add(self, time, value):
        if self.points and time <= self.points[-1][0]:
            raise ValueError("breakpoints out of order")
        self.points.append((time, value))

    def level(self, start, stop, value):
        self.add(start, value)
        self.add(stop, value)

    def on(self, grid):
        times, values = zip(*self.points)
        return np.interp(grid, times, values)


def synthetic_record(truth=TRUTH, cycles=range(-1, 20)):
    rng = np.random.default_rng(11)
    waves = {name: Wave() for name in ctgain.COLUMNS}
    phases = {"p": "v(ph1)", "n": "v(ph2)"}
    sources = {"p": "v(inp)", "n": "v(inn)"}
    state = {"p": 0.05, "n": -0.03}
    for name in ("v(ph1)", "v(ph2)", "v(tr1)"):
        waves[name].add(0.0, 0.0)
    waves["v(refp1_b)"].add(0.0, VDD)
    waves["v(vcm)"].level(0.0, FIRST_CYCLE_START + 21 * PERIOD, VCM)

    inputs = {}
    for cycle in cycles:
        step = STEP if 12 <= cycle <= 15 else -STEP if 16 <= cycle <= 19 else 0.0
        inputs[cycle] = {"p": step, "n": -step}
    threshold = THRESHOLD_REST + 0.003 * rng.standard_normal()
    waves[ctgain.THRESHOLD].add(0.0, threshold)
    for source in sources.values():
        waves[source].add(0.0, VCM + inputs[cycles[0]]["p" if source == "v(inp)" else "n"])

    for cycle in cycles:
        start = FIRST_CYCLE_START + (cycle - 1) * PERIOD
        for name, offset in (("p", 0.0), ("n", PERIOD / 2)):
            rise, fall = start + offset + GAP, start + offset + PERIOD / 2
            done = rise + PRESET + 2e-6 + 0.4e-6 * (cycle % 4)
            level = rng.choice([-ctgain.DAC_STEP, ctgain.DAC_STEP])
            sampled = inputs[cycle][name]
            sign = "pos" if sampled > 0 else "neg"
            gain = truth[name][sign] if sampled else 0.0
            x = state[name]
            x = (x + gain * sampled - truth[name]["dac"] * level + truth[name]["drift"] - truth[name]["leak"] * x
                 + ctgain.RATIO * (threshold - THRESHOLD_REST))
            state[name] = x

            phase = waves[phases[name]]
            phase.add(rise - EDGE / 2, 0.0)
            phase.add(rise + EDGE / 2, VDD)
            phase.add(fall - EDGE / 2, VDD)
            phase.add(fall + EDGE / 2, 0.0)
            transfer = waves["v(tr1)"]
            transfer.add(rise - EDGE / 2, 0.0)
            transfer.add(rise + EDGE / 2, VDD)
            transfer.add(done - EDGE / 2, VDD)
            transfer.add(done + EDGE / 2, 0.0)
            if level > 0:
                reference = waves["v(refp1_b)"]
                reference.add(rise - EDGE / 2, VDD)
                reference.add(rise + EDGE / 2, 0.0)
                reference.add(done - EDGE / 2, 0.0)
                reference.add(done + EDGE / 2, VDD)

            # the next input appears once the sampling phase is over
            following = inputs.get(cycle + 1, inputs[cycle])[name]
            source = waves[sources[name]]
            source.add(rise + 10e-9, VCM + sampled)
            source.add(rise + 20e-9, VCM + following)

            # after done the island and the output drift together, and the output also carries
            # the switch drop of the ramp current for a while
            island_end = threshold - OVERSHOOT
            island = waves["v(xint1.vx1)"]
            island.add(rise + EDGE, threshold + 0.3)
            island.add(done, island_end)
            island.add(done + 0.3e-6, island_end - 0.004)
            island.level(done + 0.6e-6, fall - EDGE, island_end - 0.006)
            output = waves["v(vo1)"]
            output.level(rise + EDGE, rise + PRESET, VDD)
            output.add(done, island_end + x + 0.005)
            output.add(done + 0.3e-6, island_end - 0.004 + x + 0.0005)
            output.level(done + 0.6e-6, fall - EDGE, island_end - 0.006 + x)

            if name == "n":
                waves[ctgain.THRESHOLD].add(done + 0.25e-6, threshold)
                threshold = THRESHOLD_REST + 0.003 * rng.standard_normal()
                waves[ctgain.THRESHOLD].add(done + 0.3e-6, threshold)

    grid = np.unique(np.concatenate([[time for time, _ in wave.points] for wave in waves.values()]))
    return grid, {name: wave.on(grid) for name, wave in waves.items()}


def write_record(folder, grid, columns):
    names = list(columns)
    data = np.column_stack([grid] + [columns[name] for name in names])
    np.savetxt(folder / "ctgain.txt", data, header=" ".join(["time"] + names), comments="", fmt="%.12e")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    ctgain.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def test_synthetic_record_gives_its_gains_offset_and_leak(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, *synthetic_record())
    printed = run_main(tmp_path, monkeypatch, capsys)

    for name in ("p", "n"):
        for sign in ("pos", "neg"):
            assert printed[f"gain_{name}_{sign}"] == pytest.approx(TRUTH[name][sign], abs=2e-6)
        assert printed[f"dac_gain_{name}"] == pytest.approx(TRUTH[name]["dac"], abs=2e-6)
    assert printed["gain_error_pct"] == pytest.approx(0.8, abs=1e-3)
    assert printed["held_pct"] == pytest.approx(99.8, abs=1e-3)
    mean_gain = np.mean([TRUTH[name][sign] for name in ("p", "n") for sign in ("pos", "neg")])
    offset = 1e3 * (TRUTH["p"]["drift"] - TRUTH["n"]["drift"]) / mean_gain
    assert printed["offset_mv"] == pytest.approx(offset, abs=1e-3)
    for name in ("p", "n"):
        for label in ("zero", "pos", "neg"):
            assert printed[f"residual_{name}_{label}_mv"] == pytest.approx(0.0, abs=1e-6)


def test_synthetic_record_without_threshold_fails(tmp_path, monkeypatch):
    grid, columns = synthetic_record()
    del columns[ctgain.THRESHOLD]
    write_record(tmp_path, grid, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError):
        ctgain.main()


def test_synthetic_record_cut_short_fails(tmp_path, monkeypatch):
    grid, columns = synthetic_record(cycles=range(-1, 15))
    write_record(tmp_path, grid, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError):
        ctgain.main()



def test_steps_count_from_the_zero_input_level():
    # the bench's zero input sits 1.6 mV off the vcm pin on both branches
    shifted = {}
    for name, (cycles, sampled, level, threshold, state) in both(0.25, 0.25).items():
        shifted[name] = (cycles, sampled + 1.6e-3, level, threshold, state + 0.25 * 1.6e-3 * np.arange(1, cycles.size + 1))
    result = ctgain.figures(shifted)
    assert result["gain_p_pos"] == pytest.approx(0.25, abs=1e-6)
    assert result["gain_p_neg"] == pytest.approx(0.25, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-3)
