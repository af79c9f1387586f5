"""Known-answer tests of rakz.measure.

Every signal is built here with its answer in closed form; tolerances are tight
enough to catch a factor of 2, a swapped sign or a swapped edge. Each worst-of
pick is fed unequal values in both orders, and bad input must raise.
"""

import math

import numpy as np
import pytest

from rakz import measure as m

from rakz.measure import (
    MeasureError, alive, dft, floor_clamp, injection_ok, inphase, integrate_noise,
    lo_mean_ok, load_wrdata, mean_over, p1db, phase_margin, rejection_db,
    settling_time, worst_abs, worst_max, worst_min,
)

TWO_PI = 2 * math.pi


def grid(t_end, h_max, seed=1):
    """Non-uniform time grid from 0 to t_end, steps drawn in [0.3, 1] * h_max."""
    rng = np.random.default_rng(seed)
    n = int(2 * t_end / (0.3 * h_max)) + 10
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3, 1.0, n) * h_max)))
    t = t[t < t_end - 0.3 * h_max]
    return np.concatenate((t, [t_end]))


def write_wrdata(path, t, cols, header=None):
    """Text in ngspice's wrdata layout: (time, value) pairs, ' %.8e' fields."""
    lines = []
    if header is not None:
        lines.append(" " + "".join(f"{h:<16s}" for h in header))
    for i, ti in enumerate(t):
        lines.append("".join(f" {ti: .8e} {c[i]: .8e}" for c in cols) + " ")
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------ load_wrdata

# The first rows of a file that ngspice on this machine wrote with `set wr_vecnames`
# and `wrdata named.txt v(a) v(b) i(v1)` (V1 a 0 SIN(0 1 1k), R1 a b 1k, C1 b 0 1u).
NGSPICE_NAMED = """\
 time            v(a)            time            v(b)            time            i(v1)          
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 
 1.00000000e-07  6.28318489e-04  1.00000000e-07  6.28255664e-08  1.00000000e-07 -6.28255664e-07 
 1.08400562e-07  6.81100767e-04  1.08400562e-07  6.85466199e-08  1.08400562e-07 -6.85466199e-07 
"""


def test_wrdata_ngspice_header(tmp_path):
    p = tmp_path / "named.txt"
    p.write_text(NGSPICE_NAMED)
    d = load_wrdata(p, ["v(a)", "v(b)", "i(v1)"])
    assert d["t"].tolist() == [0.0, 1e-7, 1.08400562e-07]
    assert d["v(a)"][1] == 6.28318489e-04
    assert d["v(b)"][2] == 6.85466199e-08
    assert d["i(v1)"][2] == -6.85466199e-07
    assert load_wrdata(p, ["V(A)", "V(B)", "I(V1)"])["V(A)"][1] == 6.28318489e-04


def test_wrdata_header_must_name_the_vectors(tmp_path):
    p = tmp_path / "named.txt"
    p.write_text(NGSPICE_NAMED)
    with pytest.raises(MeasureError):
        load_wrdata(p, ["v(b)", "v(a)", "i(v1)"])     # swapped order
    with pytest.raises(MeasureError):
        load_wrdata(p, ["v(a)", "v(b)"])              # column count 6 != 4


def test_wrdata_roundtrip_no_header(tmp_path):
    t = grid(1e-4, 1e-7)
    a, b = np.sin(TWO_PI * 1e4 * t), -2.5e-3 * t / t[-1]
    p = tmp_path / "plain.txt"
    write_wrdata(p, t, [a, b])
    d = load_wrdata(p, ["a", "b"])
    assert np.allclose(d["t"], t, rtol=1e-8, atol=0)
    assert np.allclose(d["a"], a, rtol=1e-8, atol=1e-16)
    assert np.allclose(d["b"], b, rtol=1e-8, atol=1e-20)


