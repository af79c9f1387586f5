"""Edge measurements of switched waveforms (numpy only): transition times between
two levels, the level at which two complementary lines cross, delays from one
waveform's edges to another's, a harmonic's ratio to the fundamental over whole
periods, and how far a level moves after an edge.

Units are SI (seconds, volts, hertz; dBc where named). Records are piecewise
linear between samples, as in rakz.measure. Every function takes plain arrays and
numbers and raises rakz.measure.MeasureError on a missing, NaN, garbled or too
short input, an empty or reversed window, levels in the wrong order, or an edge
that is not there; nothing returns NaN or a silent default.
"""

import math

import numpy as np

from rakz.measure import MeasureError, _num, _record, _window, crossings, dft


def value_at(t, y, tq):
    """y (its units) at time tq (s), linear between samples; tq must lie inside
    the record."""
    t, y = _record(t, y)
    tq = _num(tq, "tq")
    if not t[0] <= tq <= t[-1]:
        raise MeasureError(f"time {tq:.9g} s is outside the record [{t[0]:.9g}, {t[-1]:.9g}]")
    return float(np.interp(tq, t, y))


def _limits(t, t0, t1):
    lo = t[0] if t0 is None else t0
    hi = t[-1] if t1 is None else t1
    return _window(t, lo, hi)


def edge_times(t, y, lo, hi, t0=None, t1=None, frac=0.1):
    """Transition times (s) of y between its low level lo and high level hi, from
    frac to 1 - frac of the step (10-90 % by default).

    A rise runs from the last upward crossing of lo + frac*(hi - lo) to the upward
    crossing of lo + (1 - frac)*(hi - lo) that follows it with no other crossing
    of either level between; a fall the same downward. Only transitions that lie
    wholly inside [t0, t1] (the whole record by default) count.
    Returns (rises, falls): two arrays of durations, in time order.
    Raises MeasureError on a bad record or window, lo >= hi, frac outside (0, 0.5),
    or no complete rise or no complete fall inside the window (a line that does
    not switch).
    """
    t, y = _record(t, y)
    lo, hi, frac = _num(lo, "lo"), _num(hi, "hi"), _num(frac, "frac")
    if not lo < hi:
        raise MeasureError(f"levels lo {lo} and hi {hi} must have lo < hi")
    if not 0 < frac < 0.5:
        raise MeasureError(f"frac {frac} must lie in (0, 0.5)")
    t0, t1 = _limits(t, t0, t1)
    a = lo + frac * (hi - lo)
    b = lo + (1 - frac) * (hi - lo)
    ev = [(x, "a+") for x in crossings(t, y, a, True)] + [(x, "a-") for x in crossings(t, y, a, False)]
    ev += [(x, "b+") for x in crossings(t, y, b, True)] + [(x, "b-") for x in crossings(t, y, b, False)]
    ev.sort()
    rises, falls = [], []
    for (ta, ka), (tb, kb) in zip(ev[:-1], ev[1:]):
        if ta < t0 or tb > t1:
            continue
        if ka == "a+" and kb == "b+":
            rises.append(tb - ta)
        elif ka == "b-" and kb == "a-":
            falls.append(tb - ta)
    if not rises or not falls:
        raise MeasureError(f"{len(rises)} complete rises and {len(falls)} falls between "
                           f"{lo:.6g} and {hi:.6g} in [{t0:.6g}, {t1:.6g}] s: the line does not switch")
    return np.array(rises), np.array(falls)


def cross_levels(t, a, b, t0=None, t1=None):
    """Where the complementary lines a and b cross (a - b changes sign) inside
    [t0, t1]: returns (times, levels, signs), the level being a (= b) at the
    crossing, linear between samples, and the sign +1 where a goes above b, -1
    where it goes below.
    Raises MeasureError on a bad record or window, or when the lines do not cross
    both ways inside the window."""
    t, a, b = _record(t, a, b)
    t0, t1 = _limits(t, t0, t1)
    d = a - b
    up = crossings(t, d, 0.0, True, t0, t1)
    dn = crossings(t, d, 0.0, False, t0, t1)
    if up.size == 0 or dn.size == 0:
        raise MeasureError(f"the lines cross {up.size} times upward and {dn.size} times downward "
                           f"in [{t0:.6g}, {t1:.6g}] s: they do not switch against each other")
    times = np.concatenate((up, dn))
    signs = np.concatenate((np.ones(up.size), -np.ones(dn.size)))
    order = np.argsort(times)
    times, signs = times[order], signs[order]
    levels = np.interp(times, t, a)
    return times, levels, signs


