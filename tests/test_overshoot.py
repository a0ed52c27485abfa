"""Overshoot measure of the calibration core"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

CORE = Path(__file__).parent.parent / "bench" / "calibration_core.sp"
FIRST = "* overshoot after the hand-over"
LAST = "let overshoot_mv"
RAMP = "0 0 50u 1.5"


def overshoot_block():
    lines = CORE.read_text().splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith(FIRST)]
    ends = [i for i, line in enumerate(lines) if line.startswith(LAST)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("the calibration core has no single overshoot block")
    return "\n".join(lines[starts[0]:ends[0] + 1])


# run the core's own lines on bench sources

def run_measure(tmp_path, cal, vout):
    deck = tmp_path / "overshoot.sp"
    deck.write_text(f"""* Overshoot measure on bench sources
vin VIN 0 pwl({RAMP})
vcal CAL 0 pwl({cal})
vout VOUT 0 pwl({vout})
.control
tran 1u 1000u
{overshoot_block()}
echo "overshoot_mv = $&overshoot_mv"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path)
    return result.stdout + result.stderr


def figure(log):
    if re.search(r"^Error", log, re.MULTILINE):
        raise ValueError("the measure printed an error")
    match = re.search(r"^overshoot_mv = (\S+)", log, re.MULTILINE)
    if match is None:
        raise ValueError("no overshoot_mv line")
    return float(match.group(1))


CAL_FALL_400 = f"{RAMP} 400u 1.5 400.1u 0"


def test_known_answer_ignores_the_search_and_the_load_step(tmp_path):
    vout = "0 0 300u 1.35 350u 0.2 400u 0.2 450u 1.25 500u 1.2 655u 1.2 700u 1.4"
    assert figure(run_measure(tmp_path, CAL_FALL_400, vout)) == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("first, second", [(1.23, 1.26), (1.26, 1.23)])
def test_highest_peak_in_either_order(tmp_path, first, second):
    vout = f"0 0 400u 0.2 430u {first} 470u 1.2 520u {second} 560u 1.2"
    assert figure(run_measure(tmp_path, CAL_FALL_400, vout)) == pytest.approx(60, abs=0.5)


def test_output_below_target_gives_a_negative_figure(tmp_path):
    vout = "0 0 400u 0.2 450u 1.19 1000u 1.19"
    assert figure(run_measure(tmp_path, CAL_FALL_400, vout)) == pytest.approx(-10, abs=0.5)


def test_cal_that_never_falls_voids_the_run(tmp_path):
    vout = "0 0 450u 1.25 500u 1.2"
    with pytest.raises(ValueError):
        figure(run_measure(tmp_path, RAMP, vout))


def test_cal_that_falls_after_the_window_voids_the_run(tmp_path):
    vout = "0 0 450u 1.25 500u 1.2"
    log = run_measure(tmp_path, f"{RAMP} 645u 1.5 645.1u 0", vout)
    assert "Error: CAL does not fall" in log
    with pytest.raises(ValueError):
        figure(log)


def test_core_without_the_block_fails(tmp_path, monkeypatch):
    broken = tmp_path / "core.sp"
    broken.write_text(CORE.read_text().replace(FIRST, "* another comment"))
    monkeypatch.setattr(sys.modules[__name__], "CORE", broken)
    with pytest.raises(ValueError):
        overshoot_block()
