#!/usr/bin/env python3
# Calibration logic bench and reset test

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ldo_cal.sv"
BENCH = ROOT / "bench" / "ldo_cal_tb.sv"
RESET_TEST = ROOT / "bench" / "ldo_cal_reset_tb.sv"
FLAGS = ["-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
TIME_LIMIT_S = 600

BENCH_SUMMARY = re.compile(r"^summary: cases (\d+), failures (\d+)$", re.M)
RESET_SUMMARY = re.compile(r"^summary: checks (\d+), unknown output bits (\d+)$", re.M)


class BenchError(Exception):
    pass


def cell_libraries():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    verilog = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    libraries = [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]
    for library in libraries:
        if not library.is_file():
            raise BenchError(f"kit cell model {library} is missing")
    return libraries


def run_tool(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIME_LIMIT_S)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran past {TIME_LIMIT_S} s") from error
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout


def simulate(testbench, top, work):
    image = work / f"{top}.vvp"
    command = ["iverilog", *FLAGS, "-s", top, "-o", str(image), str(testbench), str(RTL)]
    for library in cell_libraries():
        command += ["-l", str(library)]
    print(f"compiling {testbench.name}", flush=True)
    run_tool(command, work)
    print(f"running {top}", flush=True)
    output = run_tool(["vvp", "-n", str(image)], work)
    for line in output.splitlines():
        print(f"  | {line}")
    return output


def read_summary(output, pattern, what):
    # Take the one summary line, printed only when the testbench ran to its end
    matches = pattern.findall(output)
    if len(matches) != 1:
        raise BenchError(f"the {what} printed {len(matches)} summary lines, expected one")
    count, result = (int(value) for value in matches[0])
    if count == 0:
        raise BenchError(f"the {what} checked nothing")
    return result


def bench_failures(output):
    return read_summary(output, BENCH_SUMMARY, "logic bench")


def reset_unknowns(output):
    return read_summary(output, RESET_SUMMARY, "reset test")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures = bench_failures(simulate(BENCH, "ldo_cal_tb", work))
        unknown_outputs = reset_unknowns(simulate(RESET_TEST, "ldo_cal_reset_tb", work))
    except BenchError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
