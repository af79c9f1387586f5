"""benches/compression.py on a synthetic amplitude sweep through a tanh compressor.

Each run k has a carrier of amplitude a_k (101 kHz, differential, at the pins) and
a 1 kHz IF of G * V_L * tanh(a_k / V_L) at the output (G = 10, V_L = 40 mV), over
the script's window (one IF period). The gain falls 1 dB below its value at the
smallest amplitude (2 mV) where tanh(x)/x = tanh(x0)/x0 * 10^(-1/20), x = a / V_L,
x0 = 2 mV / V_L: a1 = 24.59 mV, solved here by bisection. Two of the five sweep
points bracket a1, 2 mV apart; with a1 at 30 % of the gap the nearest run is the
lower one, at 70 % the upper one. Each run's node extremes carry its index, so the
printed extremes name the run picked.
"""

import importlib.util
import math
import subprocess
import sys

import numpy as np
import pytest

from benchrec import (LEVELS, ROOT, at_run, channel, decay, fast_load,  # noqa: F401
                      garble, grid, link_run, load_script, run_fails, run_ok, tone, write_wrdata)
from rakz import benchio

comp = load_script("compression")
T_A, T_B = 0.24e-3, 1.25e-3   # compression.py reads 0.25..1.25 ms
G, V_L, A_MIN = 10.0, 40e-3, 2e-3
VDD = 1.8
NAMES = benchio.CHANNEL + comp.INNER


def spice_number(text):
    """A SPICE number ('1.25m'), by the long-record tools' reader (tools/longrec/lrmeasure.py)."""
    spec = importlib.util.spec_from_file_location("lrmeasure", ROOT / "tools" / "longrec" / "lrmeasure.py")
    lr = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lr)
    return lr.spice_number(text)


def one_db_point():
    """a (V) where tanh(a/V_L)/(a/V_L) falls 1 dB below its value at A_MIN."""
    x0 = A_MIN / V_L
    r = math.tanh(x0) / x0 * 10 ** (-1 / 20)
    lo, hi = x0, 3.0
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if math.tanh(mid) / mid > r else (lo, mid)
    return lo * V_L


A1 = one_db_point()
D = 2e-3
AMPS = [2e-3, 20e-3, A1 - 0.3 * D, A1 + 0.7 * D, 40e-3]


def comp_rec(k, a, compress=True, on_high=False, t_end=T_B, **over):
    t = grid(T_A, t_end, 101e3)
    vif = G * V_L * math.tanh(a / V_L) if compress else G * a
    vin = tone(t, a, 101e3, 10) + tone(t, 0.2e-3, 100e3)
    vout = tone(t, vif, 1e3, -35) + 1e-3 + tone(t, 0.02 * vif, 201e3)
    rec = channel(t, vin, vout)
    # node extremes that name the run: OP peaks at 1.25 + 0.01 k, ON at 1.23 + 0.01 k
    # (or the other way round with on_high)
    hi, lo = 1.20 + 0.01 * k, 1.18 + 0.01 * k
    if on_high:
        hi, lo = lo, hi
    rec["op"] = hi + tone(t, 0.05, 1e3)
    rec["on"] = lo + tone(t, 0.05, 1e3, 180)
    for i, n in enumerate(comp.INNER):
        rec[n] = 0.3 + 0.1 * i + 0.001 * k
    rec.update(over)
    return t, rec


def write(folder, k, a, **kw):
    t, rec = comp_rec(k, a, **kw)
    folder.mkdir(parents=True, exist_ok=True)
    return write_wrdata(folder / f"comp{k}.dat", t, NAMES, rec)


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    d = tmp_path_factory.mktemp("comp_base")
    for k, a in enumerate(AMPS):
        write(d, k, a)
    return d


