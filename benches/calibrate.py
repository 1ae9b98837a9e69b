"""Calibrate bench: 1% unit draw into the array, calibration on transistors,
and the controller's error codes against the codes that the simulated
capacitances predict, with the residues at the top plates as a second view."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eskar.calibration import expected_dmis, half_lsb_volts, worst_code_error  # noqa: E402
from eskar.capacitance import array_capacitors, bit_weights, net_capacitances, printed_values  # noqa: E402
from eskar.capacitance import expected_dmis as expected_from_capacitance  # noqa: E402
from eskar import blockrun  # noqa: E402
from eskar.mismatch import draw_array  # noqa: E402

CAPACITORS = ["m5", "m4", "m3", "m2"]
# rst_n is released between edges 4 and 5, and with one repeat the first frame tracks from edge 110,
# after the 16-cycle wait, 88 calibration cycles and the two that store the last correction
FIRST_TRACK = 110
HALF_LSB_MV = 1200 / 2048
RESULT = re.compile(
    r"eskar_ctrl calibration: d_os (\S+) d_mis (\S+) (\S+) (\S+) (\S+) d_cal (\S+) (\S+) (\S+) (\S+) cal_error (\d)"
)


def fail(message):
    print(f"calibrate: {message}", file=sys.stderr)
    sys.exit(1)


def write_deck(run, sigma, top_rst_delay):
    try:
        drawn, _ = draw_array(run["netlist"].read_text(), sigma, run["seed"])
        capacitors = array_capacitors(drawn)
    except ValueError as problem:
        fail(f"cells of the run: {problem}")
    netlist = run["dir"] / "cells_drawn.spice"
    netlist.write_text(drawn)

    # ngspice lowers the case of the d_cosim path and leaves $root unexpanded, so a link of that name leads home
    built = ROOT / "build" / "rtl" / "eskar_ctrl.vvp"
    if not built.is_file():
        fail(f"{built} is missing: run make rtl")
    link = run["dir"] / "$root"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT)

    stop = (FIRST_TRACK + 4) / run["fclk"]
    replace = {
        "$TOP_RST_DELAY": f"{top_rst_delay}",
        "$STOP": f"{stop:.6e}",
        "$PRINTS": "\n".join(f"print {probe}" for probe, _, _ in capacitors),
    }
    deck = blockrun.write_deck(ROOT / "benches" / "calibrate.sp", run, "calibrate", netlist=netlist, replace=replace)
    return deck, capacitors


def controller_results(text):
    matches = RESULT.findall(text)
    if len(matches) != 1:
        fail(f"expected one calibration line from the controller, found {len(matches)}")
    values = [float(value) for value in matches[0]]
    results = {"d_os": values[0], "cal_error": values[9]}
    for index, name in enumerate(CAPACITORS):
        results[f"d_mis_{name}"] = values[1 + index]
        results[f"d_cal_{name}"] = values[5 + index]
    return results


def read_waves(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as problem:
        fail(f"cannot read {path}: {problem}")
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 100:
        fail(f"{path} is not a record of two waves")
    return data[:, 0], data[:, 1], data[:, 3]


def release_edges(time, top_rst, vdd, count, after, before):
    high = top_rst > vdd / 2
    falls = np.nonzero(high[:-1] & ~high[1:])[0]

    # the power-up from zero can glitch top_rst before the reset is released, and the first frame's
    # tracking releases it once calibration is done
    falls = falls[(time[falls + 1] > after) & (time[falls + 1] < before)]
    if falls.size != count:
        fail(f"expected {count} releases of top_rst, found {falls.size}")
    return time[falls + 1]


def expected_codes(time, difference, releases, period):
    def at_cycle(cycle):
        return float(np.interp((cycle + 0.5) * period - 50e-12, time, difference))

    def quantization(first):
        levels = [at_cycle(first + k) for k in range(6)]
        return levels[0], np.diff(levels)

    edges = np.floor(releases / period)
    residues, steps = [], []
    offset, offset_steps = quantization(edges[0] + 1)
    steps.append(offset_steps)
    for edge in edges[1:]:
        residue, residue_steps = quantization(edge + 3)
        residues.append(residue)
        steps.append(residue_steps)

    half_lsb = half_lsb_volts(steps)
    expected = {}
    for index, name in enumerate(CAPACITORS):
        expected[name] = expected_dmis(residues[2 * index], residues[2 * index + 1], half_lsb)
    return expected, half_lsb, offset


def main():
    sigma = float(os.environ.get("ESKAR_DRAW_SIGMA", "0.01"))
    top_rst_delay = float(os.environ.get("ESKAR_TOP_RST_DELAY", "0"))
    try:
        run = blockrun.signoff_run()
        deck, capacitors = write_deck(run, sigma, top_rst_delay)
        text = blockrun.simulate(run, deck)
    except blockrun.BlockRunError as problem:
        fail(str(problem))
    try:
        values = printed_values(text, [probe for probe, _, _ in capacitors])
        weights = bit_weights(net_capacitances(capacitors, values))
        predicted = expected_from_capacitance(weights)
    except ValueError as problem:
        fail(f"capacitances of the run: {problem}")

    results = controller_results(text)
    time, difference, top_rst = read_waves(run["dir"] / "calibrate.dat")
    period = 1 / run["fclk"]
    releases = release_edges(time, top_rst, run["vdd"], 1 + 2 * len(CAPACITORS), 5 * period, FIRST_TRACK * period)
    residues, half_lsb, offset = expected_codes(time, difference, releases, period)
    measured = {name: results[f"d_mis_{name}"] for name in CAPACITORS}

    print(f"unit draw sigma {sigma}, seed {run['seed']}, one repeat (transients carry no noise)")
    print(f"{len(capacitors)} array capacitors read in the run")
    print(f"half-LSB step at the top plates {half_lsb * 1e3:.4f} mV")
    for name in CAPACITORS:
        print(
            f"{name}: controller {measured[name]:+.4f}, from the capacitances {predicted[name]:+.4f},"
            f" from the top-plate residues {residues[name]:+.4f} half-LSB codes"
        )
    print(f"code_error = {worst_code_error(measured, predicted):.4f}")
    print(f"residue_code_error = {worst_code_error(measured, residues):.4f}")
    print(f"code_mv = {half_lsb * 1e3:.4f}")
    print(f"offset_mv = {results['d_os'] * HALF_LSB_MV:.4f}")


if __name__ == "__main__":
    main()
