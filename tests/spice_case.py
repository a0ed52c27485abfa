"""One ngspice deck, run in a folder of its own"""

import shutil
import subprocess


def run_deck(folder, text):
    """Run a deck in batch mode with one thread, and return what ngspice printed."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "case.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    return log
