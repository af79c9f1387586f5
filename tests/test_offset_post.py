"""benches/offset.py on synthetic offset runs: the output DC with the excitation
off (0.1..0.2 ms) over the run's own demodulation gain, the step of the output
DC (to 0.3..0.4 ms) over the step of the signed in-phase input at 100 kHz.

With LOI = sin and LOQ = cos at 50 kHz, sgn(LOI)*sgn(LOQ) has its fundamental
along sin(2 pi 100k t): an input I sin + Q cos at 100 kHz has in-phase part I and
quadrature part Q (design review, R3). The excitation starts at 0.2 ms; the output
DC steps by the gain times I with the IF pole's 12 us time constant."""

import re

import numpy as np
import pytest

from benchrec import (LEVELS, at_run, channel, decay, fast_load,  # noqa: F401
                      garble, grid, load_script, run_fails, run_ok, tone, write_wrdata)
from benchrec import ROOT
from rakz import benchio

offset = load_script("offset")
T_A, T_B = 0.09e-3, 0.4e-3
T_ON = 0.2e-3                      # the deck's exc_td
TAU_IF = 12e-6                     # the IF pole (13 kHz)
I_EXC, Q_EXC = 2.0e-3, -0.9e-3     # excitation at the pins, in-phase and quadrature (V peak)
FEED = 4e-6                        # a 100 kHz carrier at the pins with the excitation off
# the records' linear interpolation costs the 100 kHz fundamental 0.07 %
REL = 2e-3


def offset_rec(dc=-3e-3, gain=10.0, i=I_EXC, q=Q_EXC, t_on=T_ON, t_end=T_B, lo_rev=False, **over):
    """Output DC dc with the excitation off; from t_on the excitation i sin + q cos
    at 100 kHz at the pins and the output DC stepping by gain * i (IF pole);
    a FEED carrier at 100 kHz (30 deg) at the pins throughout, and commutation
    ripple at 100 and 200 kHz at the output."""
    t = grid(T_A, t_end, 100e3)
    on = t >= t_on
    vin = (np.where(on, tone(t, i, 100e3, -90) + tone(t, q, 100e3), 0.0)
           + tone(t, FEED, 100e3, 30))
    step = np.where(on, gain * i * (1 - np.exp(-(t - t_on) / TAU_IF)), 0.0)
    vout = dc + step + tone(t, 0.2e-3, 100e3, 20) + tone(t, 0.05e-3, 200e3)
    rec = channel(t, vin, vout)
    if lo_rev:
        rec["loqp"], rec["loqn"] = rec["loqn"], rec["loqp"]
    rec.update(over)
    return t, rec


def write(folder, **kw):
    t, rec = offset_rec(**kw)
    folder.mkdir(parents=True, exist_ok=True)
    return write_wrdata(folder / "offset.dat", t, benchio.CHANNEL, rec)


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    d = tmp_path_factory.mktemp("offset_base")
    write(d)
    return d


def test_negative_offset(base, monkeypatch, capsys, fast_load):
    # -3 mV at the output over a gain of 10: -0.3 mV at the input
    at_run(monkeypatch, base)
    f = run_ok(offset, capsys)
    assert f["vos_mv"] == pytest.approx(-0.3, rel=REL)
    assert f["vout_dc_mv"] == pytest.approx(-3.0, rel=1e-5)
    assert f["sample_gain_db"] == pytest.approx(20.0, abs=0.02)
    assert f["dvin_inphase_uv"] == pytest.approx(I_EXC * 1e6, rel=REL)
    assert f["dvin_quad_uv"] == pytest.approx(Q_EXC * 1e6, rel=REL)
    assert list(f)[-1] == "vos_mv"


def test_positive_offset_other_gain(tmp_path, monkeypatch, capsys, fast_load):
    # +3 mV over a gain of 20: +0.15 mV
    write(tmp_path, dc=3e-3, gain=20.0)
    at_run(monkeypatch, tmp_path)
    f = run_ok(offset, capsys)
    assert f["vos_mv"] == pytest.approx(0.15, rel=REL)
    assert f["sample_gain_db"] == pytest.approx(26.0206, abs=0.02)


