"""Weight of the LSB segment's unit at the top plates, in the extracted array.

An LSB unit reaches the top plates through the bridge, so it weighs
C_B / C(mid) of an MSB unit, where C(mid) is everything on mid. For the split
array to be binary that ratio must be 1/32, with every unit counted with its
own extracted strays to its bottom plate, because those strays act as part
of the unit. The figure judged is |C(mid) - 32 C_B L / M| for each side, with
L and M the mean LSB and MSB unit. MIM values follow from each unit's size at
the kit's typical density. At the cap corners they scale by about 10% while
the plain strays do not, which moves the figure by about a tenth of mid's
wiring to ground.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eskar.capacitance import subcircuit  # noqa: E402
from eskar.mismatch import spice_number  # noqa: E402

# the kit's cmim at its typical corner: area and perimeter density
AREA_FF_UM2 = 1.5
PERIMETER_FF_UM = 0.04
BINARY_RATIO = 32
SIDES = ("p", "n")
SIZE = re.compile(r"\b([wl])\s*=\s*(\S+)", re.IGNORECASE)


class NetlistError(Exception):
    pass


def mim_value(words, line):
    sizes = {key.lower(): spice_number(value) * 1e6 for key, value in SIZE.findall(" ".join(words[4:]))}
    if set(sizes) != {"w", "l"}:
        raise NetlistError(f"cap_cmim without w and l: {line}")
    return AREA_FF_UM2 * sizes["w"] * sizes["l"] + PERIMETER_FF_UM * 2 * (sizes["w"] + sizes["l"])


def capacitors(body):
    """(plus, minus, fF, is a MIM unit) for every capacitor of the netlist."""
    found = []
    for line in body:
        words = line.lower().split()
        try:
            if words[0].startswith("x") and len(words) >= 4 and words[3] == "cap_cmim":
                found.append((words[1], words[2], mim_value(words, line), True))
            elif words[0].startswith("c"):
                if len(words) < 4:
                    raise NetlistError(f"short capacitor line: {line}")
                found.append((words[1], words[2], spice_number(words[3].removeprefix("c=")) * 1e15, False))
        except ValueError as error:
            raise NetlistError(str(error)) from None
    return found


def side_terms(found, side):
    mid, top = f"mid_{side}", f"top_{side}"
    lsb_plates = {f"bl_{side}{bit}" for bit in range(1, 6)}
    msb_plates = {f"bp_{side}{bit}" for bit in range(6)}
    terms = {"bridge": 0.0, "mid": 0.0, "lsb": 0.0, "msb": 0.0, "lsb_units": 0, "msb_units": 0}
    for first, second, value, unit in found:
        if first == second:
            continue
        nets = {first, second}
        if mid in nets:
            terms["mid"] += value
            if top in nets:
                terms["bridge"] += value
            elif nets & lsb_plates:
                terms["lsb"] += value
                terms["lsb_units"] += unit
        elif top in nets and nets & msb_plates:
            terms["msb"] += value
            terms["msb_units"] += unit
    if not (terms["bridge"] > 0 and terms["lsb_units"] and terms["msb_units"]):
        raise NetlistError(f"side {side} lacks a bridge, an LSB unit or an MSB unit")
    lsb_unit = terms["lsb"] / terms["lsb_units"]
    msb_unit = terms["msb"] / terms["msb_units"]
    target = BINARY_RATIO * terms["bridge"] * lsb_unit / msb_unit
    return {
        "bridge": terms["bridge"],
        "total": terms["mid"],
        "lsb_unit": lsb_unit,
        "msb_unit": msb_unit,
        # an msb unit in lsb, two lsb units a code
        "msb_unit_lsb": BINARY_RATIO / 2 * terms["mid"] / target,
        "rule": abs(terms["mid"] - target),
    }


def figures(text):
    try:
        ports, body = subcircuit(text, "cdac")
    except ValueError as error:
        raise NetlistError(str(error)) from None
    for side in SIDES:
        for net in (f"mid_{side}", f"top_{side}"):
            if net not in ports:
                raise NetlistError(f"port {net} missing")
    found = capacitors(body)
    if not any(not unit for _, _, _, unit in found):
        raise NetlistError("no extracted capacitors")
    result = {}
    for side in SIDES:
        terms = side_terms(found, side)
        for key in ("bridge", "total", "lsb_unit", "msb_unit", "rule"):
            result[f"mid_{key}_{side}_ff"] = terms[key]
        result[f"msb_unit_lsb_{side}"] = terms["msb_unit_lsb"]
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
