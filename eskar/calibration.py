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
