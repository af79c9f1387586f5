"""The Verilog-A model's parameters from block runs, and the gain they compose
(design review R5). The model bench (benches/model.py) runs the blocks; this
module holds the arithmetic, so that it can be tested with known answers.

  G = (2/pi) * eta_sw * GM * REFF * ABUF

GM, REFF and ABUF come from the channel held in a switch state; eta_sw from the
quad switching with the bench's sine LO. The model carries eta_sw as the steering
width VW of its two tanh layers: width_for_eta finds the VW whose commutation,
with the LO amplitudes measured at the pins, has that efficiency.
"""

import math

import numpy as np

from rakz.measure import MeasureError

TWO_OVER_PI = 2.0 / math.pi
N_THETA = 4096          # points over one LO period for the commutation's Fourier integral


def _finite(x, what):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is {x!r}, not a number") from None
    if not math.isfinite(v):
        raise MeasureError(f"{what} is {v}")
    return v


def _positive(x, what):
    v = _finite(x, what)
    if v <= 0:
        raise MeasureError(f"{what} = {v:g} must be > 0")
    return v


def composed_gain(gm, reff, eta, abuf):
    """Conversion gain (V/V) of the carrier to the IF: (2/pi)*eta*GM*REFF*ABUF.
    gm in S, reff in ohm (differential), eta and abuf as ratios."""
    gm = _positive(gm, "GM")
    reff = _positive(reff, "REFF")
    eta = _positive(eta, "eta_sw")
    abuf = _positive(abuf, "ABUF")
    if eta > 1:
        raise MeasureError(f"eta_sw = {eta:g} is above 1: no switch beats a square wave")
    return TWO_OVER_PI * eta * gm * reff * abuf


def commutation_eta(vw, a_i, a_q, n=N_THETA):
    """Switching efficiency of s = tanh(a_i sin(th)/vw) * tanh(a_q cos(th)/vw):
    its component at twice the LO (in phase with sin(2 th)) over that of
    sgn(sin)*sgn(cos), 4/pi. a_i, a_q: the LO pairs' differential amplitudes (V
    peak); vw: the steering width (V)."""
    vw = _positive(vw, "VW")
    a_i = _positive(a_i, "LOI amplitude")
    a_q = _positive(a_q, "LOQ amplitude")
    th = (np.arange(n) + 0.5) * (2 * math.pi / n)
    s = np.tanh(a_i * np.sin(th) / vw) * np.tanh(a_q * np.cos(th) / vw)
    b2 = 2.0 * float(np.mean(s * np.sin(2 * th)))
    return b2 / (4.0 / math.pi)


def width_for_eta(eta, a_i, a_q, iters=200):
    """The steering width VW (V) at which commutation_eta(VW, a_i, a_q) = eta.
    The efficiency falls as VW widens; bisection in log(VW) over 1e-5 to 100 times
    the larger amplitude, a fixed count of halvings. Raises MeasureError when eta
    is not inside what a tanh commutation can reach there."""
    eta = _positive(eta, "eta_sw")
    a_i = _positive(a_i, "LOI amplitude")
    a_q = _positive(a_q, "LOQ amplitude")
    a = max(a_i, a_q)
    lo, hi = math.log(1e-5 * a), math.log(100.0 * a)
    e_lo, e_hi = commutation_eta(math.exp(lo), a_i, a_q), commutation_eta(math.exp(hi), a_i, a_q)
    if not e_hi < eta < e_lo:
        raise MeasureError(f"eta_sw = {eta:.4g} is outside {e_hi:.4g} .. {e_lo:.4g}, what a tanh "
                           f"commutation reaches with {a_i:.3g} / {a_q:.3g} V of LO")
    for _ in range(iters):
        mid = 0.5 * (lo + hi)
        if commutation_eta(math.exp(mid), a_i, a_q) > eta:
            lo = mid
        else:
            hi = mid
    return math.exp(0.5 * (lo + hi))


def _golden_min(err, lo, hi, iters):
    """The x in [lo, hi] that minimises err(x) (unimodal), by golden-section
    search: a fixed count of steps."""
    g = (math.sqrt(5) - 1) / 2
    a, b = lo, hi
    c, d = b - g * (b - a), a + g * (b - a)
    for _ in range(iters):
        if err(c) < err(d):
            b, d = d, c
            c = b - g * (b - a)
        else:
            a, c = c, d
            d = a + g * (b - a)
    return 0.5 * (a + b)


