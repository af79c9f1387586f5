"""Post scripts of the clocked channel: benches/gain_clk.py, demod_clk.py and
startup_clk.py on synthetic records with known answers.

The LO lines are trapezoids: squares between VLOx -/+ 0.2 V whose edges are
straight ramps, each ramp's ends on the time grid, so the records' piecewise-
linear reading is the signal itself.
"""

import math

import numpy as np
import pytest

from benchrec import LEVELS, at_run, channel, load_script, run_fails, run_ok, tone, write_wrdata
from rakz import benchio
from rakz.measure import MeasureError

gain_clk = load_script("gain_clk")
demod_clk = load_script("demod_clk")
startup_clk = load_script("startup_clk")

F_LO = 50e3
T_LO = 1 / F_LO
T_CLK = T_LO / 8
EDGE = 100e-9            # 0 to 100 % ramp of a line
A = 0.2                  # line amplitude about its centre


def edges(t0, t1, start, high, period):
    """Rise and fall times (s) of a square that rises at start + k*period and is
    high for `high`, over [t0, t1] with a period's margin."""
    k = np.arange(math.floor((t0 - start) / period) - 1, math.ceil((t1 - start) / period) + 1)
    rise = start + k * period
    return rise, rise + high


def square(t, rise, fall, lo, hi):
    """lo..hi square with ramps of EDGE starting at each rise and fall time."""
    v = np.full_like(t, lo)
    for r, f in zip(rise, fall):
        v += (hi - lo) * (np.clip((t - r) / EDGE, 0, 1) - np.clip((t - f) / EDGE, 0, 1))
    return v


def grid_with(t0, t1, h, breaks):
    """Uniform grid of step h on [t0, t1] with the ramps' ends added."""
    pts = [np.arange(t0, t1, h), [t1]]
    b = np.asarray(breaks)
    for d in (0.0, EDGE):
        x = b + d
        pts.append(x[(x > t0) & (x < t1)])
    g = np.unique(np.concatenate(pts))
    keep = np.concatenate([[True], np.diff(g) > 1e-10])   # apart in the file's 9 digits
    return g[keep]


def lo_lines(t, start, duty_err=0.0, skew=0.0, q_first=False, skew_fall=None):
    """LOIP/LOIN on VLOB and LOQP/LOQN on VLOT, LOI rising at start, LOQ a quarter
    period later plus skew (its falls plus skew_fall; earlier with q_first); LOIP high for half a period plus
    duty_err of a period (LOIN exactly complementary to it)."""
    ri, fi = edges(t[0], t[-1], start, T_LO * (0.5 + duty_err), T_LO)
    dq = (-0.25 if q_first else 0.25) * T_LO + skew
    sf = skew if skew_fall is None else skew_fall
    rq, fq = edges(t[0], t[-1], start + dq, T_LO / 2 + sf - skew, T_LO)
    vb, vt = LEVELS["vlob"], LEVELS["vlot"] - 0.1
    out = {"loip": square(t, ri, fi, vb - A, vb + A), "loqp": square(t, rq, fq, vt - A, vt + A)}
    out["loin"] = 2 * vb - out["loip"]
    out["loqn"] = 2 * vt - out["loqp"]
    return out, np.concatenate([ri, fi, rq, fq])


# ---------------------------------------------------------------- gain_clk

def gain_record(folder, g=10.0, duty_err=0.001, skew=30e-9, skew_fall=None):
    t0, t1 = 0.09e-3, 1.1e-3
    _, br = lo_lines(np.array([t0, t1]), 0.0, duty_err, skew, skew_fall=skew_fall)
    t = grid_with(t0, t1, 70e-9, br)
    lo, _ = lo_lines(t, 0.0, duty_err, skew, skew_fall=skew_fall)
    rec = channel(t, tone(t, 2e-3, 101e3, 20), tone(t, g * 2e-3, 1e3, -40), **lo)
    rec["cref"] = 0.0
    return write_wrdata(folder / "gain_clk.dat", t, benchio.CHANNEL + ["cref"], rec)


