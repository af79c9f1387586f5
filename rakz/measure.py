"""Measurements for the rakzdemod bench post scripts (numpy only).

Units are SI throughout: seconds, hertz, volts, V/sqrt(Hz), degrees where named.
Every function raises MeasureError (a ValueError) on a missing file, garbled
text, NaN or inf in what it uses, too short a record, a window outside the
record, or a window that is not a whole number of periods where one is
required. Nothing returns NaN or a silent default.

Records are taken as piecewise linear between samples (what ngspice's own
interpolation assumes). Window ends may overshoot the record by 1e-9 of its span
(printed-time rounding); they are then clamped to the record's ends.
"""

import math

import numpy as np

PERIOD_TOL = 1e-6   # relative tolerance on "a whole number of periods"
EDGE_TOL = 1e-9     # window ends may pass the record's ends by this share of its span
MIN_PTS = 64        # dft: largest step in the window must be <= period / MIN_PTS
R_MIN = 0.25 * 4 / math.pi  # inphase: smallest fundamental of sgn*sgn (a quarter of a square wave's)


class MeasureError(ValueError):
    """A measurement could not be made, or its input is not fit to make it."""


# ---------------------------------------------------------------- input checks

def _num(x, what):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not a number: {x!r}") from None
    if not math.isfinite(v):
        raise MeasureError(f"{what}: {v} (NaN or inf)")
    return v


