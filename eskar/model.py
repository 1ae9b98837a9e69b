"""Parameters of the real-number model and its runs in Icarus."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from eskar.capacitance import FLOATING, array_capacitors

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "eskar_model_run.sv", ROOT / "model" / "eskar_core_model.sv", ROOT / "rtl" / "eskar_ctrl.sv"]
# the controller instantiates the kit's clock-gating cell, so its Verilog model compiles with it
KIT_VERILOG = ["sg13g2_udp.v", "sg13g2_stdcell.v"]


def kit_verilog():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in KIT_VERILOG]
    for path in paths:
        if not path.is_file():
            raise RuntimeError(f"the kit's cell model {path} is missing; is PDK_ROOT set?")
    return paths

# bit positions 0 to 10 are l1 to l5 and m0 to m5 of each side
POSITIONS = [f"l{k}" for k in range(1, 6)] + [f"m{k}" for k in range(6)]
DRIVEN = [
    (f"bl_{side}{name[1]}" if name[0] == "l" else f"bp_{side}{name[1]}") for side in "pn" for name in POSITIONS
]
SCALARS = ("offset_v", "noise_v", "temperature_k", "settle_fraction", "delay_0", "delay_1", "delay_2")
CALIBRATION = re.compile(
    r"^calibration: d_os (\S+) d_mis (\S+) (\S+) (\S+) (\S+) d_cal (\S+) (\S+) (\S+) (\S+) cal_error (\d)$", re.MULTILINE
)


def model_capacitances(network, extra_top=0.0, extra_mid=0.0):
    """Capacitances of the model, keyed by 'c.NODE.NET', from the array's net-to-net capacitances.

    Every net that is neither a top or mid node nor a bottom plate is held,
    so its capacitance counts to ground. The extra capacitances are what the
    comparator and the switches add to each top and mid node.
    """
    capacitances = {}

    def add(key, value):
        capacitances[key] = capacitances.get(key, 0.0) + value

    for (first, second), value in network.items():
        if first in FLOATING and second in FLOATING:
            add(f"c.{first}.{second}", value)
            continue
        for node, other in ((first, second), (second, first)):
            if node in FLOATING and other not in FLOATING:
                add(f"c.{node}.{other if other in DRIVEN else 'ground'}", value)
    for side in "pn":
        add(f"c.top_{side}.ground", extra_top)
        add(f"c.mid_{side}.ground", extra_mid)
    return capacitances


def matrices(capacitances):
    """The floating nodes' capacitance matrix and their capacitance to each driven net."""
    index = {node: k for k, node in enumerate(FLOATING)}
    matrix = np.zeros((len(FLOATING), len(FLOATING)))
    driven = np.zeros((len(FLOATING), len(DRIVEN)))
    for key, value in capacitances.items():
        _, node, other = key.split(".")
        matrix[index[node], index[node]] += value
        if other in index:
            matrix[index[other], index[other]] += value
            matrix[index[node], index[other]] -= value
            matrix[index[other], index[node]] -= value
        elif other in DRIVEN:
            driven[index[node], DRIVEN.index(other)] += value
    return matrix, driven


def top_step(capacitances, position, reference):
    """Differential top-plate step when a bit's p plate rises by reference and its n plate falls by as much."""
    matrix, driven = matrices(capacitances)
    step = np.zeros(len(DRIVEN))
    step[position] = reference
    step[11 + position] = -reference
    voltages = np.linalg.solve(matrix, driven @ step)
    return float(voltages[FLOATING.index("top_p")] - voltages[FLOATING.index("top_n")])