@pytest.mark.parametrize("text, why", [
    (" 0.0 1.0 0.0\n 1.0 2.0 1.0\n", "three columns (a complex vector) for one name"),
    (" 0.0 1.0\n 1.0 2.x0\n", "garbled number"),
    (" 0.0 1.0\n 1.0 nan\n", "NaN value"),
    (" 0.0 1.0\n inf 2.0\n", "inf time"),
    (" 0.0 1.0\n", "one row"),
    ("", "empty file"),
    (" time v(a)\n", "header only"),
    (" 0.0 1.0\n 1.0 2.0\n 1.0 3.0\n", "time not strictly increasing"),
    (" 0.0 1.0\n 2.0 2.0\n 1.0 3.0\n", "time going back"),
    (" 0.0 1.0\n 1.0 2.0 3.0\n", "ragged row"),
    (" time v(x)\n 0.0 1.0\n 1.0 2.0\n", "header names another vector"),
    (" 0.0 1.0\n time v(a)\n 1.0 2.0\n", "header in the middle"),
])
def test_wrdata_bad_one_vector(tmp_path, text, why):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(MeasureError):
        load_wrdata(p, ["v(a)"])


def test_wrdata_time_columns_disagree(tmp_path):
    p = tmp_path / "bad.txt"
    p.write_text(" 0.0 1.0 0.0 5.0\n 1.0 2.0 1.5 6.0\n")
    with pytest.raises(MeasureError):
        load_wrdata(p, ["a", "b"])


def test_wrdata_missing_and_binary(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "nothing_here.txt", ["a"])
    p = tmp_path / "bin.txt"
    p.write_bytes(b"\x00\xff\xfe\x81 1.0\n")
    with pytest.raises(MeasureError):
        load_wrdata(p, ["a"])


def test_wrdata_bad_names(tmp_path):
    p = tmp_path / "ok.txt"
    p.write_text(" 0.0 1.0 0.0 2.0\n 1.0 2.0 1.0 3.0\n")
    for names in ([], ["a", "a"], ["t", "b"]):
        with pytest.raises(MeasureError):
            load_wrdata(p, names)


# ------------------------------------------------------------------ mean_over

def test_mean_over_ramp_off_grid_ends():
    t = grid(1e-3, 1e-6, seed=2)
    y = 3.0 * t + 0.25                  # piecewise linear: the mean is exact
    t0, t1 = 0.1234e-3, 0.8234e-3       # 7 periods of 100 us, ends off the grid
    assert mean_over(t, y, t0, t1, 1e-4) == pytest.approx(3.0 * (t0 + t1) / 2 + 0.25, rel=1e-12)


def test_mean_over_sine_on_dc():
    t = grid(1e-3, 1e-7, seed=3)
    y = -0.7 + 0.2 * np.sin(TWO_PI * 5e4 * t + 0.3)
    m = mean_over(t, y, 1e-4, 9e-4, 2e-5)          # 40 LO periods
    assert m == pytest.approx(-0.7, abs=2e-6)


def test_mean_over_raises():
    t = grid(1e-3, 1e-6)
    y = np.ones_like(t)
    with pytest.raises(MeasureError):
        mean_over(t, y, 0, 1.5e-4, 1e-4)           # 1.5 periods
    with pytest.raises(MeasureError):
        mean_over(t, y, 5e-4, 1.5e-3, 1e-4)        # past the end
    with pytest.raises(MeasureError):
        mean_over(t, y, -1e-4, 5e-4, 1e-4)         # before the start
    with pytest.raises(MeasureError):
        mean_over(t, y, 5e-4, 4e-4, 1e-4)          # reversed
    with pytest.raises(MeasureError):
        mean_over(t, y, 0, 5e-4, 0)                # zero period
    y[7] = np.nan
    with pytest.raises(MeasureError):
        mean_over(t, y, 0, 5e-4, 1e-4)
    with pytest.raises(MeasureError):
        mean_over([0.0], [1.0], 0, 1e-4, 1e-4)     # one point
    with pytest.raises(MeasureError):
        mean_over(t[::-1], y, 0, 5e-4, 1e-4)       # time decreasing
    with pytest.raises(MeasureError):
        mean_over(t, y[:-1], 0, 5e-4, 1e-4)        # lengths differ