def _vec(x, what, n_min=1, dtype=float):
    if dtype is float and np.iscomplexobj(x):
        raise MeasureError(f"{what}: complex where real values are needed")
    try:
        a = np.asarray(x, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not an array of numbers") from None
    if a.ndim != 1:
        raise MeasureError(f"{what}: expected a 1-D array, got shape {a.shape}")
    if a.size < n_min:
        raise MeasureError(f"{what}: {a.size} points, need at least {n_min}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{what}: NaN or inf at index {int(np.argmin(np.isfinite(a)))}")
    return a


def _record(t, *ys):
    """Check a record: time strictly increasing, >= 2 points, equal lengths, finite."""
    t = _vec(t, "t", n_min=2)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t: time does not strictly increase")
    out = []
    for i, y in enumerate(ys):
        y = _vec(y, f"record {i}", n_min=2)
        if y.size != t.size:
            raise MeasureError(f"record {i}: {y.size} points against {t.size} times")
        out.append(y)
    return (t, *out)


def _window(t, t0, t1):
    """Check that [t0, t1] lies inside the record; return it clamped to the record."""
    t0, t1 = _num(t0, "t0"), _num(t1, "t1")
    if not t0 < t1:
        raise MeasureError(f"window [{t0}, {t1}] is empty or reversed")
    tol = EDGE_TOL * (t[-1] - t[0])
    if t0 < t[0] - tol or t1 > t[-1] + tol:
        raise MeasureError(f"window [{t0}, {t1}] is not inside the record [{t[0]}, {t[-1]}]")
    return max(t0, t[0]), min(t1, t[-1])


def _periods(t0, t1, f):
    """Whole number of periods of f in [t0, t1] within PERIOD_TOL, else raise."""
    n = (t1 - t0) * f
    m = round(n)
    if m < 1 or abs(n - m) > PERIOD_TOL * n:
        raise MeasureError(f"window holds {n:.9g} periods of {f:g} Hz, not a whole number")
    return m


def _cut(t, y, t0, t1):
    """The record on [t0, t1], with values interpolated at both ends."""
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return tt, yy


def _pwl_mean(t, y, t0, t1):
    tt, yy = _cut(t, y, t0, t1)
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


# ---------------------------------------------------------------- records

def load_wrdata(path, names):
    """Read an ngspice `wrdata` file of k vectors: 2k columns (scale, value, ...).

    names: the k vector names, in the order written. One header line (written
    under `set wr_vecnames`) is accepted if its value columns name exactly these
    vectors (case-insensitive) and its scale columns agree. Complex vectors
    (3 columns) are not read: write real() and imag() as separate vectors.
    Returns {'t': scale array (s, or Hz for .ac/.noise), name: values}.
    Raises MeasureError: missing file, garbled or NaN text, a wrong column
    count, fewer than 2 rows, scale columns that disagree, a scale that does
    not strictly increase, a header that names other vectors.
    """
    names = [names] if isinstance(names, str) else list(names)
    if not names or len(set(names)) != len(names) or "t" in names:
        raise MeasureError(f"names must be distinct, non-empty and not 't': {names}")
    k2 = 2 * len(names)
    try:
        with open(path) as fh:
            lines = [ln.split() for ln in fh if ln.strip()]
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot read: {e}") from None
    if lines:
        try:
            [float(x) for x in lines[0]]
        except ValueError:
            head, lines = lines[0], lines[1:]
            if (len(head) != k2 or len({h.lower() for h in head[0::2]}) != 1
                    or [h.lower() for h in head[1::2]] != [n.lower() for n in names]):
                raise MeasureError(f"{path}: header {head} does not name {names}") from None
    rows = []
    for i, ln in enumerate(lines):
        if len(ln) != k2:
            raise MeasureError(f"{path}: row {i}: {len(ln)} columns, expected {k2}")
        try:
            rows.append([float(x) for x in ln])
        except ValueError:
            raise MeasureError(f"{path}: row {i}: garbled: {' '.join(ln)[:80]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, need at least 2")
    d = np.array(rows)
    if not np.all(np.isfinite(d)):
        raise MeasureError(f"{path}: NaN or inf in the data")
    t = d[:, 0]
    if np.any(d[:, 0::2] != t[:, None]):
        raise MeasureError(f"{path}: the scale columns disagree")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: the scale does not strictly increase")
    out = {"t": t}
    for i, n in enumerate(names):
        out[n] = d[:, 2 * i + 1]
    return out


# ---------------------------------------------------------------- averages and spectra

def mean_over(t, y, t0, t1, period):
    """Mean of y (its units) over [t0, t1] (s), integrating the piecewise-linear
    record exactly, with values interpolated at t0 and t1.

    (t1 - t0) / period (s) must be a whole number within 1e-6 relative.
    Raises MeasureError on a bad record or window, or a fractional period count.
    """
    t, y = _record(t, y)
    t0, t1 = _window(t, t0, t1)
    period = _num(period, "period")
    if period <= 0:
        raise MeasureError(f"period {period} must be > 0")
    _periods(t0, t1, 1.0 / period)
    return _pwl_mean(t, y, t0, t1)


def _pwl_ft(tt, yy, w):
    """Integral of y(t) exp(-j w t) dt for the piecewise-linear record, exactly."""
    h = np.diff(tt)
    x = -1j * w * h
    i0 = np.empty_like(x)           # integral_0^1 exp(x u) du
    i1 = np.empty_like(x)           # integral_0^1 u exp(x u) du
    small = np.abs(x) < 0.5
    xs = x[small]
    term = np.ones_like(xs)
    i0[small] = 0.0
    i1[small] = 0.0
    for m in range(18):             # series; x^18/18! < 1e-20 here
        i0[small] += term / (m + 1)
        i1[small] += term / (m + 2)
        term = term * xs / (m + 1)
    xb = x[~small]
    e = np.exp(xb)
    i0[~small] = (e - 1) / xb
    i1[~small] = (e - i0[~small]) / xb
    seg = h * np.exp(-1j * w * tt[:-1]) * (yy[:-1] * (i0 - i1) + yy[1:] * i1)
    return complex(np.sum(seg))


def dft(t, y, f, t0, t1):
    """Coherent single-bin DFT: the peak phasor a (units of y) such that
    y ~ Re(a * exp(j*2*pi*f*t)), phase referred to absolute time t (not t0).

    Method: the piecewise-linear record is integrated against exp(-j*2*pi*f*t)
    exactly (closed form per segment), a = 2/(t1-t0) * integral.
    [t0, t1] (s) must hold a whole number of periods of f (Hz) within 1e-6, and
    the largest sample step inside it must be <= 1/(64 f) (at that step the
    linear interpolation costs the fundamental under 0.1 %).
    Raises MeasureError on a bad record or window, a fractional period count,
    or too coarse a record.
    """
    t, y = _record(t, y)
    t0, t1 = _window(t, t0, t1)
    f = _num(f, "f")
    if f <= 0:
        raise MeasureError(f"f {f} must be > 0")
    _periods(t0, t1, f)
    tt, yy = _cut(t, y, t0, t1)
    step = float(np.max(np.diff(tt)))
    if step > 1.0 / (MIN_PTS * f) * (1 + 1e-9):
        raise MeasureError(f"record too coarse for {f:g} Hz: step {step:.3g} s > period/{MIN_PTS}")
    return 2.0 / (t1 - t0) * _pwl_ft(tt, yy, 2 * math.pi * f)


def _sgnsgn_ft(t, a, b, t0, t1, w):
    """Integral over [t0, t1] of sgn(a)*sgn(b)*exp(-j w t), exact for the square
    wave whose edges are the linearly interpolated zero crossings of a and b."""
    pts = [np.array([t0, t1]), t[(t > t0) & (t < t1)]]
    for x in (a, b):
        k = np.nonzero(x[:-1] * x[1:] < 0)[0]
        tc = t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k])
        pts.append(tc[(tc > t0) & (tc < t1)])
    g = np.unique(np.concatenate(pts))
    mid = 0.5 * (g[1:] + g[:-1])
    r = np.sign(np.interp(mid, t, a)) * np.sign(np.interp(mid, t, b))
    return complex(np.sum(r * (np.exp(-1j * w * g[:-1]) - np.exp(-1j * w * g[1:]))) / (1j * w))


