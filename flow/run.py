#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import controller_bench  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "eskar_ctrl"
THREADS = 2

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

SESSION_MINUTES = 5
SIMULATION_MINUTES = 5

# windows of the gate-level testbench, and the figure that each one gives
MODES = {"continuous": "power_uw", "idle": "idle_power_uw", "pd": "pd_power_uw"}
WINDOW = re.compile(r"^window (\w+): (\d+) cycles, (\d+) frames, comp_en (\S+), boost_en (\S+)$", re.M)

FORMATS = {"violations": "d", "cells": "d", "flip_flops": "d", "area_um2": ".0f", "flow_minutes": ".1f"}


class FlowError(Exception):
    pass


# report parsing

def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"not a finite number: {text!r}")
    return value


def parse_slacks(text):
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if kind in slacks:
            raise FlowError(f"worst {kind} slack reported twice")
        slacks[kind] = parse_number(value)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"no worst {kind} slack in the report")
    return {"setup": slacks["max"], "hold": slacks["min"]}


def parse_power_uw(text):
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text, re.M)
    if len(rows) != 1:
        raise FlowError(f"expected one Total row in the power report, found {len(rows)}")
    internal, switching, leakage, total = (parse_number(value) for value in rows[0])
    if total <= 0 or not math.isclose(total, internal + switching + leakage, rel_tol=0.01):
        raise FlowError(f"power report does not add up: {rows[0]}")
    return total * 1e6


def parse_power_groups_uw(text):
    groups = {}
    for group in ("Sequential", "Combinational", "Clock"):
        rows = re.findall(rf"^{group}\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+%\s*$", text, re.M)
        if len(rows) != 1:
            raise FlowError(f"expected one {group} row in the power report, found {len(rows)}")
        groups[group.lower()] = parse_number(rows[0]) * 1e6
    return groups


def parse_annotated(text):
    counts = re.findall(r"^Annotated (\d+) pin activities\.?\s*$", text, re.M)
    if len(counts) != 1 or int(counts[0]) == 0:
        raise FlowError("the VCD annotated no pin activity, so the power would be vectorless")
    return int(counts[0])


def parse_window(text, mode):
    rows = [row for row in WINDOW.findall(text) if row[0] == mode]
    if len(rows) != 1:
        raise FlowError(f"the power testbench printed no summary of its {mode} window")
    _, cycles, frames, comp_en, boost_en = rows[0]
    cycles, frames = int(cycles), int(frames)
    # the window must show the mode that it is named for
    expected = {"continuous": frames * 12 >= cycles - 12 and comp_en == "1" and boost_en == "1",
                "idle": frames == 0 and comp_en == "0",
                "pd": frames == 0 and comp_en == "0" and boost_en == "0"}
    if not expected[mode]:
        raise FlowError(f"the {mode} window does not show its mode: {rows[0]}")
    return cycles


