import numpy as np
import pytest

from measure import dc
from measure.cycles import held_after_transfer, transfer_ends
from measure.waves import crossings, mean_over, read_table

VDD = 1.8
PERIOD = dc.PERIOD


def square(time, edges, high_first=False):
    """0/VDD waveform that toggles at each edge time (1 ns ramps)."""
    value = np.full_like(time, VDD if high_first else 0.0)
    level = high_first
    for edge in edges:
        level = not level
        value = np.where(time >= edge + 1e-9, VDD if level else 0.0, value)
        ramp = (time > edge) & (time < edge + 1e-9)
        value[ramp] = (VDD * (time[ramp] - edge) / 1e-9) if level else VDD * (1 - (time[ramp] - edge) / 1e-9)
    return value


def synthetic(pattern, done1, done2, stall=None):
    """A whole run: phases, transfers ending done1/done2 after each phase edge, dout = pattern."""
    stop = dc.cycle_start(dc.CYCLES + 1) + 2e-6
    time = np.unique(np.concatenate([np.linspace(0, stop, 400001)]))
    gap = 30e-9
    ph1_edges, ph2_edges, tr1_edges, tr2_edges, dout_edges = [], [], [], [], []
    level = 0
    for cycle in range(1, dc.CYCLES + 1):
        start = dc.cycle_start(cycle)
        for half in (0, 1):
            rise = start + half * PERIOD / 2 + gap
            fall = start + (half + 1) * PERIOD / 2
            (ph1_edges if half == 0 else ph2_edges).extend([rise, fall])
            end1 = fall if stall == (cycle, half) else rise + done1
            tr1_edges.extend([rise, end1])
            tr2_edges.extend([rise + done1 + 5e-9, rise + done2])
        bit = pattern[cycle - 1]
        if bit != level:
            dout_edges.append(start + 5e-9)
            level = bit
    return {
        "time": time,
        "v(dout)": square(time, dout_edges),
        "v(xdut.ph1)": square(time, ph1_edges),
        "v(xdut.ph2)": square(time, ph2_edges),
        "v(xdut.tr1)": square(time, tr1_edges),
        "v(xdut.tr2)": square(time, tr2_edges),
        "v(xdut.vo1)": 0.9 + 0.3 * np.sin(2 * np.pi * time / (7 * PERIOD)),
        "v(xdut.vo2)": np.full_like(time, 1.1),
        "i(vsup)": np.full_like(time, -2e-6),
        "v(vcm)": np.full_like(time, 0.9),
        "i(vvcm)": np.full_like(time, -0.2e-6),
        "v(vrefp)": np.full_like(time, 1.35),
        "i(vrfp)": np.full_like(time, -0.1e-6),
        "v(vrefn)": np.full_like(time, 0.45),
        "i(vrfn)": np.full_like(time, 0.3e-6),
    }