def inphase(t, dv, loi, loq, f_ref, t0, t1):
    """Signed in-phase and quadrature parts (units of dv, peak) of dv at f_ref
    (Hz), referred to the fundamental of r = sgn(loi)*sgn(loq) (design review, R3).

    loi, loq: the LO pin differentials of the same run (V). r is built exactly
    from their interpolated zero crossings; u = R/|R| with R = its phasor at
    f_ref; X = dft(dv, f_ref); returns (Re(X*conj(u)), Im(X*conj(u))): positive
    in-phase when dv is in phase with r's fundamental. [t0, t1] must hold whole
    periods of f_ref.
    Raises MeasureError as dft does, and when |R| < R_MIN (a quarter of a full
    square wave's 4/pi): r has no fundamental at f_ref (a dead or stuck LO).
    """
    t, dv, loi, loq = _record(t, dv, loi, loq)
    x = dft(t, dv, f_ref, t0, t1)
    t0, t1 = _window(t, t0, t1)
    big_r = 2.0 / (t1 - t0) * _sgnsgn_ft(t, loi, loq, t0, t1, 2 * math.pi * float(f_ref))
    if abs(big_r) < R_MIN:
        raise MeasureError(f"sgn(loi)*sgn(loq) has no fundamental at {f_ref:g} Hz "
                           f"(|R| = {abs(big_r):.3g} < {R_MIN:.3g}): dead or stuck LO")
    p = x * (big_r / abs(big_r)).conjugate()
    return p.real, p.imag


def lo_mean_ok(t, lop, lon, a_lo, t0, t1, frac=0.01):
    """Design review, R2: the LO pin differential must carry no DC.

    Mean of lop - lon (V) over [t0, t1] (s; the caller chooses whole LO periods)
    by the trapezoid rule with interpolated ends. Returns that mean (V).
    Raises MeasureError when |mean| > frac * a_lo (a_lo: LO peak per pin, V),
    and on a bad record, window, a_lo <= 0 or frac <= 0.
    """
    t, lop, lon = _record(t, lop, lon)
    t0, t1 = _window(t, t0, t1)
    a_lo, frac = _num(a_lo, "a_lo"), _num(frac, "frac")
    if a_lo <= 0 or frac <= 0:
        raise MeasureError(f"a_lo {a_lo} and frac {frac} must be > 0")
    m = _pwl_mean(t, lop - lon, t0, t1)
    if abs(m) > frac * a_lo:
        raise MeasureError(f"LO differential mean {m:.4g} V exceeds {frac:g} x A_LO "
                           f"= {frac * a_lo:.4g} V (design review, R2)")
    return m


def crossings(t, y, level, rising, t0=None, t1=None):
    """Times (s) at which y crosses `level` upward (rising=True) or downward,
    linearly interpolated between samples, inside [t0, t1] when given (a sample
    exactly on the level counts once, as the crossing it completes).
    Raises MeasureError on a bad record or level; returns an array, which may be
    empty."""
    t, y = _record(t, y)
    level = _num(level, "level")
    d = y - level
    if rising:
        k = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        k = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    tc = t[k] - d[k] * (t[k + 1] - t[k]) / (d[k + 1] - d[k])
    lo = -np.inf if t0 is None else _num(t0, "t0")
    hi = np.inf if t1 is None else _num(t1, "t1")
    return tc[(tc >= lo) & (tc <= hi)]


# ---------------------------------------------------------------- settling, loops, compression, noise

