import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from mid_coupling import NetlistError, figures  # noqa: E402

CASE = (ROOT / "tests/cases/mid_coupling_array.spice").read_text()
BENCH = ROOT / "benches/mid_coupling.py"


def test_known_answer():
    result = figures(CASE)
    # p: ground 2.5 + 0.5 + 0.2 (bp_p5) + 0.3 (mid_n), top 0.1, own lsb 0.4
    assert result["mid_top_p_ff"] == pytest.approx(0.1)
    assert result["mid_lsb_p_ff"] == pytest.approx(0.4)
    assert result["mid_ground_p_ff"] == pytest.approx(3.5)
    assert result["mid_rule_p_ff"] == pytest.approx(0.4)
    # n: ground 1 + 0.3 (mid_p), top 0.2
    assert result["mid_rule_n_ff"] == pytest.approx(abs(1.3 - 6.2))


def test_worse_side_in_either_order():
    assert figures(CASE)["mid_rule_ff"] == pytest.approx(4.9)
    swapped = CASE.replace("_p", "_x").replace("_n", "_p").replace("_x", "_n")
    result = figures(swapped)
    assert result["mid_rule_p_ff"] == pytest.approx(4.9)
    assert result["mid_rule_ff"] == pytest.approx(4.9)


@pytest.mark.parametrize("text", [
    "",
    CASE.replace(".ends cdac", ""),
    CASE.replace("mid_n mid_p", "mid_n_mid_p"),
    CASE.replace("0.1f", "0.1x"),
    "\n".join(line for line in CASE.splitlines() if not line.startswith("C")),
])
def test_broken_netlist_fails(text):
    with pytest.raises(NetlistError):
        figures(text)


def test_command_exits_nonzero_without_netlist(tmp_path):
    run = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True,
                         env={"SIGNOFF_NETLIST": str(tmp_path / "missing.spice")})
    assert run.returncode != 0
    assert "mid_rule_ff" not in run.stdout


def test_command_prints_figures():
    run = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True,
                         env={"SIGNOFF_NETLIST": str(ROOT / "tests/cases/mid_coupling_array.spice")})
    assert run.returncode == 0
    assert "mid_rule_ff = 4.9" in run.stdout
