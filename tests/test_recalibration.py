"""Re-calibration measure"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).parent.parent / "bench" / "recalibration.py"

spec = importlib.util.spec_from_file_location("recalibration_measure", SCRIPT)
recalibration = importlib.util.module_from_spec(spec)
spec.loader.exec_module(recalibration)

US = 1e-6
SUPPLY = 1.8
RELEASE, RESET, RECAL = 61.3, 611.0, 916.0
DONE_FIRST, DONE_SECOND = 397.0, 1251.0
EDGE = 0.1


def step(time_us, start, stop, low=0.0, high=SUPPLY):
    """High from start to stop, with edges of EDGE us."""
    rise = np.clip((time_us - start) / EDGE, 0, 1)
    fall = np.clip((time_us - stop) / EDGE, 0, 1)
    return low + (high - low) * (rise - fall)


def waveforms(sign=1.0, code_before=31, code_after=37, second_excursion=False, settled=True):
    """A run with known edges: VOUT falls 9 mV/us from 1.2 V in reset and rings back in 20 us after DONE."""
    time_us = np.round(np.arange(0, 1450.0001, 0.1), 4)
    vin = np.clip(time_us / 50, 0, 1) * SUPPLY
    rst_n = step(time_us, RELEASE, RESET) + step(time_us, RECAL, 1e9)
    done = step(time_us, DONE_FIRST, RESET) + step(time_us, DONE_SECOND, 1e9)
    cal = SUPPLY - done
    vout = np.full_like(time_us, 1.2)
    falling = (time_us > RESET) & (time_us <= RESET + 100)
    vout[falling] = 1.2 - 0.009 * (time_us[falling] - RESET)
    vout[(time_us > RESET + 100) & (time_us <= DONE_SECOND + 10)] = 0.3
    closing = (time_us > DONE_SECOND) & (time_us <= DONE_SECOND + 10)
    vout[closing] = 0.3 + (1.2 + sign * 0.1 - 0.3) * (time_us[closing] - DONE_SECOND) / 10
    ringing = time_us > DONE_SECOND + 10
    vout[ringing] = 1.2 + sign * 0.1 * np.exp(-(time_us[ringing] - DONE_SECOND - 10) / 20)
    if second_excursion:
        vout[(time_us > 1320) & (time_us < 1325)] = 1.25
    if not settled:
        vout[time_us > 1440] = 1.17
    waves = {"time": time_us * US, "vin": vin, "vout": vout, "rst_n": rst_n, "cal": cal, "done": done,
             "xlogic.unknown": np.zeros_like(time_us)}
    first = time_us < RESET
    for bit in range(6):
        waves[f"t{bit}"] = np.where(first, SUPPLY * ((code_before >> bit) & 1), SUPPLY * ((code_after >> bit) & 1))
    return waves


def write(path, waves, drop=None, garble=False):
    names = [name for name in ["time", "vin", "vout", "rst_n", "cal", "done", *(f"t{bit}" for bit in range(6)),
                               "xlogic.unknown"] if name != drop]
    header = " ".join(name if name == "time" else f"v({name.upper() if '.' not in name else name})" for name in names)
    rows = np.column_stack([waves[name] for name in names])
    lines = [header] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    if garble:
        lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


# Known answers

def test_known_run():
    print("checking the figures of a run with known edges")
    figures = recalibration.measure(waveforms())
    release = (RECAL + EDGE / 2) * US
    entry = (DONE_SECOND + 10 + 20 * math.log(0.1 / 0.015)) * US
    assert figures["recalibration_us"] == pytest.approx((entry - release) / US, abs=0.02)
    assert figures["done_after_release_us"] == pytest.approx(DONE_SECOND + EDGE / 2 - RECAL - EDGE / 2, abs=0.01)
    assert figures["vout_reset_v"] == pytest.approx(0.3, abs=1e-9)
    assert figures["vout_peak_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures["rail_lost_us"] == pytest.approx(15 / 9 - EDGE / 2, abs=0.01)
    assert figures["reset_us"] == pytest.approx(RECAL - RESET, abs=1e-6)
    assert (figures["code_before_reset"], figures["code_after_recalibration"]) == (31, 37)


def test_codes_are_not_swapped():
    print("checking the two trim codes the other way round")
    figures = recalibration.measure(waveforms(code_before=37, code_after=31))
    assert (figures["code_before_reset"], figures["code_after_recalibration"]) == (37, 31)


def test_band_entry_from_either_side():
    print("checking the band entry from above and from below")
    above = recalibration.measure(waveforms(sign=1.0))["recalibration_us"]
    below = recalibration.measure(waveforms(sign=-1.0))["recalibration_us"]
    assert above == pytest.approx(below, abs=0.02)
    assert recalibration.measure(waveforms(sign=-1.0))["vout_peak_v"] == pytest.approx(1.2, abs=1e-4)


def test_last_entry_wins():
    print("checking that a later excursion moves the entry")
    figures = recalibration.measure(waveforms(second_excursion=True))
    assert figures["recalibration_us"] == pytest.approx(1325 - RECAL - EDGE / 2, abs=0.1)


def test_file_round_trip(tmp_path):
    print("checking the figures read back from a written file")
    waves = recalibration.read_waveforms(write(tmp_path / "recalibration.txt", waveforms()))
    assert recalibration.measure(waves)["vout_reset_v"] == pytest.approx(0.3, abs=1e-6)


# Runs that must fail

def test_unsettled_run_fails():
    print("checking that VOUT outside the band at the end fails")
    with pytest.raises(recalibration.MeasureError):
        recalibration.measure(waveforms(settled=False))


def test_missing_edges_fail():
    print("checking that a missing release or DONE fails")
    waves = waveforms()
    waves["rst_n"] = step(waves["time"] / US, RELEASE, RESET)
    with pytest.raises(recalibration.MeasureError):
        recalibration.measure(waves)
    waves = waveforms()
    waves["done"] = step(waves["time"] / US, DONE_FIRST, RESET)
    with pytest.raises(recalibration.MeasureError):
        recalibration.measure(waves)


def test_bit_off_its_rail_fails():
    print("checking that a trim bit between the rails fails")
    waves = waveforms()
    waves["t3"] = np.full_like(waves["t3"], SUPPLY / 2)
    with pytest.raises(recalibration.MeasureError):
        recalibration.measure(waves)


def test_missing_or_garbled_file_fails(tmp_path, monkeypatch):
    print("checking that a missing, short or garbled waveform file fails")
    with pytest.raises(recalibration.MeasureError):
        recalibration.read_waveforms(tmp_path / "none.txt")
    with pytest.raises(recalibration.MeasureError):
        recalibration.read_waveforms(write(tmp_path / "a.txt", waveforms(), drop="vout"))
    with pytest.raises(recalibration.MeasureError):
        recalibration.read_waveforms(write(tmp_path / "b.txt", waveforms(), garble=True))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert recalibration.main() == 1
