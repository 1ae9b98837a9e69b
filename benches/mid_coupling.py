"""Strays on the LSB segment's top node in the extracted array.

A stray from mid to top enlarges every LSB weight 31 times more than the
same stray from mid to ground shrinks it, so the figure judged is
|C(mid to ground) - 31 C(mid to top)| for each side. Strays from mid to the
segment's own bottom plates act as part of its capacitors and are left out
of the ground term.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eskar.capacitance import subcircuit  # noqa: E402
from eskar.mismatch import spice_number  # noqa: E402

LSB_UNITS = 31
SIDES = ("p", "n")


class NetlistError(Exception):
    pass


def strays(body):
    found = []
    for line in body:
        words = line.lower().split()
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"short capacitor line: {line}")
        try:
            value = spice_number(words[3].removeprefix("c="))
        except ValueError as error:
            raise NetlistError(str(error)) from None
        found.append((words[1], words[2], value))
    return found


def mid_terms(capacitors, side):
    mid, top = f"mid_{side}", f"top_{side}"
    own = {f"bl_{side}{bit}" for bit in range(1, 6)}
    terms = {"top": 0.0, "lsb": 0.0, "ground": 0.0}
    for first, second, value in capacitors:
        if mid not in (first, second) or first == second:
            continue
        other = second if first == mid else first
        if other == top:
            terms["top"] += value
        elif other in own:
            terms["lsb"] += value
        else:
            terms["ground"] += value
    terms["rule"] = abs(terms["ground"] - LSB_UNITS * terms["top"])
    return terms


def figures(text):
    try:
        ports, body = subcircuit(text, "cdac")
    except ValueError as error:
        raise NetlistError(str(error)) from None
    for side in SIDES:
        for net in (f"mid_{side}", f"top_{side}"):
            if net not in ports:
                raise NetlistError(f"port {net} missing")
    capacitors = strays(body)
    if not capacitors:
        raise NetlistError("no extracted capacitors")
    result = {}
    for side in SIDES:
        terms = mid_terms(capacitors, side)
        for key in ("top", "lsb", "ground", "rule"):
            result[f"mid_{key}_{side}_ff"] = terms[key] * 1e15
    result["mid_rule_ff"] = max(result[f"mid_rule_{side}_ff"] for side in SIDES)
    return result


def main():
    path = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else "")
    try:
        text = Path(path).read_text()
        result = figures(text)
    except (OSError, NetlistError) as error:
        print(f"mid_coupling: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
