# Waveforms from sign-off runs

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/ldo.toml"
CORNER = "tt_1v80_27C"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|no such vector|Unable to open input file|failed!", re.MULTILINE)


class MissingResult(Exception):
    pass


def say(text):
    print(text, flush=True)


def show(path):
    """A path as the reader knows it, from the project's root where it can be."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def simulate(bench):
    """Run a bench as sign-off does, nominal sample at the typical corner, and return its output folder."""
    out = ROOT / "build" / "plots" / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0", "-j", "1", "--out", str(out)]
    say(f"running {' '.join(command[:4])} --corner {CORNER}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in (done.stdout + done.stderr).strip().splitlines():
        say(f"  {line}")
    if done.returncode != 0:
        raise MissingResult(f"signoff sim {bench} failed with exit code {done.returncode}")
    return out


def run_folder(out, bench, name):
    """The folder in which sign-off ran one case of a bench."""
    folder = out / "spec" / bench / name
    if not (folder / "run.sp").is_file():
        raise MissingResult(f"no run deck in {show(folder)}")
    return folder


def rerun(folder, edits):
    """Run a copy of the run's deck in its folder with lines added, and return the copy's log.

    Each edit is (pattern, lines): the lines go in after the first line of the deck that matches the
    pattern, or replace it when the lines are given as ("replace", text)."""
    deck = (folder / "run.sp").read_text().splitlines()
    for pattern, lines in edits:
        matches = [index for index, line in enumerate(deck) if re.match(pattern, line)]
        if not matches:
            raise MissingResult(f"no line matching {pattern!r} in {folder.name}/run.sp")
        index = matches[0]
        if lines and lines[0] == "replace":
            deck[index:index + 1] = lines[1:]
        else:
            deck[index + 1:index + 1] = lines
    copy = folder / "plot.sp"
    copy.write_text("\n".join(deck) + "\n")

    # Run with the start-up file that sign-off wrote for this output folder
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parents[2] / "spice"))
    say(f"running ngspice on {show(copy)}")
    done = subprocess.run(["ngspice", "-b", copy.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "plot.log").write_text(log)
    errors = [match.group(0) for match in ERROR.finditer(log)]
    if done.returncode != 0 or errors:
        raise MissingResult(f"ngspice failed on {copy.name} (exit code {done.returncode}, "
                            f"{len(errors)} error lines); see {show(folder / 'plot.log')}")
    return log


def figure(log, name):
    """The last value that the log prints for a name, after an equals sign or a colon."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*[=:]\s*({NUMBER})(?:\s|$)", log, re.MULTILINE | re.IGNORECASE)
    if not values:
        raise MissingResult(f"the log prints no value for {name}")
    return float(values[-1])


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    if not path.is_file():
        raise MissingResult(f"no waveform file {show(path)}")
    with path.open() as handle:
        header = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MissingResult(f"{path.name} cannot be read as numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MissingResult(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns "
                            f"under {len(header)} names")
    columns = {}
    for name in names:
        if name not in header:
            raise MissingResult(f"{path.name} has no vector {name}")
        columns[name] = data[:, header.index(name)]
        if not np.all(np.isfinite(columns[name])):
            raise MissingResult(f"{path.name} has values that are not numbers in {name}")
    return columns


def main(body):
    """Run a plot's body and turn a missing result into a message and exit code 1."""
    try:
        body()
    except (MissingResult, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
