"""Synthetic run folders for the tests of the bench post scripts.

Each record is built here in closed form, with the columns, window and levels
that the matching deck in benches/ writes: the vectors of benchio.CHANNEL (plus a
script's extras) as ngspice `wrdata` pairs (' % .8e' fields), bias levels inside
benchio.BIAS_WINDOWS, supply current above benchio.IDD_MIN_UA, LO generators that
start at their mean (design review, R2). Records cover the window a script reads
plus a small margin, with time steps just fine enough for measure.dft at the
highest frequency the script analyses, so the files stay small.
"""

import importlib.util
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from rakz import benchio, measure  # noqa: E402

TWO_PI = 2 * math.pi

# Live bias levels (V), each inside its benchio.BIAS_WINDOWS window, and the
# supply current (A), above benchio.IDD_MIN_UA.
LEVELS = {"nb": 0.65, "vgm": 0.85, "vlob": 0.9, "vlot": 1.15, "vcmref": 1.1, "pg": 1.0}
IDD = 136e-6
A_LO = 0.2            # LO peak per pin (the board's lo_a)
V_IN_CM = 0.9         # input pins' DC
V_OUT_CM = 0.75       # buffered outputs' DC
V_CORE_CM = 1.2       # OP / ON DC


def load_script(name):
    """Import benches/<name>.py as module bench_<name> (its top level is guarded)."""
    key = f"bench_{name}"
    if key not in sys.modules:
        spec = importlib.util.spec_from_file_location(key, ROOT / "benches" / f"{name}.py")
        mod = importlib.util.module_from_spec(spec)
        sys.modules[key] = mod
        spec.loader.exec_module(mod)
    return sys.modules[key]


# ---------------------------------------------------------------- grids and files

def grid(t0, t1, f_max):
    """Uniform time grid on [t0, t1] whose step is 0.95 of period/64 at f_max."""
    h = 0.95 / (measure.MIN_PTS * f_max)
    n = int(math.ceil((t1 - t0) / h))
    return np.linspace(t0, t1, n + 1)


_COLUMNS = {}
_COLUMNS_MAX = 200


def _column(v):
    """One column as ' % .8e' text, an (n, 16) byte array, and the numbers that text
    holds (parsed back with float()). Kept by content: the variants of a record
    share most of their columns with it."""
    v = np.ascontiguousarray(v, dtype=float)
    key = (v.size, hash(v.tobytes()))
    hit = _COLUMNS.pop(key, None)
    if hit is None:
        assert np.all(np.isfinite(v)), "a record to write must be finite"
        text = "".join([f" {x: .8e}" for x in v.tolist()])
        assert len(text) == 16 * v.size, "a value needs a three-digit exponent"
        hit = (np.frombuffer(text.encode(), dtype=np.uint8).reshape(v.size, 16),
               np.array([float(text[k:k + 16]) for k in range(0, len(text), 16)]))
    _COLUMNS[key] = hit                        # most recently used last
    while len(_COLUMNS) > _COLUMNS_MAX:
        del _COLUMNS[next(iter(_COLUMNS))]
    return hit


def write_wrdata(path, t, names, rec, header=False):
    """Write rec[name] for each name as ngspice's wrdata does: (scale, value)
    pairs, ' % .8e' fields, one row a time point. A scalar in rec is written as a
    constant. The record is also kept in memory as the file holds it (fast_load)."""
    t = np.asarray(t, dtype=float)
    n, k = t.size, len(names)
    ts, tv = _column(t)
    rows = np.empty((n, 32 * k + 2), dtype=np.uint8)
    pairs = rows[:, :32 * k].reshape(n, k, 32)
    pairs[:, :, :16] = ts[:, None, :]
    kept = {"t": tv.copy()}
    for i, name in enumerate(names):
        v = rec[name]
        if np.ndim(v) == 0:
            vs, vv = _column([float(v)])
            kept[name] = float(vv[0])
        else:
            assert np.shape(v) == (n,), f"{name}: {np.shape(v)} against {n} times"
            vs, vv = _column(v)
            kept[name] = vv.copy()
        pairs[:, i, 16:] = vs
    rows[:, -2] = ord(" ")
    rows[:, -1] = ord("\n")
    head = b""
    if header:
        scale = "time" if header is True else header
        head = ("".join(f" {h:<15s}" for name in names for h in (scale, name)) + "\n").encode()
    Path(path).write_bytes(head + rows.tobytes())
    _keep(path, names, kept)
    return Path(path)


def garble(path, row, field, text, dst=None):
    """Copy a wrdata file with one field of one row replaced by text."""
    lines = Path(path).read_text().splitlines()
    f = lines[row].split()
    f[field] = text
    lines[row] = " " + " ".join(f)
    dst = Path(dst or path)
    dst.write_text("\n".join(lines) + "\n")
    return dst


def link_run(dst, src, skip=()):
    """A run folder dst holding links to every file of src except those in skip."""
    dst = Path(dst)
    dst.mkdir(parents=True, exist_ok=True)
    for p in Path(src).iterdir():
        if p.name not in skip:
            os.symlink(p, dst / p.name)
    return dst


# ---------------------------------------------------------------- signals

def tone(t, amp, f, deg=0.0):
    """amp * cos(2 pi f t + deg), phase referred to absolute time."""
    return amp * np.cos(TWO_PI * f * t + math.radians(deg))


