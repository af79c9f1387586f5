"""benches/noise.py: its estimate functions on flat densities with a known integral,
and the whole script on a synthetic set of frozen-state and crossing-sweep runs.

Densities here are output densities in nV/sqrt(Hz), flat from 1 Hz to 1 kHz, so
each term of the estimate integrates in closed form: a baseband device of output
density d adds (d / G)^2 (1 kHz - 1 Hz) with G = (2/pi)|A_frozen|; an RF-side device
of density d_100k at 100 kHz adds (d_100k / |A_frozen(100 kHz)|)^2 (1 kHz - 1 Hz)
(pi/2)^2. Each top switch's crossing density is c(v) = h(v) / p(v) with h a tent
of height H over |v| < 0.3 V and p the sine LO's dwell density, so its LO average
is the tent's area, 0.3 V x H, exactly (the sweep's levels include the tent's
corners, so the trapezoid rule is exact too).

Each run folder also holds cells.spice, the netlist the run simulated: the schematic
shape (rkz_core over rkz_gm, rkz_quad, rkz_load) for the device names above, and the
flat extracted shape (renumbered X devices, fingers and units, dummies, parasitic
capacitors) for a run whose device names follow it (build_flat).
"""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from benchrec import LEVELS, at_run, figures, load_script, run_fails, run_ok, write_wrdata
from rakz.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"   # the netlists these tests read

noise = load_script("noise")
NV = 1e-9
BAND = 1e3 - 1.0
FL = 10 ** (np.arange(31) / 10)                   # the deck's noise dec 10 1 1k
FH = np.array([99e3, 100e3, 101e3])               # noise lin 3 99k 101k
A_LO = noise.A_LO
V_SWEEP = [2 * A_LO * s for s in noise.CROSS_SGN]

GM = "onoise.m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8"
RDRP = "onoise_r.xb.rdrp"
BODY = "onoise_r.xdut.xload.xr1.rbody"
HEAD = "onoise_r.xdut.xload.xr1.rhead"
RLOAD = "onoise_rload"
TOPS = [f"onoise.m.xdut.xcore.xquad.xmt{i}.msky130_fd_pr__nfet_01v8" for i in range(1, 5)]
TOP_DEVS = [f"xdut.xcore.xquad.xmt{i}" for i in range(1, 5)]
# device totals (nV/sqrt(Hz)) in the 1 Hz..1 kHz runs and at 100 kHz; TOPS frozen
LF = {GM: 50, RDRP: 10, BODY: 20, HEAD: 5, RLOAD: 8, **{k: 100 for k in TOPS}}
HF = {GM: 40, RDRP: 30, BODY: 20, HEAD: 5, RLOAD: 8, **{k: 100 for k in TOPS}}
H_TENT = 20.0                                    # nV/sqrt(Hz) per volt: LO average 6 nV
SW_AVG = 0.3 * H_TENT
# frozen states: A_frozen over 1 Hz..1 kHz and at 100 kHz, signed as sgn(LOI) sgn(LOQ)
A_IF = {"s0": 10.0, "s1": -8.0, "s2": -12.0}
A_HF = {"s0": 9.0, "s1": -7.0, "s2": -11.0}


def vn_expected(a_if, a_hf):
    """(vn, baseband, folded, switch) in V rms for one state, in closed form."""
    g = 2 / math.pi * abs(a_if)
    bb_dev = (BODY_TOTAL ** 2 + LF[RLOAD] ** 2) * NV ** 2 / g ** 2 * BAND
    sw = 4 * SW_AVG ** 2 * NV ** 2 / g ** 2 * BAND
    fold = (HF[GM] ** 2 + HF[RDRP] ** 2) * NV ** 2 / a_hf ** 2 * BAND * (math.pi / 2) ** 2
    return math.sqrt(bb_dev + sw + fold), math.sqrt(bb_dev + sw), math.sqrt(fold), math.sqrt(sw)


BODY_TOTAL = math.hypot(LF[BODY], LF[HEAD])      # one kit resistor: body and head in power


# the schematic shape of the core, as signoff writes it with --schematic (sizes as in
# cells/, padded terminals dropped: the reader does not need them)
CELLS_SCHEMATIC = (CASES / "noise_cells_hier.spice").read_text()