# ------------------------------------------------------------------ dft

F = 101e3
T = 1 / F


def test_dft_cosine_3mv_101khz_nonuniform():
    t = grid(40 * T, T / 128, seed=4)
    y = 3e-3 * np.cos(TWO_PI * F * t)
    a = dft(t, y, F, 3.3e-6, 3.3e-6 + 30 * T)
    assert abs(a) == pytest.approx(3e-3, rel=1e-3)
    assert math.degrees(np.angle(a)) == pytest.approx(0.0, abs=0.1)


def test_dft_sine_is_minus_90_degrees_from_cosine():
    t = grid(40 * T, T / 128, seed=5)
    ac = dft(t, 3e-3 * np.cos(TWO_PI * F * t), F, 5 * T, 35 * T)
    as_ = dft(t, 3e-3 * np.sin(TWO_PI * F * t), F, 5 * T, 35 * T)
    # sin(wt) = Re(-j e^{jwt}): its phasor lags the cosine's by 90 degrees
    assert math.degrees(np.angle(as_ / ac)) == pytest.approx(-90.0, abs=0.1)
    assert abs(as_) == pytest.approx(3e-3, rel=1e-3)


def test_dft_phase_refers_to_absolute_time_and_rejects_dc_harmonics():
    t = grid(40 * T, T / 100, seed=6)
    phi = math.radians(37.0)
    y = 0.5 + 3e-3 * np.cos(TWO_PI * F * t + phi) + 1e-3 * np.cos(2 * TWO_PI * F * t)
    for t0 in (0.0, 0.37 * T, 7.91 * T):
        a = dft(t, y, F, t0, t0 + 25 * T)
        assert abs(a) == pytest.approx(3e-3, rel=1e-3)
        assert math.degrees(np.angle(a)) == pytest.approx(37.0, abs=0.1)


def test_dft_raises():
    t = grid(40 * T, T / 100)
    y = np.cos(TWO_PI * F * t)
    with pytest.raises(MeasureError):
        dft(t, y, F, 0, 10.5 * T)                  # fractional periods
    with pytest.raises(MeasureError):
        dft(t, y, F, 20 * T, 50 * T)               # window past the record
    with pytest.raises(MeasureError):
        dft(t, y, -F, 0, 10 * T)                   # negative frequency
    tc = np.linspace(0, 40 * T, 40 * 20 + 1)       # 20 points a period: too coarse
    with pytest.raises(MeasureError):
        dft(tc, np.cos(TWO_PI * F * tc), F, 0, 10 * T)
    y[-3] = np.inf
    with pytest.raises(MeasureError):
        dft(t, y, F, 0, 10 * T)
    with pytest.raises(MeasureError):
        dft(t, y.astype(complex), F, 0, 10 * T)


# ------------------------------------------------------------------ inphase (design review, R3)

F_LO, F_REF, A_LO = 50e3, 100e3, 0.2
T_LO = 1 / F_LO


def lo_pair(t):
    """LO pin differentials as the board makes them: LOIP - LOIN = 2 A sin,
    LOQP - LOQN = 2 A sin(w (t - 3T/4)) = 2 A cos once started at TD = 3T/4."""
    w = TWO_PI * F_LO
    td = 0.75 * T_LO
    loi = 2 * A_LO * np.sin(w * t)
    loq = np.where(t >= td, 2 * A_LO * np.sin(w * (t - td)), 0.0)
    return loi, loq


def carrier(t, amp, deg):
    """amp * sin(2 pi 100k t + deg): in phase with sgn(sin)*sgn(cos) at deg = 0."""
    return amp * np.sin(TWO_PI * F_REF * t + math.radians(deg))


W0, W1 = 2 * T_LO, 2 * T_LO + 10 / F_REF          # after the LOQ start, 10 carrier periods


