#!/usr/bin/env python3
# Brown-out flag figures

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from model.bench import expand, kit_cells, run_spice, subckt_names, write_deck  # noqa: E402
from waveforms import MeasureError, read_columns  # noqa: E402

TARGET_V = 1.2
BAND_V = 0.015
PAST_BAND_V = 0.05
RELEASE_END_V = 1.95
SWEEP_END_TOLERANCE_V = 0.001
LOADS = ("1u", "50u")
FEWEST_POINTS = 10
FLAG_DECK = ROOT / "bench" / "brownout_flag.sp"
SUPPLY_DECK = ROOT / "bench" / "brownout.sp"
FLAG_COLUMNS = ["vin", "xbod.flagb"]
PIECES = 3
SUPPLY_COLUMNS = ["time", "vin", "vout", "bod"]


# Crossings at fractional point indices

def crossings(values, rising):
    """Fractional indices at which values cross zero in one direction, interpolated between points."""
    above = values > 0
    steps = np.nonzero(above[1:] != above[:-1])[0]
    return [k + values[k] / (values[k] - values[k + 1]) for k in steps if above[k + 1] == rising]


def at(values, index):
    """A column's value at a fractional point index."""
    k = min(int(np.floor(index)), len(values) - 2)
    return float(values[k] + (index - k) * (values[k + 1] - values[k]))


def flag_level(sweep):
    """BOD above half of VIN, where a logic input reads it high."""
    return sweep["bod"] - sweep["vin"] / 2


def held_flag_level(sweep):
    """Where the flag's output stage drives BOD, against half of VIN, with BOD held."""
    return sweep["vin"] / 2 - sweep["xbod.flagb"]


def falling_through(vin, name):
    if len(vin) < FEWEST_POINTS:
        raise MeasureError(f"the {name} holds fewer than {FEWEST_POINTS} points")
    if np.any(np.diff(vin) > 0) or vin[-1] >= vin[0]:
        raise MeasureError(f"VIN does not fall through the {name}")


# The flag's static sweeps

def flag_thresholds(falling, rising):
    """VIN below which the flag held low would rise, and above which the flag held high would fall."""
    falling_through(falling["vin"], "flag's falling sweep")
    vin = rising["vin"]
    if len(vin) < FEWEST_POINTS or np.any(np.diff(vin) < 0) or vin[-1] <= vin[0]:
        raise MeasureError("VIN does not rise through the flag's rising sweep")
    if vin[-1] < RELEASE_END_V - SWEEP_END_TOLERANCE_V:
        raise MeasureError(f"the flag's rising sweep ends at {vin[-1]:.3f} V, short of {RELEASE_END_V} V")

    # A flag that is high before the fall, or never rises, warns only at the sweep's end
    level = held_flag_level(falling)
    rises = crossings(level, rising=True)
    index = rises[0] if rises and level[0] < 0 else len(level) - 1
    falling_v = at(falling["vin"], index)

    # A flag still high at the sweep's end is read as released there
    level = held_flag_level(rising)
    falls = crossings(level, rising=False)
    if level[-1] > 0:
        release_v = float(vin[-1])
    else:
        release_v = at(vin, falls[-1]) if falls else float(vin[0])
    return falling_v, release_v


# The regulator's output as VIN falls

def output_at_flag(sweep, falling_v):
    """VOUT's drop at the flag's falling threshold, and the VIN at which VOUT leaves its band."""
    vin, vout = sweep["vin"], sweep["vout"]
    level = float(vout[np.nonzero(vin >= vin[0])[0][-1]])
    if abs(level - TARGET_V) > BAND_V:
        raise MeasureError(f"VOUT starts the supply sweep at {level:.4f} V, outside its band, so the loop "
                           "does not regulate")
    if level - vout[-1] < PAST_BAND_V:
        raise MeasureError(f"the supply sweep ends with VOUT {(level - vout[-1]) * 1e3:.1f} mV below its level, "
                           f"short of {PAST_BAND_V * 1e3:g} mV")
    if not vin[-1] - SWEEP_END_TOLERANCE_V <= falling_v <= vin[0] + SWEEP_END_TOLERANCE_V:
        raise MeasureError(f"the flag's falling threshold {falling_v:.3f} V lies outside the supply sweep")
    falling_v = min(max(falling_v, float(vin[-1])), float(vin[0]))
    band_exit = at(vin, crossings((TARGET_V - BAND_V) - vout, rising=True)[0])

    # VOUT at the threshold, between the last point above it and the first below
    index = crossings(vin - falling_v, rising=False)
    vout_at_flag = at(vout, index[0]) if index else float(vout[np.argmin(np.abs(vin - falling_v))])
    return {"drop_at_flag_mv": (level - vout_at_flag) * 1e3, "band_exit_v": band_exit,
            "margin_mv": (falling_v - band_exit) * 1e3}


