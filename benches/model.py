"""Model bench: block runs at the corner and sample give the real-number model its parameters,
then the model calibrates and converts a coherent sine and a ramp."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from eskar import model  # noqa: E402
from eskar.blockrun import BlockRunError, figures, signoff_run, simulate, write_deck  # noqa: E402
from eskar.calibration import missing_code_gap  # noqa: E402
from eskar.capacitance import net_capacitances  # noqa: E402
from eskar.metrics import ramp, read_codes, sine  # noqa: E402
from eskar.mismatch import draw_array  # noqa: E402
import model_sampler  # noqa: E402

SAMPLES = 4096
CYCLES = 2003
AMPLITUDE = 0.6 * 10 ** (-0.5 / 20)
RAMP_SAMPLES = 16384
RAMP_END = 0.62
REPEATS = 4
# the kit's cap_cmim mismatch, 1% over the square root of the area in um2, for a 2.6 um unit
KIT_UNIT_SIGMA = 0.01 / 2.6
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def drawn_values(text, capacitors, values, seed, sigma=0.01):
    """The same values with a unit draw added to every MIM unit of the array, 1% unless stated."""
    try:
        _, draws = draw_array(text, sigma, seed)
    except ValueError as problem:
        fail(str(problem))
    draws = {name.lower(): draw for name, draw in draws.items()}
    scaled = dict(values)
    for probe, _, _ in capacitors:
        instance = probe.split(".")[-2]
        if instance in draws:
            scaled[probe] = values[probe] * (1 + draws[instance])
    return scaled


def block_runs(run):
    """Figures of the block runs, and the array's capacitors with their values in the settle run."""
    replace = {".include sg13g2_stdcell.spice": f".include {STANDARD_CELLS}"}
    found = {}
    for name, wanted in (
        ("comp_offset", ["offset_mv", "code_mv"]),
        ("comp_noise", ["noise_mv"]),
        ("model_settle", ["strobe_delay_ns", "lsb_step_mv", "m1_step_mv", "msb_step_mv", "settle_fraction"]),
    ):
        deck = write_deck(ROOT / "benches" / f"{name}.sp", run, name, replace=replace)
        log = simulate(run, deck)
        found.update(figures(log, wanted))
    capacitors, values = model.array_from_log(run["netlist"].read_text(), log, "xdut.xarray")
    found.update(model_sampler.measure(run))
    return found, capacitors, values


def convert(vvp, run, parameters, name, seed, stimulus, quiet=False):
    codes = run["dir"] / f"{name}.txt"
    calibration = model.run(vvp, parameters, codes, seed, REPEATS, stimulus, quiet)
    if calibration["cal_error"]:
        fail(f"{name}: the model's calibration set cal_error (d_os {calibration['d_os']})")
    return read_codes(codes), calibration