@pytest.mark.parametrize("amp", [1e-3, -1e-3])
@pytest.mark.parametrize("deg", [0.0, 50.0, -50.0])
def test_inphase_known_carrier(amp, deg):
    t = grid(12 * T_LO, 1 / F_REF / 128, seed=7)
    loi, loq = lo_pair(t)
    i, q = inphase(t, carrier(t, amp, deg), loi, loq, F_REF, W0, W1)
    assert i == pytest.approx(amp * math.cos(math.radians(deg)), abs=1e-3 * abs(amp))
    assert q == pytest.approx(amp * math.sin(math.radians(deg)), abs=1e-3 * abs(amp))


@pytest.mark.parametrize("step", [0.5e-3, -0.5e-3])
@pytest.mark.parametrize("deg", [0.0, 50.0, -50.0])
def test_inphase_of_a_carrier_step(step, deg):
    # a 2 mV in-phase carrier, then a step of `step` at `deg` (the demod bench's R_e step)
    t = grid(14 * T_LO, 1 / F_REF / 128, seed=8)
    loi, loq = lo_pair(t)
    t_step = 7 * T_LO                               # the first window ends here
    dv = carrier(t, 2e-3, 0.0) + np.where(t >= t_step, carrier(t, step, deg), 0.0)
    i0, q0 = inphase(t, dv, loi, loq, F_REF, W0, W1)
    i1, q1 = inphase(t, dv, loi, loq, F_REF, t_step + W0, t_step + W1)
    assert i1 - i0 == pytest.approx(step * math.cos(math.radians(deg)), abs=1e-3 * abs(step))
    assert q1 - q0 == pytest.approx(step * math.sin(math.radians(deg)), abs=1e-3 * abs(step))


def test_inphase_sign_follows_the_lo():
    t = grid(12 * T_LO, 1 / F_REF / 128, seed=9)
    loi, loq = lo_pair(t)
    dv = carrier(t, 1e-3, 0.0)
    i, _ = inphase(t, dv, loi, -loq, F_REF, W0, W1)       # LOQ pair wired reversed
    assert i == pytest.approx(-1e-3, rel=1e-3)
    i, _ = inphase(t, dv, loq, loi, F_REF, W0, W1)        # I and Q exchanged: same product
    assert i == pytest.approx(1e-3, rel=1e-3)


def test_inphase_dead_or_stuck_lo_raises():
    t = grid(12 * T_LO, 1 / F_REF / 128, seed=10)
    loi, loq = lo_pair(t)
    dv = carrier(t, 1e-3, 0.0)
    with pytest.raises(MeasureError):
        inphase(t, dv, loi, np.zeros_like(t), F_REF, W0, W1)        # dead LOQ
    with pytest.raises(MeasureError):
        inphase(t, dv, np.full_like(t, 0.4), loq, F_REF, W0, W1)    # LOI held: r at 50 kHz only
    with pytest.raises(MeasureError):
        inphase(t, dv, loi, loq, F_REF, 0.0, 10.5 / F_REF)          # fractional periods
    loi[5] = np.nan
    with pytest.raises(MeasureError):
        inphase(t, dv, loi, loq, F_REF, W0, W1)


# ------------------------------------------------------------------ lo_mean_ok (design review, R2)

def test_lo_mean_decaying_offset_fails_clean_passes():
    tau = 1e-3                                      # R_LO * C_ext = 1 Mohm * 1 nF
    t = grid(tau, T_LO / 64, seed=11)
    s = A_LO * np.sin(TWO_PI * F_LO * t)
    lop, lon = 0.8 + s, 0.8 - s
    m = lo_mean_ok(t, lop, lon, A_LO, 0.0, tau)     # 50 LO periods
    assert abs(m) < 1e-5 * A_LO
    # offset starting at 5 % of A_LO, decaying: mean over [0, tau] = 5 % * (1 - 1/e) = 3.2 %
    off = 0.05 * A_LO * np.exp(-t / tau)
    with pytest.raises(MeasureError):
        lo_mean_ok(t, lop + off, lon, A_LO, 0.0, tau)
    with pytest.raises(MeasureError):
        lo_mean_ok(t, lop, lon + off, A_LO, 0.0, tau)   # negative sign too


