import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from stress_post import max_stress, read_raw, read_subckt  # noqa: E402

POST = Path(__file__).resolve().parent.parent / "benches" / "stress_post.py"

NETLIST = """* two devices
.subckt sampler a b vdd vss
xn1 n1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp1 n1 b
+ vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ continued
xc1 n1 vss cap_cmim w=2u l=2u
.ends sampler
"""


def write_raw(path, names, rows):
    lines = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:e}")
        lines += [f"\t{value:e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


NAMES = ["time", "v(a)", "v(b)", "v(vdd)", "v(xsam.n1)"]


def test_netlist_terminals():
    ports, devices = read_subckt(NETLIST, "sampler")
    assert ports == ["a", "b", "vdd", "vss"]
    assert devices == [("xn1", "n1", "a", "vss"), ("xp1", "n1", "b", "vdd")]


def stress_of(tmp_path, rows):
    write_raw(tmp_path / "s.raw", NAMES, rows)
    ports, devices = read_subckt(NETLIST, "sampler")
    return max_stress(ports, devices, read_raw(tmp_path / "s.raw"))


def test_known_answer(tmp_path):
    # xp1: gate b at 0.1 V, source vdd at 1.3 V, so 1.2 V gate to source
    rows = [[0, 0.2, 0.5, 1.2, 0.6], [1e-9, 0.9, 0.1, 1.3, 0.5]]
    value, device, pair = stress_of(tmp_path, rows)
    assert value == pytest.approx(1.2)
    assert (device, pair) == ("xp1", "gate-source")


@pytest.mark.parametrize(
    "first, second, device",
    [(1.45, -1.1, "xn1"), (-1.1, 1.45, "xp1"), (-1.45, 1.1, "xn1"), (1.1, -1.45, "xp1")],
)
def test_unequal_extremes_in_both_orders(tmp_path, first, second, device):
    # xn1 sees a alone and xp1 sees b alone, each at its own time point
    rows = [[0, first, 0, 0, 0], [1e-9, 0, second, 0, 0]]
    value, worst, pair = stress_of(tmp_path, rows)
    assert value == pytest.approx(1.45)
    assert (worst, pair) == (device, "gate-source")


def test_worst_is_not_the_last_device(tmp_path):
    rows = [[0, 1.4, 0.6, 0.6, 0.6], [1e-9, 1.4, 0.6, 0.6, 0.6]]
    value, device, pair = stress_of(tmp_path, rows)
    assert value == pytest.approx(1.4)
    assert (device, pair) == ("xn1", "gate-source")


def test_missing_node_fails(tmp_path):
    write_raw(tmp_path / "s.raw", NAMES[:4], [[0, 0, 0, 1.2], [1e-9, 0, 0, 1.2]])
    ports, devices = read_subckt(NETLIST, "sampler")
    with pytest.raises(KeyError):
        max_stress(ports, devices, read_raw(tmp_path / "s.raw"))


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "s.raw", NAMES, [[0, 0.2, 0.5, 1.2, 0.6]])
    text = (tmp_path / "s.raw").read_text()
    (tmp_path / "s.raw").write_text(text[: text.rindex("\t")])
    with pytest.raises(ValueError):
        read_raw(tmp_path / "s.raw")


def test_subckt_without_devices_fails():
    with pytest.raises(ValueError):
        read_subckt(".subckt sampler a vss\nxc a vss cap_cmim w=1u l=1u\n.ends\n", "sampler")


@pytest.mark.parametrize("raw", [None, "garbage\n"])
def test_post_script_exits_nonzero(tmp_path, raw):
    (tmp_path / "cells.spice").write_text(NETLIST)
    if raw is not None:
        (tmp_path / "stress.raw").write_text(raw)
    result = subprocess.run(
        [sys.executable, str(POST)],
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "max_v" not in result.stdout
