import pytest


def test_a_femtofarad_off_by_two_is_not_approximately_equal():
    assert 2e-15 != pytest.approx(1e-15, rel=0.01)
    assert 1e-15 != pytest.approx(2e-15, rel=0.01)
    assert 166e-15 != pytest.approx(207.5e-15, rel=0.01)


def test_just_inside_and_just_past_a_relative_tolerance():
    assert 100.9e-15 == pytest.approx(100e-15, rel=0.01)
    assert 101.1e-15 != pytest.approx(100e-15, rel=0.01)