def test_lo_mean_threshold():
    t = grid(4e-4, T_LO / 64, seed=12)
    s = A_LO * np.sin(TWO_PI * F_LO * t)
    assert lo_mean_ok(t, s + 0.005 * A_LO, -s, A_LO, 0, 4e-4) == pytest.approx(0.005 * A_LO, rel=1e-3)
    with pytest.raises(MeasureError):
        lo_mean_ok(t, s + 0.015 * A_LO, -s, A_LO, 0, 4e-4)
    with pytest.raises(MeasureError):
        lo_mean_ok(t, s, -s, 0.0, 0, 4e-4)          # no A_LO
    with pytest.raises(MeasureError):
        lo_mean_ok(t, s, -s, A_LO, 0, 5e-4)         # past the record


# ------------------------------------------------------------------ settling_time

def test_settling_exponential():
    tau, ts = 2e-6, 1e-6
    t = np.linspace(0, 30e-6, 300001)
    y = np.where(t < ts, 0.0, 1.2 * (1 - np.exp(-(t - ts) / tau)))
    assert settling_time(t, y, 1.2, 0.01, t_start=ts) == pytest.approx(tau * math.log(100), rel=1e-4)
    assert settling_time(t, -y, -1.2, 0.01, t_start=ts) == pytest.approx(tau * math.log(100), rel=1e-4)


def test_settling_edges_known():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    # last excursion below the band: crosses the lower edge 0.99 between t = 2 and 3
    assert settling_time(t, [0, 1.5, 0.5, 1.005, 1.0], 1.0, 0.01) == pytest.approx(2 + 0.49 / 0.505, rel=1e-12)
    # last excursion above the band: crosses the upper edge 1.01 between t = 1 and 2
    assert settling_time(t, [0, 2.0, 1.0, 1.0, 1.0], 1.0, 0.01) == pytest.approx(1.99, rel=1e-12)
    assert settling_time(t, [0, 2.0, 1.0, 1.0, 1.0], 1.0, 0.01, t_start=0.5) == pytest.approx(1.49, rel=1e-12)


def test_settling_raises():
    t = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError):
        settling_time(t, [0, 1, 1, 1.2], 1.0, 0.01)        # last sample out of band
    with pytest.raises(MeasureError):
        settling_time(t, [0, 0.2, 0.4, 0.6], 1.0, 0.01)    # never entered
    with pytest.raises(MeasureError):
        settling_time(t, [0, 0, 0, 0], 0.0, 0.01)          # final 0
    with pytest.raises(MeasureError):
        settling_time(t, [0, 1, np.nan, 1], 1.0, 0.01)
    with pytest.raises(MeasureError):
        settling_time(t, [1, 1, 1, 1], 1.0, 0.01, t_start=2.0)   # settled before t_start
    with pytest.raises(MeasureError):
        settling_time(t, [0, 1, 1, 1], 1.0, 0.01, t_start=5.0)   # t_start outside


# ------------------------------------------------------------------ phase_margin

def two_pole(f, a0, f1, f2):
    return a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


@pytest.mark.parametrize("a0, f1, f2", [(1000.0, 100.0, 1e6), (1000.0, 100.0, 1.5e5), (3e4, 10.0, 2e4)])
def test_phase_margin_two_pole(a0, f1, f2):
    f = np.logspace(0, 8, 8 * 20 + 1)
    # |T| = 1: y = fc^2 solves y^2/(f1 f2)^2 + y (1/f1^2 + 1/f2^2) + 1 - a0^2 = 0
    qa, qb, qc = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    pm = 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2))
    got_pm, got_fc = phase_margin(f, two_pole(f, a0, f1, f2))
    assert got_pm == pytest.approx(pm, abs=0.3)
    assert got_fc == pytest.approx(fc, rel=0.01)


