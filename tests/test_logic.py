"""Calibration logic bench script"""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "bench" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def read_case(name):
    return (CASES / name).read_text()


# read the summaries

def test_bench_failures_known_answer():
    assert logic.bench_failures(read_case("logic_bench.log")) == 3


def test_reset_unknowns_known_answer():
    assert logic.reset_unknowns(read_case("logic_reset.log")) == 2


def test_summaries_are_not_swapped():
    with pytest.raises(logic.BenchError):
        logic.bench_failures(read_case("logic_reset.log"))
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(read_case("logic_bench.log"))


def test_cut_run_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_failures(read_case("logic_bench_cut.log"))


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns("")


def test_garbled_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_failures("summary: cases 897, failures many\n")


def test_repeated_summary_fails():
    text = read_case("logic_bench.log")
    with pytest.raises(logic.BenchError):
        logic.bench_failures(text + text)


def test_bench_that_checked_nothing_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_failures("summary: cases 0, failures 0\n")


# run the tools

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1


def test_testbench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"summary\") end endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.simulate(broken, "broken_tb", tmp_path)
