import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_sampler  # noqa: E402
from eskar.blockrun import BlockRunError  # noqa: E402
from eskar.tracking import falling_edges, fit_delay, level_delays, read_record, spread, values_at  # noqa: E402
from model_sampler import LEVELS as BENCH_LEVELS  # noqa: E402
from model_sampler import WARM_UP, input_points, input_slope, schedule  # noqa: E402

LEVELS = np.array([0.0, 0.55, -0.55, 0.275, -0.275])
SLOPE = 17.4e6
PS = 1e-12


def quadratic(d0, d1, d2):
    return lambda x: d0 + d1 * x + d2 * x**2


def record(law, gain=-0.8, bend=0.0, offset=1e-3, lag=30 * PS):
    """Held values of a sampler that takes the input at the edge less law(level).

    bend adds an offset that follows the level alone, as the hold state does.
    """
    levels, slopes, lags = [], [], []
    for index, level in enumerate(LEVELS):
        for sign in (1, -1):
            levels.append(level)
            slopes.append(sign * SLOPE)
            # the edges wander a little from window to window, as in a run
            lags.append(lag + (0.3 * index + 0.1 * sign) * PS)
    levels, slopes, lags = np.array(levels), np.array(slopes), np.array(lags)
    sampled = levels + slopes * (lags - law(levels))
    held = offset + gain * sampled + bend * levels**3
    return levels, slopes, held, lags


def test_known_law_is_recovered():
    law = quadratic(40 * PS, 0, 30 * PS)
    points, delays, gain = level_delays(*record(law))
    assert np.allclose(delays, law(points), rtol=0, atol=0.02 * PS)
    assert gain == pytest.approx(-0.8, rel=1e-6)
    d0, d1, d2 = fit_delay(points, delays)
    assert d0 == pytest.approx(40 * PS, abs=0.02 * PS)
    assert d1 == pytest.approx(0, abs=0.05 * PS)
    assert d2 == pytest.approx(30 * PS, abs=0.1 * PS)


def test_odd_term_keeps_its_sign():
    law = quadratic(-35 * PS, 12 * PS, -20 * PS)
    points, delays, _ = level_delays(*record(law, lag=-60 * PS))
    d0, d1, d2 = fit_delay(points, delays)
    assert d0 == pytest.approx(-35 * PS, abs=0.02 * PS)
    assert d1 == pytest.approx(12 * PS, abs=0.05 * PS)
    assert d2 == pytest.approx(-20 * PS, abs=0.1 * PS)


def test_bent_hold_near_the_crossing():
    # the bend tilts the fitted gain by about 13%, which costs little while the lag is near the delay
    law = quadratic(25 * PS, 0, 18 * PS)
    points, delays, gain = level_delays(*record(law, bend=-0.4, lag=28 * PS))
    assert abs(gain / -0.8 - 1) > 0.1
    assert np.allclose(delays, law(points), rtol=0, atol=0.6 * PS)


@pytest.mark.parametrize("gain", [0.75, -0.75])
def test_either_sign_of_gain(gain):
    law = quadratic(40 * PS, 0, 30 * PS)
    points, delays, _ = level_delays(*record(law, gain=gain))
    assert np.allclose(delays, law(points), rtol=0, atol=0.02 * PS)


def test_doubled_law_reads_double():
    law = quadratic(80 * PS, 0, 60 * PS)
    points, delays, _ = level_delays(*record(law))
    assert np.allclose(delays, law(points), rtol=0, atol=0.02 * PS)


def test_swapped_slopes_are_caught():
    law = quadratic(40 * PS, 0, 30 * PS)
    levels, slopes, held, lags = record(law)
    points, delays, _ = level_delays(levels, -slopes, held, lags)
    # a swapped edge reads twice the lag less the delay, 20 ps at zero, far outside the tolerance above
    assert delays[np.argmin(np.abs(points))] == pytest.approx(20 * PS, abs=0.1 * PS)


def test_halved_slope_is_caught():
    law = quadratic(40 * PS, 0, 30 * PS)
    levels, slopes, held, lags = record(law)
    points, delays, _ = level_delays(levels, slopes / 2, held, lags)
    assert np.all(np.abs(delays - law(points)) > 5 * PS)