def test_phase_margin_needs_unwrap():
    f = np.logspace(0, 6, 6 * 40 + 1)
    loop = 100.0 / (1 + 1j * f / 1e3) ** 3        # phase passes -180 before crossover
    x = math.sqrt(100 ** (2 / 3) - 1)
    pm, fc = phase_margin(f, loop)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.3)   # -52.7
    assert fc == pytest.approx(1e3 * x, rel=0.01)


def synthetic_loop(ph_knots):
    """log10|T| piecewise linear in log10 f: 2 at 1 Hz, -0.5 at 100 Hz, +0.5 at 1 kHz,
    -2 at 1 MHz: downward unity crossings at 10^1.6 and 10^3.6 Hz, both on knots of
    the phase, which is piecewise linear in log10 f through ph_knots (x, deg)."""
    x = np.linspace(0, 6, 601)
    lm = np.interp(x, [0, 2, 3, 6], [2, -0.5, 0.5, -2])
    ph = np.interp(x, *zip(*ph_knots))
    return 10 ** x, 10 ** lm * np.exp(1j * np.radians(ph))


def test_phase_margin_worst_crossing_either_order():
    f, loop = synthetic_loop([(0, -5), (1.6, -40), (3.6, -130), (6, -150)])
    pm, fc = phase_margin(f, loop)                 # 140 deg first, 50 deg second
    assert pm == pytest.approx(50.0, abs=1e-6) and fc == pytest.approx(10 ** 3.6, rel=1e-6)
    f, loop = synthetic_loop([(0, -5), (1.6, -120), (3.6, -40), (6, -60)])
    pm, fc = phase_margin(f, loop)                 # 60 deg first, 140 deg second
    assert pm == pytest.approx(60.0, abs=1e-6) and fc == pytest.approx(10 ** 1.6, rel=1e-6)


def test_phase_margin_raises():
    f = np.logspace(0, 8, 161)
    with pytest.raises(MeasureError):
        phase_margin(f, two_pole(f, 1e6, 1e3, 1e12))            # |T| = 10 at 100 MHz: no crossing
    with pytest.raises(MeasureError):
        phase_margin(f, two_pole(f, 0.5, 100.0, 1e6))           # |T| < 1 at the start
    with pytest.raises(MeasureError):
        phase_margin(f, -two_pole(f, 1000.0, 100.0, 1e6))       # positive feedback at DC
    loop = two_pole(f, 1000.0, 100.0, 1e6)
    loop[50] = complex(np.nan, 0)
    with pytest.raises(MeasureError):
        phase_margin(f, loop)
    with pytest.raises(MeasureError):
        phase_margin(f[::-1], two_pole(f[::-1], 1000.0, 100.0, 1e6))


# ------------------------------------------------------------------ p1db

def tanh_p1db(v0):
    """x with tanh(x/v0)/(x/v0) = 10^(-1/20), by bisection."""
    target, lo, hi = 10 ** (-1 / 20), 1e-3, 3.0
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if math.tanh(mid) / mid > target else (lo, mid)
    return v0 * 0.5 * (lo + hi)


def test_p1db_tanh_compressor():
    v0 = 0.05                                     # y = v0 tanh(x / v0)
    a = np.arange(1, 101) * 1e-3
    g = 20 * np.log10(v0 * np.tanh(a / v0) / a)
    assert p1db(a, g) == pytest.approx(tanh_p1db(v0), rel=2e-3)    # about 28.5 mV
    assert p1db(a, g + 20.0) == pytest.approx(tanh_p1db(v0), rel=2e-3)


def test_p1db_reference_is_smallest_amplitude():
    # gain expands first: the point is 1 dB below the first gain, not below the peak
    assert p1db([1, 2, 3, 4], [0.0, 0.5, -0.5, -1.5]) == pytest.approx(3.5, rel=1e-12)


