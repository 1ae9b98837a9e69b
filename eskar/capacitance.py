"""Net-to-net capacitances of the array and the calibration codes that they predict."""

import re

import numpy as np

FLOATING = ("top_p", "mid_p", "top_n", "mid_n")
MSB = ("m0", "m1", "m2", "m3", "m4", "m5")
LSB = ("l1", "l2", "l3", "l4", "l5")
CALIBRATED = ("m5", "m4", "m3", "m2")
SUBCIRCUIT_CAPACITORS = ("cap_cmim", "cparasitic")
VALUE = re.compile(r"^(@\S+\[capacitance\])\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def bit_nets(bit):
    """The P and N bottom-plate nets of an array bit."""
    kind, index = bit[0], bit[1:]
    prefix = "bp" if kind == "m" else "bl"
    return f"{prefix}_p{index}", f"{prefix}_n{index}"


def subcircuit(text, name):
    """The ports and the joined element lines of one subcircuit."""
    lines, ports, inside = [], None, False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside:
                if lines:
                    lines[-1] += " " + line[1:].strip()
                else:
                    ports += line[1:].lower().split()
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
            continue
        if words[0] == ".ends" and inside:
            return ports, lines
        if inside:
            lines.append(line)
    raise ValueError(f"no complete subcircuit {name} in the netlist")


def array_capacitors(text, instance="xdut.xarray", name="cdac"):
    """(probe, plus, minus) for every capacitor of the array.

    The probe is the ngspice vector that reads the value that the run
    simulates, after the kit's corner and mismatch scales.
    """
    capacitors = []
    for line in subcircuit(text, name)[1]:
        words = line.lower().split()
        name = words[0]
        if name.startswith("."):
            continue
        if name.startswith("x") and len(words) >= 4 and words[3] in SUBCIRCUIT_CAPACITORS:
            capacitors.append((f"@c.{instance}.{name}.c1[capacitance]", words[1], words[2]))
        elif name.startswith("c") and len(words) >= 4:
            capacitors.append((f"@c.{instance}.{name}[capacitance]", words[1], words[2]))
        elif name.startswith("r") and len(words) >= 4 and not set(words[1:3]) & set(FLOATING):
            # the extraction ties its substrate node to ground through resistors
            continue
        else:
            raise ValueError(f"not a capacitor of the array: {line!r}")
    if not capacitors:
        raise ValueError(f"subcircuit {name} holds no capacitor")
    return capacitors


def printed_values(log, probes):
    """The value that ngspice printed for each probe, in farads."""
    found = {}
    for probe, value in VALUE.findall(log):
        found[probe.lower()] = float(value)
    missing = [probe for probe in probes if probe not in found]
    if missing:
        raise ValueError(f"{len(missing)} capacitances not printed, first {missing[0]}")
    values = {probe: found[probe] for probe in probes}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise ValueError("a printed capacitance is not a positive number")
    return values


def net_capacitances(capacitors, values):
    """Total capacitance between each pair of nets, keyed by the sorted pair."""
    network = {}
    for probe, plus, minus in capacitors:
        if plus == minus:
            continue
        pair = tuple(sorted((plus, minus)))
        network[pair] = network.get(pair, 0.0) + values[probe]
    return network


def bit_weights(network):
    """Differential top-plate response to each bit's bottom plates.

    A bit's P net steps by +1 V and its N net by -1 V while every other net
    holds, so coupling to the other side's nets enters with the opposite sign.
    The top and mid nodes float. Capacitance from a top node to a held net
    (comparator, switches) scales every weight alike and drops out of the
    codes, so it need not be known here.
    """
    index = {node: k for k, node in enumerate(FLOATING)}
    matrix = np.zeros((len(FLOATING), len(FLOATING)))
    coupling = {node: {} for node in FLOATING}
    for (first, second), value in network.items():
        for here, there in ((first, second), (second, first)):
            if here not in index:
                continue
            matrix[index[here], index[here]] += value
            if there in index:
                matrix[index[here], index[there]] -= value
            else:
                coupling[here][there] = coupling[here].get(there, 0.0) + value
    if np.linalg.matrix_rank(matrix) < len(FLOATING):
        raise ValueError("a top or mid node has no capacitance")

    weights = {}
    for bit in MSB + LSB:
        positive, negative = bit_nets(bit)
        drive = np.array(
            [coupling[node].get(positive, 0.0) - coupling[node].get(negative, 0.0) for node in FLOATING]
        )
        response = np.linalg.solve(matrix, drive)
        weights[bit] = float(response[index["top_p"]] - response[index["top_n"]])
    return weights


def expected_dmis(weights):
    """D_mis of each calibrated capacitor in half-LSB codes.

    The calibration flips C_i against every lower MSB capacitor, M0 included,
    and quantizes the residue with the LSB segment, whose mean unit weight is
    one code.
    """
    code = sum(weights[bit] for bit in LSB) / 31
    if not code > 0:
        raise ValueError("the LSB segment has no weight at the top plates")
    expected = {}
    for name in CALIBRATED:
        lower = MSB[: MSB.index(name)]
        expected[name] = (weights[name] - sum(weights[bit] for bit in lower)) / code
    return expected