def solve_extra(network, msb_step, lsb_step, reference):
    """Extra top and mid capacitance that give the measured m1 and l5 steps near balance.

    The comparator's and the switches' share of the top node is small-signal
    capacitance near balance, where the decisions are taken.
    """
    if not (msb_step > 0 and lsb_step > 0):
        raise ValueError(f"steps of {msb_step} and {lsb_step} V are not both positive")

    def mismatch(extra):
        capacitances = model_capacitances(network, extra[0] * 1e-15, extra[1] * 1e-15)
        return [
            top_step(capacitances, POSITIONS.index("m1"), reference) / msb_step - 1,
            top_step(capacitances, POSITIONS.index("l5"), reference) / lsb_step - 1,
        ]

    # a neutralized comparator input can take a little capacitance away from the top node
    fit = least_squares(mismatch, [10.0, 0.0], bounds=([-100.0, -20.0], [1000.0, 100.0]), xtol=1e-12, ftol=1e-12)
    if max(abs(value) for value in fit.fun) > 1e-3:
        raise ValueError(f"no extra capacitance matches the steps within 0.1% (left {fit.fun})")
    return fit.x[0] * 1e-15, fit.x[1] * 1e-15


def code_volts(capacitances, reference):
    """Differential top-plate step of one l1 unit, one calibration code."""
    return top_step(capacitances, POSITIONS.index("l1"), reference)


def write_parameters(path, capacitances, scalars):
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise ValueError(f"model parameters lack {missing}")
    lines = [f"{name} {float(scalars[name]):.9e}" for name in SCALARS]
    lines += [f"{key} {value:.9e}" for key, value in sorted(capacitances.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def build(folder):
    """Compile the model with the controller's own RTL into folder."""
    target = Path(folder) / "eskar_model_run.vvp"
    command = ["iverilog", "-g2012", "-s", "eskar_model_run", "-o", str(target)] + [str(path) for path in SOURCES + kit_verilog()]
    status = subprocess.run(command, capture_output=True, text=True)
    if status.returncode != 0:
        raise RuntimeError(f"iverilog failed: {status.stderr.strip()}")
    return target


def run(vvp, parameters, codes, seed, repeats, stimulus, quiet=False):
    """Run the model and return its calibration codes. stimulus holds the input plusargs."""
    arguments = [f"+model={parameters}", f"+seed={seed}", f"+repeats={repeats}", f"+codes={codes}"]
    arguments += [f"+{key}={value}" if value is not None else f"+{key}" for key, value in stimulus.items()]
    if quiet:
        arguments.append("+quiet")
    status = subprocess.run(["vvp", "-n", str(vvp)] + arguments, capture_output=True, text=True)
    if status.returncode != 0 or "FATAL" in status.stdout or "ERROR" in status.stdout:
        raise RuntimeError(f"model run failed: {(status.stdout + status.stderr).strip()[-500:]}")
    found = CALIBRATION.findall(status.stdout)
    if len(found) != 1:
        raise RuntimeError(f"expected one calibration line from the model run, found {len(found)}")
    values = [float(value) for value in found[0]]
    return {"d_os": values[0], "d_mis": values[1:5], "d_cal": values[5:9], "cal_error": int(values[9])}


def shown_capacitances(log):
    """Capacitor values from ngspice's 'show c : capacitance' tables, keyed by device name."""
    values = {}
    devices = None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            devices = words[1:]
        elif words[:1] == ["capacitance"] and devices is not None:
            if len(words) - 1 != len(devices):
                raise ValueError(f"capacitance row does not match its devices: {line.strip()!r}")
            for device, value in zip(devices, words[1:]):
                values[device.lower()] = float(value)
            devices = None
    if not values:
        raise ValueError("the log holds no capacitance table")
    return values


def array_from_log(cells, log, instance):
    """The array's capacitors and their values in a run that printed 'show c : capacitance'.

    cells is the netlist of the run and instance the array's path in it.
    """
    capacitors = array_capacitors(cells, instance=instance)
    shown = shown_capacitances(log)
    values = {}
    for probe, _, _ in capacitors:
        device = probe[1:].split("[")[0]
        if device not in shown:
            raise ValueError(f"{device} is not in the run's capacitance table")
        values[probe] = shown[device]
    return capacitors, values
