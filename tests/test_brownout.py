"""Brown-out flag measure"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).parent.parent / "bench" / "brownout.py"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def regulator(vin, dropout, slope=0.002):
    """VOUT of a regulator that holds 1.2 V down to its dropout, then follows VIN."""
    return np.minimum(1.2 + slope * (vin - 1.8), vin - dropout)


def held(vin, threshold, width=0.004):
    """FLAGB with BOD held, exactly half of VIN at the threshold: low, so the flag high, below it."""
    return vin * np.clip(0.5 + (vin - threshold) / width, 0, 1)


def write_flag(folder, falling_at=1.39, release_at=1.42, top=1.8, falling=None, rising=None):
    """The flag deck's six pieces: 10 mV steps outside 1.33 V to 1.5 V and 1 mV steps inside."""
    pieces = {"flag_falling": [(top, min(top - 0.01, 1.5), -0.01), (min(top - 0.01, 1.5), 1.33, -0.001),
                               (1.33, 1.1, -0.01)],
              "flag_rising": [(1.1, 1.33, 0.01), (1.33, 1.5, 0.001), (1.5, 1.95, 0.01)]}
    for stem, ranges in pieces.items():
        for number, (start, stop, step) in enumerate(ranges, 1):
            vin = np.round(np.arange(start, stop + step / 2, step), 6) if start != stop else np.array([start])
            if stem == "flag_falling":
                flagb = held(vin, falling_at) if falling is None else falling(vin)
            else:
                flagb = held(vin, release_at) if rising is None else rising(vin)
            lines = [" v-sweep v(vin) v(xbod.flagb)"] + [f" {x:.9e} {x:.9e} {y:.9e}" for x, y in zip(vin, flagb)]
            (folder / f"{stem}{number}.txt").write_text("\n".join(lines) + "\n")


def write_supply(folder, load, dropout=0.05, slope=0.002, top=1.8, low=1.1):
    """VIN held 20 us at the top, then falling at 2 mV/us, 1 us a point."""
    time = np.arange(0, 20e-6 + (top - low) / 2e3 + 0.5e-6, 1e-6)
    vin = np.maximum(top - np.clip(time - 20e-6, 0, None) * 2e3, low)
    vout = regulator(vin, dropout, slope)
    bod = vin * (vin < 1.29)
    lines = [" time v(vin) v(vout) v(bod)"]
    lines += [f" {t:.9e} {x:.9e} {y:.9e} {z:.9e}" for t, x, y, z in zip(time, vin, vout, bod)]
    (folder / f"supply_{load}.txt").write_text("\n".join(lines) + "\n")


def write_case(folder, **flag):
    write_flag(folder, **flag)
    write_supply(folder, "1u")
    write_supply(folder, "50u")


def run(folder, *arguments):
    print(f"running the brown-out measure on {folder}")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment | {"SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in
               re.findall(rf"^(\w+) = ({NUMBER})\s*$", result.stdout, re.MULTILINE)}
    return result.returncode, figures, result.stderr


def test_known_answer(tmp_path):
    write_case(tmp_path)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["falling_v"] == pytest.approx(1.39, abs=1e-4)
    assert figures["release_v"] == pytest.approx(1.42, abs=1e-4)
    assert figures["hysteresis_mv"] == pytest.approx(30, abs=0.2)
    # VOUT falls 2 mV per volt of VIN, so 0.82 mV from 1.8 V to 1.39 V
    assert figures["drop_at_flag_mv"] == pytest.approx(0.82, abs=0.02)
    # the band ends where VIN less the 50 mV dropout is 1.185 V
    assert figures["band_exit_1u_v"] == pytest.approx(1.235, abs=1e-4)
    assert figures["margin_mv"] == pytest.approx(155, abs=0.2)
    assert figures["swept_falling_1u_v"] == pytest.approx(1.29, abs=0.003)
    assert figures["swept_margin_mv"] == pytest.approx(55, abs=3)


