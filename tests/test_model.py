"""The model's arithmetic (rakz/model.py): known block figures give the known
gain, the steering width reproduces its efficiency, fits find what was put in,
and a missing or garbled block result fails."""

import math

import numpy as np
import pytest

from rakz import model as mdl
from rakz.measure import MeasureError


def test_composed_gain_known():
    # 0.15 mS into 144 kohm, eta 0.9, followers 0.86: (2/pi)*0.9*21.6*0.86 = 10.64 V/V
    g = mdl.composed_gain(150e-6, 144e3, 0.9, 0.86)
    assert g == pytest.approx(2 / math.pi * 0.9 * 150e-6 * 144e3 * 0.86, rel=1e-12)
    assert g == pytest.approx(10.643, rel=1e-3)
    # twice the Gm is twice the gain (a factor of 2 is seen)
    assert mdl.composed_gain(300e-6, 144e3, 0.9, 0.86) == pytest.approx(2 * g)


@pytest.mark.parametrize("args, says", [
    ((0, 144e3, 0.9, 0.86), "GM"),
    ((150e-6, -1, 0.9, 0.86), "REFF"),
    ((150e-6, 144e3, 1.2, 0.86), "above 1"),
    ((150e-6, 144e3, 0.9, float("nan")), "ABUF"),
    ((150e-6, "x", 0.9, 0.86), "REFF"),
    ((None, 144e3, 0.9, 0.86), "GM"),
])
def test_composed_gain_refuses_bad_blocks(args, says):
    with pytest.raises(MeasureError, match=says):
        mdl.composed_gain(*args)


def test_commutation_eta_limits():
    # a hard switch is the square wave: eta -> 1; a soft one loses
    assert mdl.commutation_eta(1e-6, 0.4, 0.4) == pytest.approx(1.0, abs=2e-3)
    assert mdl.commutation_eta(0.1, 0.4, 0.4) < mdl.commutation_eta(0.05, 0.4, 0.4) < 1
    # a very wide steering width is linear multiplication: s = (a/vw)^2 sin cos,
    # whose sin(2 th) part is (a/vw)^2 / 2, over 4/pi
    vw = 40.0
    assert mdl.commutation_eta(vw, 0.4, 0.4) == pytest.approx((0.4 / vw) ** 2 / 2 / (4 / math.pi), rel=1e-3)


@pytest.mark.parametrize("a_i, a_q", [(0.4, 0.4), (0.4, 0.3), (0.3, 0.4)])
def test_width_for_eta_round_trip(a_i, a_q):
    for vw in (0.03, 0.08, 0.15):
        eta = mdl.commutation_eta(vw, a_i, a_q)
        assert mdl.width_for_eta(eta, a_i, a_q) == pytest.approx(vw, rel=1e-6)


def test_width_for_eta_unequal_amplitudes_in_both_orders():
    # the commutation is symmetric in the two layers: swapping the amplitudes
    # gives the same efficiency and the same width
    e1 = mdl.commutation_eta(0.07, 0.4, 0.25)
    e2 = mdl.commutation_eta(0.07, 0.25, 0.4)
    assert e1 == pytest.approx(e2, rel=1e-9)
    assert mdl.width_for_eta(e1, 0.25, 0.4) == pytest.approx(0.07, rel=1e-6)


@pytest.mark.parametrize("eta", [1.01, 0.0, -0.5, float("nan")])
def test_width_for_eta_refuses_unreachable(eta):
    with pytest.raises(MeasureError):
        mdl.width_for_eta(eta, 0.4, 0.4)


def test_small_signal_slope_and_compression_fit():
    vd = np.arange(-0.15, 0.15001, 0.0025)
    gm, vl = 147e-6, 0.27
    i = gm * vl * np.tanh(vd / vl)
    assert mdl.small_signal_slope(vd, i, 0.005) == pytest.approx(gm, rel=1e-4)
    assert mdl.fit_compression(vd, i, gm, 0.15) == pytest.approx(vl, rel=1e-3)
    # a negative Gm (the other switch state) fits the same width
    assert mdl.fit_compression(vd, -i, -gm, 0.15) == pytest.approx(vl, rel=1e-3)
    # half the width is found as half
    i2 = gm * 0.135 * np.tanh(vd / 0.135)
    assert mdl.fit_compression(vd, i2, gm, 0.15) == pytest.approx(0.135, rel=1e-3)


def test_compression_fit_refuses_a_straight_line():
    vd = np.arange(-0.15, 0.15001, 0.0025)
    with pytest.raises(MeasureError, match="no compression"):
        mdl.fit_compression(vd, 1e-4 * vd, 1e-4, 0.15)


@pytest.mark.parametrize("vd, i", [
    ([0.0, 0.001], [0.0, 1e-7]),                    # too few points
    ([0.0, 0.001, 0.002, 0.003], [0.0, 1, 2, 3]),   # one sign only
    ([-0.001, 0.0, 0.001], [0.0, float("nan"), 1.0]),
])
def test_slope_refuses_garbled_sweeps(vd, i):
    with pytest.raises(MeasureError):
        mdl.small_signal_slope(vd, i, 0.005)


