"""One ngspice run in batch mode, for the project's own command benches and
long records (benches/model.py, tools/longrec): the deck runs in its folder, its
log is kept there, and any error line or a non-zero exit raises.

The benches that signoff runs itself do not come here."""

import os
import re
import subprocess
import time
from pathlib import Path

from rakz.measure import MeasureError

# a line that makes a run's results worthless: any word "error" or "fatal", and
# the messages ngspice prints without them
ERRORS = re.compile(r"\b(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                    r"unable to open|undefined parameter|too (few|many) parameters", re.I)


def first_error(log):
    """The first line of an ngspice log that makes the run worthless, or None."""
    return next((ln.strip() for ln in log.splitlines() if ERRORS.search(ln)), None)


def run(deck, folder, env=None, log_name="run.log"):
    """Run `ngspice -b deck` with folder as its working directory and env added to
    the environment; write the log there. Returns (log text, wall seconds).
    Raises MeasureError on a non-zero exit or an error line."""
    folder = Path(folder)
    full = dict(os.environ, **{k: str(v) for k, v in (env or {}).items()})
    t0 = time.perf_counter()
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=full, capture_output=True, text=True)
    dt = time.perf_counter() - t0
    log = p.stdout + p.stderr
    (folder / log_name).write_text(log)
    bad = first_error(log)
    if p.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed in {folder}: {bad or f'exit {p.returncode}'}; "
                           f"see {folder / log_name}")
    return log, dt
