"""Output error measure of the divider bench"""

import re
import sys
from pathlib import Path

import pytest
from spice_case import run_deck

BENCH = Path(__file__).parent.parent / "bench" / "divider.sp"
INCLUDE = ".include ../netlist/ldo_divider.sp"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEG = 31.6e6


def ideal_divider(upper, lower):
    return f"""* ideal divider
.subckt ldo_divider VOUT VSS FB
rtop VOUT FB {upper:.9g}
rbottom FB VSS {lower:.9g}
.ends ldo_divider
"""


def deck(divider):
    """The bench with an ideal divider in place of the drawn one."""
    text = BENCH.read_text()
    if text.count(INCLUDE) != 1:
        raise ValueError("the divider bench does not include the divider netlist exactly once")
    return text.replace(INCLUDE, divider) + ".end\n"


def figure(log, name):
    if re.search(r"^Error", log, re.MULTILINE):
        raise ValueError("the bench printed an error")
    found = re.findall(rf"^{name} = ({NUMBER})\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"no single {name} line")
    return float(found[0])


# check the measure on ideal dividers

def test_balanced_divider_has_no_error(tmp_path):
    print("running an ideal divider with equal legs")
    log = run_deck(tmp_path, deck(ideal_divider(LEG, LEG)))
    assert figure(log, "vout_error_mv") == pytest.approx(0, abs=1e-6)


def test_short_upper_leg_lowers_the_output(tmp_path):
    print("running an ideal divider with its upper leg 1% short")
    log = run_deck(tmp_path, deck(ideal_divider(0.99 * LEG, LEG)))
    assert figure(log, "vout_error_signed_mv") == pytest.approx(-6.0, abs=0.01)
    assert figure(log, "vout_error_mv") == pytest.approx(6.0, abs=0.01)


def test_short_lower_leg_raises_the_output(tmp_path):
    print("running an ideal divider with its lower leg 1% short")
    log = run_deck(tmp_path, deck(ideal_divider(LEG, 0.99 * LEG)))
    assert figure(log, "vout_error_signed_mv") == pytest.approx(6.061, abs=0.01)
    assert figure(log, "vout_error_mv") == pytest.approx(6.061, abs=0.01)


# check that broken input fails

def test_divider_without_feedback_node_fails(tmp_path):
    print("running a divider whose FB is left open")
    broken = ".subckt ldo_divider VOUT VSS FB\nrtop VOUT VSS 1meg\n.ends ldo_divider\n"
    log = run_deck(tmp_path, deck(broken))
    with pytest.raises(ValueError):
        figure(log, "vout_error_mv")


def test_missing_divider_fails(tmp_path):
    print("running the bench without a divider")
    log = run_deck(tmp_path, deck(""))
    with pytest.raises(ValueError):
        figure(log, "vout_error_mv")


def test_garbled_log_fails():
    print("reading a log with a garbled figure")
    with pytest.raises(ValueError):
        figure("vout_error_mv = nan(ind)\n", "vout_error_mv")
    with pytest.raises(ValueError):
        figure("vout_error_mv = 1.2\nvout_error_mv = 1.3\n", "vout_error_mv")


def test_bench_without_the_include_is_refused(tmp_path, monkeypatch):
    print("reading a bench that does not include the divider")
    broken = tmp_path / "divider.sp"
    broken.write_text(BENCH.read_text().replace(INCLUDE, "* no divider"))
    monkeypatch.setattr(sys.modules[__name__], "BENCH", broken)
    with pytest.raises(ValueError):
        deck(ideal_divider(LEG, LEG))
