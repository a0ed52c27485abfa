"""Brown-out flag checks of the calibration bench"""

import re
from pathlib import Path

import pytest
from spice_case import run_deck

CHECKS = Path(__file__).parent.parent / "bench" / "brownout_startup.sp"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUPPLY = 1.8
RAMP_END = 50e-6
EDGE = 0.1e-6


def ramp_time(vin):
    """Time at which the 50 us ramp reaches a level of VIN."""
    return vin / SUPPLY * RAMP_END


def flag(changes, start=1):
    """PWL text of BOD as a fraction of VIN, from (time, level) changes with 0.1 us edges."""
    points = [(0.0, start)]
    for time, level in changes:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return " ".join(f"{time:.12g} {level:g}" for time, level in points)


def deck(changes, start=1, bod=True, ramp=True):
    lines = ["* Flag checks, one case", f"vin VIN 0 pwl(0 0 {RAMP_END:g} {SUPPLY} 850u {SUPPLY} 860u 1.5)"]
    if bod:
        lines += [f"vfraction FRACTION 0 pwl({flag(changes, start)})", "bbod BOD 0 v = v(VIN) * v(FRACTION)"]
    else:
        lines += ["rother OTHER 0 1k"]
    lines += [".control", "tran 100n 1000u"]
    if ramp:
        lines += ["let supply_pwl = @vin[pwl]", "let ramp_end = supply_pwl[2]"]
    lines += [".endc", f".include {CHECKS}", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, text):
    return run_deck(folder, text)


def figure(log, name):
    found = re.findall(rf"^{name} = ({NUMBER})\s*$", log, re.MULTILINE)
    return float(found[-1]) if found else None


def errors(log):
    return re.findall(r"^Error.*$", log, re.MULTILINE)


def test_release_in_the_ramp(tmp_path):
    print("running a flag released at VIN = 1.42 V in the ramp")
    log = run(tmp_path, deck([(ramp_time(1.42), 0)]))
    assert figure(log, "bod_high_until_v") == pytest.approx(1.42, abs=0.005)
    assert figure(log, "bod_clear_us") == pytest.approx((ramp_time(1.42) - RAMP_END) * 1e6, abs=0.2)
    assert errors(log) == []


def test_late_release(tmp_path):
    print("running a flag released 80 us after the ramp")
    log = run(tmp_path, deck([(130e-6, 0)]))
    assert figure(log, "bod_high_until_v") == pytest.approx(SUPPLY, abs=0.005)
    assert figure(log, "bod_clear_us") == pytest.approx(80, abs=0.2)


def test_flag_that_rises_again_at_the_supply_move(tmp_path):
    print("running a flag that rises again when VIN moves to 1.5 V and stays high")
    log = run(tmp_path, deck([(ramp_time(1.42), 0), (855e-6, 1)]))
    assert figure(log, "bod_clear_us") == pytest.approx(950, abs=0.2)


def test_glitch_after_the_release(tmp_path):
    print("running a flag that is high again for 5 us at 500 us")
    log = run(tmp_path, deck([(ramp_time(1.42), 0), (500e-6, 1), (505e-6, 0)]))
    assert figure(log, "bod_clear_us") == pytest.approx(455, abs=0.2)
    assert figure(log, "bod_high_until_v") == pytest.approx(1.42, abs=0.005)


def test_flag_low_at_one_volt(tmp_path):
    print("running a flag that is low at VIN = 1.0 V and high from 1.1 V")
    log = run(tmp_path, deck([(ramp_time(1.1), 1), (ramp_time(1.42), 0)], start=0))
    assert figure(log, "bod_high_until_v") == pytest.approx(1.0, abs=0.005)


def test_dip_before_the_release(tmp_path):
    print("running a flag that dips for 1 us at VIN = 1.2 V")
    log = run(tmp_path, deck([(ramp_time(1.2), 0.5), (ramp_time(1.2) + 1e-6, 1), (ramp_time(1.42), 0)]))
    assert figure(log, "bod_high_until_v") == pytest.approx(1.2, abs=0.005)
    assert figure(log, "bod_clear_us") == pytest.approx((ramp_time(1.42) - RAMP_END) * 1e6, abs=0.2)


def test_flag_never_high(tmp_path):
    print("running a flag that is never high")
    log = run(tmp_path, deck([], start=0))
    assert figure(log, "bod_high_until_v") == pytest.approx(1.0, abs=0.005)


def test_flag_stuck_high(tmp_path):
    print("running a flag that never falls")
    log = run(tmp_path, deck([]))
    assert figure(log, "bod_clear_us") == pytest.approx(950, abs=0.2)


def test_missing_flag_fails(tmp_path):
    print("running a deck without BOD")
    log = run(tmp_path, deck([], bod=False))
    assert errors(log)
    assert "Error: the flag checks find no BOD" in log
    assert figure(log, "bod_clear_us") is None


def test_missing_ramp_end_fails(tmp_path):
    print("running a deck that does not set ramp_end")
    log = run(tmp_path, deck([(ramp_time(1.42), 0)], ramp=False))
    assert "Error: the flag checks have no ramp_end" in log
    assert figure(log, "bod_clear_us") is None
