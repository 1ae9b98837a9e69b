import numpy as np
import pytest

from eskar.calibration import (
    corrected_code, correction, expected_dmis, half_lsb_volts, missing_code_gap, worst_code_error,
)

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


def test_corrected_transfer_without_correction_is_the_raw_code():
    assert [corrected_code(raw, [0, 0, 0, 0]) for raw in (0, 1, 511, 512, 1023)] == [0, 1, 511, 512, 1023]


def test_correction_sign_follows_the_bit():
    # m5 decided 1 adds its d_cal, the three others decided 0 subtract theirs
    assert correction(512, [1.0, 0.5, 0.25, 0.125]) == 16 - 8 - 4 - 2
    assert correction(511, [1.0, 0.5, 0.25, 0.125]) == -16 + 8 + 4 + 2


def test_a_gap_at_the_m5_transition_skips_a_code():
    # every corrected bit flips there, so the correction moves from -16 to +16 in 1/32 LSB
    d_cal = [0.75, 0, 0, -0.25]
    below, above = corrected_code(511, d_cal), corrected_code(512, d_cal)
    assert above - below == 2
    raw, bit, gap = missing_code_gap(d_cal, below + 1)
    assert (raw, bit) == (511, 9)
    assert gap == pytest.approx(1.0)


def test_a_gap_at_the_m2_transition_is_found_at_its_own_bit():
    # m5's own correction moves the rounding so that both halves skip a code
    d_cal = [0.5, 0, 0, 0.75]
    skipped = [raw for raw in range(1023) if corrected_code(raw + 1, d_cal) - corrected_code(raw, d_cal) == 2]
    assert skipped
    raw, bit, gap = missing_code_gap(d_cal, corrected_code(skipped[0], d_cal) + 1)
    assert bit == 6
    assert gap == pytest.approx(0.75)


def test_no_missing_code_gives_none():
    assert missing_code_gap([0, 0, 0, 0], 300) is None
    with pytest.raises(ValueError):
        correction(5, [0.5, 0.5])