def main():
    try:
        run = signoff_run()
        text = run["netlist"].read_text()
        blocks, capacitors, values = block_runs(run)
    except (BlockRunError, ValueError) as problem:
        fail(str(problem))

    reference = run["vrefp"] - run["vcm"]
    network = net_capacitances(capacitors, values)
    extra_top, extra_mid = model.solve_extra(
        network, blocks["m1_step_mv"] * 1e-3, blocks["lsb_step_mv"] * 1e-3, reference
    )
    scalars = {
        "offset_v": blocks["offset_mv"] * 1e-3,
        "noise_v": blocks["noise_mv"] * 1e-3,
        "temperature_k": run["temp"] + 273.15,
        "settle_fraction": blocks["settle_fraction"],
        "delay_0": blocks["sampler_delay_0"],
        "delay_1": blocks["sampler_delay_1"],
        "delay_2": blocks["sampler_delay_2"],
    }
    capacitances = model.model_capacitances(network, extra_top, extra_mid)
    drawn = model.model_capacitances(
        net_capacitances(capacitors, drawn_values(text, capacitors, values, run["seed"])), extra_top, extra_mid
    )
    model.write_parameters(run["dir"] / "model.par", capacitances, scalars)
    model.write_parameters(run["dir"] / "model_1pct.par", drawn, scalars)

    vvp = model.build(run["dir"])
    seed = 1 + run["seed"]
    tone = {"sine": CYCLES, "samples": SAMPLES, "amplitude": f"{AMPLITUDE:.6f}"}
    try:
        codes, calibration = convert(vvp, run, run["dir"] / "model.par", "sine", seed, tone)
        drawn_codes, drawn_calibration = convert(vvp, run, run["dir"] / "model_1pct.par", "sine_1pct", seed, tone)
        ramp_codes, ramp_calibration = convert(
            vvp, run, run["dir"] / "model.par", "ramp", seed,
            {"ramp": None, "samples": RAMP_SAMPLES, "amplitude": RAMP_END}, quiet=True,
        )
        spectrum = sine(codes)
        drawn_spectrum = sine(drawn_codes)
        linearity = ramp(ramp_codes)
    except (RuntimeError, ValueError) as problem:
        fail(str(problem))

    # the top plates' share of the signal: the m1 step against one msb unit of an ideal array
    ideal_unit = 2 * reference / 32
    print(f"array: {len(capacitors)} capacitors read at this corner and sample")
    print(f"extra capacitance: top {extra_top * 1e15:.2f} fF, mid {extra_mid * 1e15:.3f} fF a side")
    print(f"signal_fraction = {blocks['m1_step_mv'] * 1e-3 / ideal_unit:.4f}")
    print(f"comparator: offset {blocks['offset_mv']:.3f} mV, noise {blocks['noise_mv']:.4f} mV at its pins")
    print(f"settle_fraction = {blocks['settle_fraction']:.3e}")
    print(f"sampler_delay_spread_ps = {blocks['sampler_delay_spread'] * 1e12:.2f}")
    print(f"calibration: d_os {calibration['d_os']:+.3f}, d_mis {calibration['d_mis']}, d_cal {calibration['d_cal']}")
    print(f"calibration with the 1% draw: d_mis {drawn_calibration['d_mis']}")
    print(f"sndr_db = {spectrum['sndr_db']:.3f}")
    print(f"enob = {spectrum['enob']:.3f}")
    print(f"sfdr_db = {spectrum['sfdr_db']:.3f}")
    print(f"sndr_1pct_db = {drawn_spectrum['sndr_db']:.3f}")
    # the rows hold the size of the worst error, and the sign is printed beside it
    print(f"dnl_worst_lsb = {linearity['dnl_lsb']:+.3f}")
    print(f"inl_worst_lsb = {linearity['inl_lsb']:+.3f}")
    print(f"dnl_lsb = {abs(linearity['dnl_lsb']):.3f}")
    # a gap g in the rounded correction skips a code at a fraction g of the rounding's positions
    if linearity["dnl_lsb"] <= -1:
        found = missing_code_gap(ramp_calibration["d_cal"], linearity["dnl_code"])
        if found:
            raw, bit, gap = found
            print(f"missing code {linearity['dnl_code']}: raw {raw} to {raw + 1}, bit {bit}, correction gap {gap:+.4f} LSB")
        else:
            print(f"missing code {linearity['dnl_code']}: no corrected transition skips it")
    print(f"inl_lsb = {abs(linearity['inl_lsb']):.3f}")

    count = int(os.environ.get("ESKAR_MODEL_SWEEP", "0"))
    if count:
        sweep(vvp, run, text, capacitors, values, (extra_top, extra_mid), scalars, count)


def sweep(vvp, run, text, capacitors, values, extra, scalars, count):
    """SNDR over fixed seeds: each draws the kit's unit mismatch, and then a 1% unit draw, on the
    capacitances of this run, with its own noise; the other parameters are this run's."""
    rows = ["seed,sndr_db,sndr_1pct_db"]
    tone = {"sine": CYCLES, "samples": SAMPLES, "amplitude": f"{AMPLITUDE:.6f}"}
    for seed in range(1, count + 1):
        results = []
        for sigma, name, base in ((KIT_UNIT_SIGMA, "kit", 1000), (0.01, "1pct", 2000)):
            drawn = drawn_values(text, capacitors, values, base + seed, sigma)
            parameters = run["dir"] / f"sweep_{name}.par"
            model.write_parameters(parameters, model.model_capacitances(net_capacitances(capacitors, drawn), *extra), scalars)
            try:
                codes, _ = convert(vvp, run, parameters, f"sweep_{name}", base + seed, tone)
                results.append(sine(codes)["sndr_db"])
            except (RuntimeError, ValueError) as problem:
                fail(f"sweep seed {seed}: {problem}")
        rows.append(f"{seed},{results[0]:.3f},{results[1]:.3f}")
        print(f"sweep seed {seed}: sndr_db {results[0]:.3f}, with the 1% draw {results[1]:.3f}")
    (run["dir"] / "sweep.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
