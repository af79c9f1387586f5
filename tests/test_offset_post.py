"""benches/offset.py on synthetic offset runs: the output DC with the excitation
off (0.5..1.5 ms) over the run's own 1 kHz-IF gain (2..3 ms), with its sign."""

import numpy as np
import pytest

from benchrec import (LEVELS, at_run, channel, decay, fast_load,  # noqa: F401
                      garble, grid, load_script, run_fails, run_ok, tone, write_wrdata)
from rakz import benchio

offset = load_script("offset")
T_A, T_B = 0.49e-3, 3.0e-3
# the records' linear interpolation costs the 101 kHz carrier 0.07 %
REL = 2e-3


def offset_rec(dc=-3e-3, vin_pk=2e-3, vif_pk=20e-3, t_on=1.502e-3, **over):
    """Excitation (vin_pk at 101 kHz, vif_pk at 1 kHz out) from t_on (just after the
    DC window); output DC dc;
    a 0.3 mV LO feedthrough at 100 kHz at the pins and 0.2 mV ripple at the output."""
    t = grid(T_A, T_B, 101e3)
    on = t >= t_on
    vin = np.where(on, tone(t, vin_pk, 101e3, 15), 0.0) + tone(t, 0.3e-3, 100e3)
    vout = dc + np.where(on, tone(t, vif_pk, 1e3, 40), 0.0) + tone(t, 0.2e-3, 100e3)
    rec = channel(t, vin, vout)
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
    assert f["sample_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert list(f)[-1] == "vos_mv"


def test_positive_offset_other_gain(tmp_path, monkeypatch, capsys, fast_load):
    # +3 mV over a gain of 20 (40 mV IF from 2 mV): +0.15 mV
    write(tmp_path, dc=3e-3, vif_pk=40e-3)
    at_run(monkeypatch, tmp_path)
    f = run_ok(offset, capsys)
    assert f["vos_mv"] == pytest.approx(0.15, rel=REL)
    assert f["sample_gain_db"] == pytest.approx(26.0206, abs=0.01)


def test_excitation_in_the_dc_window(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, t_on=0.4e-3)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "not off")


def test_missing_excitation(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, vin_pk=20e-6, vif_pk=0.2e-3)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "excitation is missing")


def test_channel_that_does_not_mix(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, vif_pk=1e-3)                  # gain 0.5
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "does not mix")


def test_decaying_loi_offset(tmp_path, monkeypatch, capsys, fast_load):
    # design review, R2, on the LOI pair
    t = grid(T_A, T_B, 101e3)
    s = 0.2 * np.sin(2 * np.pi * 50e3 * t)
    write(tmp_path, loip=LEVELS["vlob"] + s + decay(t, 0.05), loin=LEVELS["vlob"] - s)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "R2")


def test_dead_bias(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, vgm=1.3)
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "vgm", "bias not alive")


def test_missing_and_nan(base, tmp_path, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, tmp_path)
    run_fails(offset, capsys, "offset.dat")
    garble(base / "offset.dat", 5000, 17, "nan", tmp_path / "offset.dat")
    run_fails(offset, capsys, "offset.dat", "nan")
