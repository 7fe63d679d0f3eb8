import re
from pathlib import Path

import pytest

from measure import divider

CASES = Path(__file__).resolve().parent / "cases"
RUN = (CASES / "divider_run.log").read_text()


def replace_sample(text, name, value):
    line = re.compile(rf"^sample {name} = .*$", re.M)
    assert len(line.findall(text)) == 1
    return line.sub(f"sample {name} = {value}", text)


def test_known_run():
    # by hand: 1.01125 - 0.78875 V over 1.3475 - 0.4525 V, string 0.8935 V at 2.5 uA
    result = divider.figures(divider.parse_samples(RUN))
    assert result["quarter_diff_mv"] == pytest.approx(222.5, rel=1e-9)
    assert result["quarter_cm_v"] == pytest.approx(0.9, rel=1e-9)
    assert result["quarter_ratio"] == pytest.approx(0.248603352, rel=1e-6)
    assert result["ratio_error_pct"] == pytest.approx(-0.558659, rel=1e-5)
    assert result["quarter_error_counts"] == pytest.approx(-0.715084, rel=1e-5)
    assert result["zero_diff_mv"] == pytest.approx(0.04, rel=1e-6)
    assert result["zero_error_counts"] == pytest.approx(0.0228827, rel=1e-5)
    assert result["end_switch_pct"] == pytest.approx(0.167879, rel=1e-5)
    assert result["switch_top_ohm"] == pytest.approx(400.0, rel=1e-6)
    assert result["switch_bottom_ohm"] == pytest.approx(200.0, rel=1e-6)
    assert result["string_kohm"] == pytest.approx(357.4, rel=1e-6)
    assert result["zero_settle_uv"] == pytest.approx(20.0, rel=1e-6)
    assert result["quarter_settle_uv"] == pytest.approx(10.0, rel=1e-6)


def test_swapped_taps_give_a_negative_ratio():
    text = replace_sample(RUN, "c1_p_quarter", "7.8875e-01")
    text = replace_sample(text, "c1_n_quarter", "1.01125e+00")
    text = replace_sample(text, "source_p_quarter", "7.8875e-01")
    text = replace_sample(text, "source_n_quarter", "1.01126e+00")
    result = divider.figures(divider.parse_samples(text))
    assert result["quarter_ratio"] == pytest.approx(-0.248603352, rel=1e-6)


def test_timepoints_from_rusage():
    assert divider.run_cost(RUN, 2)["points_per_cycle"] == 4230


@pytest.mark.parametrize("name", ["c1_p_quarter", "refn_n_zero", "source_n_quarter"])
def test_missing_sample_raises(name):
    text = re.sub(rf"^sample {name} = .*\n", "", RUN, flags=re.M)
    with pytest.raises(divider.DividerError, match=name):
        divider.parse_samples(text)


@pytest.mark.parametrize("value", ["", "1.0.1", "nan", "inf", "9.0e-01 at=1u"])
def test_garbled_sample_raises(value):
    with pytest.raises(divider.DividerError):
        divider.parse_samples(replace_sample(RUN, "c1_n_quarter", value))


def test_failed_measure_raises():
    # a failed measure prints its report and leaves the print with nothing
    text = RUN.replace("sample c1_n_zero = 8.9998000000e-01",
                       " meas tran c1_n_zero find v(c1b) at=38.9925u failed!\n\nsample c1_n_zero = ")
    with pytest.raises(divider.DividerError, match="failed"):
        divider.parse_samples(text)


def test_ngspice_error_raises():
    text = "Error: no such vector as v(xdut.thi).\n" + RUN
    with pytest.raises(divider.DividerError, match="no such vector"):
        divider.parse_samples(text)


def test_sample_printed_twice_raises():
    with pytest.raises(divider.DividerError, match="twice"):
        divider.parse_samples(RUN + "sample c1_p_zero = 9.0e-01\n")


def test_reversed_references_raise():
    text = RUN
    for mode in ("zero", "quarter"):
        for branch in "pn":
            text = replace_sample(text, f"refp_{branch}_{mode}", "4.525e-01")
            text = replace_sample(text, f"refn_{branch}_{mode}", "1.3475e+00")
    with pytest.raises(divider.DividerError, match="reversed"):
        divider.figures(divider.parse_samples(text))


def test_deck_measures_every_sample_once():
    deck = divider.deck_text("header.spice", "cells.spice")
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    assert "testmux.spice" not in deck
    names = re.findall(r"^meas tran (\w+) ", deck, re.M)
    assert len(names) == len(set(names)) == 24
    assert sorted(names) == sorted(re.findall(r"^print (\w+)$", deck, re.M))


def seconds(text):
    return float(text.removesuffix("u").removesuffix("n")) * (1e-6 if text.endswith("u") else 1e-9)


@pytest.mark.parametrize("mode", ["zero", "quarter"])
@pytest.mark.parametrize("branch", ["p", "n"])
def test_samples_fall_inside_their_input_windows(mode, branch):
    deck = divider.deck_text("header.spice", "cells.spice")
    control = re.search(rf"^vin{branch}_on in{branch}_on 0 pulse\(0 \{{vdd\}} (\S+) (\S+) (\S+) (\S+) (\S+)\)$",
                        deck, re.M)
    start, rise, fall, width, period = (seconds(field) for field in control.groups())
    at = divider.sample_time(mode, branch) % period
    assert start + rise + 20e-9 < at < start + rise + width
    # inn in the first half of each cycle, inp in the second, quarter scale from the second cycle
    assert (at > period / 2) == (branch == "p")
    select = float(re.search(r"pwl\(0 0 (\S+)u ", deck).group(1)) * 1e-6
    assert (divider.sample_time(mode, branch) > select) == (mode == "quarter")


def test_simulator_failure_raises(tmp_path):
    with pytest.raises(divider.DividerError, match="exited with code"):
        divider.run_divider(tmp_path, "header.spice", "cells.spice", simulator="false")
    assert (tmp_path / divider.DECK_NAME).is_file()


def test_missing_simulator_raises(tmp_path):
    with pytest.raises(divider.DividerError, match="did not start"):
        divider.run_divider(tmp_path, "header.spice", "cells.spice", simulator=str(tmp_path / "no-ngspice"))