def read_pieces(folder, stem):
    """A static sweep written in pieces of different steps, joined in order."""
    pieces = [read_columns(folder / f"{stem}{number}.txt", FLAG_COLUMNS) for number in range(1, PIECES + 1)]
    return {name: np.concatenate([piece[name] for piece in pieces]) for name in FLAG_COLUMNS}


# Figures

def measure(flag_falling, flag_rising, supplies):
    """The flag's static thresholds, each load's figures, and the worse load for every figure with a limit."""
    falling_v, release_v = flag_thresholds(flag_falling, flag_rising)
    figures = {"falling_v": falling_v, "release_v": release_v, "hysteresis_mv": (release_v - falling_v) * 1e3}
    worst, own_figures = {}, {}
    for load in LOADS:
        sweep = supplies[load]
        if np.any(np.diff(sweep["time"]) <= 0):
            raise MeasureError(f"time does not rise from row to row in the supply sweep at {load[:-1]} uA")
        falling_through(sweep["vin"], f"supply sweep at {load[:-1]} uA")
        own = output_at_flag(sweep, falling_v)

        # The same deck's BOD as VIN falls at 2 mV/us, against the band's end
        level = flag_level(sweep)
        rises = crossings(level, rising=True)
        own["swept_falling_v"] = at(sweep["vin"], rises[0]) if rises and level[0] < 0 else float(sweep["vin"][-1])
        own["swept_margin_mv"] = (own["swept_falling_v"] - own["band_exit_v"]) * 1e3
        for name, value in own.items():
            stem, unit = name.rsplit("_", 1)
            own_figures[f"{stem}_{load}_{unit}"] = value
        for name, pick in (("drop_at_flag_mv", max), ("margin_mv", min), ("swept_margin_mv", min)):
            worst[name] = pick(worst[name], own[name]) if name in worst else own[name]
    return worst | figures | own_figures


def simulate(folder, header, netlist):
    """Run the flag's static deck and the regulator's supply deck on the sample in hand."""
    defined = subckt_names(netlist.read_text())
    for deck, title in ((FLAG_DECK, "Brown-out flag, static sweeps"), (SUPPLY_DECK, "Output as VIN falls")):
        expanded = expand(deck, defined)
        lines = [kit_cells("\n".join(expanded), defined), *expanded]
        tail = [line for line in header.read_text().split("\n") if line.lower().startswith(".param")]
        run_spice(folder, write_deck(folder, deck.stem, title, header, lines, tail))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # As the post of the flag's own deck, read its sweeps alone
        if sys.argv[1:] == ["flag"]:
            falling_v, release_v = flag_thresholds(read_pieces(folder, "flag_falling"), read_pieces(folder, "flag_rising"))
            print(f"falling_v = {falling_v:.6g}\nrelease_v = {release_v:.6g}")
            print(f"hysteresis_mv = {(release_v - falling_v) * 1e3:.6g}")
            return 0
        if sys.argv[1:]:
            raise MeasureError(f"unknown arguments {' '.join(sys.argv[1:])}")
        if "SIGNOFF_HEADER" in os.environ:
            print(f"brown-out bench at {os.environ.get('SIGNOFF_CORNER')}, seed "
                  f"{os.environ.get('SIGNOFF_SEED') or 'none'}, in {folder}", flush=True)
            (folder / "cells.spice").write_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
            simulate(folder, Path(os.environ["SIGNOFF_HEADER"]), folder / "cells.spice")
        print(f"reading the sweeps in {folder}", flush=True)
        figures = measure(read_pieces(folder, "flag_falling"), read_pieces(folder, "flag_rising"),
                          {load: read_columns(folder / f"supply_{load}.txt", SUPPLY_COLUMNS) for load in LOADS})
    except (MeasureError, RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"brown-out bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
