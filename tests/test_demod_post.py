"""benches/demod.py on synthetic tissue-step runs (design review, R3).

With LOI = sin and LOQ = cos at 50 kHz, sgn(LOI)*sgn(LOQ) has its fundamental
along sin(2 pi 100k t): an input I sin + Q cos at 100 kHz has in-phase part I and
quadrature part Q. The R_e step is 24.5 uV at -50 degrees (in-phase 15.748 uV,
quadrature -18.768 uV) and the output DC steps by 10 x the in-phase part, so
gain_vv = +10; flipping the output step, the input step or the LOQ pair flips it.
"""

import importlib.util
import math
import os

import numpy as np
import pytest

from benchrec import (LEVELS, ROOT, at_run, channel, decay, fast_load,  # noqa: F401
                      garble, grid, link_run, load_script, run_fails, run_ok, tone, write_wrdata)
from rakz import benchio

demod = load_script("demod")


def spice_number(text):
    """A SPICE number ('0.75m'), by the long-record tools' reader (tools/longrec/lrmeasure.py)."""
    spec = importlib.util.spec_from_file_location("lrmeasure", ROOT / "tools" / "longrec" / "lrmeasure.py")
    lr = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lr)
    return lr.spice_number(text)


T_A, T_B = 0.24e-3, 0.75e-3   # demod.py reads 0.25..0.75 ms
I0, Q0 = 2.0e-3, -0.9e-3           # the 60 ohm run's input at 100 kHz (V peak)
STEP, DEG = 24.5e-6, -50.0         # the R_e step at the pins
GAIN = 10.0
DC0 = 3.0e-3                       # output DC of the 60 ohm run
# the records' linear interpolation costs the 100 kHz fundamental 0.07 %
REL = 2e-3


def rec_for(i, q, dc, lo_rev=False, t_end=T_B, **over):
    t = grid(T_A, t_end, 100e3)
    vin = tone(t, i, 100e3, -90) + tone(t, q, 100e3)                   # i sin + q cos
    vout = dc + tone(t, 0.1e-3, 100e3, 20) + tone(t, 0.05e-3, 200e3)   # DC + commutation ripple
    rec = channel(t, vin, vout)
    if lo_rev:
        rec["loqp"], rec["loqn"] = rec["loqn"], rec["loqp"]
    rec.update(over)
    return t, rec


def write(folder, name, *args, **kw):
    t, rec = rec_for(*args, **kw)
    folder.mkdir(parents=True, exist_ok=True)
    return write_wrdata(folder / name, t, benchio.CHANNEL, rec)


def stepped(step=STEP, deg=DEG, gain=GAIN):
    di = step * math.cos(math.radians(deg))
    dq = step * math.sin(math.radians(deg))
    return I0 + di, Q0 + dq, DC0 + gain * di


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    d = tmp_path_factory.mktemp("demod_base")
    write(d, "demod60.dat", I0, Q0, DC0)
    write(d, "demod61.dat", *stepped())
    return d


def test_known_step(base, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, base)
    f = run_ok(demod, capsys)
    di = STEP * math.cos(math.radians(DEG))
    assert f["gain_vv"] == pytest.approx(GAIN, rel=REL)
    assert f["dvin_inphase_uv"] == pytest.approx(di * 1e6, rel=REL)
    assert f["dvin_quad_uv"] == pytest.approx(STEP * math.sin(math.radians(DEG)) * 1e6, rel=REL)
    assert f["vin_inphase_uv"] == pytest.approx(I0 * 1e6, rel=REL)
    assert f["vin_quad_uv"] == pytest.approx(Q0 * 1e6, rel=REL)
    assert f["vout_dc_mv"] == pytest.approx(DC0 * 1e3, rel=1e-5)
    assert f["dvout_uv"] == pytest.approx(GAIN * di * 1e6, rel=1e-4)
    assert list(f)[-1] == "gain_vv"


def test_step_at_0_degrees(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"demod61.dat"})
    write(tmp_path, "demod61.dat", *stepped(deg=0.0, gain=-7.0))
    at_run(monkeypatch, tmp_path)
    f = run_ok(demod, capsys)
    assert f["gain_vv"] == pytest.approx(-7.0, rel=REL)
    assert f["dvin_inphase_uv"] == pytest.approx(STEP * 1e6, rel=REL)
    assert abs(f["dvin_quad_uv"]) < 1e-3 * STEP * 1e6


def test_output_step_flipped(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"demod61.dat"})
    write(tmp_path, "demod61.dat", *stepped(gain=-GAIN))
    at_run(monkeypatch, tmp_path)
    assert run_ok(demod, capsys)["gain_vv"] == pytest.approx(-GAIN, rel=REL)