def settling_time(t, y, final, tol, t_start=0.0):
    """Time (s) from t_start to the first instant from which |y - final| <=
    tol*|final| holds to the end of the record (edge interpolated linearly).

    Raises MeasureError when final == 0, tol <= 0, the last sample is outside
    the band (never entered or not settled), t_start is outside the record,
    or the record settles before t_start.
    """
    t, y = _record(t, y)
    final, tol, t_start = _num(final, "final"), _num(tol, "tol"), _num(t_start, "t_start")
    if final == 0 or tol <= 0:
        raise MeasureError(f"final {final} must be non-zero and tol {tol} > 0")
    if not t[0] <= t_start <= t[-1]:
        raise MeasureError(f"t_start {t_start} is outside the record [{t[0]}, {t[-1]}]")
    band = tol * abs(final)
    out = np.nonzero(np.abs(y - final) > band)[0]
    if out.size and out[-1] == y.size - 1:
        raise MeasureError(f"not settled: the last sample {y[-1]:.6g} is outside {final:.6g} +/- {band:.3g}")
    if out.size == 0:
        ts = t[0]
    else:
        k = out[-1]
        edge = final + band if y[k] > final else final - band
        ts = t[k] + (edge - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k])
    if ts < t_start:
        raise MeasureError(f"settled at {ts:.6g} s, before t_start {t_start:.6g} s")
    return float(ts - t_start)


def phase_margin(f, loop):
    """Phase margin (degrees) and its crossover (Hz) of the loop gain T.

    loop: complex T in the negative-feedback convention (closed loop = A/(1+T)),
    positive real at low frequency for a stable loop. The phase is unwrapped from
    the lowest frequency; at every downward unity crossing of |T| (interpolated
    in log f / log |T|), PM = 180 + phase(T); returns the smallest (pm_deg, f_c).
    Raises MeasureError: |T| <= 1 at the lowest frequency, Re(T) <= 0 there
    (wrong sign convention), no downward crossing, NaN, f not increasing.
    """
    f = _vec(f, "f", n_min=2)
    loop = _vec(loop, "loop", n_min=2, dtype=complex)
    if loop.size != f.size or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("f must be positive, strictly increasing and match loop")
    mag = np.abs(loop)
    if mag[0] <= 1:
        raise MeasureError(f"|T| = {mag[0]:.3g} <= 1 at the lowest frequency {f[0]:g} Hz")
    if loop[0].real <= 0:
        raise MeasureError(f"T = {loop[0]:.3g} at {f[0]:g} Hz: not positive at low frequency")
    if np.any(mag == 0):
        raise MeasureError("|T| = 0 at some frequency")
    ph = np.degrees(np.unwrap(np.angle(loop)))
    lf, lm = np.log(f), np.log(mag)
    ks = np.nonzero((mag[:-1] > 1) & (mag[1:] <= 1))[0]
    if ks.size == 0:
        raise MeasureError("|T| has no downward unity crossing in the sweep")
    best = None
    for k in ks:
        s = lm[k] / (lm[k] - lm[k + 1])
        fc = math.exp(lf[k] + s * (lf[k + 1] - lf[k]))
        pm = 180.0 + ph[k] + s * (ph[k + 1] - ph[k])
        if best is None or pm < best[0]:
            best = (float(pm), float(fc))
    return best


def p1db(amps, gains_db):
    """Input 1 dB compression point (units of amps).

    amps strictly ascending and > 0; gains_db the gain at each (dB). The
    reference is the gain at the smallest amplitude; returns the amplitude where
    the gain first falls 1 dB below it, interpolated linearly between the two
    bracketing points.
    Raises MeasureError: fewer than 3 points, unequal lengths, unsorted or
    non-positive amplitudes, NaN, or a gain that never falls 1 dB.
    """
    a = _vec(amps, "amps", n_min=3)
    g = _vec(gains_db, "gains_db", n_min=3)
    if a.size != g.size:
        raise MeasureError(f"{a.size} amplitudes against {g.size} gains")
    if a[0] <= 0 or np.any(np.diff(a) <= 0):
        raise MeasureError("amplitudes must be positive and strictly ascending")
    target = g[0] - 1.0
    below = np.nonzero(g <= target)[0]
    if below.size == 0:
        raise MeasureError(f"gain never falls 1 dB below {g[0]:.3f} dB up to {a[-1]:g}")
    k = below[0]
    return float(a[k - 1] + (target - g[k - 1]) * (a[k] - a[k - 1]) / (g[k] - g[k - 1]))


