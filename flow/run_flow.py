#!/usr/bin/env python3
# Calibration logic flow and timing

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
STAGES = WORK / "results" / "sky130hd" / "ldo_cal" / "base"
LOGS = WORK / "logs" / "sky130hd" / "ldo_cal" / "base"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v44.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DERATE = 0.05
TIME_LIMIT_S = 1200
NO_PATH_NS = 1e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
ANTENNA_VIOLATIONS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
SLACK = re.compile(rf"^slack (\w+) (setup|hold) ({NUMBER})$", re.M)
LIMITS = re.compile(r"^limits slew (\d+) capacitance (\d+)$", re.M)

TIMING_SCRIPT = """\
read_db {odb}
define_corners {corner_names}
{liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
foreach corner {{{corner_names}}} {{
    set scene [sta::find_scene $corner]
    puts "slack $corner setup [format %.4f [expr {{[sta::worst_slack_scene $scene max] * 1e9}}]]"
    puts "slack $corner hold [format %.4f [expr {{[sta::worst_slack_scene $scene min] * 1e9}}]]"
    report_checks -scenes $corner -path_delay min_max -format end
}}
puts "limits slew [sta::max_slew_violation_count] capacitance [sta::max_capacitance_violation_count]"
report_check_types -max_slew -max_capacitance -violators
"""


class FlowError(Exception):
    pass


def run(command, log):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=TIME_LIMIT_S)
    except FileNotFoundError as error:
        raise FlowError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{command[0]} ran past {TIME_LIMIT_S} s, log in {log}") from error
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} exited with {result.returncode}, log in {log}")
    return Path(log).read_text()


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(f"no {what} count in the flow's log")
    return int(counts[-1])


def route_violations(route_log):
    # Count the detail router's last violations and the antenna check's nets after it
    return (last_count(ROUTE_VIOLATIONS, route_log, "routing violation")
            + last_count(ANTENNA_VIOLATIONS, route_log, "antenna violation"))


def read_slacks(text):
    slacks = {(corner, check): float(value) for corner, check, value in SLACK.findall(text)}
    expected = {(corner, check) for corner in CORNERS for check in ("setup", "hold")}
    if set(slacks) != expected:
        raise FlowError(f"slack report has {sorted(slacks)}, expected {sorted(expected)}")
    unconstrained = [key for key, slack in slacks.items() if abs(slack) > NO_PATH_NS]
    if unconstrained:
        raise FlowError(f"no constrained path for {unconstrained}")
    return slacks


def worst_slack(slacks):
    return min(slacks.values())


def limit_violations(text):
    counts = LIMITS.findall(text)
    if len(counts) != 1:
        raise FlowError("no slew and capacitance count in the timing report")
    return sum(int(count) for count in counts[0])


def run_flow(flow_home):
    orfs = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]

    # Clear the stages after synthesis, which the flow does not remake when the configuration moves
    print("clearing the placed and routed stages", flush=True)
    run(orfs + ["clean_floorplan", "clean_place", "clean_cts", "clean_route", "clean_finish"],
        WORK / "clean.log")

    # Place, route and finish from the gate-level netlist
    print("running the flow from synthesis to the final database", flush=True)
    start = time.monotonic()
    run(orfs + ["finish"], WORK / "flow.log")
    print(f"flow finished in {time.monotonic() - start:.0f} s", flush=True)


def time_corners(pdk_root):
    liberty_dir = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for required in [STAGES / "6_final.odb", STAGES / "6_final.spef"]:
        if not required.is_file():
            raise FlowError(f"{required} is missing")
    liberty = "\n".join(f"read_liberty -corner {corner} {liberty_dir / name}"
                        for corner, name in CORNERS.items())
    script = WORK / "timing.tcl"
    script.write_text(TIMING_SCRIPT.format(
        odb=STAGES / "6_final.odb", corner_names=" ".join(CORNERS), liberty=liberty, sdc=SDC,
        spef=STAGES / "6_final.spef", early=1 - DERATE, late=1 + DERATE))
    print("timing the routed block at the slow and fast corners", flush=True)
    report = run(["openroad", "-no_init", "-exit", str(script)], WORK / "timing.log")
    return read_slacks(report), limit_violations(report)


def main():
    try:
        flow_home = environment("FLOW_HOME")
        pdk_root = environment("PDK_ROOT")
        WORK.mkdir(parents=True, exist_ok=True)
        run_flow(flow_home)
        violations = route_violations((LOGS / "5_2_route.log").read_text())
        slacks, limits = time_corners(pdk_root)
    except (FlowError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for (corner, check), slack in sorted(slacks.items()):
        print(f"{corner} {check} slack {slack:.3f} ns")
    print(f"slew and capacitance limits broken at {limits} pins")
    print(f"violations = {violations}")
    print(f"slack_ns = {worst_slack(slacks):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