# the flat extracted shape: the gm stage as two pair fingers, two series R_DEG units
# and one sink finger on the SP side (the SN side's devices make no noise in these
# runs), the top layer as two fingers a switch (drain and source either way round),
# dummies (one with its gate on LOQP), a bottom-layer finger, loads, parasitic
# capacitors and a continued line
CELLS_FLAT = (CASES / "noise_cells_flat.spice").read_text()
FLAT_GM = [f"xdut.xcore.x{i}" for i in (0, 1, 2, 3, 4, 5, 6, 7)]
FLAT_TOP = [f"xdut.xcore.x{i}" for i in range(20, 28)]
# the schematic run's GM density split in power over flat devices (names as ngspice
# writes their totals); x4 and x5 are R_DEG units, the kit's inner x0 each with a body
# and a head
FLAT_GM_SPLIT = {"onoise.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8": 0.36,
                 "onoise.m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8": 0.36,
                 "onoise.m.xdut.xcore.x6.msky130_fd_pr__nfet_01v8": 0.16,
                 "onoise_r.xdut.xcore.x4.x0.rbody": 0.0256,
                 "onoise_r.xdut.xcore.x4.x0.rhead": 0.0144,
                 "onoise_r.xdut.xcore.x5.x0.rbody": 0.08}
FLAT_DUMMY_BODIES = ["onoise_r.xdut.xcore.x9.x0.rbody", "onoise_r.xdut.xcore.x31.x0.rbody"]
# each schematic top switch as two fingers of half its power
FLAT_TOPS = [f"onoise.m.xdut.xcore.x{i}.msky130_fd_pr__nfet_01v8" for i in range(20, 28)]


# ------------------------------------------------------------------ synthetic files

def levels_file(path, si, sq, **over):
    lev = dict(LEVELS, idd=136e-6, loi_cm=LEVELS["vlob"], loq_cm=LEVELS["vlot"],
               loi_diff=2 * A_LO * si, loq_diff=2 * A_LO * sq)
    lev.update(over)
    idx = np.arange(1, 12, dtype=float)
    write_wrdata(path, idx, ["lev"], {"lev": np.array([lev[k] for k in noise.LEVELS])})


def density_file(path, f, totals, poly=True, drop=(), **vec_over):
    """A .noise density plot as 'wrdata all' writes it under wr_vecnames: the total,
    the input-referred total, device totals and some of their parts (a fet's .id and
    .1overf, a _thermal of the first one, each poly body's _thermal)."""
    vecs = {}
    tot2 = sum(v ** 2 for v in totals.values())
    vecs["onoise_spectrum"] = math.sqrt(tot2) * NV
    vecs["inoise_spectrum"] = math.sqrt(tot2) * NV / 10
    for k, v in totals.items():
        vecs[k] = v * NV
    fets = [k for k in totals if k.startswith("onoise.m.")]
    for k in fets:                                      # parts: never added again
        vecs[k + ".id"] = 0.8 * totals[k] * NV
        vecs[k + ".1overf"] = 0.6 * totals[k] * NV
    vecs[fets[-1] + "_thermal"] = 0.5 * totals[fets[-1]] * NV
    if poly:
        for k in totals:
            if k.endswith(".rbody"):
                vecs[k + "_thermal"] = totals[k] * NV
    for k in drop:
        del vecs[k]
    vecs.update(vec_over)
    n = len(f)
    rec = {k: (np.full(n, v) if np.ndim(v) == 0 else np.asarray(v)) for k, v in vecs.items()}
    write_wrdata(path, f, list(rec), rec, header="frequency")


def ac_file(path, f, a):
    a = np.broadcast_to(np.asarray(a, dtype=complex), np.shape(f))
    write_wrdata(path, f, ["ar", "ai"], {"ar": a.real, "ai": a.imag})


def tent(v):
    """Top switch density (nV/sqrt(Hz)) at held level v: h(v) / p(v)."""
    h = H_TENT * max(0.0, 1 - abs(v) / 0.3)
    return h * math.pi * math.sqrt((2 * A_LO) ** 2 - v ** 2)


