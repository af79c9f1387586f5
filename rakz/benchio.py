"""Shared parts of the bench post scripts: where a run's files are, the
bias-alive check every bench makes before it measures, and printing figures.

A post script runs from the project's root after its deck, with SIGNOFF_DIR
naming the run folder; it prints figures as "name = number" and exits
non-zero (through `main`) when anything cannot be measured.
"""

import math
import os
import sys
from pathlib import Path

from rakz.measure import MeasureError, alive, dft, lo_mean_ok, mean_over

# Bias levels of a live channel, volts, at every corner (tt, ss, ff). A level
# outside its window means the bias did not start or a block is not working,
# and the bench stops before it measures. Windows are wide on purpose: they
# catch a dead or railed level, not a drift.
BIAS_WINDOWS = {
    "nb": (0.45, 0.85),      # NMOS sink gate line
    "vgm": (0.6, 1.1),       # input-pair gate level
    "vlob": (0.6, 1.15),     # bottom switch layer DC
    "vlot": (0.85, 1.45),    # top switch layer DC
    "vcmref": (0.85, 1.5),   # output CM reference
    "pg": (0.3, 1.7),        # bleed gate line (CMFB output)
}
# The vectors every channel deck writes with wrdata, in this order:
#   v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd
#   v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg)
#   v(xdut.op) v(xdut.on)
# (idd = -i(vdd), the channel's supply current).
CHANNEL = ["inp", "inn", "outp", "outn", "loip", "loin", "loqp", "loqn", "idd",
           "nb", "vgm", "vlob", "vlot", "vcmref", "pg", "op", "on"]
IDD_MIN_UA = 60.0   # a live channel draws at least this (budget about 136 uA)


def run_dir():
    """The run folder of this bench run (SIGNOFF_DIR); raise if unset or absent."""
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise MeasureError("SIGNOFF_DIR is not set: run through signoff")
    p = Path(d)
    if not p.is_dir():
        raise MeasureError(f"run folder {p} does not exist")
    return p


def supply():
    """The run's supply voltage (SIGNOFF_VDD), volts; raise if unset or garbled."""
    v = os.environ.get("SIGNOFF_VDD")
    try:
        v = float(v)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_VDD is {v!r}, not a voltage") from None
    if not 0.5 < v < 5:
        raise MeasureError(f"SIGNOFF_VDD = {v} V is not a supply of this channel")
    return v


def check_bias(rec, t0, t1, period, idd_key="idd"):
    """Mean of each bias level over [t0, t1] (whole periods), each inside its
    window, and the supply current above IDD_MIN_UA. Returns {name: volts}
    and 'idd_ua'. Raises MeasureError naming the first dead level."""
    out = {}
    for name, (lo, hi) in BIAS_WINDOWS.items():
        v = mean_over(rec["t"], rec[name], t0, t1, period)
        out[name] = alive(name, v, lo, hi)
    idd = mean_over(rec["t"], rec[idd_key], t0, t1, period) * 1e6
    out["idd_ua"] = alive("idd_ua", idd, IDD_MIN_UA, 1e4)
    return out


def if_gain(rec, t0, t1, source="excitation", must_mix=True, run=""):
    """1 kHz-IF conversion gain of a run whose pins carry a 101 kHz carrier over
    [t0, t1] (whole periods of both): |IF at the outputs| / |carrier at the pins|,
    V/V. Returns (gain, vin, vif), amplitudes in volts peak. Raises MeasureError
    when the carrier is under 0.1 mV (the source is missing) and, with must_mix,
    when the gain is not above 1 (the channel does not mix); `run` names the
    record in the message."""
    where = f"{run}: " if run else ""
    t = rec["t"]
    vin = abs(dft(t, rec["inp"] - rec["inn"], 101e3, t0, t1))
    if vin < 1e-4:
        raise MeasureError(f"{where}input carrier {vin:.3g} V: the {source} is missing")
    vif = abs(dft(t, rec["outp"] - rec["outn"], 1e3, t0, t1))
    g = vif / vin
    if must_mix and not g > 1:
        raise MeasureError(f"{where}conversion gain {g:.3g}: the channel does not mix")
    return g, vin, vif


def channel_gain(rec, t0, t1, f_lo, a_lo, source="excitation"):
    """The gain bench's measurement of a channel record (benchio.CHANNEL): the
    bias-alive check, no DC on either running LO pair (design review R2), then
    the 1 kHz-IF conversion gain. Returns (gain, vin, vif, bias levels)."""
    bias = check_bias(rec, t0, t1, 1 / f_lo)
    lo_mean_ok(rec["t"], rec["loip"], rec["loin"], a_lo, t0, t1)
    lo_mean_ok(rec["t"], rec["loqp"], rec["loqn"], a_lo, t0, t1)
    gain, vin, vif = if_gain(rec, t0, t1, source=source, must_mix=False)
    return gain, vin, vif, bias


def emit_gain(rec, t0, t1, gain, vin, vif, bias):
    """Print a gain bench's figures from a channel record (benchio.CHANNEL) over
    [t0, t1]: the carrier at the pins, the IF, the 199/201 kHz residue (% of the
    IF), the extremes of OP, ON, OUTP and OUTN, the bias levels, then gain_db and
    idd_ua."""
    t = rec["t"]
    vout = rec["outp"] - rec["outn"]
    res = max(abs(dft(t, vout, f, t0, t1)) for f in (199e3, 201e3)) / vif
    emit("vin_mv", vin * 1e3)
    emit("vif_mv", vif * 1e3)
    emit("residue_pct", 100 * res)
    w = (t >= t0) & (t <= t1)
    for k in ("op", "on", "outp", "outn"):
        emit(f"{k}_min_v", rec[k][w].min())
        emit(f"{k}_max_v", rec[k][w].max())
    for k in ("nb", "vgm", "vlob", "vlot", "vcmref", "pg"):
        emit(f"{k}_v", bias[k])
    emit("gain_db", 20 * math.log10(gain))
    emit("idd_ua", bias["idd_ua"])


def emit(name, value, digits=6):
    """Print one figure as 'name = number'; raise on NaN or inf."""
    v = float(value)
    if not math.isfinite(v):
        raise MeasureError(f"{name}: {v} cannot be printed as a figure")
    print(f"{name} = {v:.{digits}g}")
    return v


def main(fn):
    """Run a post script's body; a MeasureError ends it with exit status 1."""
    try:
        fn()
    except MeasureError as e:
        print(f"error: {e}", file=sys.stderr)
        print(f"error: {e}")
        sys.exit(1)


def read_print(path, names):
    """Read scalars that a deck wrote with `print a b c > file` (one
    'name = value' line each); return {name: float}. Raise MeasureError on a
    missing file, a missing or repeated name, or a value that is not finite."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read: {e}") from None
    found = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        k, _, v = line.partition("=")
        k = k.strip()
        if k in found:
            raise MeasureError(f"{path}: {k} printed twice")
        try:
            found[k] = float(v.split()[0])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: {k} = {v.strip()!r} is not a number") from None
        if not math.isfinite(found[k]):
            raise MeasureError(f"{path}: {k} is {found[k]}")
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return {n: found[n] for n in names}
