"""Block runs of a command bench: a deck written into the run folder and run by ngspice."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE)


class BlockRunError(RuntimeError):
    pass


def signoff_run():
    """The corner and run folder that signoff gives a command bench."""
    try:
        run = {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            # a nominal run has an empty seed
            "seed": int(os.environ["SIGNOFF_SEED"] or 0),
            "sampled": bool(os.environ["SIGNOFF_SEED"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
        for name in ("fclk", "vrefp", "vrefn", "vcm", "tctrl", "tedge", "rsource", "rref"):
            run[name] = float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError) as problem:
        raise BlockRunError(f"signoff environment incomplete: {problem}") from problem
    return run


def write_deck(template, run, name, netlist=None, replace=None):
    """Copy a deck of benches/ into the run folder behind the corner's header and the cells.

    The template is written as a signoff deck: a title line, the corner's
    parameters in braces, and $ROOT for the project.
    """
    text = Path(template).read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    for key, value in (replace or {}).items():
        body = body.replace(key, value)
    cells = Path(netlist) if netlist else run["netlist"]
    deck = run["dir"] / f"{name}.sp"
    deck.write_text(f"{title}\n.include {run['header']}\n.include {cells}\n{body}")
    return deck


def simulate(run, deck):
    """Run ngspice on a deck of the run folder and return its log."""
    init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (run["dir"] / ".spiceinit").write_text(init.read_text())
    log = deck.with_suffix(".log")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        status = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=run["dir"], stdout=handle, stderr=subprocess.STDOUT, env=environment
        )
    text = log.read_text()
    if status.returncode != 0:
        raise BlockRunError(f"ngspice exited with {status.returncode}, see {log}")
    if ERROR.search(text):
        raise BlockRunError(f"ngspice reported an error, see {log}")
    return text


def figures(text, names):
    """Values printed as 'name = number' in a log, the last of each name."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not matches:
            raise BlockRunError(f"{name} was not printed")
        try:
            found[name] = float(matches[-1])
        except ValueError as problem:
            raise BlockRunError(f"{name} is not a number: {matches[-1]!r}") from problem
    return found
