"""Known-answer tests of rakz.edges.

Every waveform is built here with its answer in closed form: trapezoids with
unequal rise and fall (in both orders, so a swapped edge shows), lines crossing at
a known level both ways, delays that differ for rising and falling edges, a pulse
train whose duty sets its second harmonic, and levels that dip and recover
exponentially. Tolerances are tight enough to catch a factor of 2, a swapped edge
or a wrong sign; bad input must raise MeasureError.
"""

import math

import numpy as np
import pytest

from rakz.edges import cross_levels, delays, edge_times, harmonic_dbc, level_dips, level_moves, value_at
from rakz.measure import MeasureError

T = 20e-6            # a 50 kHz square wave's period


def trapezoid(t, lo, hi, t_up, t_dn, tr, tf, period=T):
    """A periodic trapezoid: starts rising at t_up (+ k*period) over tr, starts
    falling at t_dn over tf; linear edges between lo and hi."""
    x = np.mod(t, period)
    y = np.full_like(t, lo)
    up = (x >= t_up) & (x < t_up + tr)
    y[up] = lo + (hi - lo) * (x[up] - t_up) / tr
    high = (x >= t_up + tr) & (x < t_dn)
    y[high] = hi
    dn = (x >= t_dn) & (x < t_dn + tf)
    y[dn] = hi - (hi - lo) * (x[dn] - t_dn) / tf
    return y


def grid(t_end, h):
    return np.linspace(0.0, t_end, int(round(t_end / h)) + 1)


# ---------------------------------------------------------------- edge_times

@pytest.mark.parametrize("tr, tf", [(100e-9, 40e-9), (40e-9, 100e-9)])
def test_edge_times_linear_ramps(tr, tf):
    t = grid(3 * T, 1e-9)
    y = trapezoid(t, 0.6, 1.0, 2e-6, 12e-6, tr, tf)
    rises, falls = edge_times(t, y, 0.6, 1.0)
    assert rises.size == 3 and falls.size == 3
    assert rises == pytest.approx(0.8 * tr, rel=2e-3)
    assert falls == pytest.approx(0.8 * tf, rel=2e-3)


def test_edge_times_other_fraction_and_window():
    t = grid(3 * T, 1e-9)
    y = trapezoid(t, 0.0, 2.0, 2e-6, 12e-6, 200e-9, 50e-9)
    rises, falls = edge_times(t, y, 0.0, 2.0, t0=10e-6, t1=45e-6, frac=0.2)
    # inside [10, 45] us: falls at 12 and 32 us, rises at 22 and 42 us
    assert rises.size == 2 and falls.size == 2
    assert rises == pytest.approx(0.6 * 200e-9, rel=2e-3)
    assert falls == pytest.approx(0.6 * 50e-9, rel=2e-3)


def test_edge_times_exponential_settling():
    """An RC step: 10-90 % is tau*ln(9)."""
    tau = 30e-9
    t = grid(40e-6, 0.5e-9)
    x = np.mod(t, T)
    y = np.where(x < T / 2, 1 - np.exp(-x / tau), np.exp(-(x - T / 2) / tau))
    rises, falls = edge_times(t, y, 0.0, 1.0, t0=0.1e-6)
    assert rises == pytest.approx(tau * math.log(9), rel=2e-3)
    assert falls == pytest.approx(tau * math.log(9), rel=2e-3)


def test_edge_times_ignores_noise_at_a_level():
    """A ripple across the 10 % level before the rise: the last crossing counts."""
    t = grid(T, 1e-9)
    y = trapezoid(t, 0.0, 1.0, 5e-6, 15e-6, 80e-9, 80e-9)
    wig = (t > 4.9e-6) & (t < 4.95e-6)
    y[wig] = 0.1 + 0.01 * np.sin(2 * math.pi * (t[wig] - 4.9e-6) / 10e-9)
    rises, _ = edge_times(t, y, 0.0, 1.0)
    assert rises == pytest.approx([0.8 * 80e-9], rel=2e-3)


@pytest.mark.parametrize("lo, hi", [(1.0, 0.6), (0.8, 0.8)])
def test_edge_times_bad_levels(lo, hi):
    t = grid(T, 1e-9)
    with pytest.raises(MeasureError, match="lo < hi"):
        edge_times(t, trapezoid(t, 0.6, 1.0, 2e-6, 12e-6, 50e-9, 50e-9), lo, hi)


def test_edge_times_stuck_line_fails():
    t = grid(T, 1e-9)
    with pytest.raises(MeasureError, match="does not switch"):
        edge_times(t, np.full_like(t, 0.7), 0.6, 1.0)
    # a line that only rises in the window has no complete fall
    y = trapezoid(t, 0.6, 1.0, 2e-6, 12e-6, 50e-9, 50e-9)
    with pytest.raises(MeasureError, match="0 falls"):
        edge_times(t, y, 0.6, 1.0, t0=1e-6, t1=5e-6)