def delays(t, x, x_level, y, y_level, t0=None, t1=None, inverted=False):
    """Delays (s) from the edges of x (crossing x_level) to the edges of y
    (crossing y_level) that they cause.

    For every crossing of x inside [t0, t1] the first crossing of y after it, in
    the same direction (the opposite one with inverted=True), must come before
    x's next crossing (or the window's end). Returns (to_y_rise, to_y_fall): the
    delays to y's rising and falling crossings.
    Raises MeasureError on a bad record or window, an x with no rising or no
    falling crossing in the window, or an x edge that y does not follow.
    """
    t, x, y = _record(t, x, y)
    t0, t1 = _limits(t, t0, t1)
    xr = crossings(t, x, x_level, True, t0, t1)
    xf = crossings(t, x, x_level, False, t0, t1)
    if xr.size == 0 or xf.size == 0:
        raise MeasureError(f"x crosses {x_level:.6g} {xr.size} times upward and {xf.size} times "
                           f"downward in [{t0:.6g}, {t1:.6g}] s: no edges to measure from")
    yr = crossings(t, y, y_level, True, t0, t1)
    yf = crossings(t, y, y_level, False, t0, t1)
    xe = np.sort(np.concatenate((xr, xf)))
    out = {True: [], False: []}
    for k, tx in enumerate(xe):
        x_rises = bool(np.any(xr == tx))
        y_rises = x_rises != bool(inverted)
        nxt = xe[k + 1] if k + 1 < xe.size else t1
        cand = (yr if y_rises else yf)
        cand = cand[(cand > tx) & (cand <= nxt)]
        if cand.size == 0:
            raise MeasureError(f"the x edge at {tx:.9g} s is not followed by a "
                               f"{'rising' if y_rises else 'falling'} crossing of y "
                               f"at {y_level:.6g} before {nxt:.9g} s")
        out[y_rises].append(cand[0] - tx)
    return np.array(out[True]), np.array(out[False])


def harmonic_dbc(t, y, f, n, t0, t1):
    """Ratio (dBc) of y's n-th harmonic (n*f) to its fundamental at f (Hz), from
    coherent single-bin DFTs (rakz.measure.dft) over [t0, t1], which must hold a
    whole number of periods of f.
    Raises MeasureError as dft does, for n not an integer >= 2, or a fundamental
    under 1e-9 of the record's peak-to-peak (no signal at f)."""
    t, y = _record(t, y)
    n = _num(n, "n")
    if n != int(n) or n < 2:
        raise MeasureError(f"harmonic number {n} must be an integer >= 2")
    a1 = abs(dft(t, y, f, t0, t1))
    an = abs(dft(t, y, n * float(f), t0, t1))
    span = float(np.ptp(y))
    if not a1 > 1e-9 * max(span, 1e-300):
        raise MeasureError(f"fundamental {a1:.3g} at {f:g} Hz: no signal to refer to")
    if an == 0:
        raise MeasureError(f"harmonic {int(n)} is exactly 0: a record with no content at {n * f:g} Hz")
    return 20 * math.log10(an / a1)


def _edge_args(t, y, t_edges, name, span, before):
    """The checked record, edge times and the two positive spans (s) of level_moves
    and level_dips."""
    t, y = _record(t, y)
    span, before = _num(span, name), _num(before, "before")
    if span <= 0 or before <= 0:
        raise MeasureError(f"{name} {span} and before {before} must be > 0")
    te = np.atleast_1d(np.asarray(t_edges, dtype=float))
    if te.size == 0 or not np.all(np.isfinite(te)):
        raise MeasureError("no edge times, or a NaN among them")
    return t, y, te, span, before


def level_moves(t, y, t_edges, after, before):
    """How far a level y has moved `after` (s) past each edge time, against its
    value `before` (s) ahead of the edge: y(te + after) - y(te - before), one
    value a edge. Raises MeasureError on a bad record, no edges, after or before
    <= 0, or an edge whose span is not inside the record."""
    t, y, te, after, before = _edge_args(t, y, t_edges, "after", after, before)
    return np.array([value_at(t, y, x + after) - value_at(t, y, x - before) for x in te])


def level_dips(t, y, t_edges, span, before):
    """The largest excursion of a level y over [te, te + span] after each edge
    time te, against y(te - before): the signed deviation of largest magnitude,
    one value a edge. Raises MeasureError as level_moves does."""
    t, y, te, span, before = _edge_args(t, y, t_edges, "span", span, before)
    out = []
    for x in te:
        ref = value_at(t, y, x - before)
        value_at(t, y, x + span)
        inner = (t > x) & (t < x + span)
        seg = np.concatenate(([value_at(t, y, x)], y[inner], [value_at(t, y, x + span)])) - ref
        out.append(float(seg[np.argmax(np.abs(seg))]))
    return np.array(out)
