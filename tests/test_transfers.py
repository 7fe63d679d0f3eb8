import numpy as np
import pytest

from measure import modelparams, spectrum, transfers


def second_branch(gain_u=0.5, gain_v=0.375, drift=0.002, leak=0.0, seed=5, threshold=None):
    """Second-integrator transfers that follow its equation exactly."""
    rng = np.random.default_rng(seed)
    cycles = np.arange(0, 15)
    sampled = rng.uniform(-0.25, 0.25, cycles.size)
    level = rng.choice([-0.45, 0.45], cycles.size)
    if threshold is None:
        threshold = np.full(cycles.size, 0.8)
    state = np.empty(cycles.size)
    x = 0.0
    for index in range(cycles.size):
        x = (x + gain_u * sampled[index] - gain_v * level[index] + drift - leak * x
             + transfers.SECOND_THRESHOLD_RATIO * (threshold[index] - 0.8))
        state[index] = x
    return cycles, sampled, level, threshold, state


def test_second_integrator_fit_recovers_its_equation():
    gain_u, gain_v, drift, leak, residual = transfers.fit_branch(*second_branch(0.49, 0.37, 0.003, 0.01), 0.8, transfers.SECOND_THRESHOLD_RATIO)
    assert gain_u == pytest.approx(0.49)
    assert gain_v == pytest.approx(0.37)
    assert drift == pytest.approx(0.003)
    assert leak == pytest.approx(0.01)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_second_integrator_fit_takes_the_threshold_out():
    moved = 0.8 + 0.03 * np.sin(np.arange(15))
    gain_u, gain_v, drift, leak, _ = transfers.fit_branch(*second_branch(threshold=moved), 0.8, transfers.SECOND_THRESHOLD_RATIO)
    assert (gain_u, gain_v, drift, leak) == pytest.approx((0.5, 0.375, 0.002, 0.0), abs=1e-9)
    # the same transfers read without the threshold term would fit a different gain
    cycles, sampled, level, _, state = second_branch(threshold=moved)
    wrong, *_ = transfers.fit_branch(cycles, sampled, level, np.full(15, 0.8), state, 0.8, transfers.SECOND_THRESHOLD_RATIO)
    assert abs(wrong - 0.5) > 1e-3


def test_second_integrator_fit_needs_transfers():
    cycles, sampled, level, threshold, state = (part[:8] for part in second_branch())
    with pytest.raises(ValueError):
        transfers.fit_branch(cycles, sampled, level, threshold, state, 0.8, transfers.SECOND_THRESHOLD_RATIO)


def test_printed_figures_read_each_line_once():
    text = "noise\nfloor1 = 0.25\nfloor2 = 3e-1\n"
    assert transfers.printed_figures(text, ["floor1", "floor2"]) == {"floor1": 0.25, "floor2": 0.3}
    with pytest.raises(ValueError):
        transfers.printed_figures("floor1 = 0.25\n", ["floor1", "floor2"])
    with pytest.raises(ValueError):
        transfers.printed_figures("floor1 = 0.25\nfloor1 = 0.3\n", ["floor1"])
    with pytest.raises(ValueError):
        transfers.printed_figures("floor1 = nothing\n", ["floor1"])


def test_branch_noise_gives_the_band_noise_back():
    # 25.5 uV in 99.5 Hz of the 6.4 kHz Nyquist band, from two independent branches
    sigma = modelparams.branch_noise(25.5)
    assert sigma == pytest.approx(25.5e-6 / np.sqrt(2 * 99.5 / 6400))
    assert 2 * sigma ** 2 * 99.5 / 6400 == pytest.approx(25.5e-6 ** 2)


def figures(**change):
    values = {"vo1_cm": 0.9, "vo2_cm": 0.9, "vo1_floor": 0.0, "vo2_floor": 0.0, "zcd1_delay": 2e-7,
              "zcd2_delay": 2e-7, "ramp1_slope": 3e5, "ramp2_slope": 3e5, "noise_uv": 25.0,
              "quantizer_offset": 1e-4, "quantizer_hysteresis": 2e-4}
    for stage, gains in (("1", (0.25, 0.25)), ("2", (0.5, 0.375))):
        for branch in "pn":
            values[f"g{stage}u_{branch}"], values[f"g{stage}v_{branch}"] = gains
            values[f"leak{stage}_{branch}"] = 0.001
    values.update({"drift1_p": 0.017, "drift1_n": 0.015, "drift2_p": 0.03, "drift2_n": 0.03})
    values.update(change)
    return values


def test_model_keeps_only_the_difference_of_the_zero_input_steps():
    parameters = modelparams.model_parameters(figures(), 1.8)
    assert parameters["z1_p"] == pytest.approx(0.001)
    assert parameters["z1_n"] == pytest.approx(-0.001)
    assert parameters["z2_p"] == pytest.approx(0.0)
    assert parameters["preset_level"] == 1.8


def test_model_parameters_need_every_figure():
    values = figures()
    del values["quantizer_offset"]
    with pytest.raises(KeyError):
        modelparams.model_parameters(values, 1.8)


def test_parameter_file_refuses_a_nan(tmp_path):
    with pytest.raises(ValueError):
        modelparams.write_parameters(tmp_path / "model.params", {"g1u_p": float("nan")})


def test_model_bits_are_read_strictly(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0110\n")
    assert list(spectrum.read_bits(path, 4)) == [0, 1, 1, 0]
    with pytest.raises(ValueError):
        spectrum.read_bits(path, 5)
    path.write_text("01x0\n")
    with pytest.raises(ValueError):
        spectrum.read_bits(path, 4)
    with pytest.raises(ValueError):
        spectrum.read_bits(tmp_path / "missing.txt", 4)


def test_vdd_comes_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 27\n.param vdd=1.71\n")
    assert modelparams.vdd_of(header) == 1.71
    header.write_text(".temp 27\n")
    with pytest.raises(ValueError):
        modelparams.vdd_of(header)


def test_noise_header_drops_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.param vdd=1.8\n")
    nominal = modelparams.nominal_header(header, tmp_path)
    assert ".param MC_MM_SWITCH=0" in nominal.read_text()
    header.write_text(".param MC_MM_SWITCH=0\n.param vdd=1.8\n")
    assert modelparams.nominal_header(header, tmp_path) == header
