"""Measurements of the long records and sweeps of the Verilog-A model
(tools/longrec/longrec.py): the model card and its defaults, conversion gain at
any carrier and IF, a record's tone projected on a reference tone, the
demodulation gain that the model's own parameters give, and the step count that
ngspice reports. Spectra and averages are rakz.measure's (dft, inphase,
mean_over); nothing here takes another DFT.

Every function raises MeasureError (rakz.measure's) on a missing file, garbled
text, NaN or inf, or an input not fit for the measurement; nothing returns a
silent default.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from rakz import measure as m  # noqa: E402
from rakz.measure import MeasureError  # noqa: E402

MODULE = "rakzdemod_va"     # the model's module name (model/rakzdemod.va)
CARD_NAME = "rkzm"          # the card's model name, as the decks instantiate it
R_LOAD = 1e6                # the board's output load to ground, each side (ohm)

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpf])?([a-z]*)$")


# ---------------------------------------------------------------- numbers, card, defaults

def spice_number(text):
    """A SPICE number: 3e-4, 50k, 80p, 1meg, 0.12 (a unit after the scale
    letter, as in 80pF, is ignored as SPICE ignores it). Raises MeasureError on
    anything else, or on NaN or inf."""
    s = str(text).strip().lower()
    g = _NUM.match(s)
    if not g:
        raise MeasureError(f"{text!r} is not a SPICE number")
    if g.group(2) is None and g.group(3):
        raise MeasureError(f"{text!r} is not a SPICE number")
    v = float(g.group(1)) * (_SUFFIX[g.group(2)] if g.group(2) else 1.0)
    if not math.isfinite(v):
        raise MeasureError(f"{text!r}: not finite")
    return v


def va_defaults(path):
    """{NAME: default} of every `parameter real NAME = value` in a Verilog-A
    file. Raises MeasureError on a missing file, a default that is not a plain
    number, a name declared twice, or no parameter at all."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read: {e}") from None
    out = {}
    for ln in text.splitlines():
        ln = ln.split("//")[0]
        g = re.match(r"\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", ln)
        if not g:
            continue
        name = g.group(1).upper()
        if name in out:
            raise MeasureError(f"{path}: parameter {name} declared twice")
        try:
            out[name] = float(g.group(2))
        except ValueError:
            raise MeasureError(f"{path}: {name} = {g.group(2)!r} is not a number") from None
    if not out:
        raise MeasureError(f"{path}: no parameter declarations")
    return out


def read_card(path, known):
    """The parameters of the card `.model rkzm rakzdemod_va NAME=value ...`
    (continuation lines `+`, `*` comment lines, `;` end-of-line comments) as
    {NAME: value}. known: the model's parameter names (va_defaults).
    Raises MeasureError on a missing file, no such .model line or more than
    one, another module, a parameter the model does not have, one given twice,
    or a value that is not a number."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read: {e}") from None
    lines = []
    for ln in text.splitlines():
        ln = ln.split(";")[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.lstrip().startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: a continuation line with nothing to continue")
            lines[-1] += " " + ln.lstrip()[1:]
        else:
            lines.append(ln)
    cards = [ln for ln in lines if ln.split()[0].lower() == ".model"]
    mine = [ln for ln in cards if len(ln.split()) > 1 and ln.split()[1].lower() == CARD_NAME]
    if len(mine) != 1:
        raise MeasureError(f"{path}: {len(mine)} cards named {CARD_NAME}, expected one")
    body = mine[0].replace("(", " ").replace(")", " ")
    body = re.sub(r"\s*=\s*", "=", body).split()
    if len(body) < 3 or body[2].lower() != MODULE:
        raise MeasureError(f"{path}: card {CARD_NAME} is not of module {MODULE}")
    out = {}
    for tok in body[3:]:
        if "=" not in tok:
            raise MeasureError(f"{path}: {tok!r} is not NAME=value")
        k, _, v = tok.partition("=")
        k = k.upper()
        if k not in known:
            raise MeasureError(f"{path}: the model has no parameter {k}")
        if k in out:
            raise MeasureError(f"{path}: {k} given twice")
        out[k] = spice_number(v)
    return out


def model_params(card, defaults):
    """The model's parameters: each card value, else its default."""
    p = dict(defaults)
    p.update(card)
    return p


def card_line(card):
    """The card as one line for a record's header: NAME=value in the card's order,
    or '(none: the model's defaults)'."""
    if not card:
        return "(none: the model's defaults)"
    return " ".join(f"{k}={v:.6g}" for k, v in card.items())


# ---------------------------------------------------------------- gains and tones

