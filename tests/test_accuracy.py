import numpy as np
import pytest

from measure import accuracy
from measure.cycles import PERIOD, cycle_start

VDD = 1.8
GAP = 30e-9
DONE = (3e-6, 6e-6)
THRESHOLD = 0.82


def square(time, edges):
    """0/VDD waveform that toggles at each edge time, with 1 ns ramps."""
    value = np.zeros_like(time)
    level = False
    for edge in edges:
        level = not level
        after = time >= edge + 1e-9
        value[after] = VDD if level else 0.0
        ramp = (time > edge) & (time < edge + 1e-9)
        fraction = (time[ramp] - edge) / 1e-9
        value[ramp] = VDD * (fraction if level else 1 - fraction)
    return value


def synthetic(ends1, ends2):
    """Twelve cycles: each transfer ends at its done time with the island ends[k] from the threshold.

    Before done the island sits 0.2 V above the threshold, and the threshold itself steps up by
    0.1 V 5 ns after each done (a hold closing), so a read on the wrong side of either edge shows.
    """
    time = np.arange(0, accuracy.CYCLES * PERIOD + 2e-6, 5e-9)
    ph1, ph2, tr1, tr2 = [], [], [], []
    vx = {"1": np.full_like(time, THRESHOLD + 0.2), "2": np.full_like(time, THRESHOLD + 0.2)}
    vt = {"1": np.full_like(time, THRESHOLD), "2": np.full_like(time, THRESHOLD)}
    index = 0
    for cycle in range(-1, accuracy.CYCLES - 1):
        for half in (0, 1):
            rise = cycle_start(cycle) + half * PERIOD / 2 + GAP
            fall = cycle_start(cycle) + (half + 1) * PERIOD / 2
            if rise < 0:
                continue
            (ph1 if half == 0 else ph2).extend([rise, fall])
            judged = accuracy.JUDGED[0] <= cycle <= accuracy.JUDGED[1]
            for stage, edges, done in (("1", tr1, DONE[0]), ("2", tr2, DONE[1])):
                end = rise + done
                edges.extend([rise, end])
                ends = ends1 if stage == "1" else ends2
                value = ends[index] if judged else -0.05
                inside = (time >= end) & (time < fall)
                vx[stage][inside] = THRESHOLD + value
                vx[stage][(time >= fall) & (time < fall + GAP)] = THRESHOLD + 0.2
                vt[stage][(time >= end + 5e-9) & (time < fall)] = THRESHOLD + 0.1
            if judged:
                index += 1
    return {
        "time": time,
        "v(xdut.ph1)": square(time, ph1),
        "v(xdut.ph2)": square(time, ph2),
        "v(xdut.tr1)": square(time, tr1),
        "v(xdut.tr2)": square(time, tr2),
        "v(xdut.vo1)": np.full_like(time, 0.9),
        "v(xdut.vo2)": np.full_like(time, 1.0),
        "v(xdut.xint1.vx1)": vx["1"],
        "v(xdut.xint1.vt1)": vt["1"],
        "v(xdut.xint2.vx2)": vx["2"],
        "v(xdut.xint2.vt2)": vt["2"],
    }


COUNT = 2 * (accuracy.JUDGED[1] - accuracy.JUDGED[0] + 1)
ENDS1 = -0.060 + 1e-4 * np.arange(COUNT)
ENDS2 = -0.045 - 2e-4 * np.arange(COUNT)


@pytest.fixture(scope="module")
def reference():
    return synthetic(ENDS1, ENDS2)


def test_reads_every_transfer_end_in_order(reference):
    result = accuracy.transfers(reference, VDD)
    assert len(result["1"][0]) == COUNT
    np.testing.assert_allclose(result["1"][0], ENDS1, atol=1e-9)
    np.testing.assert_allclose(result["2"][0], ENDS2, atol=1e-9)


def test_agreement_passes_just_inside_the_limits(reference):
    shifted1 = ENDS1.copy()
    shifted1[7] += 3.5e-3
    shifted2 = ENDS2.copy()
    shifted2[12] -= 8.5e-3
    figures, passed = accuracy.compare(synthetic(shifted1, shifted2), reference, VDD)
    assert passed
    assert figures["difference1_mv"] == pytest.approx(3.5, abs=1e-3)
    assert figures["difference2_mv"] == pytest.approx(8.5, abs=1e-3)
    assert figures["reference1_min_mv"] == pytest.approx(-60.0, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_transfer_outside_fails_in_either_direction(reference, sign):
    shifted = ENDS1.copy()
    shifted[3] += sign * 4.5e-3
    shifted[15] -= sign * 1e-3
    figures, passed = accuracy.compare(synthetic(shifted, ENDS2), reference, VDD)
    assert not passed
    assert figures["difference1_mv"] == pytest.approx(4.5, abs=1e-3)

    figures, passed = accuracy.compare(reference, synthetic(shifted, ENDS2), VDD)
    assert not passed
    assert figures["difference1_mv"] == pytest.approx(4.5, abs=1e-3)


def test_second_integrator_is_judged_too(reference):
    shifted = ENDS2.copy()
    shifted[0] += 10e-3
    _, passed = accuracy.compare(synthetic(ENDS1, shifted), reference, VDD)
    assert not passed


def test_missing_phases_fail(reference):
    short = {name: values[: len(values) // 2] for name, values in reference.items()}
    with pytest.raises(ValueError):
        accuracy.transfers(short, VDD)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        accuracy.verdict(str(tmp_path / "run"), str(tmp_path / "reference"))
    for folder in ("run", "reference"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "accuracy.txt").write_text("time v(xdut.ph1)\n0 0\n1e-9 x\n")
    with pytest.raises(ValueError):
        accuracy.verdict(str(tmp_path / "run"), str(tmp_path / "reference"))