def test_input_step_flipped(base, tmp_path, monkeypatch, capsys, fast_load):
    # the pins step the other way while the output DC steps up as before
    i1, q1, _ = stepped(step=-STEP)
    _, _, dc1 = stepped()
    link_run(tmp_path, base, skip={"demod61.dat"})
    write(tmp_path, "demod61.dat", i1, q1, dc1)
    at_run(monkeypatch, tmp_path)
    f = run_ok(demod, capsys)
    assert f["gain_vv"] == pytest.approx(-GAIN, rel=REL)
    assert f["dvin_inphase_uv"] < 0


def test_lo_pair_reversed(tmp_path, monkeypatch, capsys, fast_load):
    # the same pins and outputs with LOQP and LOQN exchanged: the reference flips
    write(tmp_path, "demod60.dat", I0, Q0, DC0, lo_rev=True)
    write(tmp_path, "demod61.dat", *stepped(), lo_rev=True)
    at_run(monkeypatch, tmp_path)
    f = run_ok(demod, capsys)
    assert f["gain_vv"] == pytest.approx(-GAIN, rel=REL)
    assert f["vin_inphase_uv"] == pytest.approx(-I0 * 1e6, rel=REL)


def test_no_step(base, tmp_path, monkeypatch, capsys, fast_load):
    tmp_path.mkdir(exist_ok=True)
    os.symlink(base / "demod60.dat", tmp_path / "demod60.dat")
    os.symlink(base / "demod60.dat", tmp_path / "demod61.dat")
    at_run(monkeypatch, tmp_path)
    run_fails(demod, capsys, "tissue step")


def test_stuck_lo(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"demod61.dat"})
    # a dead LOQ generator: both pins sit at VLOT (a held pair is refused by R2 first)
    write(tmp_path, "demod61.dat", *stepped(), loqp=LEVELS["vlot"], loqn=LEVELS["vlot"])
    at_run(monkeypatch, tmp_path)
    run_fails(demod, capsys, "stuck LO")


def test_decaying_loi_offset(base, tmp_path, monkeypatch, capsys, fast_load):
    # design review, R2, on the LOI pair
    t = grid(T_A, T_B, 100e3)
    link_run(tmp_path, base, skip={"demod61.dat"})
    write(tmp_path, "demod61.dat", *stepped(),
          loip=LEVELS["vlob"] + 0.2 * np.sin(2 * math.pi * 50e3 * t) + decay(t, 0.1))
    at_run(monkeypatch, tmp_path)
    run_fails(demod, capsys, "R2")


def test_dead_bias_in_the_second_run(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"demod61.dat"})
    write(tmp_path, "demod61.dat", *stepped(), pg=1.75)
    at_run(monkeypatch, tmp_path)
    run_fails(demod, capsys, "pg", "bias not alive")


def test_missing_or_nan(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"demod61.dat"})
    at_run(monkeypatch, tmp_path)
    run_fails(demod, capsys, "demod61.dat")
    garble(base / "demod61.dat", 700, 3, "nan", tmp_path / "demod61.dat")
    run_fails(demod, capsys, "demod61.dat", "nan")


def test_deck_runs_cover_the_window():
    # every transient of benches/demod.sp ends at the window's end; the window
    # holds 25 LO periods and 50 carrier periods
    stops = [spice_number(ln.split()[2]) for ln in (ROOT / "benches" / "demod.sp").read_text().splitlines()
             if ln.split()[:1] == ["tran"]]
    assert stops == [pytest.approx(demod.T1, rel=1e-9)] * 2
    assert (demod.T1 - demod.T0) * demod.F_LO == pytest.approx(25, abs=1e-9)
    assert (demod.T1 - demod.T0) * demod.F_REF == pytest.approx(50, abs=1e-9)


def test_cut_short_run(base, tmp_path, monkeypatch, capsys, fast_load):
    # a 61 ohm run that stopped at 0.7 ms, before the end of the window
    link_run(tmp_path, base, skip={"demod61.dat"})
    write(tmp_path, "demod61.dat", *stepped(), t_end=0.7e-3)
    at_run(monkeypatch, tmp_path)
    run_fails(demod, capsys, "not inside the record")


def test_garbled_row(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"demod60.dat"})
    garble(base / "demod60.dat", 1500, 5, "0.12.3", tmp_path / "demod60.dat")
    at_run(monkeypatch, tmp_path)
    run_fails(demod, capsys, "demod60.dat", "garbled")
