"""SNDR, ENOB and SFDR of a coherent sine record, DNL and INL of a code-density ramp."""

import math
import sys

import numpy as np

BITS = 10
MINIMUM_SAMPLES = 256
MINIMUM_HITS = 8
LEAKAGE_ABOVE_MEDIAN = 10
LEAKAGE_SHARE = 0.05
DBFS_FLOOR = -300.0


def parse_code(text, where, bits):
    fields = text.split()
    if len(fields) != 1:
        raise ValueError(f"{where}: expected one code, got {text!r}")
    try:
        value = float(fields[0])
    except ValueError:
        raise ValueError(f"{where}: not a number: {text!r}") from None
    if not value.is_integer() or not 0 <= value <= 2**bits - 1:
        raise ValueError(f"{where}: {text!r} is not a code from 0 to {2**bits - 1}")
    return int(value)


def read_codes(path, bits=BITS):
    codes = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                text = line.strip()
                if not text or text.startswith("#"):
                    continue
                codes.append(parse_code(text, f"{path}:{number}", bits))
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file of codes") from None
    if not codes:
        raise ValueError(f"{path}: no codes")
    return np.array(codes, dtype=np.int64)


def checked_codes(codes, bits):
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("codes must be numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"codes must be a non-empty list, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise ValueError("codes must be whole numbers")
    if values.min() < 0 or values.max() > 2**bits - 1:
        raise ValueError(f"codes must lie from 0 to {2**bits - 1}, got {values.min():g} to {values.max():g}")
    return values.astype(np.int64)


def worst(errors):
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), index


def sine(codes, bits=BITS):
    """Spectral figures of a coherent sine, with the spectrum in dBFS for plots."""
    values = checked_codes(codes, bits)
    count = values.size
    if count < MINIMUM_SAMPLES or count & (count - 1):
        raise ValueError(f"sine record of {count} samples: the length must be a power of two, at least {MINIMUM_SAMPLES}")

    # one-sided power a bin, in code squared
    power = np.abs(np.fft.rfft(values.astype(float))) ** 2 / count**2
    power[1:-1] *= 2
    full_scale = 2.0 ** (2 * bits - 3)
    spectrum_dbfs = 10 * np.log10(np.maximum(power / full_scale, 10 ** (DBFS_FLOOR / 10)))

    # signal and the rest
    signal_bin = int(np.argmax(power[1:])) + 1
    signal = power[signal_bin]
    if signal == 0:
        raise ValueError("sine record carries no signal")
    others = np.delete(power[1:], signal_bin - 1)
    noise = others.sum()
    if noise == 0:
        raise ValueError("sine record has no noise or distortion, so it cannot be a quantized sine")

    # A tone off the bin grid by d cycles puts about d^2 of its power in each adjacent bin and
    # pi^2/3 times that over the whole band. The record fails when that estimate both stands
    # clear of the noise floor and would take more than LEAKAGE_SHARE of the noise power.
    adjacent = min(power[index] for index in (signal_bin - 1, signal_bin + 1) if 1 <= index <= count // 2)
    if adjacent > LEAKAGE_ABOVE_MEDIAN * np.median(others) and np.pi**2 / 3 * adjacent > LEAKAGE_SHARE * noise:
        leakage_dbc = 10 * np.log10(adjacent / signal)
        raise ValueError(
            f"sine is not coherent: bins beside the signal bin {signal_bin} hold {leakage_dbc:.1f} dBc"
        )
    if math.gcd(signal_bin, count) != 1:
        raise ValueError(
            f"sine is not coherent: {signal_bin} cycles share a factor with the {count} samples"
        )

    sndr_db = 10 * np.log10(signal / noise)
    return {
        "sndr_db": float(sndr_db),
        "enob": float((sndr_db - 1.76) / 6.02),
        "sfdr_db": float(10 * np.log10(signal / others.max())),
        "signal_bin": signal_bin,
        "signal_dbfs": float(spectrum_dbfs[signal_bin]),
        "frequency": np.arange(count // 2 + 1),
        "spectrum_dbfs": spectrum_dbfs,
    }


def ramp(codes, bits=BITS):
    """DNL and INL in LSB of codes 1 to 2^bits - 2 from a ramp that overdrives both ends."""
    values = checked_codes(codes, bits)
    top = 2**bits - 1
    hits = np.bincount(values, minlength=top + 1)
    if hits[0] == 0 or hits[top] == 0:
        raise ValueError(
            f"ramp does not overdrive both ends: {hits[0]} hits at code 0 and {hits[top]} at code {top}"
        )
    mean_hits = hits[1:top].mean()
    if mean_hits < MINIMUM_HITS:
        raise ValueError(f"ramp has {mean_hits:.2f} hits a code, fewer than {MINIMUM_HITS}")

    # end-point line: the running sum returns to zero at the top code
    dnl = hits[1:top] / mean_hits - 1
    inl = np.cumsum(dnl)

    dnl_lsb, dnl_index = worst(dnl)
    inl_lsb, inl_index = worst(inl)
    return {
        "dnl_lsb": dnl_lsb,
        "dnl_code": dnl_index + 1,
        "inl_lsb": inl_lsb,
        "inl_code": inl_index + 1,
        "code": np.arange(1, top),
        "dnl": dnl,
        "inl": inl,
        "hits": hits,
        "mean_hits": float(mean_hits),
    }


MODES = {"sine": (sine, ("sndr_db", "enob", "sfdr_db")), "ramp": (ramp, ("dnl_lsb", "inl_lsb"))}


def measure_file(mode, path):
    codes = read_codes(path)
    try:
        return MODES[mode][0](codes)
    except ValueError as problem:
        raise ValueError(f"{path}: {problem}") from None


def main(argv):
    if len(argv) != 3 or argv[1] not in MODES:
        print("usage: python3 -m eskar.metrics sine|ramp FILE", file=sys.stderr)
        return 2
    try:
        result = measure_file(argv[1], argv[2])
    except (OSError, ValueError) as problem:
        print(f"metrics: {problem}", file=sys.stderr)
        return 1
    for name in MODES[argv[1]][1]:
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