def flat(totals):
    """The densities of a schematic run in the flat extracted shape: GM split over
    FLAT_GM_SPLIT, each top switch over two fingers of half its power, and the dummy
    resistors x9 and x31 (both ends on one net) silent, as ngspice gives them."""
    out = {k: v for k, v in totals.items() if k != GM and k not in TOPS}
    for k, share in FLAT_GM_SPLIT.items():
        out[k] = totals[GM] * math.sqrt(share)
    for i, k in enumerate(FLAT_TOPS):
        out[k] = totals[TOPS[i // 2]] / math.sqrt(2)
    for k in FLAT_DUMMY_BODIES:
        out[k] = 0.0
    return out


def build(d, a_if=A_IF, a_hf=A_HF, skip=(), shape=None, cells=CELLS_SCHEMATIC):
    """A run folder; shape (flat or None) renames the devices, cells is its cells.spice."""
    shape = shape or (lambda tot: tot)
    d.mkdir(parents=True, exist_ok=True)
    (d / "cells.spice").write_text(cells)
    for k, v in enumerate(V_SWEEP):
        levels_file(d / f"opx_{k}.dat", 1, 0, loq_diff=v)
        tot = dict(LF, **{t: tent(v) for t in TOPS})
        density_file(d / f"nx_{k}.dat", FL, shape(tot), poly=False)
    for s, (si, sq) in noise.STATES.items():
        levels_file(d / f"op_{s}.dat", si, sq)
        ac_file(d / f"acl_{s}.dat", FL, a_if[s])
        ac_file(d / f"ach_{s}.dat", FH, a_hf[s])
        density_file(d / f"nl_{s}.dat", FL, shape(LF))
        density_file(d / f"nh_{s}.dat", FH, shape(HF))
    for name in skip:
        os.unlink(d / name)
    return d


def build_flat(d, cells=CELLS_FLAT, **kw):
    return build(d, shape=flat, cells=cells, **kw)


# ------------------------------------------------------------------ the functions

def test_lo_weight_is_the_dwell_density():
    # the arcsine density integrates to 1 over (-2A, 2A) and is 1/(2 pi A) at 0
    assert noise.lo_weight(0.0, A_LO) == pytest.approx(1 / (2 * math.pi * A_LO), rel=1e-12)
    u = np.linspace(-math.pi / 2, math.pi / 2, 20001)[1:-1]
    v = 2 * A_LO * np.sin(u)                          # v = 2A sin(u): p dv = du / pi
    dv = 2 * A_LO * np.cos(u)
    assert np.trapezoid(noise.lo_weight(v, A_LO) * dv, u) == pytest.approx(1.0, abs=1e-3)


def test_switch_average_of_a_tent():
    sweep = [{"a": np.full(4, tent(v)), "b": np.full(4, 2 * tent(v))} for v in V_SWEEP]
    out = noise.switch_average(V_SWEEP, sweep)
    assert out["a"] == pytest.approx(np.full(4, SW_AVG), rel=1e-12)
    assert out["b"] == pytest.approx(np.full(4, 2 * SW_AVG), rel=1e-12)


def test_switch_average_refuses():
    good = [{"a": np.full(2, tent(v))} for v in V_SWEEP]
    with pytest.raises(MeasureError):                 # levels not rising
        noise.switch_average(V_SWEEP[::-1], good[::-1])
    with pytest.raises(MeasureError):                 # a level at the LO peak
        noise.switch_average(V_SWEEP[:-1] + [0.4], good)
    with pytest.raises(MeasureError):                 # a run without device b
        noise.switch_average(V_SWEEP, good[:-1] + [{"b": np.ones(2)}])
    # at the sweep's ends: 1 over a 26.1 peak (3.8 %) passes, 2 over 27.1 (7.4 %) does not
    noise.switch_average(V_SWEEP, [{"a": np.full(2, 1.0 + tent(v))} for v in V_SWEEP])
    with pytest.raises(MeasureError, match="transition"):
        noise.switch_average(V_SWEEP, [{"a": np.full(2, 2.0 + tent(v))} for v in V_SWEEP])
    with pytest.raises(MeasureError):                 # no noise at all
        noise.switch_average(V_SWEEP, [{"a": np.zeros(2)} for _ in V_SWEEP])


def test_estimate_flat_densities():
    a_if = np.full(FL.size, 4.0 + 3.0j)               # |A| = 5: G = 10/pi
    a_hf = np.array([2.0, -2.0j, 2.0])                # |A(100 kHz)| = 2
    lf = {"xdut.xload.r1": np.full(FL.size, 30 * NV), "xdut.xcore.xgm.xm1": np.full(FL.size, 1e3 * NV),
          "xdut.xcore.xquad.xmt1": np.full(FL.size, 500 * NV)}
    hf = {"xdut.xcore.xgm.xm1": np.array([1.0, 60.0, 1.0]) * NV, "xdut.xload.r1": np.ones(3) * NV,
          "xdut.xcore.xquad.xmt1": np.ones(3) * NV}
    sw = {"xdut.xcore.xquad.xmt1": np.full(FL.size, 10 * NV)}
    rf = {"xdut.xcore.xgm.xm1"}
    vn2, bb2, fold2, sw2, contrib = noise.estimate(FL, a_if, lf, FH, a_hf, hf, sw, rf=rf)
    g = 10 / math.pi
    assert bb2 == pytest.approx((30 ** 2 + 10 ** 2) * NV ** 2 / g ** 2 * BAND, rel=1e-9)
    assert sw2 == pytest.approx(10 ** 2 * NV ** 2 / g ** 2 * BAND, rel=1e-9)
    assert fold2 == pytest.approx((60 * NV / 2) ** 2 * BAND * (math.pi / 2) ** 2, rel=1e-9)
    assert vn2 == pytest.approx(bb2 + fold2, rel=1e-12)
    assert contrib["xdut.xcore.xgm.xm1"] == pytest.approx(fold2, rel=1e-12)
    # without the LO average the frozen density counts
    _, bb2f, _, sw2f, _ = noise.estimate(FL, a_if, lf, FH, a_hf, hf, rf=rf)
    assert sw2f == 0 and bb2f == pytest.approx((30 ** 2 + 500 ** 2) * NV ** 2 / g ** 2 * BAND, rel=1e-9)


def test_estimate_refuses():
    a = np.full(FL.size, 5.0)
    lf = {"xdut.xload.r1": np.full(FL.size, NV), "xdut.xcore.xgm.xm1": np.full(FL.size, NV)}
    hf = {"xdut.xcore.xgm.xm1": np.full(3, NV)}
    rf = {"xdut.xcore.xgm.xm1"}
    with pytest.raises(MeasureError, match="100000 Hz"):
        noise.estimate(FL, a, lf, np.array([98e3, 99e3, 102e3]), np.full(3, 5.0), hf, rf=rf)
    with pytest.raises(MeasureError, match="missing from the 100 kHz"):
        noise.estimate(FL, a, lf, FH, np.full(3, 5.0), {"xdut.xload.r1": np.full(3, NV)}, rf=rf)
    a0 = a.copy()
    a0[7] = 0
    with pytest.raises(MeasureError, match="zero"):
        noise.estimate(FL, a0, lf, FH, np.full(3, 5.0), hf, rf=rf)
    with pytest.raises(MeasureError):
        noise.estimate(FL[:-1], a, lf, FH, np.full(3, 5.0), hf, rf=rf)


def test_rms_sq():
    assert noise.rms_sq(FL, np.zeros(FL.size), 1, 1e3) == 0.0
    assert noise.rms_sq(FL, np.full(FL.size, 2 * NV), 1, 1e3) == pytest.approx(4 * NV ** 2 * BAND, rel=1e-9)
    d = np.full(FL.size, 2 * NV)
    d[3] = 0                                      # zero at one frequency: a broken run
    with pytest.raises(MeasureError):
        noise.rms_sq(FL, d, 1, 1e3)


@pytest.mark.parametrize("vec, dev", [
    ("onoise.m.xdut.xcore.xquad.xmt1.msky130_fd_pr__nfet_01v8", "xdut.xcore.xquad.xmt1"),
    ("onoise_r.xdut.xload.xr1.rbody", "xdut.xload.xr1"),
    ("onoise_r.xdut.xload.xr1.rhead", "xdut.xload.xr1"),
    ("onoise_r.xb.rdrp", "xb.rdrp"),
    ("onoise_rload", "rload"),
    # the extracted core: a renumbered kit fet, and a kit resistor unit with its inner x0
    ("onoise.m.xdut.xcore.x13.msky130_fd_pr__nfet_01v8", "xdut.xcore.x13"),
    ("onoise_r.xdut.xcore.x87.x0.rbody", "xdut.xcore.x87.x0"),
    ("onoise_r.xdut.xcore.x87.x0.rhead", "xdut.xcore.x87.x0"),
])
def test_device_name(vec, dev):
    assert noise.device_name(vec) == dev


def test_contributions():
    dens = {"onoise_spectrum": np.full(3, math.sqrt(3 ** 2 + 4 ** 2 + 12 ** 2)),
            "onoise_r.xdut.xr1.rbody": np.full(3, 3.0), "onoise_r.xdut.xr1.rhead": np.full(3, 4.0),
            "onoise_r.xdut.xr1.rbody_thermal": np.full(3, 3.0),
            "onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8": np.full(3, 12.0),
            "onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.id": np.full(3, 11.0)}
    c = noise.contributions(dens, "t")
    assert sorted(c) == ["xdut.xm2", "xdut.xr1"]
    assert c["xdut.xr1"] == pytest.approx(np.full(3, 5.0))
    assert c["xdut.xm2"] == pytest.approx(np.full(3, 12.0))
    short = dict(dens, **{"onoise_spectrum": np.full(3, 13.1)})       # 0.8 % off
    with pytest.raises(MeasureError, match="add up"):
        noise.contributions(short, "t")
    with pytest.raises(MeasureError):
        noise.contributions({"onoise_spectrum": np.ones(3)}, "t")      # no per-device vectors


def test_check_hold_and_levels():
    lev = dict(LEVELS, idd=136e-6, loi_cm=LEVELS["vlob"], loq_cm=LEVELS["vlot"], loi_diff=0.4, loq_diff=-0.4)
    noise.check_levels(lev, "s")
    noise.check_hold(lev, 1, -1, "s")
    for k, v in (("loi_diff", 0.34), ("loq_diff", -0.34), ("loq_diff", 0.4)):
        with pytest.raises(MeasureError, match="R1"):
            noise.check_hold(dict(lev, **{k: v}), 1, -1, "s")
    with pytest.raises(MeasureError, match="R1"):
        noise.check_hold(dict(lev, loq_cm=LEVELS["vlot"] + 0.02), 1, -1, "s")
    with pytest.raises(MeasureError, match="idd"):
        noise.check_levels(dict(lev, idd=10e-6), "s")
    with pytest.raises(MeasureError, match="vcmref"):
        noise.check_levels(dict(lev, vcmref=0.2), "s")


# ------------------------------------------------------------------ the whole script

@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return build(tmp_path_factory.mktemp("noise_base"))


def test_known_estimate(base, monkeypatch, capsys):
    at_run(monkeypatch, base)
    f = run_ok(noise, capsys)
    want = {s: vn_expected(A_IF[s], A_HF[s]) for s in A_IF}
    for s in A_IF:
        assert f[f"vn_{s}_uvrms"] == pytest.approx(want[s][0] * 1e6, rel=1e-5)
    vn, bb, fold, sw = want["s1"]                                  # the smallest gain: worst
    assert f["vn_uvrms"] == pytest.approx(vn * 1e6, rel=1e-5)
    assert f["vn_baseband_uvrms"] == pytest.approx(bb * 1e6, rel=1e-5)
    assert f["vn_folded_uvrms"] == pytest.approx(fold * 1e6, rel=1e-5)
    assert f["vn_switch_uvrms"] == pytest.approx(sw * 1e6, rel=1e-5)
    assert f["g_conv_db"] == pytest.approx(20 * math.log10(2 / math.pi * 8), abs=1e-4)
    assert f["a_frozen_100k_db"] == pytest.approx(20 * math.log10(7), abs=1e-4)
    # shares: the gm stage's folded noise is the largest term
    g = 2 / math.pi * 8
    parts = sorted([(HF[GM] / 7) ** 2 * (math.pi / 2) ** 2, (HF[RDRP] / 7) ** 2 * (math.pi / 2) ** 2,
                    (BODY_TOTAL / g) ** 2, (LF[RLOAD] / g) ** 2] + [(SW_AVG / g) ** 2] * 4, reverse=True)
    total = sum(parts)
    for i in range(3):
        assert f[f"top{i + 1}_share_pct"] == pytest.approx(100 * parts[i] / total, rel=1e-5)
    assert list(f)[-1] == "vn_uvrms"


@pytest.mark.parametrize("worst", ["s0", "s2"])
def test_worst_state_in_other_orders(tmp_path, monkeypatch, capsys, worst):
    # move the smallest gain (8, 7) to another state; signs stay those of the states
    mags_if = {"s0": 10.0, "s1": 12.0, "s2": 11.0}
    mags_hf = {"s0": 9.0, "s1": 11.0, "s2": 10.0}
    mags_if[worst], mags_hf[worst] = 8.0, 7.0
    sgn = {s: si * sq for s, (si, sq) in noise.STATES.items()}
    a_if = {s: sgn[s] * mags_if[s] for s in A_IF}
    a_hf = {s: sgn[s] * mags_hf[s] for s in A_IF}
    at_run(monkeypatch, build(tmp_path, a_if, a_hf))
    f = run_ok(noise, capsys)
    assert f["vn_uvrms"] == pytest.approx(vn_expected(8.0, 7.0)[0] * 1e6, rel=1e-5)
    assert f[f"vn_{worst}_uvrms"] == f["vn_uvrms"]
    assert f["g_conv_db"] == pytest.approx(20 * math.log10(2 / math.pi * 8), abs=1e-4)


def test_comment_lines(base, monkeypatch, capsys):
    at_run(monkeypatch, base)
    noise.run()
    out = capsys.readouterr().out
    assert "# top1: xdut.xcore.xgm.xm1 (RF side, folded)" in out
    assert "worst state s1 (1, -1)" in out


# failures: each file set is rebuilt (all small) with one fault

@pytest.mark.parametrize("name", ["nx_7.dat", "opx_20.dat", "op_s2.dat", "acl_s1.dat", "ach_s0.dat",
                                  "nl_s2.dat", "nh_s1.dat"])
def test_missing_file(tmp_path, monkeypatch, capsys, name):
    at_run(monkeypatch, build(tmp_path, skip=(name,)))
    run_fails(noise, capsys, name)


def test_gain_of_the_wrong_sign(tmp_path, monkeypatch, capsys):
    at_run(monkeypatch, build(tmp_path, a_if=dict(A_IF, s1=8.0)))
    run_fails(noise, capsys, "wrong sign")


def test_nan_density(tmp_path, monkeypatch, capsys):
    build(tmp_path)
    p = tmp_path / "nl_s0.dat"
    lines = p.read_text().splitlines()
    f = lines[5].split()
    f[5] = "nan"
    lines[5] = " " + " ".join(f)
    p.write_text("\n".join(lines) + "\n")
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "nl_s0.dat", "nan")


def test_densities_that_do_not_add_up(tmp_path, monkeypatch, capsys):
    build(tmp_path)
    # the gm device and its parts lost, the total kept: 50 of 207.6 nV/sqrt(Hz) missing
    density_file(tmp_path / "nl_s2.dat", FL, LF, drop=(GM, GM + ".id", GM + ".1overf"))
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "add up")


