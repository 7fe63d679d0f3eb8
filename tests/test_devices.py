from pathlib import Path

import pytest

from measure import devices

CASES = Path(__file__).resolve().parent / "cases"


def test_known_count():
    lines = devices.read_deck(CASES / "devices_top.sp")
    # two buffers of two inverters (8) and the flop-like cell (2)
    assert devices.count_mosfets(lines) == 10


def test_count_of_one_cell():
    lines = devices.read_deck(CASES / "devices_top.sp")
    assert devices.count_mosfets(lines, "buffer") == 4
    assert devices.count_mosfets(lines, "sky130_fd_sc_hd__dfrtp_1_like") == 2


def test_unknown_subcircuit_fails():
    with pytest.raises(ValueError):
        devices.count_mosfets(["x1 a b missing_cell"])


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "top.sp"
    deck.write_text("* top\n.include nowhere.spice\n")
    with pytest.raises(ValueError):
        devices.read_deck(deck)


def test_garbled_instance_fails():
    with pytest.raises(ValueError):
        devices.count_mosfets(["xlonely"])
