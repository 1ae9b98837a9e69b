"""Sampler delay bench: the tracking delay tau(x) that the real-number model applies at each input level."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eskar.blockrun import BlockRunError, signoff_run, simulate, write_deck  # noqa: E402
from eskar.tracking import falling_edges, fit_delay, level_delays, read_record, spread, values_at  # noqa: E402

TEMPLATE = ROOT / "benches" / "model_sampler.sp"

# differential levels in the order of the run, each once rising and once falling
LEVELS = (0.55, -0.2, -0.55, 0.2)

# The drawn booster settles within 15 cycles at slow (startup). From edge 16 on, three warm-up pairs of
# windows at the first level leave a drift of a few ps at most, which the repeat check reads; after two
# pairs a repeated window still moved by 11 ps at slow.
FIRST_EDGE = 16
# A window is a tracking cycle, a hold cycle and four idle cycles, so that the booster stays near its
# level in conversion. With a tracking cycle in every other cycle the drawn booster fell to 1.38 V at
# slow, the bootstrap charged too little and the held samples lost up to half the input. In four-cycle
# windows the delay still changed by 110 to 120 ps over the levels at slow, against 90 ps in six.
WINDOW_CYCLES = 6
WARM_UP = 6
START = 25e-9

# the model's input: -0.5 dBFS at 2003/4096 of the sample rate, twelve clock cycles a sample
INPUT_DBFS = -0.5
INPUT_BINS = 2003 / 4096
CYCLES_PER_SAMPLE = 12

# The ramps cross their levels near the instant at which the top plates let go, 15 to 61 ps after the
# control edge over the corners, so that the two windows of a level hold nearly the same value and the
# gain scarcely enters. The pair means bend by up to 30% over the levels at fast, while the gain for a
# small change of the sample varies by less than 10%, so one gain from a line serves every level. The
# lead sits near the fast end of that range because the line's gain is furthest off at fast.
LEAD = 20e-12

# the ramp starts a quarter cycle before tracking and runs a quarter cycle into the hold cycle
RAMP_BEFORE = 1.25
RAMP_AFTER = 0.25
READ_BEFORE_TRACK = 0.5e-9
INPUT_TOLERANCE = 2e-3
REPEAT_LIMIT = 5e-12


def input_slope(run):
    amplitude = (run["vrefp"] - run["vrefn"]) * 10 ** (INPUT_DBFS / 20)
    frequency = INPUT_BINS * run["fclk"] / CYCLES_PER_SAMPLE
    return 2 * math.pi * frequency * amplitude


# Tracking every sixth cycle still holds the booster a little below its level in conversion, so the top
# plates let go a little earlier than in 12-cycle frames. The change of the delay with level is what the model
# takes from this bench.
def schedule(run):
    """Level, slope and crossing instant of every window, the warm-up windows first."""
    slope = input_slope(run)
    windows = [(LEVELS[0], slope), (LEVELS[0], -slope)] * (WARM_UP // 2)
    for level in LEVELS:
        windows += [(level, slope), (level, -slope)]
    period = 1 / run["fclk"]
    return [
        (level, window_slope, START + (FIRST_EDGE + WINDOW_CYCLES * index + 1) * period + run["tctrl"] + LEAD)
        for index, (level, window_slope) in enumerate(windows)
    ]


def input_points(run, windows, side):
    period = 1 / run["fclk"]
    points = []
    for level, slope, crossing in windows:
        for offset in (-RAMP_BEFORE * period, RAMP_AFTER * period):
            points.append((crossing + offset, level + slope * offset))
    points.insert(0, (0.0, points[0][1]))
    lines = [f"+ {time:.12e} {run['vcm'] + side * difference / 2:.9f}" for time, difference in points]
    return "\n".join(lines)


def measure(run):
    """Fitted tau(x) and the delay at each level; delays are from track falling through half supply at the core pin."""
    windows = schedule(run)
    period = 1 / run["fclk"]
    stop = windows[-1][2] + period
    replace = {
        "$FIRST": str(FIRST_EDGE),
        "$WINDOW": str(WINDOW_CYCLES),
        "$STOP": f"{stop:.6e}",
        "$VIP": input_points(run, windows, +1),
        "$VIN": input_points(run, windows, -1),
    }
    deck = write_deck(TEMPLATE, run, "sampler_delay", replace=replace)
    simulate(run, deck)

    record = read_record(run["dir"] / "sampler_delay.dat", ["v(track)", "held", "input"])
    time = record["time"]
    edges = falling_edges(time, record["v(track)"], run["vdd"] / 2)
    if edges.size != len(windows):
        raise BlockRunError(f"track fell {edges.size} times, expected {len(windows)}")
    levels, slopes, crossings = (np.array(column) for column in zip(*windows))
    lags = edges - crossings
    if np.max(np.abs(lags)) > 0.5e-9:
        raise BlockRunError(f"track falls up to {np.max(np.abs(lags)) * 1e9:.3f} ns from the ramps' crossings")

    # the input at each edge must be the level the schedule put there
    expected = levels + slopes * lags
    seen = values_at(time, record["input"], edges)
    if np.max(np.abs(seen - expected)) > INPUT_TOLERANCE:
        raise BlockRunError("the input in the record does not follow the schedule")

    # held samples at the end of each hold cycle, the warm-up windows dropped
    held = values_at(time, record["held"], edges + period - READ_BEFORE_TRACK)
    measured = slice(WARM_UP, None)
    points, delays, gain = level_delays(levels[measured], slopes[measured], held[measured], lags[measured])
    d0, d1, d2 = fit_delay(points, delays)
    residual = delays - (d0 + d1 * points + d2 * points**2)

    # The last rising warm-up window repeats the first measured one, with a falling window after each,
    # so their difference is the delay that the booster's drift would fake between neighbouring windows.
    slope = slopes[WARM_UP]
    repeat = -(held[WARM_UP] - held[WARM_UP - 2]) / (slope * gain)
    if abs(repeat) > REPEAT_LIMIT:
        raise BlockRunError(f"the sampler is still settling: a repeated window moved by {repeat * 1e12:.2f} ps")

    return {
        "sampler_delay_0": d0,
        "sampler_delay_1": d1,
        "sampler_delay_2": d2,
        "sampler_delay_levels": points.tolist(),
        "sampler_delay_measured": delays.tolist(),
        "sampler_delay_spread": spread(delays),
        "sampler_delay_fit_error": float(np.max(np.abs(residual))),
        "sampler_delay_repeat": float(repeat),
        "sampler_crossing_offset": float(np.mean(lags[measured]) - np.mean(delays)),
        "sampler_gain": gain,
        "sampler_slope": float(slope),
    }


def level_name(level):
    sign = "m" if level < 0 else ("p" if level > 0 else "")
    return sign + f"{abs(level):g}".replace(".", "p")


def main():
    try:
        run = signoff_run()
        result = measure(run)
    except (BlockRunError, ValueError, KeyError) as problem:
        print(f"model_sampler: {problem}", file=sys.stderr)
        sys.exit(1)

    print(f"input slope {result['sampler_slope'] * 1e-6:.2f} mV/ns differential, delays from track at the core pin")
    print(f"held gain {result['sampler_gain']:.4f}, samples {result['sampler_crossing_offset'] * 1e12:.1f} ps from the ramps' crossings")
    print(f"sampler_delay_0 = {result['sampler_delay_0']:.6e}")
    print(f"sampler_delay_1 = {result['sampler_delay_1']:.6e}")
    print(f"sampler_delay_2 = {result['sampler_delay_2']:.6e}")
    for level, delay in zip(result["sampler_delay_levels"], result["sampler_delay_measured"]):
        print(f"sampler_delay_ps_{level_name(level)} = {delay * 1e12:.3f}")
    print(f"sampler_delay_spread_ps = {result['sampler_delay_spread'] * 1e12:.3f}")
    print(f"sampler_delay_fit_error_ps = {result['sampler_delay_fit_error'] * 1e12:.3f}")
    print(f"sampler_delay_repeat_ps = {result['sampler_delay_repeat'] * 1e12:.3f}")


if __name__ == "__main__":
    main()