def test_silent_poly_resistor(tmp_path, monkeypatch, capsys):
    build(tmp_path)
    body = np.full(FL.size, LF[BODY] * NV)
    body[4] = 0.0
    density_file(tmp_path / "nl_s0.dat", FL, LF, **{BODY + "_thermal": body})
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "no thermal noise")


def test_no_poly_resistor(tmp_path, monkeypatch, capsys):
    build(tmp_path)
    density_file(tmp_path / "nl_s1.dat", FL, LF, poly=False)
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "no res_high_po body")


def test_held_pair_too_close(tmp_path, monkeypatch, capsys):
    build(tmp_path)
    levels_file(tmp_path / "op_s2.dat", -1, 1, loi_diff=-0.3)
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "R1")


def test_crossing_level_not_where_the_sweep_sets_it(tmp_path, monkeypatch, capsys):
    build(tmp_path)
    levels_file(tmp_path / "opx_5.dat", 1, 0, loq_diff=V_SWEEP[5] + 0.05)
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "crossing 5", "the sweep sets")


def test_dead_bias_in_the_sweep(tmp_path, monkeypatch, capsys):
    build(tmp_path)
    levels_file(tmp_path / "opx_3.dat", 1, 0, loq_diff=V_SWEEP[3], pg=0.1)
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "crossing 3", "pg")