def test_rc_of_admittance_known():
    f = np.logspace(1, 6, 51)
    r, c = 144e3, 80e-12
    y = 1 / r + 2j * np.pi * f * c
    rr, cc = mdl.rc_of_admittance(f, y, 10.0, 10e3)
    assert rr == pytest.approx(r, rel=1e-9)
    assert cc == pytest.approx(c, rel=1e-9)


@pytest.mark.parametrize("y, says", [
    (lambda f: -1 / 144e3 + 0 * f, "not a resistance"),
    (lambda f: 1 / 144e3 - 1j / (2 * np.pi * f * 1e-3), "inductive"),
])
def test_rc_of_admittance_refuses(y, says):
    f = np.logspace(1, 6, 51)
    with pytest.raises(MeasureError, match=says):
        mdl.rc_of_admittance(f, y(f), 10.0, 10e3)


def test_rc_of_admittance_needs_its_frequencies():
    f = np.logspace(4, 6, 21)
    with pytest.raises(MeasureError, match="no point near"):
        mdl.rc_of_admittance(f, 1 / 144e3 + 0j * f, 10.0, 10e3)


def test_resistance_at():
    f = np.logspace(1, 6, 51)
    z = 5e3 + 2j * np.pi * f * 1e-3       # a follower's inductive output
    assert mdl.resistance_at(f, z, 10.0) == pytest.approx(5e3)
    with pytest.raises(MeasureError):
        mdl.resistance_at(f, -z, 10.0)


def test_eta_of_run_known():
    # 0.3 uA of carrier current into 144 kohm || 80 pF: a square-wave commutation
    # gives (2/pi)*0.3u*|Z(1k)|; an IF of 0.9 of that is eta 0.9
    z = abs(1 / (1 / 144e3 + 2j * math.pi * 1e3 * 80e-12))
    v_if = 0.9 * 2 / math.pi * 0.3e-6 * z
    assert mdl.eta_of_run(v_if, 0.3e-6, 144e3, 80e-12, 1e3) == pytest.approx(0.9, rel=1e-12)
    # reading the current as i_p - i_n (twice GM's) would halve it: caught
    assert mdl.eta_of_run(v_if, 0.6e-6, 144e3, 80e-12, 1e3) == pytest.approx(0.45, rel=1e-12)
    with pytest.raises(MeasureError):
        mdl.eta_of_run(0.0, 0.3e-6, 144e3, 80e-12, 1e3)


def test_card_has_every_parameter():
    p = {k: 1.0 + n for n, (k, _) in enumerate(mdl.PARAMS)}
    text = mdl.card(p)
    assert text.startswith(".model rkzm rakzdemod_va\n")
    for k, _ in mdl.PARAMS:
        assert f"+ {k.lower()}=" in text
    del p["VW"]
    with pytest.raises(MeasureError, match="VW"):
        mdl.card(p)
    p["VW"] = float("inf")
    with pytest.raises(MeasureError, match="VW"):
        mdl.card(p)


def test_gain_err_db_sign():
    assert mdl.gain_err_db(10.0, 10.0) == 0
    assert mdl.gain_err_db(20.0, 10.0) == pytest.approx(6.0206, abs=1e-4)
    assert mdl.gain_err_db(10.0, 20.0) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        mdl.gain_err_db(0.0, 10.0)


def test_output_limit_fit_known():
    i = np.linspace(-8e-6, 8e-6, 49)                 # short-circuit current, A
    reff, abuf = 144e3, 0.866
    pl = mdl.LIMIT_SHARPNESS[10]
    v = abuf * mdl.limiter(reff * i, 0.9, pl)
    vol, p = mdl.fit_output_limit(i, v, reff, abuf)
    assert vol == pytest.approx(0.9, rel=1e-3) and p == pl
    # twice the width is found as twice (a factor of 2 is seen), a softer limit as softer
    v2 = abuf * mdl.limiter(reff * i, 1.8, mdl.LIMIT_SHARPNESS[2])
    vol2, p2 = mdl.fit_output_limit(i, v2, reff, abuf)
    assert vol2 == pytest.approx(1.8, rel=1e-3) and p2 == mdl.LIMIT_SHARPNESS[2]
    # the other switch state: both signs turned, the same limit
    assert mdl.fit_output_limit(-i, -v, reff, abuf) == (pytest.approx(0.9, rel=1e-3), pl)


def test_limiter_shape():
    assert mdl.limiter(1e-6, 1.0, 4.0) == pytest.approx(1e-6)
    assert mdl.limiter(100.0, 1.0, 4.0) == pytest.approx(1.0, rel=1e-6)
    assert mdl.limiter(-100.0, 1.0, 4.0) == pytest.approx(-1.0, rel=1e-6)
    # at x = VOL the output is VOL / 2^(1/PL)
    assert mdl.limiter(1.0, 1.0, 2.0) == pytest.approx(2 ** -0.5)


def test_output_limit_fit_refuses():
    i = np.linspace(-8e-6, 8e-6, 49)
    with pytest.raises(MeasureError, match="no compression"):
        mdl.fit_output_limit(i, 0.866 * 144e3 * i, 144e3, 0.866)
    with pytest.raises(MeasureError):
        mdl.fit_output_limit(i[:3], i[:3], 144e3, 0.866)
    bad = i.copy()
    bad[4] = np.nan
    with pytest.raises(MeasureError):
        mdl.fit_output_limit(bad, i, 144e3, 0.866)
