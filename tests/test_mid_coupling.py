import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from mid_coupling import NetlistError, figures  # noqa: E402

BENCH = ROOT / "benches/mid_coupling.py"
UNIT = 1.5 * 2.6 * 2.6 + 0.04 * 4 * 2.6
MSB_UNITS = {0: 1, 1: 1, 2: 2, 3: 4, 4: 8, 5: 16}
LSB_UNITS = {1: 1, 2: 2, 3: 4, 4: 8, 5: 16}


def array(ground, bridge_size=2.6, stray=0.4, bridge_stray=0.4):
    """Whole array, every unit with its own stray to its bottom plate, and strays on mid."""
    lines = [".subckt cdac top_p mid_p top_n mid_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bl_p1 bl_p2 bl_p3 bl_p4 bl_p5",
             "+ bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 bl_n1 bl_n2 bl_n3 bl_n4 bl_n5 vss"]
    count = 0
    for side in "pn":
        for bit, units in MSB_UNITS.items():
            for _ in range(units):
                lines.append(f"X{count} top_{side} bp_{side}{bit} cap_cmim l=2.6u w=2.6u")
                lines.append(f"Cw{count} top_{side} bp_{side}{bit} {stray}f")
                count += 1
        for bit, units in LSB_UNITS.items():
            for _ in range(units):
                lines.append(f"X{count} mid_{side} bl_{side}{bit} cap_cmim l=2.6u w=2.6u")
                lines.append(f"Cw{count} bl_{side}{bit} mid_{side} {stray}f")
                count += 1
        lines.append(f"X{count} mid_{side} top_{side} cap_cmim l={bridge_size}u w={bridge_size}u")
        lines.append(f"Cw{count} mid_{side} top_{side} {bridge_stray}f")
        count += 1
        lines.append(f"Cw{count} mid_{side} vss {ground[side]}e-15")
        count += 1
    lines.append(f"Cw{count} top_p vss 20f")
    lines.append(".ends cdac")
    return "\n".join(lines) + "\n"


CASE = array({"p": 12.0, "n": 2.0})


def test_known_answer_with_a_unit_bridge():
    result = figures(CASE)
    # units and bridge are alike, so the rule is mid's stray to ground
    assert result["mid_lsb_unit_p_ff"] == pytest.approx(UNIT + 0.4)
    assert result["mid_msb_unit_p_ff"] == pytest.approx(UNIT + 0.4)
    assert result["mid_rule_p_ff"] == pytest.approx(12.0)
    assert result["mid_rule_n_ff"] == pytest.approx(2.0)
    total = 31 * (UNIT + 0.4) + UNIT + 0.4 + 12.0
    assert result["mid_total_p_ff"] == pytest.approx(total)
    assert result["msb_unit_lsb_p"] == pytest.approx(16 * total / (32 * (UNIT + 0.4)))


def test_a_larger_bridge_makes_up_for_mid_to_ground():
    bridge = 1.5 * 2.65 * 2.65 + 0.04 * 4 * 2.65 + 0.4
    result = figures(array({"p": 12.0, "n": 12.0}, bridge_size=2.65))
    total = 31 * (UNIT + 0.4) + bridge + 12.0
    assert result["mid_rule_p_ff"] == pytest.approx(abs(total - 32 * bridge))
    assert result["mid_rule_ff"] < 1


def test_worse_side_in_either_order():
    assert figures(CASE)["mid_rule_ff"] == pytest.approx(12.0)
    result = figures(array({"p": 2.0, "n": 12.0}))
    assert result["mid_rule_p_ff"] == pytest.approx(2.0)
    assert result["mid_rule_ff"] == pytest.approx(12.0)


@pytest.mark.parametrize("text", [
    "",
    CASE.replace(".ends cdac", ""),
    CASE.replace("mid_n mid_p", "mid_n_mid_p").replace("top_p mid_p top_n mid_n", "top_p midp top_n mid_n"),
    CASE.replace("0.4f", "0.4x"),
    "\n".join(line for line in CASE.splitlines() if not line.startswith("C")),
    CASE.replace("cap_cmim l=2.6u w=2.6u", "cap_cmim l=2.6u"),
    "\n".join(line for line in CASE.splitlines() if "mid_p top_p" not in line),
])
def test_broken_netlist_fails(text):
    with pytest.raises(NetlistError):
        figures(text)


def test_command_exits_nonzero_without_netlist(tmp_path):
    run = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True,
                         env={"SIGNOFF_NETLIST": str(tmp_path / "missing.spice")})
    assert run.returncode != 0
    assert "mid_rule_ff" not in run.stdout


def test_command_prints_figures(tmp_path):
    netlist = tmp_path / "cdac.spice"
    netlist.write_text(CASE)
    run = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True,
                         env={"SIGNOFF_NETLIST": str(netlist)})
    assert run.returncode == 0
    assert "mid_rule_ff = 12" in run.stdout