def conv_gain(t, vin, vout, f_c, f_if, t0, t1, vin_min=1e-4):
    """Conversion gain |IF at the outputs| / |carrier at the pins| (V/V) over
    [t0, t1], which must hold whole periods of f_c and f_if (Hz): the gain
    bench's definition (rakz.benchio.if_gain) at any carrier and IF.
    Returns (gain, vin_peak, vif_peak). Raises MeasureError as measure.dft does,
    and when the carrier at the pins is under vin_min (V): the source is missing."""
    a_in = abs(m.dft(t, vin, f_c, t0, t1))
    if a_in < vin_min:
        raise MeasureError(f"carrier at the pins {a_in:.3g} V at {f_c:g} Hz: the source is missing")
    a_if = abs(m.dft(t, vout, f_if, t0, t1))
    return a_if / a_in, a_in, a_if


def tone_on(t, y, ref, f, t0, t1, ref_min):
    """The component of y at f (Hz) projected on the phase of ref's component at
    f, over [t0, t1] (whole periods of f).
    Returns (ref_peak, y_inphase, y_quad): ref's amplitude (its units), and y's
    signed parts (its units, peak): y_inphase > 0 when y moves with ref.
    Raises MeasureError as measure.dft does, when ref_min (ref's units) is not
    > 0, and when ref's amplitude is not above ref_min (no reference to project
    on)."""
    if not m._num(ref_min, "ref_min") > 0:
        raise MeasureError(f"ref_min {ref_min} must be > 0")
    r = m.dft(t, ref, f, t0, t1)
    if not abs(r) > ref_min:
        raise MeasureError(f"reference at {f:g} Hz: {abs(r):.3g}, not above {ref_min:.3g}")
    u = r / abs(r)
    p = m.dft(t, y, f, t0, t1) * u.conjugate()
    return abs(r), p.real, p.imag


def commutation(loi, loq, vw):
    """The model's commutation tanh(loi/vw) * tanh(loq/vw) (loi, loq: LO pin
    differentials, V; vw: its steering width, V > 0)."""
    vw = float(vw)
    if not vw > 0 or not math.isfinite(vw):
        raise MeasureError(f"VW = {vw}: must be > 0")
    loi, loq = np.asarray(loi, float), np.asarray(loq, float)
    if loi.shape != loq.shape or not (np.all(np.isfinite(loi)) and np.all(np.isfinite(loq))):
        raise MeasureError("loi and loq: unequal lengths or NaN")
    return np.tanh(loi / vw) * np.tanh(loq / vw)


def demod_gain_params(p, s1, r_load=R_LOAD):
    """The demodulation gain (V/V, the demod bench's: output DC over the signed
    in-phase input amplitude) that the model's parameters give:
        GM * REFF * ABUF * s1 / 2 * r_load / (r_load + ROUT)
    s1: the in-phase fundamental (peak) of the commutation at the LO pins of the
    run; the mean of s * GM * v_in is GM * v_in,I * s1 / 2, REFF holds it, the
    followers give ABUF of it behind ROUT into the board's load r_load a side."""
    for k in ("GM", "REFF", "ABUF", "ROUT"):
        if k not in p:
            raise MeasureError(f"parameter {k} missing")
    s1, r_load = m._num(s1, "s1"), m._num(r_load, "r_load")
    if r_load <= 0:
        raise MeasureError(f"r_load {r_load} must be > 0")
    return p["GM"] * p["REFF"] * p["ABUF"] * s1 / 2 * r_load / (r_load + p["ROUT"])


def timepoints(log_text, n_expected, rel=1e-3):
    """The step count of the last transient in an ngspice log (`rusage all`):
    'Accepted timepoints = N' and 'Rejected timepoints = R'. Returns (N, R).
    Raises MeasureError when either line is missing or garbled, or when N is
    not within rel of n_expected or R above rel * n_expected (a fixed step: the
    count is the record's length over the step)."""
    n = re.findall(r"^Accepted timepoints\s*=\s*(\S+)", log_text, re.M)
    r = re.findall(r"^Rejected timepoints\s*=\s*(\S+)", log_text, re.M)
    if not n or not r:
        raise MeasureError("the log has no step count (rusage all)")
    try:
        n, r = int(n[-1]), int(r[-1])
    except ValueError:
        raise MeasureError("the step count in the log is not a number") from None
    if abs(n - n_expected) > rel * n_expected:
        raise MeasureError(f"{n} steps against {n_expected} for a fixed step")
    if r > rel * n_expected:
        raise MeasureError(f"{r} steps rejected: the step was not fixed")
    return n, r