# ---------------------------------------------------------------- cross_levels

def test_cross_levels_known_level_both_ways():
    """a rises 0.6 -> 1.0 over 100 ns from t_e; b falls 1.0 -> 0.6 over 50 ns from the
    same instant: they meet where 0.6 + 4e6 s = 1.0 - 8e6 s, at s = 33.3 ns, level
    0.7333 V (under the centre 0.8, the faster line wins). The other edge mirrors it."""
    t = grid(2 * T, 0.5e-9)
    a = trapezoid(t, 0.6, 1.0, 2e-6, 12e-6, 100e-9, 50e-9)
    b = trapezoid(t, 0.6, 1.0, 12e-6, 22e-6, 100e-9, 50e-9)
    b[t < 2.1e-6] = 1.0 - 0.4 * np.clip((t[t < 2.1e-6] - 2e-6) / 50e-9, 0, 1)
    times, levels, signs = cross_levels(t, a, b, t0=1e-6, t1=25e-6)
    assert list(signs) == [1, -1, 1]
    assert times[0] == pytest.approx(2e-6 + 0.4 / 12e6, abs=0.5e-9)
    assert levels[0] == pytest.approx(0.6 + 4e6 * 0.4 / 12e6, abs=1e-4)
    # at 12 us a falls over 50 ns and b rises over 100 ns: the same level, downward
    assert levels[1] == pytest.approx(levels[0], abs=1e-4)
    assert times[1] == pytest.approx(12e-6 + 0.4 / 12e6, abs=0.5e-9)


def test_cross_levels_at_centre_for_symmetric_lines():
    t = grid(T, 1e-9)
    a = trapezoid(t, 0.5, 1.1, 2e-6, 12e-6, 70e-9, 70e-9)
    _, levels, signs = cross_levels(t, a, 1.6 - a)
    assert levels == pytest.approx(0.8, abs=1e-9)
    assert sorted(signs) == [-1, 1]


def test_cross_levels_lines_that_do_not_cross_fail():
    t = grid(T, 1e-9)
    a = trapezoid(t, 0.5, 0.7, 2e-6, 12e-6, 70e-9, 70e-9)
    with pytest.raises(MeasureError, match="do not switch"):
        cross_levels(t, a, a + 0.3)


# ---------------------------------------------------------------- delays

@pytest.mark.parametrize("d_up, d_dn", [(30e-9, 12e-9), (12e-9, 30e-9)])
def test_delays_rise_and_fall_differ(d_up, d_dn):
    """A phase x (0/1.8 V, 1 ns edges) and a line y whose 100 ns ramp starts d_up
    after x rises and d_dn after x falls: to its centre the line takes d + 50 ns."""
    t = grid(3 * T, 0.5e-9)
    x = trapezoid(t, 0.0, 1.8, 2e-6, 12e-6, 1e-9, 1e-9)
    y = trapezoid(t, 0.6, 1.0, 2e-6 + 0.5e-9 + d_up, 12e-6 + 0.5e-9 + d_dn, 100e-9, 100e-9)
    d_rise, d_fall = delays(t, x, 0.9, y, 0.8, t0=1e-6)
    assert d_rise.size == 3 and d_fall.size == 3
    assert d_rise == pytest.approx(d_up + 50e-9, abs=0.05e-9)
    assert d_fall == pytest.approx(d_dn + 50e-9, abs=0.05e-9)


def test_delays_inverted_line():
    """The complement falls on x's rise: inverted=True pairs x's rise with y's fall."""
    t = grid(2 * T, 0.5e-9)
    x = trapezoid(t, 0.0, 1.8, 2e-6, 12e-6, 1e-9, 1e-9)
    y = trapezoid(t, 0.6, 1.0, 12e-6 + 0.5e-9 + 20e-9, 2e-6 + 0.5e-9 + 5e-9, 100e-9, 100e-9)
    d_rise, d_fall = delays(t, x, 0.9, y, 0.8, t0=1e-6, inverted=True)
    assert d_rise == pytest.approx(20e-9 + 50e-9, abs=0.05e-9)
    assert d_fall == pytest.approx(5e-9 + 50e-9, abs=0.05e-9)


def test_delays_missing_edge_fails():
    t = grid(2 * T, 0.5e-9)
    x = trapezoid(t, 0.0, 1.8, 2e-6, 12e-6, 1e-9, 1e-9)
    y = trapezoid(t, 0.6, 1.0, 2e-6 + 30e-9, 12e-6 + 30e-9, 100e-9, 100e-9)
    y[t > 11e-6] = 1.0                           # the fall at 12 us never comes
    with pytest.raises(MeasureError, match="not followed"):
        delays(t, x, 0.9, y, 0.8, t0=1e-6)
    with pytest.raises(MeasureError, match="no edges"):
        delays(t, np.zeros_like(t), 0.9, y, 0.8)


