#!/usr/bin/env python3
# Re-calibration figures

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveforms import MeasureError, read_columns  # noqa: E402

TARGET_V = 1.2
BAND_V = 0.015
RESET_WINDOW = 20e-6
SETTLED_WINDOW = 50e-6
BEFORE_RESET = 1e-6
RAIL_FRACTION = 0.1
WAVEFORMS = "recalibration.txt"
BITS = [f"t{bit}" for bit in range(6)]
COLUMNS = ["time", "vin", "vout", "rst_n", "cal", "done", *BITS, "xlogic.unknown"]


def read_waveforms(path):
    waves = read_columns(path, COLUMNS)
    if np.any(np.diff(waves["time"]) <= 0):
        raise MeasureError(f"{Path(path).name}: time does not rise from row to row")
    return waves


# Edges and windows

def crossings(time, values, rising):
    """Times at which values cross zero in one direction, interpolated between points."""
    above = values > 0
    steps = np.nonzero(above[1:] != above[:-1])[0]
    steps = [k for k in steps if above[k + 1] == rising]
    return [time[k] - values[k] * (time[k + 1] - time[k]) / (values[k + 1] - values[k]) for k in steps]


def level_at(waves, name, at):
    return float(np.interp(at, waves["time"], waves[name]))


def mean_over(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start * 1e6:.1f} us to {stop * 1e6:.1f} us lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def band_error(waves):
    return np.abs(waves["vout"] - TARGET_V) - BAND_V


def last_band_entry(waves, start):
    """The last time after start at which VOUT enters the band and stays in it to the end of the run."""
    time, error = waves["time"], band_error(waves)
    after = np.nonzero(time >= start)[0]
    outside = after[error[after] > 0]
    if error[-1] > 0:
        raise MeasureError(f"VOUT ends {abs(waves['vout'][-1] - TARGET_V) * 1e3:.1f} mV from {TARGET_V} V, "
                           "outside the band")
    settled = time >= time[-1] - SETTLED_WINDOW
    if np.any(error[settled] > 0):
        raise MeasureError(f"VOUT leaves the band within the last {SETTLED_WINDOW * 1e6:g} us of the run")
    if outside.size == 0:
        return float(start)
    k = outside[-1]
    return float(time[k] - error[k] * (time[k + 1] - time[k]) / (error[k + 1] - error[k]))


def first_band_exit(waves, start):
    time, error = waves["time"], band_error(waves)
    if np.interp(start, time, error) > 0:
        raise MeasureError(f"VOUT is outside the band when RST_N falls at {start * 1e6:.1f} us, so the first "
                           "calibration had not settled")
    exits = [t for t in crossings(time, error, rising=True) if t > start]
    if not exits:
        raise MeasureError("VOUT never leaves the band while RST_N is low")
    return exits[0]


# Logic levels

def logic_edges(waves, name, rising, supply):
    """Edges of a logic node through half of VIN, once VIN is up."""
    up = waves["vin"] > 0.9 * supply
    time = waves["time"][up]
    return crossings(time, waves[name][up] - waves["vin"][up] / 2, rising)


def logic_level(waves, name, at, supply):
    """A logic node's level at a time, which must be within 10% of VIN of a rail."""
    level = level_at(waves, name, at) / supply
    if RAIL_FRACTION < level < 1 - RAIL_FRACTION:
        raise MeasureError(f"{name.upper()} sits at {level:.2f} of VIN at {at * 1e6:.1f} us, off both rails")
    return int(level > 0.5)


def trim_code(waves, at, supply):
    return sum(logic_level(waves, bit, at, supply) << index for index, bit in enumerate(BITS))


# Figures

def measure(waves):
    supply = float(waves["vin"][-1])
    releases = logic_edges(waves, "rst_n", True, supply)
    resets = logic_edges(waves, "rst_n", False, supply)
    if len(releases) != 2 or len(resets) != 1 or not releases[0] < resets[0] < releases[1]:
        raise MeasureError(f"RST_N should rise, fall and rise once each: rises {len(releases)}, falls {len(resets)}")
    reset, release = resets[0], releases[1]

    # First calibration finished, then held in reset
    before = reset - BEFORE_RESET
    if not logic_level(waves, "done", before, supply):
        raise MeasureError("DONE is low when RST_N falls, so the first calibration did not finish")
    if logic_level(waves, "done", release, supply) or not logic_level(waves, "cal", release, supply):
        raise MeasureError("DONE is not low, or CAL not high, at the end of the reset")
    dones = [t for t in logic_edges(waves, "done", True, supply) if t > release]
    if not dones:
        raise MeasureError("DONE does not rise after the release")
    end = float(waves["time"][-1])
    if not logic_level(waves, "done", end, supply) or logic_level(waves, "cal", end, supply):
        raise MeasureError("DONE is not high, or CAL not low, at the end of the run")
    up = waves["vin"] > 0.9 * supply
    unknown = float(np.max(waves["xlogic.unknown"][up]))
    if unknown >= 0.5:
        raise MeasureError(f"{unknown:.0f} TRIM or CAL bits are unknown once VIN is up")

    # VOUT in reset and after the release
    return {
        "recalibration_us": (last_band_entry(waves, release) - release) * 1e6,
        "done_after_release_us": (dones[0] - release) * 1e6,
        "vout_peak_v": float(np.max(waves["vout"][waves["time"] > release])),
        "vout_reset_v": mean_over(waves["time"], waves["vout"], release - RESET_WINDOW, release),
        "rail_lost_us": (first_band_exit(waves, reset) - reset) * 1e6,
        "reset_us": (release - reset) * 1e6,
        "code_before_reset": trim_code(waves, before, supply),
        "code_after_recalibration": trim_code(waves, end, supply),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / WAVEFORMS}", flush=True)
    try:
        figures = measure(read_waveforms(folder / WAVEFORMS))
    except MeasureError as error:
        print(f"recalibration measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