def test_gain_clk_known_answer(tmp_path, monkeypatch, capsys):
    gain_record(tmp_path)
    at_run(monkeypatch, tmp_path)
    f = run_ok(gain_clk, capsys)
    assert f["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert f["idd_ua"] == pytest.approx(136.0, rel=1e-3)
    # a duty error d gives a second harmonic of pi*d of the fundamental (-50.06 dBc at 0.1 %)
    assert f["loip_h2_dbc"] == pytest.approx(20 * math.log10(math.pi * 0.001), abs=0.2)
    assert f["duty_loi_pct"] == pytest.approx(50.1, abs=0.005)
    assert f["duty_loq_pct"] == pytest.approx(50.0, abs=0.005)
    assert f["skew_ns"] == pytest.approx(30.0, abs=0.5)
    assert f["loip_h1_mv"] == pytest.approx(4 / math.pi * A * 1e3, rel=0.01)


def test_gain_clk_skew_sign(tmp_path, monkeypatch, capsys):
    gain_record(tmp_path, duty_err=-0.002, skew=-45e-9)
    at_run(monkeypatch, tmp_path)
    f = run_ok(gain_clk, capsys)
    assert f["skew_ns"] == pytest.approx(-45.0, abs=0.5)
    assert f["duty_loi_pct"] == pytest.approx(49.8, abs=0.005)
    assert f["loip_h2_dbc"] == pytest.approx(20 * math.log10(math.pi * 0.002), abs=0.2)


@pytest.mark.parametrize("rise, fall", [(10e-9, -20e-9), (-20e-9, 10e-9)])
def test_gain_clk_worst_skew_either_order(tmp_path, monkeypatch, capsys, rise, fall):
    # LOQ's rising edges late by `rise`, its falling edges by `fall`: the larger
    # magnitude is printed, with its sign, whichever edge carries it
    gain_record(tmp_path, duty_err=0.0, skew=rise, skew_fall=fall)
    at_run(monkeypatch, tmp_path)
    f = run_ok(gain_clk, capsys)
    assert f["skew_ns"] == pytest.approx(-20.0, abs=0.5)
    assert f["skew_mean_ns"] == pytest.approx(-5.0, abs=0.5)


def test_gain_clk_dead_lo_fails(tmp_path, monkeypatch, capsys):
    path = gain_record(tmp_path)
    rec = benchio.CHANNEL + ["cref"]
    d = np.loadtxt(path)
    for name in ("loip", "loin"):
        d[:, 2 * rec.index(name) + 1] = LEVELS["vlob"]
    t = d[:, 0]
    write_wrdata(path, t, rec, {n: d[:, 2 * i + 1] for i, n in enumerate(rec)})
    at_run(monkeypatch, tmp_path)
    run_fails(gain_clk, capsys, "does not switch")


def test_gain_clk_missing_record(tmp_path, monkeypatch, capsys):
    at_run(monkeypatch, tmp_path)
    run_fails(gain_clk, capsys, "gain_clk.dat")


# ---------------------------------------------------------------- demod_clk

def demod_record(amp, deg, t_fall0=13e-6, vdd=1.8, step=20e-9):
    """0..0.75 ms: CREF falls at t_fall0 + k*10 us (high for 5 us before each
    fall), the LO lines give the matching commutation, and V(INP) - V(INN) is amp
    at 100 kHz, deg ahead of CREF's reference, on top of the channel's levels."""
    t0, t1 = 0.0, 0.75e-3
    rc, fc = edges(t0, t1, t_fall0 - 5e-6, 5e-6, 10e-6)
    # CREF = PH0 XOR PH2: it rises with LOI, and falls as LOQ rises a quarter LO period
    # later, when the commutation turns to +1
    _, br = lo_lines(np.array([t0, t1]), t_fall0 - T_LO / 4)
    t = grid_with(t0, t1, step, np.concatenate([br, rc, fc]))
    lo, _ = lo_lines(t, t_fall0 - T_LO / 4)
    w = 2 * math.pi * 100e3
    # CREF's reference crosses at its 0.9 V point, half a ramp after each edge starts
    dv = amp * np.sin(w * (t - t_fall0 - EDGE / 2) + math.radians(deg))
    rec = channel(t, dv, 0.0, **lo)
    rec["cref"] = square(t, rc, fc, 0.0, vdd)
    rec = {k: np.broadcast_to(np.asarray(v, dtype=float), t.shape).copy() for k, v in rec.items()}
    rec["t"] = t
    return rec


def test_demod_clk_cref_start():
    t = np.linspace(0, 40e-6, 40001)
    rc, fc = edges(0, 40e-6, 8e-6, 5e-6, 10e-6)
    rec = {"t": t, "cref": square(t, rc, fc, 0.0, 1.8)}
    # falls at 3, 13, 23 us; the 1.8 V ramps cross 0.9 V 50 ns in
    assert demod_clk.cref_start(rec, 1.8) == pytest.approx(13.05e-6, abs=1e-10)
    rec["cref"] = np.zeros_like(t)
    with pytest.raises(MeasureError, match="not running"):
        demod_clk.cref_start(rec, 1.8)


@pytest.mark.parametrize("amp, deg, i_exp, q_exp", [(20e-6, 0, 20e-6, 0.0), (-20e-6, 0, -20e-6, 0.0),
                                                     (20e-6, 60, 10e-6, 17.32e-6)])
def test_demod_clk_projection_on_cref(amp, deg, i_exp, q_exp):
    rec = demod_record(amp, deg)
    t_fall = 13e-6 + 50e-9
    i_c, q_c, i_lo, _ = demod_clk.reading(rec, 1.8, t_fall)
    assert i_c == pytest.approx(i_exp, abs=0.01e-6)
    assert abs(q_c) == pytest.approx(abs(q_exp), abs=0.01e-6)
    assert i_lo == pytest.approx(i_c, abs=0.3e-6)   # the commutation is CREF's, 50 ns apart


def test_demod_clk_quadrature_sign_either_way():
    i1, q1, _, _ = demod_clk.reading(demod_record(20e-6, 60), 1.8, 13.05e-6)
    i2, q2, _, _ = demod_clk.reading(demod_record(20e-6, -60), 1.8, 13.05e-6)
    assert i1 == pytest.approx(i2, abs=0.01e-6) and q1 == pytest.approx(-q2, abs=0.01e-6)


def test_demod_clk_excitation_off_the_edge_fails():
    rec = demod_record(20e-6, 0)
    with pytest.raises(MeasureError, match="not on a CREF falling edge"):
        demod_clk.reading(rec, 1.8, 13.05e-6 + 2.5e-6)


def test_demod_clk_dead_bias_fails():
    rec = demod_record(20e-6, 0)
    rec["vgm"] = np.zeros_like(rec["t"])
    with pytest.raises(MeasureError, match="vgm"):
        demod_clk.reading(rec, 1.8, 13.05e-6)


def test_demod_clk_lower_of_two_gains():
    from rakz import measure
    assert measure.worst_min([11.8, 9.1]) == 9.1 and measure.worst_min([9.1, 11.8]) == 9.1


# ---------------------------------------------------------------- startup_clk

def startup_record(folder, t_lo_start=10e-6 + 2.2 * T_CLK, q_first=False, rst=True, tau=0.5e-6):
    t0, t1 = 0.0, 80e-6
    _, br = lo_lines(np.array([t_lo_start, t1]), t_lo_start, q_first=q_first)
    t = grid_with(t0, t1, 20e-9, np.concatenate([br, [10e-6]]))
    lo, _ = lo_lines(t, t_lo_start, q_first=q_first)
    # before the LO starts both layers sit low (the reset state)
    for k in lo:
        c = LEVELS["vlob"] if k.startswith("loi") else LEVELS["vlot"] - 0.1
        low = c - A if k.endswith("p") else c + A
        lo[k] = np.where(t < t_lo_start - T_LO, low, lo[k])
    # the lines made before the start by lo_lines: keep the reset state to the first rise
    first_rise = t_lo_start
    for k in lo:
        c = LEVELS["vlob"] if k.startswith("loi") else LEVELS["vlot"] - 0.1
        low = c - A if k.endswith("p") else c + A
        lo[k] = np.where(t < first_rise, low, lo[k])
    rec = dict(lo)
    final = {"nb": 0.62, "vgm": 0.89, "vlob": 0.84, "vlot": 1.30, "vcmref": 1.16,
             "vlobh": 1.04, "vlobl": 0.64, "vloth": 1.40, "vlotl": 1.0}
    for k, v in final.items():
        rec[k] = v * (1 - np.exp(-t / tau))
    ck_r, ck_f = edges(t0, t1, 0.5e-6, T_CLK / 2, T_CLK)
    rec["clk"] = square(t, ck_r, ck_f, 0.0, 1.8)
    rec["rstn"] = np.where(t < 10e-6, 0.0, 1.8) if rst else np.zeros_like(t)
    return write_wrdata(folder / "startup_clk.dat", t, startup_clk.RECORD, rec), final


def test_startup_clk_known_answer(tmp_path, monkeypatch, capsys):
    _, final = startup_record(tmp_path, tau=2e-6)
    at_run(monkeypatch, tmp_path, vdd=1.8)
    f = run_ok(startup_clk, capsys)
    # an exponential from zero with tau = 2 us, as means over 2.5 us periods: the
    # fourth period's mean is 1.34 % short, the fifth's 0.38 %: settled at 10 us
    assert f["t_start_us"] == pytest.approx(10.0, abs=1e-6)
    # from the CLK edge (its 0.9 V crossing, half a ramp in) at which LOI rises
    assert f["phases_clk"] == pytest.approx(2.2 + EDGE / 2 / T_CLK, abs=0.01)
    assert f["vloth_v"] == pytest.approx(final["vloth"], rel=1e-6)


def test_startup_clk_out_of_order(tmp_path, monkeypatch, capsys):
    startup_record(tmp_path, q_first=True)
    at_run(monkeypatch, tmp_path, vdd=1.8)
    run_fails(startup_clk, capsys, "out of order")


def test_startup_clk_no_reset(tmp_path, monkeypatch, capsys):
    startup_record(tmp_path, rst=False)
    at_run(monkeypatch, tmp_path, vdd=1.8)
    run_fails(startup_clk, capsys, "RSTN rises 0 times")


def test_startup_clk_late_start(tmp_path, monkeypatch, capsys):
    # the layers start in order half an LO period later: the count follows
    startup_record(tmp_path, t_lo_start=10e-6 + 6.2 * T_CLK)
    at_run(monkeypatch, tmp_path, vdd=1.8)
    f = run_ok(startup_clk, capsys)
    assert f["phases_clk"] == pytest.approx(6.2 + EDGE / 2 / T_CLK, abs=0.01)


def test_startup_clk_slow_level(tmp_path, monkeypatch, capsys):
    startup_record(tmp_path, tau=30e-6)
    at_run(monkeypatch, tmp_path, vdd=1.8)
    run_fails(startup_clk, capsys, "not settled")
