import subprocess
import sys

import numpy as np
import pytest

from eskar.linefit import LSB, code_error_lsb, ideal_codes

INPUTS = np.array([-0.55, -0.41, -0.24, -0.07, 0.05, 0.21, 0.38, 0.56])


def line_codes(gain=1.0, offset=0.0):
    return np.round(gain * (ideal_codes(INPUTS) - 511.5) + 511.5 + offset)


def test_ideal_conversions_within_rounding():
    assert code_error_lsb(INPUTS, line_codes()) <= 0.5


def test_offset_and_gain_are_removed():
    assert code_error_lsb(INPUTS, line_codes(gain=1.05, offset=7)) <= 0.6


def test_single_code_error_is_found():
    steps = np.arange(-400, 401, 80)
    volts = steps * LSB
    codes = steps + 512.0
    codes[4] += 4
    # least squares spreads the outlier over the line: 4 * (1 - 1/11 - x4^2 / sum x^2)
    centred = volts - volts.mean()
    leverage = 1 / volts.size + centred[4] ** 2 / np.sum(centred**2)
    expected = 4 * (1 - leverage)
    assert code_error_lsb(volts, codes) == pytest.approx(expected, abs=0.02)


def test_half_gain_is_judged_on_the_ideal_line():
    codes = line_codes(gain=0.5)
    assert code_error_lsb(INPUTS, codes) > 200


def test_swapped_sign_fails():
    codes = 1023 - line_codes()
    assert code_error_lsb(INPUTS, codes) > 400


@pytest.mark.parametrize("first, second", [(3, -1), (-1, 3)])
def test_unequal_extremes_in_both_orders(first, second):
    steps = np.arange(-400, 401, 4)
    volts = steps * LSB
    codes = steps + 512.0
    codes[50] += first
    codes[150] += second
    assert code_error_lsb(volts, codes) == pytest.approx(3, abs=0.05)


@pytest.mark.parametrize(
    "volts, codes",
    [
        ([], []),
        ([0.1, 0.2], [600, 700]),
        ([0.1, 0.2, 0.3], [600, 700]),
        ([0.1, 0.2, float("nan")], [600, 700, 800]),
        ([0.1, 0.2, 0.3], [600, 700, 1024]),
        ([0.1, 0.2, 0.3], [600.5, 700, 800]),
        ([0.1, 0.1, 0.1], [600, 600, 600]),
    ],
)
def test_bad_records_fail(volts, codes):
    with pytest.raises(ValueError):
        code_error_lsb(volts, codes)


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "eskar.linefit", str(path)], capture_output=True, text=True)


def test_cli_prints_the_figure(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_text("".join(f"{v} {int(c)}\n" for v, c in zip(INPUTS, line_codes())))
    result = run_cli(record)
    assert result.returncode == 0
    assert result.stdout.startswith("code_error_lsb = ")


@pytest.mark.parametrize("content", ["", "0.1 600\n0.2\n0.3 800\n", "0.1 600\n0.2 seven\n0.3 800\n"])
def test_cli_fails_on_truncated_or_garbled_records(tmp_path, content):
    record = tmp_path / "codes.txt"
    record.write_text(content)
    result = run_cli(record)
    assert result.returncode != 0
    assert "linefit:" in result.stderr


def test_cli_fails_on_a_missing_record(tmp_path):
    result = run_cli(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "linefit:" in result.stderr
