import pytest

from measure import modelrun


@pytest.fixture
def ideal(tmp_path):
    path = tmp_path / "ideal.params"
    path.write_text("")
    return path


def test_ideal_test_counts_land_on_their_marks(tmp_path, ideal):
    assert abs(modelrun.test_count(tmp_path / "zero", ideal, 0, 3 / 8, 5 / 8) - 512) <= 2
    assert abs(modelrun.test_count(tmp_path / "quarter", ideal, 1, 3 / 8, 5 / 8) - 640) <= 2


def test_a_tap_one_unit_off_moves_the_quarter_count(tmp_path, ideal):
    # 2:3:3 instead of 3:2:3 gives 0.3375 V, 64 counts above 640
    assert modelrun.test_count(tmp_path / "moved", ideal, 1, 2 / 8, 5 / 8) > 690


def test_dc_density_of_the_ideal_model(tmp_path, ideal):
    bits = modelrun.dc_bits(tmp_path, ideal, 0.45, 160)
    assert abs(bits[32:160].mean() - 0.75) <= 1 / 128
    assert abs(modelrun.dc_bits(tmp_path / "negative", ideal, -0.45, 160)[32:160].mean() - 0.25) <= 1 / 128


def test_a_broken_parameter_file_fails(tmp_path):
    path = tmp_path / "bad.params"
    path.write_text("g1u_p\n")
    with pytest.raises(ValueError):
        modelrun.dc_bits(tmp_path, path, 0.45, 160)