def test_three_top_switches(tmp_path, monkeypatch, capsys):
    build(tmp_path)
    tot = dict(LF, **{t: tent(V_SWEEP[9]) for t in TOPS})
    del tot[TOPS[3]]
    density_file(tmp_path / "nx_9.dat", FL, tot, poly=False)
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "3 top-layer switches")


def test_transition_past_the_sweep(tmp_path, monkeypatch, capsys):
    build(tmp_path)
    tot = dict(LF, **{t: 0.5 * tent(0.0) for t in TOPS})       # still noisy at the sweep's end
    density_file(tmp_path / "nx_20.dat", FL, tot, poly=False)
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "transition")


def test_grids_differ(tmp_path, monkeypatch, capsys):
    build(tmp_path)
    ac_file(tmp_path / "acl_s0.dat", FL * 1.01, A_IF["s0"])
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "grids differ")


def test_no_100khz_point(tmp_path, monkeypatch, capsys):
    build(tmp_path)
    f2 = np.array([98e3, 99.5e3, 102e3])
    ac_file(tmp_path / "ach_s1.dat", f2, A_HF["s1"])
    density_file(tmp_path / "nh_s1.dat", f2, HF)
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "100000 Hz")


# ------------------------------------------------------------------ the run's netlist

def test_flat_extracted_shape_gives_the_same_estimate(tmp_path, monkeypatch, capsys):
    # the schematic run's densities spread over fingers and units of the flat shape:
    # every figure but the top-contributor shares is the same
    at_run(monkeypatch, build_flat(tmp_path))
    noise.run()
    out = capsys.readouterr().out
    f = figures(out)
    for s in A_IF:
        want = vn_expected(A_IF[s], A_HF[s])[0]
        assert f[f"vn_{s}_uvrms"] == pytest.approx(want * 1e6, rel=1e-5)
    vn, bb, fold, sw = vn_expected(-8.0, -7.0)
    assert f["vn_uvrms"] == pytest.approx(vn * 1e6, rel=1e-5)
    assert f["vn_folded_uvrms"] == pytest.approx(fold * 1e6, rel=1e-5)
    assert f["vn_switch_uvrms"] == pytest.approx(sw * 1e6, rel=1e-5)
    assert f["vn_baseband_uvrms"] == pytest.approx(bb * 1e6, rel=1e-5)
    assert "rkz_core flat, 25 devices, 8 gm-stage, 8 top switches" in out
    assert "bodies with thermal noise: 3 (shorted dummies of the core left out: 2)" in out
    # the largest single contributors: the board's drive resistor, then a pair finger
    # (0.36 of GM's power), folded
    assert "# top1: xb.rdrp (RF side, folded)" in out
    assert "# top2: xdut.xcore.x0 (RF side, folded)" in out
    gm = HF[GM] / 7 * math.pi / 2 * math.sqrt(BAND) * NV * 1e6
    assert f"gm stage, all 8 devices (RF side, folded): {gm:.3g} uVrms" in out


