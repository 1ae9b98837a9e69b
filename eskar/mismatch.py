"""Seeded unit-capacitor mismatch drawn into a copy of the array netlist."""

import re

import numpy as np

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
UNIT = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"\b([wl])\s*=\s*(\S+)", re.IGNORECASE)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix == "meg":
        return value * 1e6
    if suffix == "k":
        return value * 1e3
    return value * SUFFIXES.get(suffix, 1.0)


def unit_lines(text):
    """Yield (line index, instance, plus, minus, w, l) for every cap_cmim instance."""
    for index, line in enumerate(text.splitlines()):
        match = UNIT.match(line.strip())
        if not match:
            continue
        sizes = {key.lower(): spice_number(value) for key, value in PARAMETER.findall(match.group(4))}
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"cap_cmim {match.group(1)} lacks w or l: {line.strip()!r}")
        yield index, match.group(1), match.group(2), match.group(3), sizes["w"], sizes["l"]


def draw_units(text, sigma, seed):
    """Scale each unit's area by 1 + N(0, sigma), keeping its shape square-ish.

    Returns the new netlist and the draw of each instance. The draw is made in
    the order of the netlist, so a given seed and netlist give the same array.
    """
    if sigma < 0:
        raise ValueError("sigma must not be negative")
    lines = text.splitlines()
    units = list(unit_lines(text))
    if not units:
        raise ValueError("no cap_cmim units in the netlist")
    generator = np.random.default_rng(seed)
    draws = {}
    for index, name, plus, minus, width, length in units:
        draw = float(generator.normal(0.0, sigma)) if sigma > 0 else 0.0
        if draw <= -0.5:
            raise ValueError(f"draw of {draw} for {name} is not a capacitor")
        scale = np.sqrt(1 + draw)
        lines[index] = f"{name} {plus} {minus} cap_cmim w={width * scale:.6e} l={length * scale:.6e}"
        draws[name] = draw
    return "\n".join(lines) + "\n", draws


def draw_array(text, sigma, seed, name="cdac"):
    """draw_units on one subcircuit of a netlist of several cells, the rest left as it is."""
    block = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not block:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    drawn, draws = draw_units(block.group(0), sigma, seed)
    return text[: block.start()] + drawn.rstrip("\n") + text[block.end():], draws