def test_gain_is_the_in_phase_part_alone(tmp_path, monkeypatch, capsys, fast_load):
    # the same in-phase step with three times the quadrature part: the same figure
    write(tmp_path, q=3 * Q_EXC)
    at_run(monkeypatch, tmp_path)
    f = run_ok(offset, capsys)
    assert f["vos_mv"] == pytest.approx(-0.3, rel=REL)
    assert f["dvin_quad_uv"] == pytest.approx(3 * Q_EXC * 1e6, rel=REL)


def test_inverted_output_step_fails(tmp_path, monkeypatch, capsys, fast_load):
    # a gain of -10 would refer the offset to the input with its sign swapped
    write(tmp_path, gain=-10.0)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "does not mix in phase", "-10")


def test_reversed_loq_pair_fails(tmp_path, monkeypatch, capsys, fast_load):
    # sgn(LOI)*sgn(LOQ) turned over: the in-phase step reads -I, the gain -10
    write(tmp_path, lo_rev=True)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "does not mix in phase")


def test_excitation_in_the_dc_window(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, t_on=0.15e-3)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "not off")


def test_missing_excitation(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, i=20e-6, q=0.0)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "excitation is missing")


def test_quadrature_only_excitation(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, i=0.0, q=2e-3)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "in-phase input step", "missing")


def test_channel_that_does_not_mix(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, gain=0.5)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "does not mix")


def test_decaying_loi_offset(tmp_path, monkeypatch, capsys, fast_load):
    # design review, R2, on the LOI pair
    t = grid(T_A, T_B, 100e3)
    s = 0.2 * np.sin(2 * np.pi * 50e3 * t)
    write(tmp_path, loip=LEVELS["vlob"] + s + decay(t, 0.05), loin=LEVELS["vlob"] - s)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "R2")


def test_dead_bias(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, vgm=1.3)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "vgm", "bias not alive")


def test_bias_that_dies_in_the_gain_window(tmp_path, monkeypatch, capsys, fast_load):
    t = grid(T_A, T_B, 100e3)
    write(tmp_path, pg=np.where(t < 0.25e-3, LEVELS["pg"], 1.8))
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "pg", "bias not alive")


def test_record_cut_short(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, t_end=0.38e-3)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "not inside the record")


def test_missing_and_nan(base, tmp_path, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "offset.dat")
    garble(base / "offset.dat", 1000, 17, "nan", tmp_path / "offset.dat")
    run_fails(offset, capsys, "offset.dat", "nan")


def spice_number(text):
    """A deck's number with an optional scale suffix (k, m, u, n)."""
    m = re.fullmatch(r"([-+0-9.eE]+)([kmun]?)", text.strip().lower())
    assert m, f"{text!r} is not a number"
    return float(m.group(1)) * {"": 1, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9}[m.group(2)]


def test_deck_starts_the_excitation_where_the_windows_expect_it():
    # benches/offset.sp: the synchronous excitation at 100 kHz from DC1, a whole
    # number of its periods (in phase with sgn(LOI)*sgn(LOQ)); the run ends at G1
    deck = (ROOT / "benches" / "offset.sp").read_text()
    board = re.search(r"^xb .* rkz_board (.*)$", deck, re.M).group(1)
    par = dict(w.split("=") for w in board.split())
    assert spice_number(par["exc_f"]) == pytest.approx(offset.F_EXC)
    assert spice_number(par["exc_td"]) == pytest.approx(offset.DC1)
    assert (offset.DC1 * offset.F_EXC) == pytest.approx(round(offset.DC1 * offset.F_EXC))
    stop = re.search(r"^tran\s+\S+\s+(\S+)", deck, re.M).group(1)
    assert spice_number(stop) == pytest.approx(offset.G1)