@pytest.mark.parametrize("delays", [[40e-12, 52e-12, 45e-12], [45e-12, 52e-12, 40e-12], [52e-12, 40e-12, 45e-12]])
def test_spread_in_every_order(delays):
    assert spread(delays) == pytest.approx(12e-12, abs=1e-18)


def test_falling_edges_only():
    time = np.array([0, 1, 1.1, 3, 3.1, 5, 5.1, 7, 7.1, 9]) * 1e-9
    wave = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    edges = falling_edges(time, wave, 0.6)
    assert np.allclose(edges, [3.05e-9, 7.05e-9], rtol=0, atol=1e-15)


def test_value_outside_the_record_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        values_at(time, time, [2e-9])


def test_schedule_crosses_each_level_at_its_instant():
    run = {"fclk": 120e6, "vrefp": 0.9, "vrefn": 0.3, "vcm": 0.6, "tctrl": 1e-9}
    assert input_slope(run) == pytest.approx(17.40e6, rel=1e-3)
    windows = schedule(run)
    measured = windows[WARM_UP:]
    assert sorted(level for level, slope, _ in measured if slope > 0) == sorted(BENCH_LEVELS)
    assert sorted(level for level, slope, _ in measured if slope < 0) == sorted(BENCH_LEVELS)
    assert windows[WARM_UP - 2][:2] == windows[WARM_UP][:2]

    def points(side):
        rows = [line.split()[1:] for line in input_points(run, windows, side).splitlines()]
        return np.array(rows, dtype=float).T

    time, vip = points(1)
    _, vin = points(-1)
    assert np.allclose((vip + vin) / 2, 0.6, rtol=0, atol=1e-9)
    for level, slope, crossing in windows:
        assert np.interp(crossing, time, vip - vin) == pytest.approx(level, abs=1e-6)
        after = np.interp(crossing + 1e-9, time, vip - vin) - np.interp(crossing, time, vip - vin)
        assert after == pytest.approx(slope * 1e-9, rel=1e-4)


