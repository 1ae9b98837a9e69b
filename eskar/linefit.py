"""Worst code error of a set of DC conversions after an offset and gain fit."""

import sys

import numpy as np

BITS = 10
FULL_SCALE = 1.2
LSB = FULL_SCALE / 2**BITS
GAIN_TOLERANCE = 0.10


def ideal_codes(volts):
    return np.asarray(volts, dtype=float) / LSB + 2 ** (BITS - 1) - 0.5


def code_error_lsb(volts, codes):
    volts = np.asarray(volts, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if volts.ndim != 1 or volts.shape != codes.shape:
        raise ValueError("inputs and codes must be two lists of equal length")
    if volts.size < 3:
        raise ValueError(f"need at least 3 conversions, got {volts.size}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(codes))):
        raise ValueError("inputs and codes must be finite numbers")
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > 2**BITS - 1:
        raise ValueError("codes must be whole numbers from 0 to 1023")
    if np.ptp(volts) == 0:
        raise ValueError("inputs must not all be equal")

    slope, intercept = np.polyfit(volts, codes, 1)

    # far off gain: the fit would hide a broken converter, so use the ideal line
    if abs(slope * LSB - 1) > GAIN_TOLERANCE:
        errors = codes - ideal_codes(volts)
    else:
        errors = codes - (slope * volts + intercept)
    return float(np.max(np.abs(errors)))


def read_pairs(path):
    volts, codes = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'volts code', got {line.strip()!r}")
            volts.append(float(fields[0]))
            codes.append(float(fields[1]))
    return volts, codes


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m eskar.linefit FILE", file=sys.stderr)
        return 2
    try:
        volts, codes = read_pairs(argv[1])
        error = code_error_lsb(volts, codes)
    except (OSError, ValueError) as problem:
        print(f"linefit: {problem}", file=sys.stderr)
        return 1
    print(f"code_error_lsb = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