def small_signal_slope(x, y, span):
    """Slope dy/dx at x = 0 from a straight-line fit over |x| <= span (at least
    3 points). Raises MeasureError on too few points or a garbled sweep."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.shape != y.shape or x.ndim != 1 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("sweep: x and y must be finite vectors of one length")
    w = np.abs(x) <= span * (1 + 1e-9)
    if np.count_nonzero(w) < 3 or x[w].min() >= 0 or x[w].max() <= 0:
        raise MeasureError(f"sweep: fewer than 3 points, or not both signs, within +/-{span:g}")
    return float(np.polyfit(x[w], y[w], 1)[0])


def fit_compression(vd, i, gm, span, iters=200):
    """Compression width VL (V) of i = gm*VL*tanh(vd/VL), least squares over
    |vd| <= span, by golden-section search in log(VL) over span/20 to 1000*span
    (a fixed count of steps). gm is the small-signal slope (signed: the fit uses
    i/gm). Raises MeasureError when the sweep shows no compression (the best VL
    at the wide end) or is garbled."""
    gm = _finite(gm, "GM")
    if gm == 0:
        raise MeasureError("GM is 0: the transconductor carries no signal")
    vd = np.asarray(vd, float)
    y = np.asarray(i, float) / gm
    if vd.shape != y.shape or vd.ndim != 1 or not np.all(np.isfinite(vd)) or not np.all(np.isfinite(y)):
        raise MeasureError("compression sweep: vd and i must be finite vectors of one length")
    w = np.abs(vd) <= span * (1 + 1e-9)
    if np.count_nonzero(w) < 5:
        raise MeasureError(f"compression sweep: fewer than 5 points within +/-{span:g} V")
    vd, y = vd[w], y[w]

    def err(lv):
        vl = math.exp(lv)
        return float(np.sum((vl * np.tanh(vd / vl) - y) ** 2))

    vl = math.exp(_golden_min(err, math.log(span / 20), math.log(1000 * span), iters))
    if vl > 500 * span:
        raise MeasureError(f"compression sweep to +/-{span:g} V shows no compression (VL {vl:.3g} V)")
    return vl


LIMIT_SHARPNESS = tuple(float(x) for x in np.round(np.geomspace(1.5, 12.0, 22), 3))


def limiter(x, vol, pl):
    """The outputs' swing limit: x / (1 + |x/VOL|^PL)^(1/PL), linear for small x
    and flat at +/-VOL, the sharper the larger PL (model/rakzdemod.va)."""
    x = np.asarray(x, float)
    return x / (1.0 + np.abs(x / vol) ** pl) ** (1.0 / pl)


def fit_output_limit(i_sc, v_out, reff, abuf, iters=200):
    """Output-side compression (VOL in V at the core's outputs, sharpness PL) of
    v_out = abuf * limiter(reff * i_sc, VOL, PL): the held core's open-output
    sweep v_out (the followers' differential output) against the short-circuit
    current i_sc at the same inputs (signed alike). Least squares: for each PL
    of LIMIT_SHARPNESS, golden-section search in log(VOL) over a twentieth to a
    thousand times the largest linear swing reff*|i_sc| (a fixed count of
    steps); the best pair. Raises MeasureError when the sweep shows no
    compression or is garbled."""
    reff = _positive(reff, "REFF")
    abuf = _positive(abuf, "ABUF")
    i_sc = np.asarray(i_sc, float)
    v = np.asarray(v_out, float)
    if i_sc.shape != v.shape or i_sc.ndim != 1 or len(v) < 5 \
            or not np.all(np.isfinite(i_sc)) or not np.all(np.isfinite(v)):
        raise MeasureError("output sweep: i_sc and v_out must be finite vectors of one length (5 or more)")
    x = reff * i_sc
    span = float(np.max(np.abs(x)))
    if span <= 0:
        raise MeasureError("output sweep: no current")
    best = None
    for pl in LIMIT_SHARPNESS:
        def err(lv):
            return float(np.sum((abuf * limiter(x, math.exp(lv), pl) - v) ** 2))
        lv = _golden_min(err, math.log(span / 20), math.log(1000 * span), iters)
        e = err(lv)
        if best is None or e < best[0]:
            best = (e, math.exp(lv), pl)
    _, vol, pl = best
    if vol > 500 * span:
        raise MeasureError(f"output sweep to {span:.3g} V of linear swing shows no compression (VOL {vol:.3g} V)")
    return vol, pl


def rc_of_admittance(f, y, f_r, f_c):
    """R (ohm) = 1/Re(y) at the frequency nearest f_r, and C (F) = Im(y)/(2 pi f)
    at the frequency nearest f_c, of an admittance y(f) (complex, siemens)."""
    f = np.asarray(f, float)
    y = np.asarray(y, complex)
    if f.shape != y.shape or f.ndim != 1 or len(f) < 2 or not np.all(np.isfinite(y)):
        raise MeasureError("admittance: f and y must be finite vectors of one length")
    kr = int(np.argmin(np.abs(np.log(f / f_r))))
    kc = int(np.argmin(np.abs(np.log(f / f_c))))
    if abs(f[kr] / f_r - 1) > 0.3 or abs(f[kc] / f_c - 1) > 0.3:
        raise MeasureError(f"admittance: no point near {f_r:g} Hz or {f_c:g} Hz")
    g = y[kr].real
    if g <= 0:
        raise MeasureError(f"admittance: Re(y) = {g:.3g} S at {f[kr]:g} Hz is not a resistance")
    c = y[kc].imag / (2 * math.pi * f[kc])
    if c < 0:
        raise MeasureError(f"admittance: Im(y) at {f[kc]:g} Hz is inductive")
    return 1.0 / g, c


def resistance_at(f, z, f_r):
    """Re(z) (ohm) at the frequency nearest f_r of an impedance z(f) (complex)."""
    f = np.asarray(f, float)
    z = np.asarray(z, complex)
    if f.shape != z.shape or f.ndim != 1 or len(f) < 2 or not np.all(np.isfinite(z)):
        raise MeasureError("impedance: f and z must be finite vectors of one length")
    k = int(np.argmin(np.abs(np.log(f / f_r))))
    if abs(f[k] / f_r - 1) > 0.3:
        raise MeasureError(f"impedance: no point near {f_r:g} Hz")
    if z[k].real <= 0:
        raise MeasureError(f"impedance: Re(z) = {z[k].real:.3g} ohm at {f[k]:g} Hz is not a resistance")
    return float(z[k].real)


# The model's parameters, in the order of model/rakzdemod.va, each with its unit.
PARAMS = [("GM", "S"), ("VL", "V"), ("VW", "V"), ("REFF", "ohm"), ("CEFF", "F"), ("VOL", "V"), ("PL", ""),
          ("ABUF", "V/V"), ("VOCM", "V"), ("ROUT", "ohm"), ("VOS", "V"), ("RPIN", "ohm"),
          ("CPIN", "F"), ("VINCM", "V"), ("VLOBCM", "V"), ("VLOTCM", "V"), ("IDD", "A")]


def card(params, name="rkzm"):
    """The ngspice .model card of rakzdemod_va with every parameter; raises
    MeasureError when one is missing or not finite."""
    missing = [k for k, _ in PARAMS if k not in params]
    if missing:
        raise MeasureError(f"model card: no value for {', '.join(missing)}")
    lines = [f".model {name} rakzdemod_va"]
    for k, _ in PARAMS:
        lines.append(f"+ {k.lower()}={_finite(params[k], k):.8g}")
    return "\n".join(lines) + "\n"


def gain_err_db(model_gain, chan_gain):
    """The model's conversion gain less the transistors', dB."""
    return 20 * math.log10(_positive(model_gain, "model gain") / _positive(chan_gain, "channel gain"))


def eta_of_run(v_if, i_in, reff, ceff, f_if):
    """Switching efficiency from the quad's run into its load: the IF voltage
    |v_if| (V peak) over (2/pi) * i_in * |REFF || CEFF| at f_if, with i_in the
    differential carrier current (A peak, GM's definition)."""
    v_if = _positive(v_if, "IF voltage")
    i_in = _positive(i_in, "carrier current")
    reff = _positive(reff, "REFF")
    ceff = _finite(ceff, "CEFF")
    z = abs(1.0 / (1.0 / reff + 2j * math.pi * _positive(f_if, "IF") * ceff))
    return v_if / (TWO_OVER_PI * i_in * z)
