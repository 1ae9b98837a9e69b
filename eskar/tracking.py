"""Input-dependent tracking delay of the sampler from held samples of rising and falling ramps."""

import numpy as np

MIN_LEVELS = 4
MIN_GAIN = 0.05


def read_record(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as problem:
        raise ValueError(f"cannot read {path}: {problem}") from problem

    if not header or header[0] != "time":
        raise ValueError(f"{path}: no header with a time column")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: columns {missing} missing from {header}")
    if len(rows) < 10:
        raise ValueError(f"{path}: only {len(rows)} rows")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: a row does not have {len(header)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as problem:
        raise ValueError(f"{path}: {problem}") from problem
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")

    record = {"time": data[:, 0]}
    for name in names:
        record[name] = data[:, header.index(name)]
    return record


def falling_edges(time, wave, threshold):
    """Instants at which a wave falls through a threshold, interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    above = wave > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = wave[index], wave[index + 1]
    fraction = (before - threshold) / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def values_at(time, wave, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("an instant lies outside the record")
    return np.interp(instants, time, wave)


def level_delays(levels, slopes, held, lags):
    """Tracking delay at each level, one rising and one falling window a level.

    Each window ramps the differential input through its level at its crossing instant.
    lags are the sampling edges less the crossing instants. The held value is taken as
    g times the input at the edge less the delay, plus an offset, with g from a line
    through the pair means. Returns the levels in ascending order, their delays and g.
    """
    levels, slopes, held, lags = (np.asarray(values, dtype=float) for values in (levels, slopes, held, lags))
    if levels.ndim != 1 or not levels.shape == slopes.shape == held.shape == lags.shape:
        raise ValueError("levels, slopes, held values and lags must be four lists of equal length")
    if not all(np.all(np.isfinite(values)) for values in (levels, slopes, held, lags)):
        raise ValueError("levels, slopes, held values and lags must be finite numbers")

    # one rising and one falling window at every level
    distinct = np.unique(levels)
    if distinct.size < MIN_LEVELS:
        raise ValueError(f"need at least {MIN_LEVELS} levels, got {distinct.size}")
    rising, falling = [], []
    for level in distinct:
        windows = np.nonzero(levels == level)[0]
        up = windows[slopes[windows] > 0]
        down = windows[slopes[windows] < 0]
        if windows.size != 2 or up.size != 1 or down.size != 1:
            raise ValueError(f"level {level:+.4f} V needs one rising and one falling window")
        rising.append(up[0])
        falling.append(down[0])
    rising, falling = np.array(rising), np.array(falling)
    slope = slopes[rising]
    if not np.allclose(-slopes[falling], slope, rtol=1e-6, atol=0):
        raise ValueError("the falling slopes must be the rising ones with their sign changed")

    # gain from the pair means, each at the input that the pair sampled on average
    mean = (held[rising] + held[falling]) / 2
    centre = distinct + slope * (lags[rising] - lags[falling]) / 2
    gain, _ = np.polyfit(centre, mean, 1)
    if abs(gain) < MIN_GAIN:
        raise ValueError("the held values do not follow the level")

    difference = held[rising] - held[falling]
    delays = (lags[rising] + lags[falling]) / 2 - difference / (2 * slope * gain)
    return distinct, delays, float(gain)


def fit_delay(levels, delays):
    """Least-squares coefficients d0, d1, d2 of tau(x) = d0 + d1 x + d2 x^2."""
    levels = np.asarray(levels, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if levels.ndim != 1 or levels.shape != delays.shape:
        raise ValueError("levels and delays must be two lists of equal length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(delays))):
        raise ValueError("levels and delays must be finite numbers")
    if np.unique(levels).size < 3:
        raise ValueError("need at least 3 distinct levels for a quadratic")
    d2, d1, d0 = np.polyfit(levels, delays, 2)
    return float(d0), float(d1), float(d2)


def spread(delays):
    """Largest change of the delay over the levels."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("need at least two finite delays")
    return float(delays.max() - delays.min())
