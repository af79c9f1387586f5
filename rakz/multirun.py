"""Several runs of one bench deck, each in an ngspice process of its own, for the
command benches of the clocked channel: Icarus (the LO logic, through d_cosim)
runs once in a process, so a bench that needs several transients runs its deck
several times with other parameters.

A run's deck is the bench deck as signoff would run it: the title, the corner's
header ($SIGNOFF_HEADER: models, .param vdd, .temp, seed) and the listed cells
($SIGNOFF_NETLIST, with the drawn core's extraction) first; then the deck's own
lines with every .include inlined, $ROOT resolved, and the deck's own copies of
listed cells dropped; values of the deck's .param lines set per run; an
included file may be swapped for another (the Gilbert variant's LO stand-in).
"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rakz import spicerun
from rakz.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


def signoff_files():
    """($SIGNOFF_HEADER, $SIGNOFF_NETLIST), each an existing file; raise otherwise."""
    out = []
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        v = os.environ.get(k)
        if not v or not Path(v).is_file():
            raise MeasureError(f"{k} is {v!r}: run through signoff")
        out.append(Path(v))
    return tuple(out)


def listed_cells(netlist):
    """Names (lower case) of the subcircuits that a netlist defines."""
    return {m.lower() for m in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}


def _resolve(token, root):
    return Path(token.strip("\"'").replace("$ROOT", str(root)))


def expand(path, root, drop, swap=None, seen=()):
    """The lines of a deck file with each .include inlined (recursively) and $ROOT
    resolved; an include of cells/NAME.sp with NAME in `drop` is left out; `swap`
    maps an included path (as written, $ROOT and all) to the path to read instead."""
    path = Path(path)
    if path in seen:
        raise MeasureError(f"{path}: included from itself")
    try:
        text = path.read_text()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read: {e}") from None
    out = []
    for ln in text.replace("$ROOT", str(root)).splitlines():
        m = INCLUDE.match(ln)
        if not m:
            out.append(ln)
            continue
        inc = _resolve(m[1], root)
        for was, now in (swap or {}).items():
            if _resolve(was, root) == inc:
                inc = _resolve(now, root)
        if inc.parent == root / "cells" and inc.stem.lower() in drop:
            continue
        out += expand(inc, root, drop, swap, seen + (path,))
    return out


def set_params(lines, params):
    """Set the values of names on the deck's .param lines; raise on a name that no
    .param line holds."""
    lines = list(lines)
    for name, value in params.items():
        pat = re.compile(rf"(?i)(\b{re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|\S+)")
        hits = [i for i, ln in enumerate(lines) if ln.lstrip().lower().startswith(".param") and pat.search(ln)]
        if len(hits) != 1:
            raise MeasureError(f"parameter {name}: on {len(hits)} .param lines of the deck, not one")
        i = hits[0]
        lines[i] = pat.sub(lambda m: f"{m[1]}{value}", lines[i], count=1)
    return lines


def deck(bench, params=None, swap=None, root=ROOT, netlist=None):
    """The text of one run of bench deck `bench` (a path) under signoff's header and
    netlist (or `netlist`, a changed copy of it), with its parameters set and its
    includes swapped as given."""
    header, listed = signoff_files()
    netlist = netlist or listed
    body = expand(bench, root, listed_cells(listed), swap)
    title, rest = body[0], body[1:]
    rest = set_params(rest, params or {})
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *rest, ""])


JOBS = 4   # runs at once: a command bench runs beside signoff's other benches


def run_all(decks, work, jobs=JOBS):
    """Run each deck of {name: text} in its own folder under `work`, `jobs` at a
    time; return {name: folder}. Raises on the first run that fails, after all
    have ended."""
    work = Path(work)
    init = work / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    def one(name, text):
        d = work / name
        d.mkdir(parents=True, exist_ok=True)
        for old in d.iterdir():
            if old.is_file():
                old.unlink()
        (d / f"{name}.sp").write_text(text)
        spicerun.run(f"{name}.sp", d, {"SPICE_USERINIT_DIR": init}, log_name=f"{name}.log")
        return d

    if not decks:
        raise MeasureError("no runs to make")
    with ThreadPoolExecutor(min(jobs, len(decks))) as pool:
        futs = {name: pool.submit(one, name, text) for name, text in decks.items()}
        errors, done = [], {}
        for name, f in futs.items():
            try:
                done[name] = f.result()
            except MeasureError as e:
                errors.append(f"{name}: {e}")
    if errors:
        raise MeasureError("; ".join(errors))
    return done