def test_one_db_point_and_nearest_run(base, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, base, vdd=VDD)
    f = run_ok(comp, capsys)
    assert A1 == pytest.approx(24.5946e-3, rel=1e-5)
    # 2 mV between the bracketing points: interpolation and the 101 kHz record cost 0.12 %
    assert f["p1db_mv"] == pytest.approx(A1 * 1e3, rel=3e-3)
    assert f["gain_small_db"] == pytest.approx(20 * math.log10(G * V_L * math.tanh(A_MIN / V_L) / A_MIN),
                                               abs=0.01)
    assert f["near_vin_mv"] == pytest.approx(AMPS[2] * 1e3, rel=2e-3)       # run 2, the lower
    assert f["op_max_v"] == pytest.approx(1.27, abs=1e-5)
    assert f["op_min_v"] == pytest.approx(1.17, abs=1e-5)
    assert f["on_max_v"] == pytest.approx(1.25, abs=1e-5)
    assert f["x_max_v"] == pytest.approx(0.3 + 0.4 + 0.002, abs=1e-7)
    assert f["tail_min_v"] == pytest.approx(0.3 + 0.6 + 0.002, abs=1e-7)
    assert f["bleed_vsd_min_v"] == pytest.approx(VDD - 1.27, abs=1e-5)       # OP is the higher
    assert list(f)[-1] == "p1db_mv"


def test_nearest_run_above(base, tmp_path, monkeypatch, capsys, fast_load):
    # a1 at 70 % of the gap: run 3 is nearest; there ON is the higher node
    link_run(tmp_path, base, skip={"comp2.dat", "comp3.dat"})
    write(tmp_path, 2, A1 - 0.7 * D)
    write(tmp_path, 3, A1 + 0.3 * D, on_high=True)
    at_run(monkeypatch, tmp_path, vdd=VDD)
    f = run_ok(comp, capsys)
    assert f["p1db_mv"] == pytest.approx(A1 * 1e3, rel=3e-3)
    assert f["near_vin_mv"] == pytest.approx((A1 + 0.3 * D) * 1e3, rel=2e-3)
    assert f["on_max_v"] == pytest.approx(1.28, abs=1e-5)
    assert f["bleed_vsd_min_v"] == pytest.approx(VDD - 1.28, abs=1e-5)       # ON is the higher
    assert f["sp_max_v"] == pytest.approx(0.303, abs=1e-7)


def test_never_compresses(base, tmp_path, monkeypatch, capsys, fast_load):
    # runs 2..4 linear: the gain never falls 1 dB (at 20 mV it is 0.68 dB down)
    link_run(tmp_path, base, skip={"comp2.dat", "comp3.dat", "comp4.dat"})
    for k in (2, 3, 4):
        write(tmp_path, k, AMPS[k], compress=False)
    at_run(monkeypatch, tmp_path, vdd=VDD)
    run_fails(comp, capsys, "never falls")


@pytest.mark.parametrize("k", [4, 0])
def test_a_run_missing(base, tmp_path, monkeypatch, capsys, fast_load, k):
    link_run(tmp_path, base, skip={f"comp{k}.dat"})
    at_run(monkeypatch, tmp_path, vdd=VDD)
    run_fails(comp, capsys, "4 amplitude runs")


def test_an_extra_run(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base)
    write(tmp_path, 5, 50e-3)
    at_run(monkeypatch, tmp_path, vdd=VDD)
    run_fails(comp, capsys, "6 amplitude runs")


def test_one_db_point_under_the_second_amplitude(tmp_path, monkeypatch, capsys, fast_load):
    # the sweep's second point already lies past a1: the only bracket would span the
    # small-signal run (2 mV to 25.99 mV), which the script refuses
    for k, a in enumerate([A_MIN, A1 + 0.7 * D, 30e-3, 35e-3, 40e-3]):
        write(tmp_path, k, a)
    at_run(monkeypatch, tmp_path, vdd=VDD)
    run_fails(comp, capsys, "second amplitude", "small-signal run")