def test_p1db_raises():
    with pytest.raises(MeasureError):
        p1db([1, 2, 3], [0.0, -0.2, -0.5])                  # never 1 dB down
    with pytest.raises(MeasureError):
        p1db([1, 3, 2, 4], [0.0, -0.5, -0.2, -2])            # unsorted
    with pytest.raises(MeasureError):
        p1db([1, 2], [0.0, -2.0])                            # two points
    with pytest.raises(MeasureError):
        p1db([1, 2, 3], [0.0, np.nan, -2.0])
    with pytest.raises(MeasureError):
        p1db([1, 2, 3], [0.0, -2.0])                         # lengths differ


# ------------------------------------------------------------------ integrate_noise

def test_noise_flat_exact():
    f = np.logspace(-1, 4, 5 * 10 + 1)
    d = np.full_like(f, 10e-9)
    assert integrate_noise(f, d, 1.0, 1e3) == pytest.approx(10e-9 * math.sqrt(999.0), rel=1e-10)
    assert integrate_noise(f, d, 1.7, 733.0) == pytest.approx(10e-9 * math.sqrt(731.3), rel=1e-10)


def test_noise_one_over_f_exact():
    f = np.logspace(0, 3, 3 * 10 + 1)
    k = (100e-9) ** 2                             # density^2 = k / f
    d = np.sqrt(k / f)
    assert integrate_noise(f, d, 1.0, 1e3) == pytest.approx(math.sqrt(k * math.log(1e3)), rel=1e-10)
    assert integrate_noise(f, d, 2.5, 400.0) == pytest.approx(math.sqrt(k * math.log(160.0)), rel=1e-10)


def test_noise_flat_plus_corner():
    f = np.logspace(0, 3, 3 * 20 + 1)
    w, k = (20e-9) ** 2, (200e-9) ** 2            # white + 1/f, corner at 100 Hz
    d = np.sqrt(w + k / f)
    exact = math.sqrt(w * 999.0 + k * math.log(1e3))
    assert integrate_noise(f, d, 1.0, 1e3) == pytest.approx(exact, rel=2e-3)


def test_noise_raises():
    f = np.logspace(0, 3, 31)
    d = np.full_like(f, 1e-8)
    with pytest.raises(MeasureError):
        integrate_noise(f, d, 0.5, 1e3)                      # below the data
    with pytest.raises(MeasureError):
        integrate_noise(f, d, 1.0, 2e3)                      # above the data
    with pytest.raises(MeasureError):
        integrate_noise(f, d, 100.0, 10.0)                   # reversed
    d0 = d.copy()
    d0[4] = 0.0
    with pytest.raises(MeasureError):
        integrate_noise(f, d0, 1.0, 1e3)
    d[4] = np.nan
    with pytest.raises(MeasureError):
        integrate_noise(f, d, 1.0, 1e3)


# ------------------------------------------------------------------ worst picks (both orders)

@pytest.mark.parametrize("vals", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0], [1.0, 3.0], [3.0, 1.0]])
def test_worst_min_max_either_order(vals):
    assert worst_min(vals) == 1.0
    assert worst_max(vals) == 3.0


@pytest.mark.parametrize("vals", [[-5.0, 4.0], [4.0, -5.0], [1.0, -5.0, 4.0]])
def test_worst_abs_either_order(vals):
    assert worst_abs(vals) == 5.0


@pytest.mark.parametrize("pick", [worst_min, worst_max, worst_abs])
@pytest.mark.parametrize("vals", [[math.nan, 1.0, 2.0], [1.0, 2.0, math.nan], [1.0, math.nan, 2.0],
                                  [np.float64("nan"), 1.0], [1.0, math.inf], [], ["x", 1.0], [None]])
def test_worst_bad_values_raise(pick, vals):
    # Python: max([nan, 1]) is nan but max([1, nan]) is 1; both orders must raise
    with pytest.raises(MeasureError):
        pick(vals)


