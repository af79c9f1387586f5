"""benches/gain.py on synthetic gain runs: a 2 mV carrier at 101 kHz at the pins
and a 20 mV IF at 1 kHz at the output give gain_db = 20.00."""

import math

import numpy as np
import pytest

from benchrec import (IDD, LEVELS, V_CORE_CM, at_run, channel, decay, fast_load,  # noqa: F401
                      garble, grid, load_script, run_fails, run_ok, tone, write_wrdata)
from rakz import benchio

gain = load_script("gain")
T_A, T_B = 0.49e-3, 2.5e-3          # record: the script's window (0.5..2.5 ms) and a margin


def gain_rec(vin_pk=2e-3, vif_pk=20e-3, **over):
    t = grid(T_A, T_B, 201e3)
    vin = tone(t, vin_pk, 101e3, 30) + tone(t, 0.5e-3, 100e3)       # carrier + LO feedthrough
    vout = (tone(t, vif_pk, 1e3, -70) + tone(t, 0.05 * vif_pk, 201e3, 10)
            + tone(t, 0.03 * vif_pk, 199e3) + tone(t, 0.2e-3, 100e3) + 2e-3)
    rec = channel(t, vin, vout)
    rec["op"] = V_CORE_CM + 0.1 + tone(t, 0.15, 1e3)                # 1.15 .. 1.45 V
    rec["on"] = V_CORE_CM - 0.1 + tone(t, 0.12, 1e3, 180)          # 0.98 .. 1.22 V
    rec.update(over)
    return t, rec


def write(folder, **kw):
    t, rec = gain_rec(**kw)
    folder.mkdir(parents=True, exist_ok=True)
    return write_wrdata(folder / "gain.dat", t, benchio.CHANNEL, rec)


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    d = tmp_path_factory.mktemp("gain_base")
    write(d)
    return d


def test_gain_20db(base, monkeypatch, capsys):
    at_run(monkeypatch, base)
    f = run_ok(gain, capsys)
    assert f["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert f["vin_mv"] == pytest.approx(2.0, rel=1e-3)
    assert f["vif_mv"] == pytest.approx(20.0, rel=1e-3)
    assert f["residue_pct"] == pytest.approx(5.0, abs=0.01)          # the larger of 201 / 199 kHz
    assert f["idd_ua"] == pytest.approx(IDD * 1e6, abs=0.01)
    assert f["op_min_v"] == pytest.approx(1.15, abs=1e-5)
    assert f["op_max_v"] == pytest.approx(1.45, abs=1e-5)
    assert f["on_min_v"] == pytest.approx(0.98, abs=1e-5)
    assert f["on_max_v"] == pytest.approx(1.22, abs=1e-5)
    for k, v in LEVELS.items():
        assert f[f"{k}_v"] == pytest.approx(v, abs=1e-5)
    # the last two lines are the figures of the limits
    assert list(f)[-2:] == ["gain_db", "idd_ua"]


def test_gain_another_ratio(tmp_path, monkeypatch, capsys, fast_load):
    # 4 mV in, 14.2 mV out: 20 log10(3.55) = 11.005 dB
    write(tmp_path, vin_pk=4e-3, vif_pk=14.2e-3)
    at_run(monkeypatch, tmp_path)
    assert run_ok(gain, capsys)["gain_db"] == pytest.approx(20 * math.log10(3.55), abs=0.01)


def test_missing_record(tmp_path, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, tmp_path)
    run_fails(gain, capsys, "gain.dat")


def test_no_run_folder(tmp_path, monkeypatch, capsys, fast_load):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    run_fails(gain, capsys, "SIGNOFF_DIR")


@pytest.mark.parametrize("text", ["nan", "1.2.3e-4"])
def test_garbled_or_nan(base, tmp_path, monkeypatch, capsys, text, fast_load):
    garble(base / "gain.dat", 1234, 5, text, tmp_path / "gain.dat")
    at_run(monkeypatch, tmp_path)
    run_fails(gain, capsys, "gain.dat")


def test_record_ends_before_the_window(base, tmp_path, monkeypatch, capsys, fast_load):
    # a record that stops at 2 ms does not hold the 0.5..2.5 ms window
    lines = (base / "gain.dat").read_text().splitlines()
    (tmp_path / "gain.dat").write_text("\n".join(lines[:int(len(lines) * 0.75)]) + "\n")
    at_run(monkeypatch, tmp_path)
    run_fails(gain, capsys, "window")


def test_dead_bias(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, vlot=0.3)
    at_run(monkeypatch, tmp_path)
    run_fails(gain, capsys, "vlot", "bias not alive")


def test_no_supply_current(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, idd=2e-6)
    at_run(monkeypatch, tmp_path)
    run_fails(gain, capsys, "idd_ua")


def test_decaying_lo_offset(tmp_path, monkeypatch, capsys, fast_load):
    # design review, R2: the LOQ generator started at its peak leaves a DC that decays
    # (the LOI pair's case is in the demod and offset tests)
    t, rec = gain_rec()
    rec["loqn"] = rec["loqn"] - decay(t, 0.2)
    write_wrdata(tmp_path / "gain.dat", t, benchio.CHANNEL, rec)
    at_run(monkeypatch, tmp_path)
    run_fails(gain, capsys, "R2")


def test_missing_excitation(tmp_path, monkeypatch, capsys, fast_load):
    write(tmp_path, vin_pk=20e-6, vif_pk=0.2e-3)
    at_run(monkeypatch, tmp_path)
    run_fails(gain, capsys, "excitation")


def test_too_coarse(tmp_path, monkeypatch, capsys, fast_load):
    t, rec = gain_rec()
    k = np.arange(0, t.size, 2)                      # twice the step: 201 kHz is no longer resolved
    write_wrdata(tmp_path / "gain.dat", t[k], benchio.CHANNEL,
                 {n: (v[k] if np.ndim(v) else v) for n, v in rec.items()})
    at_run(monkeypatch, tmp_path)
    run_fails(gain, capsys, "coarse")