def corner_run(folder):
    run = {"dir": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice", "corner": "tt"}
    run.update(vdd=1.2, fclk=120e6, vrefp=0.9, vrefn=0.3, vcm=0.6, tctrl=1e-9, tedge=1e-10, rsource=100, rref=50)
    return run


def fake_simulator(law, lag=-12 * PS, gain=-0.8, settling=0.0, flip_input=False, drop_edge=False):
    """Stand-in for ngspice that writes the record of an ideal sampler with a known delay law."""

    def simulate(run, deck):
        assert deck.is_file()
        windows = schedule(run)
        period = 1 / run["fclk"]
        points = [line.split()[1:] for line in input_points(run, windows, 1).splitlines()]
        input_time, vip = np.array(points, dtype=float).T
        edge_time, track, hold_time, held = [0.0], [0.0], [0.0], [0.0]
        for index, (level, slope, crossing) in enumerate(windows):
            if drop_edge and index == len(windows) - 1:
                break
            fall = crossing + lag
            edge_time += [fall - period - 30 * PS, fall - period + 30 * PS, fall - 30 * PS, fall + 30 * PS]
            track += [0.0, run["vdd"], run["vdd"], 0.0]
            value = 2e-3 + gain * (level + slope * (lag - law(level)))
            if index == WARM_UP - 2:
                value += settling
            hold_time += [fall + 1e-9, fall + 1.01e-9, fall + period - 0.2e-9, fall + period - 0.19e-9]
            held += [0.0, value, value, 0.0]
        time = np.arange(0, windows[-1][2] + period, 10 * PS)
        difference = 2 * (np.interp(time, input_time, vip) - run["vcm"])
        columns = [time, np.interp(time, edge_time, track), np.interp(time, hold_time, held)]
        columns.append(-difference if flip_input else difference)
        rows = "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in zip(*columns))
        (run["dir"] / "sampler_delay.dat").write_text(" time v(track) held input\n" + rows)
        return ""

    return simulate


def test_bench_recovers_a_known_law(tmp_path, monkeypatch):
    law = quadratic(-20 * PS, 5 * PS, 24 * PS)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(model_sampler, "simulate", fake_simulator(law))
    result = model_sampler.measure(corner_run(tmp_path))
    assert result["sampler_delay_0"] == pytest.approx(-20 * PS, abs=0.05 * PS)
    assert result["sampler_delay_1"] == pytest.approx(5 * PS, abs=0.05 * PS)
    assert result["sampler_delay_2"] == pytest.approx(24 * PS, abs=0.2 * PS)
    levels = np.array(result["sampler_delay_levels"])
    assert np.allclose(result["sampler_delay_measured"], law(levels), rtol=0, atol=0.05 * PS)
    assert result["sampler_delay_spread"] == pytest.approx(np.ptp(law(levels)), abs=0.1 * PS)
    assert abs(result["sampler_delay_repeat"]) < 0.05 * PS
    assert "$" not in (tmp_path / "sampler_delay.sp").read_text()


@pytest.mark.parametrize(
    "fault", [{"settling": 0.2e-3}, {"flip_input": True}, {"drop_edge": True}], ids=["settling", "input", "edge"]
)
def test_bench_refuses_a_bad_record(tmp_path, monkeypatch, fault):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(model_sampler, "simulate", fake_simulator(quadratic(-20 * PS, 0, 24 * PS), **fault))
    with pytest.raises(BlockRunError):
        model_sampler.measure(corner_run(tmp_path))


def write(path, text):
    path.write_text(text)
    return path


GOOD = " time v(track) held input\n" + "".join(f" {k * 1e-10:.4e} 1.2 {k * 1e-3:.4e} 0.1\n" for k in range(20))


def test_record_is_read_by_name(tmp_path):
    data = read_record(write(tmp_path / "good.dat", GOOD), ["held", "v(track)"])
    assert data["held"][5] == pytest.approx(5e-3)
    assert data["time"][19] == pytest.approx(1.9e-9)


@pytest.mark.parametrize(
    "text",
    [
        "",
        GOOD.replace(" time v(track) held input\n", ""),
        GOOD.replace("held", "top"),
        GOOD.replace("1.2000e-09 1.2", "1.2000e-09 x.y"),
        GOOD.replace("1.2000e-09 1.2 1.2000e-02 0.1", "1.2000e-09 1.2 1.2000e-02"),
        GOOD.replace("1.2000e-09 1.2", "1.2000e-09 nan"),
        GOOD.replace("1.2000e-09", "1.0000e-09"),
        "".join(GOOD.splitlines(keepends=True)[:6]),
    ],
    ids=["empty", "no header", "column missing", "garbled", "short row", "nan", "time repeats", "truncated"],
)
def test_bad_record_fails(tmp_path, text):
    with pytest.raises(ValueError):
        read_record(write(tmp_path / "bad.dat", text), ["v(track)", "held", "input"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        read_record(tmp_path / "none.dat", ["held"])


def garble(name):
    levels, slopes, held, lags = (values.copy() for values in record(quadratic(40 * PS, 0, 30 * PS)))
    if name == "falling window missing":
        return levels[:-1], slopes[:-1], held[:-1], lags[:-1]
    if name == "three levels":
        return levels[:6], slopes[:6], held[:6], lags[:6]
    if name == "two rising":
        slopes[1] = SLOPE
    if name == "unequal slopes":
        slopes[1] *= 1.01
    if name == "nan":
        held[3] = np.nan
    if name == "short":
        held = held[:-1]
    if name == "flat":
        held[:] = 0.1
    return levels, slopes, held, lags


@pytest.mark.parametrize(
    "name", ["falling window missing", "three levels", "two rising", "unequal slopes", "nan", "short", "flat"]
)
def test_garbled_windows_fail(name):
    with pytest.raises(ValueError):
        level_delays(*garble(name))


@pytest.mark.parametrize("levels, delays", [([0.1, 0.2], [1e-12, 2e-12]), ([0.1, 0.2, 0.3], [1e-12, 2e-12]), ([0.1, 0.2, np.nan], [1, 2, 3])])
def test_bad_fit_input_fails(levels, delays):
    with pytest.raises(ValueError):
        fit_delay(levels, delays)


@pytest.mark.parametrize("delays", [[], [1e-12], [1e-12, np.nan]])
def test_bad_spread_input_fails(delays):
    with pytest.raises(ValueError):
        spread(delays)
