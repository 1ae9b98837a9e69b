"""Largest voltage between two terminals of any sg13_lv device in the sampler, printed as max_v."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from eskar.capacitance import subcircuit  # noqa: E402

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PAIRS = (("gate", "source", 1, 2), ("gate", "drain", 1, 0), ("drain", "source", 0, 2))


def read_subckt(text, name):
    """Ports and (device, drain, gate, source) of every sg13_lv device in subckt name."""
    ports, lines = subcircuit(text, name)
    devices = []
    for line in lines:
        fields = line.lower().split()
        if fields[0].startswith("x"):
            model = next((f for f in fields[1:] if "=" not in f and f in DEVICES), None)
            if model is not None:
                if fields.index(model) < 5:
                    raise ValueError(f"device {fields[0]} has fewer than four terminals")
                devices.append((fields[0], fields[1], fields[2], fields[3]))
    if not devices:
        raise ValueError(f"subckt {name} holds no sg13_lv device")
    return ports, devices


def read_raw(path):
    """Vectors of an ngspice ascii raw file, keyed by lower-case node name without v()."""
    with open(path) as handle:
        text = handle.read()
    if "\nValues:" not in text or "\nVariables:" not in text:
        raise ValueError(f"{path} is not an ascii raw file")
    head, values = text.split("\nValues:", 1)
    count = None
    for line in head.splitlines():
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
    names = head.split("\nVariables:", 1)[1].splitlines()
    names = [line.split() for line in names if line.strip()]
    if count is None or len(names) != count:
        raise ValueError(f"{path}: variable list does not match its count")
    numbers = np.array(values.split(), dtype=float)
    if numbers.size == 0 or numbers.size % (count + 1):
        raise ValueError(f"{path}: {numbers.size} values do not fill whole points")
    table = numbers.reshape(-1, count + 1)[:, 1:]
    waves = {}
    for column, fields in enumerate(names):
        key = fields[1].lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        waves[key] = table[:, column]
    return waves


def node_wave(net, ports, instance, waves, points):
    if net in ("0", "gnd") or (net in ports and net == "vss"):
        return np.zeros(points)
    key = net if net in ports else f"{instance}.{net}"
    if key not in waves:
        raise KeyError(f"no waveform for net {net} ({key})")
    return waves[key]


def max_stress(ports, devices, waves, instance="xsam"):
    """Largest |V(a) - V(b)| over gate, source and drain pairs: (volts, device, pair)."""
    points = len(waves["time"])
    if points < 2:
        raise ValueError("fewer than two time points")
    worst = (-1.0, None, None)
    for name, *nets in devices:
        volts = [node_wave(net, ports, instance, waves, points) for net in nets]
        for first, second, i, j in PAIRS:
            value = float(np.max(np.abs(volts[i] - volts[j])))
            if value > worst[0]:
                worst = (value, name, f"{first}-{second}")
    return worst


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "cells.spice")) as handle:
        ports, devices = read_subckt(handle.read(), "sampler")
    waves = read_raw(os.path.join(folder, "stress.raw"))
    value, device, pair = max_stress(ports, devices, waves)
    print(f"worst device {device}, {pair}")
    print(f"max_v = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"stress_post: {error}")