# ---------------------------------------------------------------- harmonic_dbc

@pytest.mark.parametrize("duty", [0.51, 0.49])
def test_harmonic_of_a_pulse_train(duty):
    """A pulse train of duty D: h2/h1 = |cos(pi D)|; 51 % or 49 % -> -30.06 dBc."""
    t = grid(2 * T, T / 4000)
    y = trapezoid(t, 0.0, 1.0, 0.0, duty * T, 1e-12, 1e-12)
    h2 = harmonic_dbc(t, y, 1 / T, 2, 0.0, 2 * T)
    assert h2 == pytest.approx(20 * math.log10(abs(math.cos(math.pi * duty))), abs=0.05)


def test_harmonic_of_a_tone_pair():
    t = grid(3 * T, T / 400)
    w = 2 * math.pi / T
    y = 0.8 + 0.2 * np.cos(w * t) + 0.002 * np.cos(2 * w * t + 1.0) + 0.02 * np.cos(3 * w * t)
    assert harmonic_dbc(t, y, 1 / T, 2, 0.0, 3 * T) == pytest.approx(-40.0, abs=0.01)
    assert harmonic_dbc(t, y, 1 / T, 3, 0.0, 3 * T) == pytest.approx(-20.0, abs=0.01)


def test_harmonic_bad_input_fails():
    t = grid(2 * T, T / 400)
    y = np.cos(2 * math.pi * t / T)
    with pytest.raises(MeasureError, match="whole number"):
        harmonic_dbc(t, y, 1 / T, 2, 0.0, 1.5 * T)
    with pytest.raises(MeasureError, match="integer"):
        harmonic_dbc(t, y, 1 / T, 1.5, 0.0, T)
    with pytest.raises(MeasureError, match="no signal"):
        harmonic_dbc(t, 0.8 + 0.1 * np.cos(4 * math.pi * t / T), 1 / T, 2, 0.0, T)


# ---------------------------------------------------------------- level moves and dips

def level(t, edges_at, v0, amp, tau):
    """v0 plus, after each edge, amp * exp(-(t - te)/tau) (a dip for amp < 0)."""
    y = np.full_like(t, v0)
    for te in edges_at:
        after = t >= te
        y[after] += amp * np.exp(-(t[after] - te) / tau)
    return y


@pytest.mark.parametrize("amp", [-0.02, 0.03])
def test_level_move_and_dip(amp):
    t = grid(30e-6, 2e-9)
    te = [5e-6, 15e-6]
    y = level(t, te, 1.04, amp, 0.2e-6)
    moves = level_moves(t, y, te, 1e-6, 0.3e-6)
    # before the second edge the first one's tail is exp(-50) of amp: nothing
    assert moves == pytest.approx(amp * math.exp(-5), rel=1e-3)
    dips = level_dips(t, y, te, 1e-6, 0.3e-6)
    assert dips == pytest.approx(amp, rel=1e-3)
    assert np.sign(dips[0]) == np.sign(amp)


def test_level_span_outside_record_fails():
    t = grid(10e-6, 2e-9)
    y = level(t, [5e-6], 1.0, -0.02, 0.2e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        level_moves(t, y, [9.5e-6], 1e-6, 0.3e-6)
    with pytest.raises(MeasureError, match="no edge"):
        level_dips(t, y, [], 1e-6, 0.3e-6)
    with pytest.raises(MeasureError, match="NaN"):
        level_dips(t, y, [float("nan")], 1e-6, 0.3e-6)


# ---------------------------------------------------------------- garbled records

def test_value_at_interpolates_and_checks():
    t = np.array([0.0, 1.0, 2.0])
    assert value_at(t, np.array([0.0, 2.0, 0.0]), 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="outside"):
        value_at(t, np.array([0.0, 2.0, 0.0]), 2.5)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "length", "text"])
def test_garbled_records_fail(bad):
    t = grid(T, 1e-9)
    y = trapezoid(t, 0.6, 1.0, 2e-6, 12e-6, 50e-9, 50e-9)
    if bad == "nan":
        y[100] = np.nan
    elif bad == "short":
        t, y = t[:1], y[:1]
    elif bad == "backwards":
        t = t.copy()
        t[50], t[51] = t[51], t[50]
    elif bad == "length":
        y = y[:-3]
    elif bad == "text":
        y = ["0.6"] * (t.size - 1) + ["volts"]
    for call in (lambda: edge_times(t, y, 0.6, 1.0),
                 lambda: cross_levels(t, y, y),
                 lambda: delays(t, y, 0.8, y, 0.8),
                 lambda: harmonic_dbc(t, y, 1 / T, 2, 0.0, T),
                 lambda: level_moves(t, y, [5e-6], 1e-6, 0.3e-6)):
        with pytest.raises(MeasureError):
            call()
