"""Line fit of the convert bench's ten codes (eight back to back, two single), printed as
code_error_lsb, and the model's codes on the same inputs with the same capacitances and offset,
printed as model_error_lsb."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eskar import model  # noqa: E402
from eskar.capacitance import net_capacitances  # noqa: E402
from eskar.linefit import code_error_lsb  # noqa: E402
from eskar.metrics import read_codes  # noqa: E402

CALIBRATION = re.compile(r"^eskar_ctrl calibration: d_os (\S+) ", re.MULTILINE)
NOISELESS = {name: 0.0 for name in model.SCALARS}
BACK_TO_BACK = 8
CONVERSIONS = 10


def model_codes(folder, log, volts):
    """Codes of the noiseless model with the run's capacitances and the offset its calibration measured.

    The comparator's and the switches' capacitance on the top nodes scales
    every bit's weight alike, so it drops out of noiseless codes and is left out.
    """
    capacitors, values = model.array_from_log((folder / "cells.spice").read_text(), log, "xdut.xarray")
    capacitances = model.model_capacitances(net_capacitances(capacitors, values))

    offsets = CALIBRATION.findall(log)
    if len(offsets) != 1:
        raise ValueError(f"expected one calibration line from the controller, found {len(offsets)}")
    reference = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VCM"])
    scalars = dict(NOISELESS, offset_v=-float(offsets[0]) * model.code_volts(capacitances, reference))

    model.write_parameters(folder / "model.par", capacitances, scalars)
    (folder / "inputs.txt").write_text("".join(f"{volt:.6f}\n" for volt in volts))
    vvp = model.build(folder)
    # the transistor benches calibrate with one repeat
    model.run(vvp, folder / "model.par", folder / "model_codes.txt", 1, 1, {"dc": folder / "inputs.txt"})
    return read_codes(folder / "model_codes.txt")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text()
    volts, codes, times = [], [], []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["conversion"]:
            if len(fields) != 5:
                raise SystemExit(f"convert_post: unreadable line {line.strip()!r}")
            volts.append(float(fields[2]))
            codes.append(float(fields[3]))
            times.append(float(fields[4]))
    if len(codes) != CONVERSIONS:
        raise SystemExit(f"convert_post: expected {CONVERSIONS} conversions in {folder / 'run.log'}, found {len(codes)}")
    # a failed meas keeps its old value, so each eoc must come one frame after the last in continuous
    # conversion, and a single frame after an idle of at least 20 cycles
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    for number, (earlier, later) in enumerate(zip(times, times[1:]), 2):
        if number <= BACK_TO_BACK:
            if abs(later - earlier - 12 * period) > 1.2 * period:
                raise SystemExit(f"convert_post: eoc at {earlier:.4g} s and {later:.4g} s are not one frame apart")
        elif later - earlier < 32 * period:
            raise SystemExit(f"convert_post: single frame at {later:.4g} s follows the last eoc too closely")

    try:
        predicted = model_codes(folder, log, volts)
    except (ValueError, RuntimeError, OSError) as problem:
        raise SystemExit(f"convert_post: model run failed: {problem}")
    if len(predicted) != len(codes):
        raise SystemExit(f"convert_post: the model gave {len(predicted)} codes for {len(codes)} inputs")

    for volt, code, expected in zip(volts, codes, predicted):
        print(f"input {volt:+.3f} V  code {int(code)}  model {int(expected)}")
    print(f"code_error_lsb = {code_error_lsb(volts, codes):.3f}")
    print(f"model_error_lsb = {max(abs(code - expected) for code, expected in zip(codes, predicted)):.0f}")


if __name__ == "__main__":
    main()
