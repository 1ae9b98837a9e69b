"""Expected calibration codes from residues measured at the top plates."""

import numpy as np

LSB_WEIGHTS = np.array([16, 8, 4, 2, 1])


def half_lsb_volts(lsb_steps):
    """Mean half-LSB step from the LSB segment's own steps.

    lsb_steps holds one row per quantization, the differential top-plate steps
    of L5 to L1 in volts. Their magnitudes add up to 31 half-LSB a row.
    """
    steps = np.abs(np.asarray(lsb_steps, dtype=float))
    if steps.ndim != 2 or steps.shape[1] != 5 or steps.shape[0] == 0:
        raise ValueError("lsb_steps must have rows of five steps (L5 to L1)")
    if not np.all(np.isfinite(steps)):
        raise ValueError("lsb_steps must be finite")
    per_unit = steps / LSB_WEIGHTS
    if np.any(per_unit.max(axis=1) > 2 * per_unit.min(axis=1)):
        raise ValueError("LSB steps are not binary weighted: a capacitor did not switch")
    return float(steps.sum() / (LSB_WEIGHTS.sum() * steps.shape[0]))


def expected_dmis(residue_plus, residue_minus, half_lsb):
    """D_mis in half-LSB codes from the two polarities' residues in volts."""
    if not half_lsb > 0:
        raise ValueError("half-LSB step must be positive")
    return (float(residue_plus) - float(residue_minus)) / (2 * half_lsb)


def worst_code_error(measured, expected):
    """Worst |measured - expected| over the capacitors that both name."""
    if set(measured) != set(expected) or not measured:
        raise ValueError(f"capacitors differ: {sorted(measured)} against {sorted(expected)}")
    return max(abs(float(measured[name]) - float(expected[name])) for name in measured)


CORRECTED_BITS = (9, 8, 7, 6)   # raw bits of M5, M4, M3 and M2


def correction(raw, d_cal):
    """The controller's correction of a raw code, in 1/32 LSB.

    d_cal holds D_cal of M5 to M2 in half-LSB codes with four fractional bits,
    added for a bit decided 1 and subtracted for a bit decided 0.
    """
    steps = [int(round(16 * value)) for value in d_cal]
    if len(steps) != len(CORRECTED_BITS):
        raise ValueError("d_cal must hold four values, M5 to M2")
    return sum(step if raw >> bit & 1 else -step for bit, step in zip(CORRECTED_BITS, steps))


def corrected_code(raw, d_cal):
    """The output code of a raw code, rounded once and saturated as the controller does."""
    base = (raw & ~1) + ((correction(raw, d_cal) + 16) >> 5)
    return min(max(base + (raw & 1), 0), 1023)


def missing_code_gap(d_cal, code):
    """The raw transition that skips an output code, and the gap of the correction there.

    Returns (raw code below the transition, highest raw bit that flips, gap in LSB)
    or None when no transition of the corrected transfer skips the code.
    """
    for raw in range(1023):
        low, high = corrected_code(raw, d_cal), corrected_code(raw + 1, d_cal)
        if low < code < high:
            bit = (raw ^ (raw + 1)).bit_length() - 1
            gap = (correction(raw + 1, d_cal) - correction(raw, d_cal)) / 32
            return raw, bit, gap
    return None