@pytest.mark.parametrize("worse", ["1u", "50u"])
def test_worse_load_in_either_order(tmp_path, worse):
    better = "50u" if worse == "1u" else "1u"
    write_flag(tmp_path, falling_at=1.37, release_at=1.46, top=1.95)
    write_supply(tmp_path, worse, dropout=0.12, slope=0.01, top=1.95)
    write_supply(tmp_path, better, dropout=0.05, slope=0.002, top=1.95)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["release_v"] == pytest.approx(1.46, abs=1e-4)
    assert figures["drop_at_flag_mv"] == pytest.approx(10 * (1.95 - 1.37), abs=0.02)
    assert figures[f"drop_at_flag_{better}_mv"] == pytest.approx(2 * (1.95 - 1.37), abs=0.02)
    assert figures["margin_mv"] == pytest.approx((1.37 - 1.305) * 1e3, abs=0.2)
    assert figures[f"margin_{better}_mv"] == pytest.approx((1.37 - 1.235) * 1e3, abs=0.2)
    # BOD rises at 1.29 V in both supply sweeps, and the worse load leaves its band at 1.305 V
    assert figures["swept_margin_mv"] == pytest.approx((1.29 - 1.305) * 1e3, abs=3)


def test_flag_that_never_rises_fails(tmp_path):
    write_case(tmp_path, falling=lambda vin: vin)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["falling_v"] == pytest.approx(1.1, abs=1e-4)
    assert figures["drop_at_flag_mv"] >= 50
    assert figures["margin_mv"] < 0


def test_flag_high_before_the_fall_fails(tmp_path):
    # exchanged comparator inputs: the held-low state is unstable from the top of the range
    write_case(tmp_path, falling=lambda vin: vin - held(vin, 1.39))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["drop_at_flag_mv"] >= 50


def test_flag_that_never_falls_fails(tmp_path):
    write_case(tmp_path, rising=lambda vin: 0 * vin)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["release_v"] == pytest.approx(1.95, abs=1e-4)


def test_release_read_at_the_last_fall(tmp_path):
    # held high, the flag would fall at 1.40 V, rise again at 1.45 V and fall for good at 1.48 V
    write_case(tmp_path, rising=lambda vin: held(vin, 1.40) - held(vin, 1.45) + held(vin, 1.48))
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["release_v"] == pytest.approx(1.48, abs=1e-4)


def test_supply_sweep_short_of_the_band_fails(tmp_path):
    write_flag(tmp_path)
    write_supply(tmp_path, "1u", low=1.22)
    write_supply(tmp_path, "50u")
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "short of 50 mV" in error
    assert figures == {}


def test_rising_sweep_short_of_the_range_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "flag_rising3.txt").write_text(" v-sweep v(vin) v(xbod.flagb)\n 1.5 1.5 1.5\n 1.6 1.6 1.6\n")
    code, _, error = run(tmp_path)
    assert code != 0
    assert "short of 1.95 V" in error


@pytest.mark.parametrize("name", ["flag_falling2.txt", "flag_rising1.txt", "supply_50u.txt"])
def test_missing_file_fails(tmp_path, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "no waveform file" in error
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "supply_1u.txt"
    lines = path.read_text().splitlines()
    lines[40] = " 3.9e-05 1.7650e+00 nan"
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run(tmp_path)
    assert code != 0
    assert "line 41" in error
    assert figures == {}


def test_sweep_in_the_wrong_direction_fails(tmp_path):
    write_case(tmp_path)
    for number in (1, 2, 3):
        falling, rising = tmp_path / f"flag_falling{number}.txt", tmp_path / f"flag_rising{number}.txt"
        text = falling.read_text()
        falling.write_text(rising.read_text())
        rising.write_text(text)
    code, _, error = run(tmp_path)
    assert code != 0
    assert "does not fall through" in error


def test_flag_sweeps_alone(tmp_path):
    # the post of the flag's own deck, with no supply sweep in the folder
    write_flag(tmp_path, falling_at=1.38, release_at=1.43)
    code, figures, _ = run(tmp_path, "flag")
    assert code == 0
    assert figures == pytest.approx({"falling_v": 1.38, "release_v": 1.43, "hysteresis_mv": 50}, abs=1e-4)


def test_unknown_argument_fails(tmp_path):
    write_case(tmp_path)
    code, figures, error = run(tmp_path, "flags")
    assert code != 0
    assert "unknown arguments flags" in error
    assert figures == {}