def decay(t, v0, tau=1e-3):
    """A DC offset v0 that decays with tau (R_LO * C_ext = 1 Mohm * 1 nF)."""
    return v0 * np.exp(-t / tau)


def channel(t, vin=0.0, vout=0.0, f_lo=50e3, loq="quad", **over):
    """One channel record: {vector: array or constant} for every benchio.CHANNEL name.

    vin: differential input V(INP) - V(INN) (split evenly, on V_IN_CM);
    vout: differential output V(OUTP) - V(OUTN) (on V_OUT_CM), and a tenth of
    it on OP - ON (on V_CORE_CM); LOI = +-A_LO sin at f_lo per pin on VLOB;
    loq='quad': LOQ = +-A_LO cos at f_lo on VLOT (the 90 degree LO, started at its
    mean so no DC: design review, R2); loq='held': LOQP/LOQN held at VLOT +- A_LO
    (design review, R1). NB and IDD carry a 100 kHz ripple that averages out
    over whole LO periods. over: vectors to replace.
    """
    w = TWO_PI * f_lo
    rec = dict(LEVELS)
    rec["nb"] = LEVELS["nb"] + 0.01 * np.sin(TWO_PI * 100e3 * t)
    rec["idd"] = IDD + 4e-6 * np.sin(TWO_PI * 100e3 * t)
    vin = np.broadcast_to(np.asarray(vin, dtype=float), t.shape)
    vout = np.broadcast_to(np.asarray(vout, dtype=float), t.shape)
    rec["inp"] = V_IN_CM + vin / 2
    rec["inn"] = V_IN_CM - vin / 2
    rec["outp"] = V_OUT_CM + vout / 2
    rec["outn"] = V_OUT_CM - vout / 2
    rec["op"] = V_CORE_CM + vout / 20
    rec["on"] = V_CORE_CM - vout / 20
    s = A_LO * np.sin(w * t)
    rec["loip"] = LEVELS["vlob"] + s
    rec["loin"] = LEVELS["vlob"] - s
    if loq == "quad":
        c = A_LO * np.cos(w * t)
        rec["loqp"] = LEVELS["vlot"] + c
        rec["loqn"] = LEVELS["vlot"] - c
    elif loq == "held":
        rec["loqp"] = LEVELS["vlot"] + A_LO
        rec["loqn"] = LEVELS["vlot"] - A_LO
    else:
        raise ValueError(loq)
    for k, v in over.items():
        assert k in rec, k
        rec[k] = v
    return rec


# ---------------------------------------------------------------- running a script

def figures(text):
    """{name: value} from a post script's stdout; every line must be
    'name = number' or a '#' comment, each name once."""
    out = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, eq, val = line.partition(" = ")
        assert eq and name and " " not in name, f"unparsed line {line!r}"
        assert name not in out, f"{name} printed twice"
        out[name] = float(val)
    return out


def run_ok(mod, capsys):
    """Run a post script's body; return its figures."""
    mod.run()
    out = capsys.readouterr()
    return figures(out.out)


def run_fails(mod, capsys, *why):
    """benchio.main(mod.run) must exit with status 1; its message must hold every
    string of why (case-insensitive). Returns the message."""
    with pytest.raises(SystemExit) as e:
        benchio.main(mod.run)
    assert e.value.code == 1
    err = capsys.readouterr().err
    assert err.startswith("error: "), err
    for w in why:
        assert w.lower() in err.lower(), f"{w!r} not in {err!r}"
    return err


def at_run(monkeypatch, folder, vdd=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", str(vdd))


# ---------------------------------------------------------------- speed

# The suite builds about a hundred records of 10^4..10^5 rows; parsing each with
# measure.load_wrdata costs 0.5..1 s, which would take the suite past a minute.
# So every record written here is also kept in memory as the file holds it (its
# text converted back to numbers), and the fast_load fixture serves a file from
# there when its real path, size, mtime and vector names are those written. The
# real loader still reads: the gain bench's known-answer record (end to end), the
# garbled, NaN and cut-short copies of each bench's records (read in full up to the
# fault), every missing file and every file not written by write_wrdata;
# test_benchrec checks that a written record reads back as kept, and
# test_measure tests the loader itself.

_REAL_LOAD = measure.load_wrdata
_KEPT = {}
_KEEP_MAX = 60


def _keep(path, names, cols):
    real = os.path.realpath(path)
    st = os.stat(real)
    _KEPT.pop(real, None)
    _KEPT[real] = (st.st_size, st.st_mtime_ns, tuple(names), cols)
    while len(_KEPT) > _KEEP_MAX:
        del _KEPT[next(iter(_KEPT))]


def kept_load(path, names):
    """measure.load_wrdata for a file this helper wrote and has kept, from memory;
    the real loader otherwise."""
    names_t = tuple([names] if isinstance(names, str) else names)
    try:
        real = os.path.realpath(path)
        st = os.stat(real)
    except OSError:
        return _REAL_LOAD(path, names)
    hit = _KEPT.get(real)
    if hit is None or hit[:3] != (st.st_size, st.st_mtime_ns, names_t):
        return _REAL_LOAD(path, names)
    _KEPT[real] = _KEPT.pop(real)              # most recently used last
    n = hit[3]["t"].size
    return {k: (np.full(n, v) if np.ndim(v) == 0 else v.copy()) for k, v in hit[3].items()}


@pytest.fixture
def fast_load(monkeypatch):
    monkeypatch.setattr(measure, "load_wrdata", kept_load)
    return kept_load
