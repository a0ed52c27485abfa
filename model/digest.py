"""Digest of the files behind the model's record"""

import hashlib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ALGORITHM = "sha256"
TARGET = "make model-record"

# Files whose change makes the record stale
NETLISTS = "netlist/*.sp"
LAYOUTS = ("layout/ldo_*.py", "layout/layers.py")
DECKS = ("bench/calibration.sp", "bench/offset.sp")
SCRIPTS = ("model/bench.py",)

INCLUDE = re.compile(r"""^\s*\.(?:include|inc)\s+['"]?([^'"\s]+)""", re.I | re.M)
HEX = re.compile(r"[0-9a-f]{64}")


class StaleRecord(ValueError):
    pass


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def included_files(deck, root):
    """A deck and every project file that it includes, at any depth."""
    root = Path(root).resolve()
    found, waiting = set(), [Path(deck).resolve()]
    while waiting:
        path = waiting.pop()
        if path in found:
            continue
        if not path.is_file():
            raise StaleRecord(f"{path} is missing, so the record cannot be checked")
        found.add(path)
        text = path.read_text(errors="replace")
        for name in INCLUDE.findall(text):
            name = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), name)
            other = (path.parent / name).resolve()
            if other.is_relative_to(root):
                waiting.append(other)
    return found


def tracked_files(root=ROOT):
    """Project paths, from the root, that the record's figures depend on."""
    root = Path(root).resolve()
    paths = set(root.glob(NETLISTS))
    if not paths:
        raise StaleRecord(f"no netlist matches {NETLISTS} under {root}")
    for pattern in LAYOUTS:
        drawn = set(root.glob(pattern))
        if not drawn:
            raise StaleRecord(f"no layout script matches {pattern} under {root}")
        paths |= drawn
    for name in SCRIPTS:
        if not (root / name).is_file():
            raise StaleRecord(f"{name} is missing, so the record cannot be checked")
        paths.add(root / name)
    for name in DECKS:
        paths |= included_files(root / name, root)
    return sorted(path.relative_to(root).as_posix() for path in paths)


def digest_files(root=ROOT):
    root = Path(root)
    return {"algorithm": ALGORITHM, "files": {name: file_digest(root / name) for name in tracked_files(root)}}


def recorded_files(record):
    """The record's digest as a mapping of path to hex digest; a missing or garbled digest is refused."""
    digest = record.get("digest") if isinstance(record, dict) else None
    if digest is None:
        raise StaleRecord(f"the record carries no digest of the files it came from; regenerate it with `{TARGET}`")
    if not isinstance(digest, dict) or digest.get("algorithm") != ALGORITHM or not isinstance(digest.get("files"), dict):
        raise StaleRecord(f"the record's digest is garbled (expected an {ALGORITHM} digest of each file); "
                          f"regenerate it with `{TARGET}`")
    files = digest["files"]
    bad = sorted(str(name) for name, value in files.items() if not isinstance(value, str) or not HEX.fullmatch(value))
    if not files or bad:
        raise StaleRecord(f"the record's digest is garbled ({', '.join(bad) or 'no files'}); regenerate it with `{TARGET}`")
    return files


def stale_files(record, root=ROOT, ignore=()):
    """Each file that differs from the record, with how: changed, new since the record, or gone."""
    recorded = {name: value for name, value in recorded_files(record).items() if name not in ignore}
    current = [name for name in tracked_files(root) if name not in ignore]
    stale = []
    for name in current:
        if name not in recorded:
            stale.append(f"{name} (not in the record)")
        elif file_digest(Path(root) / name) != recorded[name]:
            stale.append(f"{name} (changed)")
    stale += [f"{name} (gone)" for name in sorted(set(recorded) - set(current))]
    return stale


def shown(path):
    """A path from the project's root where it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def require_fresh(record, root=ROOT, ignore=(), source="the model's record"):
    """Refuse a record whose digest does not match the files as they are."""
    stale = stale_files(record, root, ignore)
    if stale:
        raise StaleRecord(f"{source} is stale: {', '.join(stale)}; regenerate it with `{TARGET}`")
