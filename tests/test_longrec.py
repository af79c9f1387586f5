"""tools/longrec (the model's long records and sweeps) without the long runs:
its card and number reading, its gain and tone measurements, the respiration
post on a synthetic run folder with a known answer, the leak-bench rejection on
synthetic runs, the transistor points' reading, the linearity post script, and
the board copy it runs on (held to benches/board.sp line for line, and by one
short ngspice run: equal to rkz_board at rest, its R_e and its LO harmonics as
written)."""

import importlib.util
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benchrec import (LEVELS, at_run, channel, fast_load, grid, load_script,  # noqa: F401
                      run_fails, run_ok, tone, write_wrdata)
from rakz import benchio, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LR = ROOT / "tools" / "longrec"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


L = _load("lrmeasure", LR / "lrmeasure.py")
LRC = _load("longrec", LR / "longrec.py")
MeasureError = measure.MeasureError
TWO_PI = 2 * math.pi


# ---------------------------------------------------------------- numbers and cards

@pytest.mark.parametrize("text,value", [("50k", 5e4), ("80p", 8e-11), ("80pF", 8e-11), ("1meg", 1e6),
                                        ("1M", 1e-3), ("3e-4", 3e-4), ("-0.5u", -5e-7), (".12", 0.12),
                                        ("2.5MEG", 2.5e6), ("7", 7.0)])
def test_spice_number(text, value):
    assert L.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "k", "1..2", "abc", "nan", "1e999", "5 k", "x5"])
def test_spice_number_garbled(text):
    with pytest.raises(MeasureError):
        L.spice_number(text)


def test_va_defaults():
    d = L.va_defaults(CASES / "longrec_model.va")
    assert d == {"GM": 3.0e-4, "VL": 0.12, "VW": 0.05, "REFF": 5.0e4, "ABUF": 0.9, "ROUT": 5.0e3, "VOS": 0.0}


