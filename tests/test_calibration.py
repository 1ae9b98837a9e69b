import numpy as np
import pytest

from eskar.calibration import expected_dmis, half_lsb_volts, worst_code_error

HALF_LSB = 0.6 / 1024


def test_half_lsb_from_binary_steps():
    steps = [[16 * HALF_LSB, -8 * HALF_LSB, 4 * HALF_LSB, -2 * HALF_LSB, HALF_LSB]] * 3
    assert half_lsb_volts(steps) == pytest.approx(HALF_LSB)


def test_a_stuck_lsb_capacitor_fails():
    with pytest.raises(ValueError):
        half_lsb_volts([[16 * HALF_LSB, 0.0, 4 * HALF_LSB, 2 * HALF_LSB, HALF_LSB]])


@pytest.mark.parametrize("steps", [[], [[1, 2, 3]], [[np.nan, 1, 1, 1, 1]]])
def test_garbled_steps_fail(steps):
    with pytest.raises(ValueError):
        half_lsb_volts(steps)


def test_dmis_known_answer_and_offset_cancels():
    offset = 3.3 * HALF_LSB
    residue = 5.0 * HALF_LSB
    assert expected_dmis(residue + offset, -residue + offset, HALF_LSB) == pytest.approx(5.0)


def test_dmis_sign_follows_the_polarities():
    assert expected_dmis(-2 * HALF_LSB, 2 * HALF_LSB, HALF_LSB) == pytest.approx(-2.0)


def test_dmis_needs_a_step():
    with pytest.raises(ValueError):
        expected_dmis(0.001, 0.0, 0.0)


@pytest.mark.parametrize("first, second", [(0.2, -1.4), (-1.4, 0.2)])
def test_worst_error_in_both_orders(first, second):
    measured = {"m5": 3.0 + first, "m4": -1.0 + second}
    expected = {"m5": 3.0, "m4": -1.0}
    assert worst_code_error(measured, expected) == pytest.approx(1.4)


def test_worst_error_needs_the_same_capacitors():
    with pytest.raises(ValueError):
        worst_code_error({"m5": 1.0}, {"m5": 1.0, "m4": 0.0})
    with pytest.raises(ValueError):
        worst_code_error({}, {})