def test_schematic_shape_names_its_classes(base, monkeypatch, capsys):
    at_run(monkeypatch, base)
    noise.run()
    out = capsys.readouterr().out
    assert "rkz_core hierarchical, 19 devices, 5 gm-stage, 4 top switches" in out


def test_flat_shape_without_the_netlist_classes(tmp_path, monkeypatch, capsys):
    # the old prefix rule would find no gm-stage device here; so would a cells.spice
    # that is the schematic: its devices are not the run's
    at_run(monkeypatch, build_flat(tmp_path, cells=CELLS_SCHEMATIC))
    run_fails(noise, capsys, "xdut.xcore.x", "no device of rkz_core")


def test_flat_top_finger_missing_from_a_crossing(tmp_path, monkeypatch, capsys):
    build_flat(tmp_path)
    tot = flat(dict(LF, **{t: tent(V_SWEEP[4]) for t in TOPS}))
    del tot[FLAT_TOPS[3]]
    density_file(tmp_path / "nx_4.dat", FL, tot, poly=False)
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "crossing 4", "7 top-layer switches", "has 8", "xdut.xcore.x23")


def test_flat_r_deg_unit_counts_on_the_rf_side(tmp_path, monkeypatch, capsys):
    # x5's body carries 0.08 of GM's power; as a baseband source it would add its
    # frozen density / G instead: the folded figure must hold it
    at_run(monkeypatch, build_flat(tmp_path))
    f = run_ok(noise, capsys)
    without = math.sqrt(1 - 0.08) * HF[GM]
    fold_without = math.hypot(without, HF[RDRP]) / 7 * math.pi / 2 * math.sqrt(BAND) * NV
    assert f["vn_folded_uvrms"] > 1.01 * fold_without * 1e6