def test_va_defaults_bad(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        L.va_defaults(tmp_path / "none.va")
    p = tmp_path / "dup.va"
    p.write_text("parameter real GM = 1;\nparameter real GM = 2;\n")
    with pytest.raises(MeasureError, match="twice"):
        L.va_defaults(p)
    p.write_text("module x; endmodule\n")
    with pytest.raises(MeasureError, match="no parameter"):
        L.va_defaults(p)
    p.write_text("parameter real GM = 3e-4x;\n")
    with pytest.raises(MeasureError, match="not a number"):
        L.va_defaults(p)


def test_read_card():
    known = L.va_defaults(CASES / "longrec_model.va")
    c = L.read_card(CASES / "longrec_card.sp", known)
    assert c == pytest.approx({"GM": 2.9e-4, "VL": 0.065, "REFF": 52e3, "ABUF": 0.88, "VOS": -1.5e-3})
    p = L.model_params(c, known)
    assert p["GM"] == 2.9e-4 and p["VW"] == 0.05 and p["ROUT"] == 5e3


@pytest.mark.parametrize("text,why", [
    ("* nothing\n", "0 cards"),
    (".model rkzm rakzdemod_va GM=1\n.model rkzm rakzdemod_va GM=2\n", "2 cards"),
    (".model rkzm othermodule GM=1\n", "not of module"),
    (".model rkzm rakzdemod_va GM=1 XX=2\n", "no parameter XX"),
    (".model rkzm rakzdemod_va GM=1\n+ GM=2\n", "twice"),
    (".model rkzm rakzdemod_va GM=1e-3q\n", "not a SPICE number"),
    (".model rkzm rakzdemod_va GM\n", "NAME=value"),
    ("+ GM=1\n", "continuation"),
])
def test_read_card_bad(tmp_path, text, why):
    known = L.va_defaults(CASES / "longrec_model.va")
    p = tmp_path / "card.sp"
    p.write_text(text)
    with pytest.raises(MeasureError, match=why):
        L.read_card(p, known)


def test_read_card_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        L.read_card(tmp_path / "card_tt.sp", {"GM": 1})


def test_setup_missing_card_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        LRC.Setup("carrier", "tt", str(tmp_path / "card_tt.sp"), tmp_path / "out", [])
    s = LRC.Setup("carrier", "tt", "defaults", tmp_path / "out", ["carrier", "--card", "defaults"])
    assert s.card == {} and s.params["GM"] > 0
    meta, notes = s.header("title")
    meta = dict(meta)
    assert meta["source"].startswith("model") and meta["corner"] == "tt"
    assert notes[0] == "title" and any("none: the model's defaults" in n for n in notes)


# ---------------------------------------------------------------- gains and tones

def test_conv_gain_known():
    t = grid(0.49e-3, 2.5e-3, 201e3)
    vin = tone(t, 2e-3, 101e3, 30)
    vout = tone(t, 20e-3, 1e3, -70) + tone(t, 3e-3, 201e3) + 1e-3
    g, a_in, a_if = L.conv_gain(t, vin, vout, 101e3, 1e3, 0.5e-3, 2.5e-3)
    assert g == pytest.approx(10.0, rel=2e-3)
    assert a_in == pytest.approx(2e-3, rel=2e-3) and a_if == pytest.approx(20e-3, rel=1e-4)
    # another carrier and IF: 119 kHz to 19 kHz
    t = grid(0.49e-3, 2.5e-3, 119e3)
    g, _, _ = L.conv_gain(t, tone(t, 2e-3, 119e3), tone(t, 5e-3, 19e3) + tone(t, 40e-3, 1e3),
                          119e3, 19e3, 0.5e-3, 2.5e-3)
    assert g == pytest.approx(2.5, rel=2e-3)


def test_conv_gain_fails():
    t = grid(0.49e-3, 2.5e-3, 101e3)
    with pytest.raises(MeasureError, match="missing"):
        L.conv_gain(t, tone(t, 1e-5, 101e3), tone(t, 1e-3, 1e3), 101e3, 1e3, 0.5e-3, 2.5e-3)
    with pytest.raises(MeasureError, match="whole number"):
        L.conv_gain(t, tone(t, 2e-3, 101e3), tone(t, 1e-3, 1e3), 101e3, 1e3, 0.5e-3, 2.45e-3)
    bad = tone(t, 2e-3, 101e3)
    bad[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        L.conv_gain(t, bad, tone(t, 1e-3, 1e3), 101e3, 1e3, 0.5e-3, 2.5e-3)


def test_tone_on_signs():
    t = np.arange(0, 8.0005, 1e-3)
    w = TWO_PI * 0.25
    ref = 60 + 0.5 * np.sin(w * t) + 0.05 * np.sin(TWO_PI * 1.25 * t)
    y = 0.01 + 3 * np.sin(w * t) + 1 * np.cos(w * t) + 0.2 * np.sin(TWO_PI * 1.25 * t)
    a, i, q = L.tone_on(t, y, ref, 0.25, 0, 8, 0.25)
    assert a == pytest.approx(0.5, rel=1e-6)
    assert i == pytest.approx(3.0, rel=1e-5) and q == pytest.approx(1.0, rel=1e-5)
    _, i, q = L.tone_on(t, -y, ref, 0.25, 0, 8, 0.25)
    assert i == pytest.approx(-3.0, rel=1e-5) and q == pytest.approx(-1.0, rel=1e-5)
    a, i, _ = L.tone_on(t, y, ref, 1.25, 0, 8, 0.025)
    assert a == pytest.approx(0.05, rel=1e-5) and i == pytest.approx(0.2, rel=1e-5)
    with pytest.raises(MeasureError, match="reference"):
        L.tone_on(t, y, np.full_like(t, 60.0), 0.25, 0, 8, 1e-3)
    with pytest.raises(MeasureError, match="reference"):
        L.tone_on(t, y, ref, 0.25, 0, 8, 0.6)
    with pytest.raises(MeasureError, match="ref_min"):
        L.tone_on(t, y, ref, 0.25, 0, 8, 0.0)


def test_commutation_and_params():
    loi = np.array([0.4, -0.4, 0.4, 0.0])
    loq = np.array([0.4, 0.4, -0.4, 0.4])
    s = L.commutation(loi, loq, 0.05)
    assert s[0] == pytest.approx(math.tanh(8) ** 2) and s[1] == pytest.approx(-math.tanh(8) ** 2)
    assert s[2] < 0 and s[3] == 0
    with pytest.raises(MeasureError):
        L.commutation(loi, loq, 0.0)
    with pytest.raises(MeasureError):
        L.commutation(loi, loq[:3], 0.05)
    p = {"GM": 3e-4, "REFF": 5e4, "ABUF": 0.9, "ROUT": 5e3}
    g = L.demod_gain_params(p, 4 / math.pi)
    assert g == pytest.approx(3e-4 * 5e4 * 0.9 * 2 / math.pi * 1e6 / 1.005e6, rel=1e-12)
    assert L.demod_gain_params(dict(p, GM=6e-4), 4 / math.pi) == pytest.approx(2 * g)
    with pytest.raises(MeasureError, match="ABUF"):
        L.demod_gain_params({"GM": 1, "REFF": 1, "ROUT": 1}, 1.0)


def test_timepoints():
    log = "Transient timepoints = 80500012\nAccepted timepoints = 80500011\nRejected timepoints = 1\n"
    assert L.timepoints(log, 80500000) == (80500011, 1)
    with pytest.raises(MeasureError, match="against"):
        L.timepoints(log, 40250000)
    with pytest.raises(MeasureError, match="rejected"):
        L.timepoints(log.replace("= 1\n", "= 90000\n"), 80500000)
    with pytest.raises(MeasureError, match="no step count"):
        L.timepoints("Accepted timepoints = 5\n", 5)
    with pytest.raises(MeasureError, match="not a number"):
        L.timepoints("Accepted timepoints = x\nRejected timepoints = 0\n", 5)


# ---------------------------------------------------------------- respiration, end to end

G_VV = 8.36               # demodulation gain of the synthetic step (V/V)
DVIN = 15.6e-6            # in-phase input step per ohm (V)
I0, Q0, DC0 = 1.88e-3, -0.87e-3, 15.7e-3


COARSE = 1.02             # the record's step makes the demodulated step 2 % larger than 25 ns


def _step_rec(re_ohm, g=G_VV):
    t = grid(39.9e-3, 42e-3, 100e3)
    di = (re_ohm - 60) * DVIN
    vin = (I0 + di) * np.sin(TWO_PI * 100e3 * t) + (Q0 - 0.4 * di) * np.cos(TWO_PI * 100e3 * t)
    vout = DC0 + g * di + tone(t, 2e-3, 200e3, 10)
    return t, {"vin": vin, "vout": vout, "loi": 0.4 * np.sin(TWO_PI * 50e3 * t),
               "loq": 0.4 * np.cos(TWO_PI * 50e3 * t)}


def _s1():
    t = np.linspace(0, 20e-6, 200001)[:-1]
    s = L.commutation(0.4 * np.sin(TWO_PI * 50e3 * t), 0.4 * np.cos(TWO_PI * 50e3 * t), 0.05)
    return 2 * float(np.mean(s * np.sin(TWO_PI * 100e3 * t)))


def _params():
    """Parameters whose own demodulation gain is G_VV."""
    p = {"REFF": 5e4, "ABUF": 0.9, "ROUT": 5e3, "VW": 0.05}
    p["GM"] = G_VV / (p["REFF"] * p["ABUF"] * _s1() / 2 * 1e6 / (1e6 + p["ROUT"]))
    return p


def resp_folder(d, k_breath=1.0, k_heart=1.0, re_amp=0.5, log=True):
    d.mkdir(parents=True, exist_ok=True)
    for r in (59.5, 60.5):
        for tag, g in (("100n", G_VV * COARSE), ("25n", G_VV)):
            t, rec = _step_rec(r, g)
            write_wrdata(d / f"step_{r:g}_{tag}.dat", t, ["vin", "vout", "loi", "loq"], rec)
    t = np.round(np.arange(0, 8.0505, 1e-3), 9)
    lag = 0.03            # the recorder's low-pass: the same small lag on both records
    b = re_amp * 0.99999 * np.sin(TWO_PI * 0.25 * t - lag)
    h = 0.05 * 0.9998 * np.sin(TWO_PI * 1.25 * t - 5 * lag)
    sens = G_VV * COARSE * DVIN
    fo = DC0 + sens * (k_breath * b + k_heart * h) + 0.3e-6 * np.sin(TWO_PI * 0.5 * t)
    write_wrdata(d / "record.dat", t, ["fo", "fr"], {"fo": fo, "fr": 60 + b + h})
    if log:
        (d / "run.log").write_text("Transient timepoints = 80500010\nAccepted timepoints = 80500009\n"
                                   "Rejected timepoints = 1\n")
    return d


@pytest.fixture(scope="module")
def resp(tmp_path_factory):
    return resp_folder(tmp_path_factory.mktemp("resp"))


def test_respiration_known(resp, fast_load):
    """The record moves as the 100 ns step predicts, 2 % above what the 25 ns
    step and the parameters give. (Record steps of period/61 cost the 100 kHz
    fundamentals 0.07 %, hence 2e-3 on what is read from them.)"""
    f, comps, _ = LRC.respiration_measure(resp, _params())
    assert f["gain_vv_step"] == pytest.approx(G_VV * COARSE, rel=2e-3)
    assert f["gain_vv_step_25n"] == pytest.approx(G_VV, rel=2e-3)
    assert f["step_cost_pct"] == pytest.approx(2.0, abs=0.01)
    assert f["dvin_i_uv_per_ohm"] == pytest.approx(DVIN * 1e6, rel=2e-3)
    assert f["dvin_q_uv_per_ohm"] == pytest.approx(-0.4 * DVIN * 1e6, rel=2e-3)
    assert f["dvout_uv_per_ohm"] == pytest.approx(G_VV * COARSE * DVIN * 1e6, rel=1e-4)
    assert f["gain_vv_params"] == pytest.approx(G_VV, rel=2e-3)
    assert f["vout_dc_mv"] == pytest.approx(DC0 * 1e3, rel=1e-4)
    b, h = comps
    assert (b["component"], h["component"]) == ("breathing", "heart")
    assert b["meas_uv"] == pytest.approx(0.5 * G_VV * COARSE * DVIN * 1e6, rel=1e-3)
    assert h["meas_uv"] == pytest.approx(0.05 * G_VV * COARSE * DVIN * 1e6, rel=1e-3)
    for c in comps:
        assert c["ratio_step"] == pytest.approx(1.0, abs=2e-3)
        assert c["ratio_params"] == pytest.approx(COARSE, abs=4e-3)
        assert abs(c["quad_uv"]) < 1e-3 * abs(c["meas_uv"])
    assert f["h2_breathing_uv"] == pytest.approx(0.3, rel=1e-3)


def test_respiration_sign_and_factor(tmp_path, fast_load):
    f, comps, _ = LRC.respiration_measure(resp_folder(tmp_path / "a", k_breath=-1.0, k_heart=2.0),
                                          _params())
    assert comps[0]["ratio_step"] == pytest.approx(-1.0, abs=2e-3)
    assert comps[1]["ratio_step"] == pytest.approx(2.0, abs=4e-3)


def test_respiration_fails(tmp_path, resp, fast_load):
    with pytest.raises(MeasureError, match="not 0.5 ohm"):
        LRC.respiration_measure(resp_folder(tmp_path / "amp", re_amp=0.4), _params())
    d = resp_folder(tmp_path / "nolog", log=False)
    with pytest.raises(MeasureError, match="run.log"):
        LRC.respiration_measure(d, _params())
    (d / "run.log").write_text("Accepted timepoints = 40250000\nRejected timepoints = 0\n")
    with pytest.raises(MeasureError, match="fixed step"):
        LRC.respiration_measure(d, _params())
    d = tmp_path / "norec"
    shutil.copytree(resp, d)
    (d / "record.dat").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        LRC.respiration_measure(d, _params())
    lines = (resp / "record.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-02", "e-0x", 1)
    (d / "record.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        LRC.respiration_measure(d, _params())


# ---------------------------------------------------------------- leak-bench rejection

def _leak_runs(chan=(1e-6, 0.5e-6), gil=100e-6, inj=1.0, g_g=10.5):
    inj_fn = LRC.expected_injection
    t = grid(0.49e-3, 2.5e-3, 101e3)
    s50, c50 = np.sin(TWO_PI * 50e3 * t), np.cos(TWO_PI * 50e3 * t)
    s100 = np.sin(TWO_PI * 100e3 * t)
    x50, x100 = inj * inj_fn(0.2, 50e3), inj * inj_fn(0.2, 100e3)
    z = np.zeros_like(t)

    def rec(vin=z, vout=0.0, gilbert=False, lop=None, lqp=None):
        loi = 0.4 * (s100 if gilbert else s50)
        loq = np.full_like(t, 0.4) if gilbert else 0.4 * c50
        return {"t": t, "vin": vin, "vout": vout + z, "loi": loi, "loq": loq,
                "lop": 0.9 + loi / 2 if lop is None else lop, "lqp": 1.1 + loq / 2 if lqp is None else lqp}
    gain_in = tone(t, 2e-3, 101e3)
    return {
        "s_gain": rec(gain_in, 5e-3 + 10 * 2e-3 * np.cos(TWO_PI * 1e3 * t)),
        "s_floor": rec(vout=5e-3), "s_floor2": rec(vout=5e-3 + 10 * 1e-9),
        "s_loi": rec(x50 * s50, 5e-3 + 10 * chan[0]),
        "s_loq": rec(x50 * c50, 5e-3 + 10 * chan[1]),
        "g_gain": rec(gain_in, 2e-3 + g_g * 2e-3 * np.cos(TWO_PI * 1e3 * t), gilbert=True),
        "g_floor": rec(vout=2e-3, gilbert=True), "g_floor2": rec(vout=2e-3, gilbert=True),
        "g_loi": rec(x100 * s100, 2e-3 + g_g * gil, gilbert=True)}


def test_leak_known():
    inj = LRC.expected_injection
    f = LRC.leak_figures(_leak_runs(), inj)
    assert f["rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert f["offset_channel_uv"] == pytest.approx(1.0, rel=1e-3)
    assert f["offset_loq_uv"] == pytest.approx(0.5, rel=1e-3)
    assert f["offset_gilbert_uv"] == pytest.approx(100.0, rel=1e-3)
    assert f["gain_channel_db"] == pytest.approx(20.0, abs=0.01)
    assert f["floor_uv"] == pytest.approx(1e-3, rel=1e-3) and f["floor_limited"] == 0
    # the worst in the other order, and a negative one
    f = LRC.leak_figures(_leak_runs(chan=(0.5e-6, -2e-6)), inj)
    assert f["offset_channel_uv"] == pytest.approx(-2.0, rel=1e-3)
    assert f["rejection_db"] == pytest.approx(20 * math.log10(50), abs=0.01)
    # a channel under the floor: the floor sets the figure
    f = LRC.leak_figures(_leak_runs(chan=(1e-10, -1e-10)), inj)
    assert f["floor_limited"] == 1
    assert f["rejection_db"] == pytest.approx(100.0, abs=0.01)


def test_leak_fails():
    inj = LRC.expected_injection
    with pytest.raises(MeasureError, match="injection"):
        LRC.leak_figures(_leak_runs(inj=0.3), inj)
    with pytest.raises(MeasureError, match="1 dB"):
        LRC.leak_figures(_leak_runs(g_g=12.0), inj)
    r = _leak_runs()
    del r["g_floor2"]
    with pytest.raises(MeasureError, match="g_floor2"):
        LRC.leak_figures(r, inj)
    r = _leak_runs()
    r["s_loi"]["vout"][50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        LRC.leak_figures(r, inj)


# ---------------------------------------------------------------- transistor points, records

def _tr_run(base, name, vin, gain, head="* run at ss, 1.62 V, -10 C, res high, cap high"):
    d = base / "spec" / "linearity" / name
    d.mkdir(parents=True)
    (d / "post.log").write_text(f"vin_mv = {vin}\nvif_mv = 1\nidd_ua = 128.7\ngain_db = {gain}\n")
    (d / "run.sp").write_text(head + "\n.end\n")


def test_transistor_points(tmp_path):
    _tr_run(tmp_path, "ss_ga_58m", 39.97, 20.37)
    _tr_run(tmp_path, "ss_ga_7m", 4.82, 20.61)
    _tr_run(tmp_path, "ss_ga_116m", 79.95, 18.63)
    pts = LRC.transistor_points(tmp_path)
    assert [p[0] for p in pts] == pytest.approx([7, 58, 116])
    assert [p[2] for p in pts] == [20.61, 20.37, 18.63]
    _tr_run(tmp_path, "ss_ga_87m", 59.96, 19.75, head="* run at tt, 1.8 V, 27 C")
    with pytest.raises(MeasureError, match="different corners"):
        LRC.transistor_points(tmp_path)


def test_transistor_points_fail(tmp_path):
    with pytest.raises(MeasureError, match="no transistor run"):
        LRC.transistor_points(tmp_path)
    _tr_run(tmp_path, "ss_ga_7m", 4.82, 20.61)
    (tmp_path / "spec" / "linearity" / "ss_ga_7m" / "post.log").write_text("vin_mv = 4.8\nerror: x\n")
    with pytest.raises(MeasureError, match="no value for gain_db"):
        LRC.transistor_points(tmp_path)


def test_write_csv(tmp_path):
    meta = [("command", "make x"), ("date", "2026-12-22"), ("source", "model, by hand"), ("corner", "tt")]
    LRC.write_csv(tmp_path / "r.csv", (meta, ["a note"]), ["x", "y"], [[1.0, "p"], [2.5, "q"]])
    assert (tmp_path / "r.csv").read_text() == (
        "# command: make x\n# date: 2026-12-22\n# source: model, by hand\n# corner: tt\n# a note\n"
        "x,y\n1,p\n2.5,q\n")
    with pytest.raises(MeasureError, match="NaN"):
        LRC.write_csv(tmp_path / "r.csv", (meta, []), ["x"], [[float("nan")]])
    with pytest.raises(MeasureError, match="columns"):
        LRC.write_csv(tmp_path / "r.csv", (meta, []), ["x", "y"], [[1.0]])
    with pytest.raises(MeasureError, match="corner"):
        LRC.write_csv(tmp_path / "r.csv", (meta[:3], []), ["x"], [[1.0]])


# ---------------------------------------------------------------- the linearity post script

post = _load("lin_post", LR / "linearity_post.py")


def _lin_folder(d, gain=10.0, vin=20e-3):
    t = grid(0.49e-3, 2.5e-3, 101e3)
    rec = channel(t, tone(t, vin, 101e3, 15), tone(t, gain * vin, 1e3, -40) + tone(t, 1e-3, 201e3))
    d.mkdir(parents=True, exist_ok=True)
    write_wrdata(d / "lin.dat", t, benchio.CHANNEL, rec)
    return d


def test_linearity_post_known(tmp_path, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, _lin_folder(tmp_path / "a"))
    f = run_ok(post, capsys)
    assert f["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert f["vin_mv"] == pytest.approx(20.0, rel=2e-3)
    at_run(monkeypatch, _lin_folder(tmp_path / "b", gain=5.0))
    assert run_ok(post, capsys)["gain_db"] == pytest.approx(20 * math.log10(5), abs=0.02)


def test_linearity_post_fails(tmp_path, monkeypatch, capsys):
    at_run(monkeypatch, tmp_path)
    run_fails(post, capsys, "lin.dat")
    d = _lin_folder(tmp_path / "g")
    lines = (d / "lin.dat").read_text().splitlines()
    lines[10] = lines[10][:40] + "garbled" + lines[10][47:]
    (d / "lin.dat").write_text("\n".join(lines) + "\n")
    at_run(monkeypatch, d)
    run_fails(post, capsys, "garbled")


# ---------------------------------------------------------------- the board copy

def _body(path, name):
    lines, inside = [], False
    for ln in Path(path).read_text().splitlines():
        if ln.lower().startswith(".subckt") and ln.split()[1] == name:
            inside = True
        elif ln.lower().startswith(".ends"):
            inside = False
        elif inside and ln.strip() and not ln.startswith(("*", "+")):
            lines.append(" ".join(ln.split()))
    return lines


def _header_params(path, name):
    text = Path(path).read_text().replace("\n+", " ")
    line = next(ln for ln in text.splitlines() if ln.lower().startswith(".subckt") and ln.split()[1] == name)
    return dict(tok.split("=") for tok in line.split() if "=" in tok), \
        [tok for tok in line.split()[2:] if "=" not in tok]


def test_board_copy_lines():
    """Every element line of rkz_board is in rkz_board_lr unchanged, except R_e and
    the four LO generators (each now in series with its harmonic source), and
    rkz_board_lr adds only those; its parameters extend rkz_board's, same defaults."""
    board = _body(ROOT / "benches" / "board.sp", "rkz_board")
    lr = _body(LR / "board_lr.sp", "rkz_board_lr")
    changed = {"Rext", "Vloip", "Vloin", "Vloqp", "Vloqn"}
    assert len(board) > 40
    for ln in board:
        if ln.split()[0] not in changed:
            assert ln in lr, ln
    extra = sorted(ln.split()[0] for ln in lr if ln not in board)
    assert extra == sorted(["Bre", "Bext", "Vloip", "Vloin", "Vloqp", "Vloqn",
                            "Vh2ip", "Vh2in", "Vh2qp", "Vh2qn"])
    for name, node in (("Vloip", "hip"), ("Vloin", "hin"), ("Vloqp", "hqp"), ("Vloqn", "hqn")):
        b = next(ln for ln in board if ln.startswith(name + " "))
        c = next(ln for ln in lr if ln.startswith(name + " "))
        assert c == b.replace(" 0 SIN", f" {node} SIN", 1)
    pb, ports_b = _header_params(ROOT / "benches" / "board.sp", "rkz_board")
    pl, ports_l = _header_params(LR / "board_lr.sp", "rkz_board_lr")
    assert ports_l == ports_b + ["REM"]
    for k, v in pb.items():
        assert pl[k] == v, k
    assert {k: pl[k] for k in set(pl) - set(pb)} == {
        "re_a1": "0", "re_f1": "0.25", "re_a2": "0", "re_f2": "1.25", "lo_h2": "0", "lo_h2_deg": "0",
        "lo_h2_n": "1"}


@pytest.fixture(scope="module")
def board_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the board copy cannot be run")
    d = tmp_path_factory.mktemp("board_lr")
    p = subprocess.run(["ngspice", "-b", str(CASES / "longrec_board.sp")], cwd=d, capture_output=True,
                       text=True, env=dict(os.environ, ROOT=str(ROOT)), timeout=120)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    names = ["a_ip", "a_in", "a_qp", "a_qn", "a_inp", "b_ip", "b_in", "b_qp", "b_qn", "b_inp",
             "c_ip", "c_in", "c_qp", "c_qn", "rem"]
    bad = [ln for ln in p.stdout.splitlines() + p.stderr.splitlines() if "error" in ln.lower()]
    assert not bad, bad
    return {k: measure.load_wrdata(d / f"board_{n}.dat", names) for k, n in (("x", 1), ("y", 0))}


def test_board_copy_at_rest(board_run):
    """With no modulation and no harmonic, rkz_board_lr gives rkz_board's pins."""
    r = board_run["x"]
    for pin in ("ip", "in", "qp", "qn", "inp"):
        assert np.max(np.abs(r[f"a_{pin}"] - r[f"b_{pin}"])) < 1e-9, pin


def _harm(r, key, t0=0.2e-3, t1=1.2e-3):
    """(|H2| / |F|, (arg H2 - 2 arg F) in degrees mod 360) of one pin."""
    f = measure.dft(r["t"], r[key], 50e3, t0, t1)
    h = measure.dft(r["t"], r[key], 100e3, t0, t1)
    return abs(h) / abs(f), math.degrees(np.angle(h) - 2 * np.angle(f)) % 360


def test_board_copy_harmonic(board_run):
    """lo_h2 = 3 % at 90 deg on all pins (run x) and on the P pins alone (run y):
    each pin's harmonic at 3 % of its fundamental, at phase 90 deg against twice
    the fundamental's (a phasor of A sin(2wt + 2p + d) sits at 2p + d - 90 deg,
    so arg H - 2 arg F = d + 90 deg), through the same 1 kohm / 1 nF / 1 Mohm; R_e
    moving 0.5 ohm at 2 kHz in phase with sin."""
    for run, pins in (("x", ("ip", "in", "qp", "qn")), ("y", ("ip", "qp"))):
        r = board_run[run]
        for pin in pins:
            ratio, deg = _harm(r, f"c_{pin}")
            assert ratio == pytest.approx(0.03, rel=5e-3), (run, pin)
            assert abs(deg - 180) < 1.0, (run, pin, deg)
    r = board_run["y"]
    for pin in ("in", "qn"):
        assert _harm(r, f"c_{pin}")[0] < 1e-5, pin
    # the pair's harmonic is common to its two pins in run x: in the differential, only
    # what the fundamentals' start leaves at 100 kHz (their 1 nF / 1 Mohm settling), and
    # in run y half of it
    d = measure.dft(board_run["x"]["t"], board_run["x"]["c_ip"] - board_run["x"]["c_in"], 100e3, 0.2e-3, 1.2e-3)
    assert abs(d) < 1e-3 * 0.006
    d = measure.dft(board_run["y"]["t"], board_run["y"]["c_ip"] - board_run["y"]["c_in"], 100e3, 0.2e-3, 1.2e-3)
    assert abs(d) == pytest.approx(0.006, rel=5e-3)
    r = board_run["x"]
    a = measure.dft(r["t"], r["rem"], 2e3, 0.2e-3, 1.2e-3)
    assert a == pytest.approx(-0.5j, abs=1e-6)
    assert measure.mean_over(r["t"], r["rem"], 0.2e-3, 1.2e-3, 5e-4) == pytest.approx(60.0, abs=1e-9)