def integrate_noise(f, density, f1, f2):
    """RMS (V) of a noise density (V/sqrt(Hz), e.g. ngspice's onoise_spectrum)
    over [f1, f2] (Hz): sqrt of the integral of density^2 df.

    density^2 is taken as a power law between points (straight in log-log, as
    on a decade grid), so flat and 1/f spectra integrate exactly; the ends are
    interpolated log-log. Raises MeasureError: NaN, non-positive f or density,
    f not increasing, f1 >= f2, or [f1, f2] outside the data.
    """
    f = _vec(f, "f", n_min=2)
    d = _vec(density, "density", n_min=2)
    if d.size != f.size or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("f must be positive, strictly increasing and match density")
    if np.any(d <= 0):
        raise MeasureError("density must be > 0 everywhere (a zero means a broken run)")
    f1, f2 = _num(f1, "f1"), _num(f2, "f2")
    tol = EDGE_TOL * f[-1]
    if not f1 < f2 or f1 < f[0] * (1 - EDGE_TOL) or f2 > f[-1] + tol:
        raise MeasureError(f"[{f1:g}, {f2:g}] Hz is not inside the data [{f[0]:g}, {f[-1]:g}]")
    f1, f2 = max(f1, f[0]), min(f2, f[-1])
    lf, ls = np.log(f), 2 * np.log(d)
    g = np.concatenate(([f1], f[(f > f1) & (f < f2)], [f2]))
    lg = np.log(g)
    s = np.exp(np.interp(lg, lf, ls))          # density^2 at the grid, V^2/Hz
    L = np.diff(lg)
    b1 = np.diff(np.log(s)) / L + 1            # exponent + 1 of each power-law piece
    x = b1 * L
    gx = np.ones_like(x)                       # expm1(x)/x, 1 at x = 0 (a 1/f piece)
    nz = np.abs(x) > 1e-12
    gx[nz] = np.expm1(x[nz]) / x[nz]
    return math.sqrt(float(np.sum(s[:-1] * g[:-1] * L * gx)))


# ---------------------------------------------------------------- worst cases and guards

def _values(values, what):
    vals = list(values)
    if not vals:
        raise MeasureError(f"{what}: empty list")
    return [_num(v, f"{what}[{i}]") for i, v in enumerate(vals)]


def worst_min(values):
    """Smallest of the values (corners or states). Raises MeasureError on an
    empty list or a NaN/inf in any position."""
    return min(_values(values, "worst_min"))


def worst_max(values):
    """Largest of the values. Raises MeasureError on an empty list or a NaN/inf
    in any position."""
    return max(_values(values, "worst_max"))


def worst_abs(values):
    """Largest magnitude max(|v|) (>= 0) of the values. Raises MeasureError on an
    empty list or a NaN/inf in any position."""
    return max(abs(v) for v in _values(values, "worst_abs"))


def floor_clamp(v, floor):
    """Design review, R10: max(|v|, floor) (units of v). Raises MeasureError on
    NaN/inf in either argument or floor <= 0."""
    v, floor = _num(v, "v"), _num(floor, "floor")
    if floor <= 0:
        raise MeasureError(f"floor {floor} must be > 0")
    return max(abs(v), floor)


def rejection_db(v_gilbert, v_channel, floor):
    """Self-mixing rejection (dB): 20*log10(|v_gilbert| / max(|v_channel|, floor)).

    All three in the same units (V, input-referred). Raises MeasureError on
    NaN/inf, floor <= 0, v_channel == 0 (a missing number, not a measurement),
    or |v_gilbert| <= floor (the Gilbert's own offset must stand above the floor).
    """
    vg, vc, floor = _num(v_gilbert, "v_gilbert"), _num(v_channel, "v_channel"), _num(floor, "floor")
    if vc == 0:
        raise MeasureError("v_channel is exactly 0: a missing result")
    if abs(vg) <= floor:
        raise MeasureError(f"|v_gilbert| {abs(vg):.3g} does not stand above the floor {floor:.3g}")
    return 20 * math.log10(abs(vg) / floor_clamp(vc, floor))


def injection_ok(measured, expected, factor=2.0):
    """Design review, R10: each run proves its injection. Returns |measured| /
    expected. Raises MeasureError unless expected/factor <= |measured| <=
    expected*factor, and on NaN/inf, measured == 0, expected <= 0, factor <= 1."""
    m, e, k = _num(measured, "measured"), _num(expected, "expected"), _num(factor, "factor")
    if m == 0 or e <= 0 or k <= 1:
        raise MeasureError(f"measured {m} must be non-zero, expected {e} > 0, factor {k} > 1")
    if not e / k <= abs(m) <= e * k:
        raise MeasureError(f"injection {abs(m):.4g} not within a factor {k:g} of {e:.4g} (design review, R10)")
    return abs(m) / e


def alive(name, value, lo, hi):
    """Bias-alive check: returns value if lo <= value <= hi (its units).
    Raises MeasureError naming the level when value is NaN/inf or outside."""
    lo, hi = _num(lo, f"{name} lo"), _num(hi, f"{name} hi")
    if lo > hi:
        raise MeasureError(f"{name}: bounds [{lo}, {hi}] reversed")
    v = _num(value, name)
    if not lo <= v <= hi:
        raise MeasureError(f"{name} = {v:.6g} is outside [{lo:.6g}, {hi:.6g}]: bias not alive")
    return v
