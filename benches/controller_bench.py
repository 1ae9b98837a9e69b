"""Controller bench: the self-checking testbench and the reset test in Icarus, around the core model."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eskar import model  # noqa: E402

UNIT = 10e-15

# array of the testbench, in units: positions 0 to 4 are l1 to l5, 5 to 10 are m0 to m5
NOMINAL = [1, 2, 4, 8, 16, 1, 1, 2, 4, 8, 16]
ERROR_P = [0, 0, 0, 0, 0, 0, 0, -0.05, -0.08, -0.12, 0.25]
ERROR_N = [0, 0, 0, 0, 0, 0, 0, -0.04, -0.05, -0.06, 0.15]
TOP_TO_GROUND = 1.5
# coupling from each top plate to the other side's m5 plate, as extraction finds it
TOP_TO_OTHER_M5 = 0.03

SCALARS = {
    "offset_v": 0.0,
    "noise_v": 0.0,
    "temperature_k": 0.0,
    "settle_fraction": 0.0,
    "delay_0": 0.0,
    "delay_1": 0.0,
    "delay_2": 0.0,
}
PASSED = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def fail(message):
    print(f"controller_bench: {message}", file=sys.stderr)
    sys.exit(1)


def capacitances():
    values = {}
    for side, errors in (("p", ERROR_P), ("n", ERROR_N)):
        other = "n" if side == "p" else "p"
        for position, (units, error) in enumerate(zip(NOMINAL, errors)):
            node = "mid" if position < 5 else "top"
            values[f"c.{node}_{side}.{model.DRIVEN[position + (11 if side == 'n' else 0)]}"] = (units + error) * UNIT
        values[f"c.top_{side}.mid_{side}"] = UNIT
        values[f"c.top_{side}.ground"] = TOP_TO_GROUND * UNIT
        values[f"c.top_{side}.bp_{other}5"] = TOP_TO_OTHER_M5 * UNIT
    return values


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in models:
        if not path.is_file():
            fail(f"no cell model {path}")
    return models


def compile_and_run(folder, top, sources, parameters):
    vvp = folder / f"{top}.vvp"
    # the kit's models go last, so that their timescale does not carry over to the project's files
    command = (["iverilog", "-g2012", "-gno-specify", "-s", top, "-o", str(vvp)]
               + [str(ROOT / path) for path in sources] + [str(path) for path in cell_models()])
    status = subprocess.run(command, capture_output=True, text=True)
    if status.returncode != 0:
        fail(f"iverilog on {top} failed: {status.stderr.strip()}")
    status = subprocess.run(["vvp", "-n", str(vvp), f"+model={parameters}", "+seed=7"], capture_output=True, text=True)
    log = folder / f"{top}.log"
    log.write_text(status.stdout + status.stderr)
    return status.stdout, log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "controller")
    folder.mkdir(parents=True, exist_ok=True)
    parameters = folder / "controller.par"
    model.write_parameters(parameters, capacitances(), SCALARS)

    core = ["model/eskar_core_model.sv", "rtl/eskar_ctrl.sv"]
    text, log = compile_and_run(folder, "eskar_ctrl_tb", ["tb/eskar_ctrl_tb.sv"] + core, parameters)
    counts = PASSED.findall(text)
    if len(counts) != 1:
        fail(f"the testbench printed no summary, see {log}")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    passed, failed = (int(value) for value in counts[0])

    text, log = compile_and_run(folder, "eskar_ctrl_reset_tb", ["tb/eskar_ctrl_reset_tb.sv"] + core, parameters)
    unknown = UNKNOWN.findall(text)
    if len(unknown) != 1:
        fail(f"the reset test printed no count, see {log}")

    print(f"checks = {passed + failed}")
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown[0]}")


if __name__ == "__main__":
    main()
