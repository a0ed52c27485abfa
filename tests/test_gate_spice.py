"""Gate-level netlist to kit cells"""

import copy
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "flow" / "gate_spice.py"

spec = importlib.util.spec_from_file_location("gate_spice", SCRIPT)
gate_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_spice)


def design():
    return json.loads((CASES / "gate_netlist.json").read_text())


def kit_pins():
    return gate_spice.cell_pins((CASES / "gate_cells.spice").read_text())


def test_pins_follow_kit_order():
    lines = gate_spice.convert(design(), "pair", kit_pins(), "pair_cells", {})
    assert lines[0] == ".subckt pair_cells VIN VSS A B Y1 Y0"
    assert "Xgate A B VSS VSS VIN VIN Y0 sky130_fd_sc_hd__nand2_1" in lines
    assert lines[-1] == ".ends pair_cells"


def test_unconnected_output_gets_its_own_net():
    lines = gate_spice.convert(design(), "pair", kit_pins(), "pair_cells", {})
    assert "Xtie VSS VSS VIN VIN Y1 Xtie_LO sky130_fd_sc_hd__conb_1" in lines


def test_bus_rename():
    lines = gate_spice.convert(design(), "pair", kit_pins(), "pair_cells", {"Y0": "T0", "Y1": "T1"})
    assert lines[0] == ".subckt pair_cells VIN VSS A B T1 T0"


def test_pins_in_given_order():
    lines = gate_spice.convert(design(), "pair", kit_pins(), "pair_cells", {}, ["Y0", "Y1", "B", "A"])
    assert lines[0] == ".subckt pair_cells VIN VSS Y0 Y1 B A"


def test_pins_unlike_ports_fail():
    with pytest.raises(ValueError, match="not the ports"):
        gate_spice.convert(design(), "pair", kit_pins(), "pair_cells", {}, ["A", "B", "Y0"])


def test_unconnected_input_fails():
    broken = copy.deepcopy(design())
    del broken["modules"]["pair"]["cells"]["gate"]["connections"]["B"]
    with pytest.raises(ValueError, match="input B"):
        gate_spice.convert(broken, "pair", kit_pins(), "pair_cells", {})


def test_cell_missing_from_kit_fails():
    pins = kit_pins()
    del pins["sky130_fd_sc_hd__conb_1"]
    with pytest.raises(ValueError, match="not in the kit"):
        gate_spice.convert(design(), "pair", pins, "pair_cells", {})


def test_undriven_constant_fails():
    broken = copy.deepcopy(design())
    broken["modules"]["pair"]["cells"]["gate"]["connections"]["B"] = ["x"]
    with pytest.raises(ValueError, match="constant"):
        gate_spice.convert(broken, "pair", kit_pins(), "pair_cells", {})


def run_script(netlist, tmp_path):
    output = tmp_path / "cells.sp"
    command = [sys.executable, str(SCRIPT), str(netlist), str(CASES / "gate_cells.spice"), str(output),
               "--top", "pair"]
    return subprocess.run(command, capture_output=True, text=True), output


def test_script_writes_netlist(tmp_path):
    result, output = run_script(CASES / "gate_netlist.json", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "Xgate A B VSS VSS VIN VIN Y0 sky130_fd_sc_hd__nand2_1" in output.read_text()


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"pair": ')
    result, output = run_script(garbled, tmp_path)
    assert result.returncode != 0
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    result, output = run_script(tmp_path / "absent.json", tmp_path)
    assert result.returncode != 0
    assert not output.exists()