def pattern_with_ones(ones_in_window):
    pattern = [0] * dc.CYCLES
    first, last = dc.MEASURED
    for index in range(ones_in_window):
        pattern[first - 1 + index * (last - first + 1) // ones_in_window] = 1
    return pattern


def test_density_known_answer():
    table = synthetic(pattern_with_ones(96), 5e-6, 15e-6)
    result = dc.figures(table, VDD)
    assert result["density"] == pytest.approx(0.75, abs=1e-9)


def test_density_sees_a_different_count():
    table = synthetic(pattern_with_ones(48), 5e-6, 15e-6)
    assert dc.figures(table, VDD)["density"] == pytest.approx(0.375, abs=1e-9)


def test_window_is_cycles_33_to_160():
    # a one in cycle 32 lies before the window, ones in cycles 33 and 160 inside it
    for inside, expected in (([33], 1), ([160], 1), ([32], 0), ([33, 160], 2)):
        pattern = [0] * dc.CYCLES
        for cycle in inside:
            pattern[cycle - 1] = 1
        table = synthetic(pattern, 5e-6, 15e-6)
        assert dc.figures(table, VDD)["density"] == pytest.approx(expected / 128, abs=1e-9)


def test_power_averages_a_stepping_current_over_the_window():
    table = synthetic(pattern_with_ones(64), 5e-6, 15e-6)
    time = table["time"]
    # 2 uA before the window, 3 uA in its first half and 5 uA in its second: 4 uA on average
    half = dc.cycle_start(97)
    table["i(vsup)"] = np.where(time < dc.cycle_start(33), -2e-6, np.where(time < half, -3e-6, -5e-6))
    assert dc.figures(table, VDD)["power_uw"] == pytest.approx(4e-6 * VDD * 1e6, rel=1e-4)


def test_reference_pin_powers_and_their_signs():
    result = dc.figures(synthetic(pattern_with_ones(64), 5e-6, 15e-6), VDD)
    assert result["vcm_power_uw"] == pytest.approx(0.18, rel=1e-6)
    assert result["vrefp_power_uw"] == pytest.approx(0.135, rel=1e-6)
    assert result["vrefn_power_uw"] == pytest.approx(-0.135, rel=1e-6)


def test_power_sign_and_scale():
    table = synthetic(pattern_with_ones(64), 5e-6, 15e-6)
    assert dc.figures(table, VDD)["power_uw"] == pytest.approx(3.6, rel=1e-6)


def test_done_times_measured_from_the_phase_edge():
    table = synthetic(pattern_with_ones(64), 4e-6, 12e-6)
    result = dc.figures(table, VDD)
    assert result["done1_us"] == pytest.approx(4.0, abs=0.05)
    assert result["done2_us"] == pytest.approx(12.0, abs=0.05)


def test_stalled_transfer_counts_the_whole_phase():
    table = synthetic(pattern_with_ones(64), 4e-6, 12e-6, stall=(50, 1))
    assert dc.figures(table, VDD)["done1_us"] == pytest.approx(PERIOD / 2 * 1e6 - 0.03, abs=0.05)


@pytest.mark.parametrize("order", [(3e-6, 7e-6), (7e-6, 3e-6)])
def test_latest_done_picks_the_worst_in_either_order(order):
    time = np.linspace(0, 100e-6, 100001)
    windows = [(10e-6, 40e-6), (50e-6, 90e-6)]
    transfer = square(time, [10e-6, 10e-6 + order[0], 50e-6, 50e-6 + order[1]])
    ends = transfer_ends(time, transfer, windows, VDD)
    assert dc.latest_done(ends, windows) == pytest.approx(7e-6, abs=1e-8)


def test_held_value_is_read_after_done_not_at_the_phase_end():
    time = np.linspace(0, 100e-6, 100001)
    windows = [(10e-6, 40e-6), (50e-6, 90e-6)]
    transfer = square(time, [10e-6, 13e-6, 50e-6, 56e-6])
    ends = transfer_ends(time, transfer, windows, VDD)
    # the output is disturbed 1 us after each transfer ends; the held value comes before that
    output = np.where((time > 14e-6) & (time < 40e-6), 0.2, np.where(time > 57e-6, 1.7, 1.0))
    output[(time > 13e-6) & (time <= 14e-6)] = 0.5
    output[(time > 56e-6) & (time <= 57e-6)] = 1.4
    assert list(held_after_transfer(time, output, windows, ends)) == pytest.approx([0.5, 1.4])


def test_crossings_direction():
    time = np.linspace(0, 10, 11)
    value = np.array([0, 0, 2, 2, 0, 0, 2, 2, 0, 0, 0], dtype=float)
    assert list(crossings(time, value, 1, rising=True)) == [1.5, 5.5]
    assert list(crossings(time, value, 1, rising=False)) == [3.5, 7.5]


def test_mean_over_window():
    time = np.linspace(0, 10, 101)
    assert mean_over(time, time, 2, 4) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        mean_over(time, time, 5, 12)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_table(tmp_path / "dc.txt", dc.COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("time v(dout)\n0 1.8\n1e-6 nonsense\n")
    with pytest.raises(ValueError):
        read_table(path, ["v(dout)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("time v(dout)\n0 1.8\n1e-6 0\n")
    with pytest.raises(ValueError):
        read_table(path, ["v(dout)", "i(vsup)"])


def test_short_record_fails():
    table = synthetic(pattern_with_ones(64), 5e-6, 15e-6)
    cut = table["time"] < dc.cycle_start(100)
    short = {name: column[cut] for name, column in table.items()}
    with pytest.raises(ValueError):
        dc.figures(short, VDD)


def test_run_cost_known_answer():
    log = "Accepted timepoints = 324000\nRejected timepoints = 100\nTransient analysis time = 1620\n"
    cost = dc.run_cost(log, 162)
    assert cost["points_per_cycle"] == pytest.approx(2000)
    assert cost["ms_per_point"] == pytest.approx(5.0)


def test_run_cost_needs_both_lines():
    with pytest.raises(ValueError):
        dc.run_cost("Accepted timepoints = 324000\n", 162)
    with pytest.raises(ValueError):
        dc.run_cost("Transient analysis time = 1620\n", 162)


def test_run_header_comes_from_the_run_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    (tmp_path / "run.sp").write_text("* run at ss\n.option seed=3\n.param vdd=1.71\n.include cells.spice\nxdut a b c\n")
    header = dc.run_header(tmp_path, tmp_path / "model")
    assert header.read_text() == ".option seed=3\n.param vdd=1.71\n"
    (tmp_path / "run.sp").write_text("* run at ss\n.param vdd=1.71\n")
    with pytest.raises(ValueError):
        dc.run_header(tmp_path, tmp_path / "other")


def post_folder(tmp_path, monkeypatch, seed):
    """A dc run folder for the post script, its table the synthetic run with a density of 0.75."""
    (tmp_path / "run.log").write_text("Accepted timepoints = 324000\nTransient analysis time = 1620\n")
    (tmp_path / "run.sp").write_text("* dc at tt\nxdut a b inverter\n.subckt inverter a b\n"
                                     "xn b a 0 0 sky130_fd_pr__nfet_01v8\nxp b a 1 1 sky130_fd_pr__pfet_01v8\n.ends\n")
    monkeypatch.setattr(dc, "read_table", lambda path, names: synthetic(pattern_with_ones(96), 5e-6, 15e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_mismatch_sample_prints_no_model_figures(tmp_path, monkeypatch, capsys):
    post_folder(tmp_path, monkeypatch, "20001")

    def refused(*_):
        raise AssertionError("the model's block runs ran for a mismatch sample")

    monkeypatch.setattr(dc, "agreement", refused)
    dc.run(dc.main, "dc")
    out = capsys.readouterr().out
    figures = printed(out)
    assert figures["density"] == pytest.approx(0.75)
    assert figures["mosfets"] == 2
    assert not {"model_density", "density_error", "model_offset_mv"} & set(figures)
    assert "# no model comparison in mismatch sample 20001" in out


def test_corner_run_compares_the_model_over_the_window(tmp_path, monkeypatch, capsys):
    post_folder(tmp_path, monkeypatch, "")
    model_bits = np.array(pattern_with_ones(64))
    monkeypatch.setattr(dc.modelparams, "fit_model", lambda work, header, netlist, temp: (
        {"drift1_p": 0.0, "drift1_n": 0.0, "g1u_p": 0.25, "g1u_n": 0.25}, work / "model.params"))
    monkeypatch.setattr(dc.modelrun, "dc_bits", lambda work, parameters, offset, cycles: model_bits)
    monkeypatch.setattr(dc, "run_header", lambda folder, work: tmp_path / "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    dc.run(dc.main, "dc")
    out = capsys.readouterr().out
    figures = printed(out)
    assert figures["density"] == pytest.approx(0.75)
    assert figures["model_density"] == pytest.approx(0.5)
    assert figures["density_error"] == pytest.approx(0.25)
    assert "no model comparison" not in out


@pytest.mark.parametrize("seed", [None, "x", "0", "-3"])
def test_unread_seed_fails(tmp_path, monkeypatch, seed):
    post_folder(tmp_path, monkeypatch, seed)
    with pytest.raises(SystemExit) as stop:
        dc.run(dc.main, "dc")
    assert stop.value.code == 1


def test_seed_reading():
    assert dc.mismatch_seed("") is None
    assert dc.mismatch_seed(" 20003\n") == 20003
    with pytest.raises(ValueError):
        dc.mismatch_seed("three")