def parse_tagged(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one {name} line in the session log, found {len(found)}")
        values[name] = parse_number(found[0])
    return values


def worst(values):
    if not values:
        raise FlowError("no value to take the worst of")
    return min(values)


def combine(slacks):
    figures = {
        "setup_slack_ns": worst([slack["setup"] for slack in slacks.values()]),
        "hold_slack_ns": worst([slack["hold"] for slack in slacks.values()]),
    }
    for corner, slack in slacks.items():
        figures[f"setup_slack_{corner}_ns"] = slack["setup"]
        figures[f"hold_slack_{corner}_ns"] = slack["hold"]
    return figures


def route_violations(metrics):
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    total = 0
    for key in keys:
        if key not in metrics:
            raise FlowError(f"routing metrics lack {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"routing metric {key} is not a count: {value!r}")
        total += value
    return total


# flow

def run(command, log, minutes=None, env=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env,
                                    timeout=None if minutes is None else minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {minutes} minutes, see {log}") from None
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-30:])
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {result.returncode}, see {log}\n{tail}")
    return text


def run_flow(flow_home, work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    run(command, work / "flow.log")


def design_lines(results, liberty):
    return [
        f"read_liberty {liberty}",
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_spef {results / '6_final.spef'}",
        "set ::clock_tree_built 1",
        f"read_sdc {FLOW / 'eskar_ctrl.sdc'}",
    ]


def session_script(results, liberty, reports, corner):
    lines = design_lines(results, liberty)
    if corner == "typical":
        # cmp is a random decision every cycle, rst_n and cal_repeats hold still
        lines += [
            "set_power_activity -input_ports [get_ports cmp] -activity 0.5",
            "set_power_activity -input_ports [get_ports {rst_n cal_repeats[*]}] -activity 0",
            f"report_power -digits 6 > {reports / 'power_typical.rpt'}",
            "report_power -digits 6",
            "set area 0",
            "foreach cell [get_cells *] {",
            "  set area [expr {$area + [get_property [get_property $cell liberty_cell] area]}]",
            "}",
            'puts "cells [llength [get_cells *]]"',
            'puts "flip_flops [llength [all_registers -cells -edge_triggered]]"',
            'puts "area_um2 $area"',
        ]
    else:
        report = reports / f"timing_{corner}.rpt"
        lines += [
            f"report_checks -path_delay max -format full_clock_expanded -fields {{slew cap fanout}} "
            f"-digits 3 -group_path_count 5 > {report}",
            f"report_checks -path_delay min -format full_clock_expanded -fields {{slew cap fanout}} "
            f"-digits 3 -group_path_count 5 >> {report}",
            f"report_check_types -max_slew -max_capacitance -max_fanout -violators >> {report}",
            f"report_parasitic_annotation >> {report}",
            "report_worst_slack -max -digits 4",
            "report_worst_slack -min -digits 4",
        ]
    return "\n".join(lines) + "\n"


# power from activity

# The clock tree has no delay in simulation, so every flip-flop and latch of this copy of the
# kit's models gets a 0.1 ns clock-to-output delay. A register on a deeper branch of the tree
# would otherwise see its neighbour's new output on the same edge.
def cell_models(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    source = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = []
    for name in ("sg13g2_stdcell.v", "sg13g2_udp.v"):
        path = source / name
        if not path.is_file():
            raise FlowError(f"no cell model {path}")
        text = path.read_text()
        if name == "sg13g2_stdcell.v":
            text, count = re.subn(r"^(\s*)buf \((Q(?:_N)?), (int_fwire_IQN?)\);", r"\1buf #(0.1) (\2, \3);",
                                  text, flags=re.M)
            if count == 0:
                raise FlowError(f"no flip-flop output found in {path}")
        models.append(folder / name)
        models[-1].write_text(text)
    return models


def simulate_windows(results, reports):
    parameters = reports / "controller.par"
    controller_bench.model.write_parameters(parameters, controller_bench.capacitances(), controller_bench.SCALARS)
    vvp = reports / "eskar_ctrl_power_tb.vvp"
    command = (["iverilog", "-g2012", "-gno-specify", "-s", "eskar_ctrl_power_tb", "-o", str(vvp),
                str(ROOT / "tb" / "eskar_ctrl_power_tb.sv"), str(ROOT / "model" / "eskar_core_model.sv"),
                str(results / "6_final.v")] + [str(path) for path in cell_models(reports)])
    run(command, reports / "power_tb_compile.log", SIMULATION_MINUTES)
    vcds = {}
    for mode in MODES:
        vcd = reports / f"{mode}.vcd"
        text = run(["vvp", "-n", str(vvp), f"+model={parameters}", "+seed=7", f"+window={mode}", f"+vcd={vcd}"],
                   reports / f"power_tb_{mode}.log", SIMULATION_MINUTES)
        parse_window(text, mode)
        if not vcd.is_file():
            raise FlowError(f"the power testbench wrote no {vcd}")
        vcds[mode] = vcd
    return vcds


def activity_script(results, liberty, reports, vcd, mode):
    lines = design_lines(results, liberty) + [
        f"read_vcd -scope eskar_ctrl_power_tb/dut {vcd}",
        f"report_power -digits 6 > {reports / f'power_{mode}.rpt'}",
        "report_power -digits 6",
    ]
    return "\n".join(lines) + "\n"


def judge(flow_home, work):
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "judge"
    reports.mkdir(exist_ok=True)
    for name in ("6_final.v", "6_final.spef", "6_final.odb"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    slacks = {}
    for corner in ("slow", "fast", "typical"):
        liberty = flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
        script = reports / f"{corner}.tcl"
        script.write_text(session_script(results, liberty, reports, corner))
        env = dict(os.environ, CTRL_CORNER=corner)
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                   reports / f"{corner}.log", SESSION_MINUTES, env)
        if corner == "typical":
            vectorless_uw = parse_power_uw(text)
            design = parse_tagged(text, ("cells", "flip_flops", "area_um2"))
        else:
            slacks[corner] = parse_slacks(text)

    power = {}
    liberty = flow_home / "platforms" / PLATFORM / "lib" / LIBERTY["typical"]
    for mode, vcd in simulate_windows(results, reports).items():
        script = reports / f"power_{mode}.tcl"
        script.write_text(activity_script(results, liberty, reports, vcd, mode))
        env = dict(os.environ, CTRL_CORNER="typical")
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                   reports / f"power_{mode}.log", SESSION_MINUTES, env)
        parse_annotated(text)
        power[MODES[mode]] = parse_power_uw(text)
        if mode == "continuous":
            for group, value in parse_power_groups_uw(text).items():
                power[f"power_{group}_uw"] = value

    metrics_file = logs / "5_2_route.json"
    try:
        metrics = json.loads(metrics_file.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read the routing metrics {metrics_file}: {error}") from None

    return {
        **combine(slacks),
        "violations": route_violations(metrics),
        **power,
        "vectorless_power_uw": vectorless_uw,
        "area_um2": design["area_um2"],
        "cells": int(design["cells"]),
        "flip_flops": int(design["flip_flops"]),
    }


def main():
    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "sta"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    run_dir = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "controller_flow"
    work = run_dir.resolve() / "orfs"

    run_flow(Path(flow_home), work)
    figures = judge(Path(flow_home), work)
    figures["flow_minutes"] = (time.monotonic() - start) / 60

    print("power_uw, idle_power_uw and pd_power_uw are at the typical corner (1.2 V, 25 C), from the activity of "
          "the gate-level testbench tb/eskar_ctrl_power_tb.sv in continuous conversion, single-mode idle and "
          "power-down")
    print("power_clock_uw, power_sequential_uw and power_combinational_uw split power_uw, and "
          "vectorless_power_uw has cmp toggling every other cycle")
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS.get(name, '.1f' if name.endswith('_uw') else '.3f')}}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"controller flow: {error}", file=sys.stderr)
        sys.exit(1)
