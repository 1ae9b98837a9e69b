import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import run  # noqa: E402

POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.388052e-03 3.636030e-05 1.000418e-07 1.424512e-03  47.1%
Combinational        1.379496e-04 1.668631e-04 2.055193e-07 3.050182e-04  10.1%
Clock                9.217300e-04 3.699786e-04 7.481111e-08 1.291784e-03  42.8%
------------------------------------------------------------------------
Total                2.447732e-03 5.732020e-04 3.803711e-07 3.021315e-03 100.0%
                            81.0%        19.0%         0.0%
"""


def test_slacks_known_answer():
    slack = run.parse_slacks("Warning: something\nworst slack max -0.1234\nworst slack min 0.0250\n")
    assert slack == {"setup": -0.1234, "hold": 0.025}


@pytest.mark.parametrize("text", [
    "worst slack max 0.5\n",
    "worst slack min 0.5\n",
    "worst slack max 0.5\nworst slack min abc\n",
    "worst slack max INF\nworst slack min 0.5\n",
    "worst slack max 0.5\nworst slack max 0.4\nworst slack min 0.5\n",
    "",
])
def test_slacks_missing_or_garbled(text):
    with pytest.raises(run.FlowError):
        run.parse_slacks(text)


def test_worst_in_both_orders():
    assert run.worst([0.3, -0.2]) == -0.2
    assert run.worst([-0.2, 0.3]) == -0.2
    with pytest.raises(run.FlowError):
        run.worst([])


@pytest.mark.parametrize("slow, fast", [
    ({"setup": -0.4, "hold": 0.9}, {"setup": 0.6, "hold": 0.05}),
    ({"setup": 0.6, "hold": 0.05}, {"setup": -0.4, "hold": 0.9}),
])
def test_corners_combine_setup_and_hold_apart(slow, fast):
    figures = run.combine({"slow": slow, "fast": fast})
    assert figures["setup_slack_ns"] == -0.4
    assert figures["hold_slack_ns"] == 0.05
    assert figures["setup_slack_slow_ns"] == slow["setup"]
    assert figures["hold_slack_fast_ns"] == fast["hold"]


def test_power_in_microwatts():
    assert run.parse_power_uw(POWER) == pytest.approx(3021.315, abs=0.01)


@pytest.mark.parametrize("text", [
    POWER.replace("Total ", "Totals "),
    POWER.replace("3.021315e-03", "6.042630e-03"),
    POWER.replace("3.021315e-03", "nan"),
    POWER + POWER,
])
def test_power_missing_or_garbled(text):
    with pytest.raises(run.FlowError):
        run.parse_power_uw(text)


def test_tagged_lines():
    values = run.parse_tagged("cells 1824\nflip_flops 209\narea_um2 28207.5\n",
                              ("cells", "flip_flops", "area_um2"))
    assert values == {"cells": 1824, "flip_flops": 209, "area_um2": 28207.5}
    with pytest.raises(run.FlowError):
        run.parse_tagged("cells 1824\n", ("cells", "flip_flops"))
    with pytest.raises(run.FlowError):
        run.parse_tagged("cells 1824\ncells 1825\n", ("cells",))


def test_route_violations_add_drc_and_antenna():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
    assert run.route_violations(metrics) == 5
    clean = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    assert run.route_violations(clean) == 0


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": None, "detailedroute__antenna__violating__nets": 0},
])
def test_route_violations_missing_or_garbled(metrics):
    with pytest.raises(run.FlowError):
        run.route_violations(metrics)


def test_power_groups_in_microwatts():
    groups = run.parse_power_groups_uw(POWER)
    assert groups["sequential"] == pytest.approx(1424.512, abs=0.01)
    assert groups["combinational"] == pytest.approx(305.0182, abs=0.01)
    assert groups["clock"] == pytest.approx(1291.784, abs=0.01)


@pytest.mark.parametrize("text", [
    POWER.replace("Clock ", "Clocks "),
    POWER.replace("1.291784e-03", "abc"),
    POWER + POWER,
])
def test_power_groups_missing_or_garbled(text):
    with pytest.raises(run.FlowError):
        run.parse_power_groups_uw(text)


@pytest.mark.parametrize("mode, line", [
    ("continuous", "window continuous: 640 cycles, 53 frames, comp_en 1, boost_en 1"),
    ("idle", "window idle: 640 cycles, 0 frames, comp_en 0, boost_en 0"),
    ("pd", "window pd: 640 cycles, 0 frames, comp_en 0, boost_en 0"),
])
def test_window_summary(mode, line):
    assert run.parse_window(f"VCD info: dumpfile\n{line}\n", mode) == 640


@pytest.mark.parametrize("mode, text", [
    ("continuous", "window continuous: 640 cycles, 20 frames, comp_en 1, boost_en 1\n"),
    ("continuous", "window continuous: 640 cycles, 53 frames, comp_en x, boost_en 1\n"),
    ("idle", "window idle: 640 cycles, 1 frames, comp_en 0, boost_en 0\n"),
    ("idle", "window idle: 640 cycles, 0 frames, comp_en 1, boost_en 1\n"),
    ("pd", "window pd: 640 cycles, 0 frames, comp_en 0, boost_en 1\n"),
    ("pd", "window idle: 640 cycles, 0 frames, comp_en 0, boost_en 0\n"),
    ("pd", ""),
    ("pd", "window pd: 640 cycles, 0 frames, comp_en 0, boost_en 0\n" * 2),
])
def test_window_summary_missing_or_wrong(mode, text):
    with pytest.raises(run.FlowError):
        run.parse_window(text, mode)


def test_annotated_pins():
    assert run.parse_annotated("Annotated 7319 pin activities.\nGroup ...\n") == 7319
    for text in ("Annotated 0 pin activities.\n", "", "Annotated 12 pin activities.\n" * 2):
        with pytest.raises(run.FlowError):
            run.parse_annotated(text)