def test_flat_silent_resistor_unit_that_is_no_dummy(tmp_path, monkeypatch, capsys):
    # x5 has its ends on sn and an inner net: its body must make noise
    build_flat(tmp_path)
    name = "onoise_r.xdut.xcore.x5.x0.rbody"
    body = np.full(FL.size, flat(LF)[name] * NV)
    body[2] = 0.0
    density_file(tmp_path / "nl_s1.dat", FL, flat(LF), **{name + "_thermal": body})
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "xdut.xcore.x5.x0.rbody_thermal makes no thermal noise")


def test_flat_only_dummy_bodies(tmp_path, monkeypatch, capsys):
    # every body but the shorted dummies' dropped: none left to check
    build_flat(tmp_path)
    tot = {k: v for k, v in flat(LF).items() if ".rbody" not in k and ".rhead" not in k}
    tot.update({k: 0.0 for k in FLAT_DUMMY_BODIES})
    density_file(tmp_path / "nl_s0.dat", FL, tot)
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, "no res_high_po body")


@pytest.mark.parametrize("fault, why", [
    ("missing", "cells.spice"),
    ("empty", "no subckt rkz_core"),
    ("no core", "no subckt rkz_core"),
    ("cut short", "no .ends"),
    ("binary", "cannot read"),
    ("garbled line", "unparsed line"),
    ("too few top", "2 top switches"),
    ("no gm stage", "no gm stage"),
])
def test_cells_spice_that_cannot_be_classed(tmp_path, monkeypatch, capsys, fault, why):
    build_flat(tmp_path)
    p = tmp_path / "cells.spice"
    if fault == "missing":
        p.unlink()
    elif fault == "empty":
        p.write_text("")
    elif fault == "no core":                     # the cells before the core was supplied
        p.write_text(CELLS_SCHEMATIC.replace("rkz_core", "rkz_other"))
    elif fault == "cut short":
        p.write_text(CELLS_FLAT[:CELLS_FLAT.index("X20 ")])
    elif fault == "binary":
        p.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe\x00\x00" * 8)
    elif fault == "garbled line":
        p.write_text(CELLS_FLAT.replace("X22 OP", "#22 OP"))
    elif fault == "too few top":
        drop = ("X21 ", "X22 ", "X23 ", "X25 ", "X26 ", "X27 ", "+")
        p.write_text("\n".join(ln for ln in CELLS_FLAT.splitlines() if not ln.startswith(drop)))
    elif fault == "no gm stage":
        p.write_text(CELLS_FLAT.replace(" sp ", " sq ").replace(" sn ", " sm "))
    at_run(monkeypatch, tmp_path)
    run_fails(noise, capsys, why)
