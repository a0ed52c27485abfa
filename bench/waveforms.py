# Waveform files from ngspice

import re
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    pass


def column_name(header):
    match = re.fullmatch(r"v\((.+)\)", header, re.I)
    return (match.group(1) if match else header).lower()


def read_columns(path, columns):
    """{name: values} of a file that wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path.name} holds fewer than two points")
    names = [column_name(word) for word in lines[0].split()]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path.name} has no column for {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise MeasureError(f"{path.name} line {number} is not a row of {len(names)} numbers: {line.strip()[:80]}")
        rows.append([float(word) for word in words])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}
