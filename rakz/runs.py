"""Side-by-side bench runs through `signoff sim`, one output folder a run, and
the figures each run printed.

A run is (config, bench, corner, extra args). `run_all` starts up to `jobs` of
them at once (each ngspice on one thread, set by the configuration) and returns
one Result a run: the command's exit status, its printed verdict lines and the
figures ("name = number") that the deck and the post script wrote in the run
folder. A run whose command failed, or whose folder holds no figure, is kept as
failed with its reason: nothing is dropped.
"""

import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


@dataclass
class Result:
    bench: str
    corner: str
    out: Path
    status: int = 0
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    error: str = ""
    netlists: str = ""

    @property
    def ok(self):
        return self.status == 0 and not self.error and bool(self.figures)


def read_figures(text):
    """{name: float} of every 'name = number' line; a name printed twice keeps
    its last value (a deck's echo and its post script may repeat one). A value
    that is not a finite number is an error."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        name, v = m.groups()
        try:
            x = float(v)
        except ValueError:
            raise ValueError(f"{name} = {v!r} is not a number") from None
        if not math.isfinite(x):
            raise ValueError(f"{name} = {v}")
        out[name] = x
    return out


def folder_figures(out, bench, corner):
    """Figures of one run folder: the deck's own log, then the post script's."""
    figs = {}
    base = Path(out) / "spec" / bench / corner
    for name in ("run.log", "post.log"):
        p = base / name
        if p.is_file():
            figs.update(read_figures(p.read_text(errors="replace")))
    return figs


def one(config, bench, corner, out, extra=()):
    cmd = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out), *extra]
    r = Result(bench, corner, Path(out))
    shutil.rmtree(out, ignore_errors=True)   # no figure of an earlier run may be read
    p = subprocess.run(cmd, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "signoff.log").write_text(p.stdout + p.stderr)
    r.status = p.returncode
    r.rows = [ln for ln in p.stdout.splitlines() if ln.startswith("row ")]
    r.netlists = next((ln.split(";")[0].removeprefix("Not a sign-off. ").strip()
                       for ln in p.stdout.splitlines() if ln.startswith("Not a sign-off.")), "")
    try:
        r.figures = folder_figures(out, bench, corner)
    except ValueError as e:
        r.error = str(e)
    if not r.error:
        bad = [ln for ln in p.stdout.splitlines() if "exited with" in ln or "error:" in ln.lower()]
        if p.returncode != 0:
            r.error = (bad or p.stdout.splitlines()[-1:] or [p.stderr.strip()])[0]
        elif bad:
            r.error = bad[0]
        elif not r.figures:
            r.error = "no figure in the run folder"
    return r


def run_all(config, runs, out_root, jobs):
    """runs: [(bench, corner)]; returns [Result] in the same order."""
    out_root = Path(out_root)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(one, config, b, c, out_root / f"{b}-{c}") for b, c in runs]
        return [f.result() for f in futs]