# ------------------------------------------------------------------ design review, R10

def test_floor_clamp():
    assert floor_clamp(0.3e-6, 1e-6) == 1e-6                 # clamped: below the floor
    assert floor_clamp(-3e-6, 1e-6) == 3e-6
    assert floor_clamp(3e-6, 1e-6) == 3e-6
    for v, fl in ((math.nan, 1e-6), (1e-6, math.nan), (math.inf, 1e-6), (1e-6, math.inf)):
        with pytest.raises(MeasureError):
            floor_clamp(v, fl)
    for fl in (0.0, -1e-6):
        with pytest.raises(MeasureError):
            floor_clamp(1e-6, fl)


def test_rejection_db():
    assert rejection_db(120e-6, 1.2e-6, 1e-6) == pytest.approx(40.0, abs=1e-9)
    assert rejection_db(-120e-6, -1.2e-6, 1e-6) == pytest.approx(40.0, abs=1e-9)
    # channel below the floor: the floor is used, not the channel's smaller figure
    assert rejection_db(120e-6, 0.3e-6, 1e-6) == pytest.approx(20 * math.log10(120), abs=1e-9)
    for args in ((0.8e-6, 0.3e-6, 1e-6),           # Gilbert at or below the floor
                 (1e-6, 0.3e-6, 1e-6),
                 (120e-6, 0.0, 1e-6),              # channel exactly 0
                 (0.0, 1e-6, 1e-6),
                 (math.nan, 1e-6, 1e-6), (120e-6, math.nan, 1e-6), (120e-6, 1e-6, math.nan),
                 (120e-6, 1e-6, 0.0)):
        with pytest.raises(MeasureError):
            rejection_db(*args)


def test_injection_ok():
    assert injection_ok(120e-6, 120e-6) == pytest.approx(1.0)
    assert injection_ok(-150e-6, 120e-6) == pytest.approx(1.25)
    assert injection_ok(60e-6, 120e-6) == pytest.approx(0.5)       # the edge holds
    for m in (0.0, 12e-6, 59e-6, 241e-6, math.nan, math.inf):       # missing, 1/10, outside
        with pytest.raises(MeasureError):
            injection_ok(m, 120e-6)
    for e in (0.0, -120e-6, math.nan):
        with pytest.raises(MeasureError):
            injection_ok(120e-6, e)


def test_alive():
    assert alive("VGM", 0.62, 0.5, 0.8) == 0.62
    for v in (0.3, 0.9, math.nan, -math.inf):
        with pytest.raises(MeasureError, match="VGM"):
            alive("VGM", v, 0.5, 0.8)
    with pytest.raises(MeasureError):
        alive("VGM", 0.62, 0.8, 0.5)


def test_crossings_both_directions():
    t = np.linspace(0.0, 10.0, 1001)
    y = np.sin(2 * np.pi * t / 4)                  # up through 0 at 4 and 8, down at 2 and 6
    assert m.crossings(t, y, 0.0, rising=True) == pytest.approx([4.0, 8.0], abs=1e-9)
    assert m.crossings(t, y, 0.0, rising=False) == pytest.approx([2.0, 6.0], abs=1e-9)
    # a level of 0.5: asin(0.5) = pi/6 -> 1/3 s after each upward zero, inside [1, 9]
    assert m.crossings(t, y, 0.5, True, 1.0, 9.0) == pytest.approx([4 + 1 / 3, 8 + 1 / 3], abs=1e-3)
    assert m.crossings(t, y, 2.0, True).size == 0


@pytest.mark.parametrize("bad", [np.nan, "x"])
def test_crossings_garbled(bad):
    t = np.linspace(0.0, 1.0, 11)
    y = np.linspace(-1.0, 1.0, 11).astype(object)
    y[3] = bad
    with pytest.raises(m.MeasureError):
        m.crossings(t, y, 0.0, True)
    with pytest.raises(m.MeasureError):
        m.crossings(t, np.linspace(-1, 1, 11), bad, True)