def test_cut_short_run(base, tmp_path, monkeypatch, capsys, fast_load):
    # an amplitude run that stopped at 1.2 ms, before the end of the window
    link_run(tmp_path, base, skip={"comp3.dat"})
    write(tmp_path, 3, AMPS[3], t_end=1.2e-3)
    at_run(monkeypatch, tmp_path, vdd=VDD)
    run_fails(comp, capsys, "not inside the record")


def test_garbled_row(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"comp1.dat"})
    garble(base / "comp1.dat", 3000, 7, "1.2.3", tmp_path / "comp1.dat")
    at_run(monkeypatch, tmp_path, vdd=VDD)
    run_fails(comp, capsys, "comp1.dat", "garbled")


def test_deck_matches_the_script():
    # benches/compression.sp runs N_RUNS amplitudes, each ending at the window's end;
    # the window is one IF period and whole periods of the carrier and the LO
    deck = (ROOT / "benches" / "compression.sp").read_text().splitlines()
    words = [ln.split() for ln in deck if ln.strip()]
    n = comp.N_RUNS
    assert [w for w in words if w[:3] == ["let", "amps", "="]] == [["let", "amps", "=", f"vector({n})"]]
    assert [w[2:] for w in words if w[:2] == ["foreach", "k"]] == [[str(k) for k in range(n)]]
    stops = [spice_number(w[2]) for w in words if w[0] == "tran"]
    assert stops == [pytest.approx(comp.T1, rel=1e-9)]
    assert (comp.T1 - comp.T0) * 1e3 == pytest.approx(1, abs=1e-9)
    assert (comp.T1 - comp.T0) * 101e3 == pytest.approx(101, abs=1e-9)
    assert (comp.T1 - comp.T0) * comp.F_LO == pytest.approx(50, abs=1e-9)


def test_nan(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"comp3.dat"})
    garble(base / "comp3.dat", 2000, 41, "nan", tmp_path / "comp3.dat")
    at_run(monkeypatch, tmp_path, vdd=VDD)
    run_fails(comp, capsys, "comp3.dat")


def test_no_supply_given(base, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, base)
    run_fails(comp, capsys, "SIGNOFF_VDD")


def test_generator_missing(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"comp0.dat"})
    write(tmp_path, 0, 20e-6)
    at_run(monkeypatch, tmp_path, vdd=VDD)
    run_fails(comp, capsys, "generator is missing")


def test_dead_bias(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"comp2.dat"})
    write(tmp_path, 2, AMPS[2], nb=0.9)
    at_run(monkeypatch, tmp_path, vdd=VDD)
    run_fails(comp, capsys, "nb", "bias not alive")


def test_decaying_loq_offset(base, tmp_path, monkeypatch, capsys, fast_load):
    # design review, R2
    t = grid(T_A, T_B, 101e3)
    c = 0.2 * np.cos(2 * np.pi * 50e3 * t)
    link_run(tmp_path, base, skip={"comp2.dat"})
    write(tmp_path, 2, AMPS[2], loqp=LEVELS["vlot"] + c + decay(t, 0.05), loqn=LEVELS["vlot"] - c)
    at_run(monkeypatch, tmp_path, vdd=VDD)
    run_fails(comp, capsys, "R2")


def stray_folder(base, tmp_path):
    link_run(tmp_path, base)
    (tmp_path / "comp_old.dat").write_text((base / "comp0.dat").read_text()[:2000])
    return tmp_path


def test_stray_file_is_a_measurement_error(base, tmp_path, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, stray_folder(base, tmp_path), vdd=VDD)
    run_fails(comp, capsys, "comp_old.dat")


def test_stray_file_still_fails_the_run(base, tmp_path):
    # the same case as a command: the crash ends it non-zero, so it is never a pass
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "compression.py")], cwd=ROOT,
                       env={"SIGNOFF_DIR": str(stray_folder(base, tmp_path)), "SIGNOFF_VDD": str(VDD),
                            "PATH": "/usr/bin:/bin"},
                       capture_output=True, text=True, timeout=120)
    assert r.returncode != 0
    assert "p1db_mv" not in r.stdout
