"""benches/leak.py on synthetic leak runs (design review, R1, R2, R10).

Base set: channel gain 10 (20 dB), Gilbert gain 0.5 dB lower; input-referred
static offsets (as a mismatch sample has) +250 uV (channel) and -180 uV (Gilbert)
in every run of the mode; the no-leak runs repeated at another time step differ
by +0.3 uV (channel) and -0.2 uV (Gilbert): the floor, 0.3 uV; leak offsets
+1.2 uV from LOIP, -0.6 uV from LOQP and +120 uV in the Gilbert variant, each on
top of its mode's static offset, so rejection_db = 40.00.
Every leak run carries its LO line at INP at the value that 0.5 pF gives
(about 121 uV) and its mixing products at the output (300 uV at 50 kHz, 100 uV at
150 kHz, 500 uV at 200 kHz), against 1 uV of each in the no-leak runs.
"""

import math

import numpy as np
import pytest

from benchrec import (A_LO, LEVELS, at_run, channel, decay, fast_load,  # noqa: F401
                      garble, grid, link_run, load_script, run_fails, run_ok, tone, write_wrdata)
from rakz import benchio, leaksummary

leak = load_script("leak")
T_A, T_B = 0.49e-3, 2.5e-3
G_S = 10.0                                   # channel, V/V
G_G = 10.0 * 10 ** (-0.5 / 20)               # Gilbert variant, 0.5 dB lower
STATIC_S, STATIC_G = 250e-6, -180e-6         # static offsets, input-referred (V)
REP_S, REP_G = 0.3e-6, -0.2e-6               # floor2 run less floor run, input-referred (V)
OFF_LOI, OFF_LOQ, OFF_GIL = 1.2e-6, -0.6e-6, 120e-6
FILES = ("s_gain", "s_floor", "s_floor2", "s_loi", "s_loq",
         "g_gain", "g_floor", "g_floor2", "g_loi")


def injected(f):
    """LO line at INP: A_LO through 0.5 pF into 1 nF in series with the sense
    electrode (620 kohm || 4.7 nF), computed here from the board's values."""
    w = 2 * math.pi * f
    z_el = 1 / (1 / 620e3 + 1j * w * 4.7e-9)
    z_line = 1 / (1j * w * 1e-9) + z_el
    z_leak = 1 / (1j * w * 0.5e-12)
    return A_LO * abs(z_line / (z_line + z_leak))


def over_floor(a_uv):
    """|a at 60 deg - 1 uV at 45 deg| (uV): a leak run's line over its no-leak run's."""
    return abs(a_uv * np.exp(1j * np.pi / 3) - np.exp(1j * np.pi / 4))


def leak_rec(run, static=None, rep=None, off=None, inj=1.0, lines=None, gain=None, held=0.4,
             feed=0.0, **over):
    """One run's record. static: the mode's static offset (input-referred, V), in
    every run of the mode; rep: a floor2 run's DC less its floor run's (V,
    input-referred); off: this run's leak offset on top of the static one (V,
    input-referred); inj: the INP line as a share of
    injected(); lines: output line amplitudes (V); gain: the mode's gain (V/V);
    held: the Gilbert variant's LOQ pair differential (V); feed: a line of this
    amplitude (V, at 30 deg) at each of the mode's output frequencies and at the LO
    frequency at INP, as a mismatch sample's own LO feedthrough puts there in every
    run, leak or not."""
    mode = run[0]
    f_lo = 50e3 if mode == "s" else 100e3
    g = gain if gain is not None else (G_S if mode == "s" else G_G)
    fl = STATIC_S if mode == "s" else STATIC_G
    fl = fl if static is None else static
    if run.endswith("floor2"):
        fl += (REP_S if mode == "s" else REP_G) if rep is None else rep
    f_max = 150e3 if mode == "s" else 200e3         # the highest line the mode analyses
    if run == "g_gain":
        f_max = 150e3                                # only the 101 kHz carrier there
    t = grid(T_A, T_B, f_max)
    vin = np.zeros_like(t)
    vout = np.full_like(t, fl * g)
    if run.endswith("gain"):
        vin += tone(t, 2e-3, 101e3, 25)
        vout += tone(t, g * 2e-3, 1e3, -30)
    elif run.endswith(("floor", "floor2")):
        for f in ((50e3, 150e3) if mode == "s" else (200e3,)):
            vout += tone(t, 1e-6, f, 45)
    else:
        off = off if off is not None else {"s_loi": OFF_LOI, "s_loq": OFF_LOQ, "g_loi": OFF_GIL}[run]
        vout += off * g
        # the line at INP follows its LO pin through the capacitive divider
        deg = 0.0 if run.endswith("loq") else -90.0          # LOQP ~ cos, LOIP ~ sin
        vin += tone(t, inj * injected(f_lo), f_lo, deg)
        if lines is None:
            lines = (300e-6, 100e-6) if mode == "s" else (500e-6,)
        for a, f in zip(lines, ((50e3, 150e3) if mode == "s" else (200e3,))):
            vout += tone(t, a, f, 60)
    if feed and not run.endswith("gain"):          # the gain runs' lines are not read
        for f in ((50e3, 150e3) if mode == "s" else (200e3,)):
            vout += tone(t, feed, f, 30)
        vin += tone(t, feed / 100, f_lo, 30)
    if mode == "s":
        rec = channel(t, vin, vout)
    else:
        rec = channel(t, vin, vout, f_lo=100e3, loq="held")
        rec["loqp"] = LEVELS["vlot"] + held / 2
        rec["loqn"] = LEVELS["vlot"] - held / 2
    rec.update(over)
    return t, rec


def write(folder, run, **kw):
    t, rec = leak_rec(run, **kw)
    folder.mkdir(parents=True, exist_ok=True)
    return write_wrdata(folder / f"leak_{run}.dat", t, benchio.CHANNEL, rec)


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    d = tmp_path_factory.mktemp("leak_base")
    for r in FILES:
        write(d, r)
    return d


def variant(base, folder, **runs):
    """A run folder: the base set with the named runs rewritten (run=dict of leak_rec
    arguments)."""
    link_run(folder, base, skip={f"leak_{r}.dat" for r in runs})
    for r, kw in runs.items():
        write(folder, r, **kw)
    return folder


def test_expected_injection():
    # about 120 uV with the board (design review, R10), at both LO frequencies
    for f in (50e3, 100e3):
        assert leak.expected_injection(A_LO, f) == pytest.approx(injected(f), rel=1e-9)
        assert injected(f) == pytest.approx(121e-6, rel=0.01)
    assert leak.expected_injection(2 * A_LO, 50e3) == pytest.approx(2 * injected(50e3), rel=1e-12)


def test_rejection_40db(base, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, base)
    f = run_ok(leak, capsys)
    assert f["rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert f["offset_gilbert_uv"] == pytest.approx(120.0, rel=1e-3)
    assert f["offset_channel_uv"] == pytest.approx(1.2, rel=1e-3)
    assert f["offset_loip_uv"] == pytest.approx(1.2, rel=1e-3)
    assert f["offset_loqp_uv"] == pytest.approx(-0.6, rel=1e-3)
    assert f["floor_uv"] == pytest.approx(0.3, rel=1e-3)
    assert f["gain_channel_db"] == pytest.approx(20.0, abs=0.01)
    assert f["gain_gilbert_db"] == pytest.approx(19.5, abs=0.01)
    assert f["held_diff_v"] == pytest.approx(0.4, rel=1e-6)
    for pin, fl in (("loip", 50e3), ("loqp", 50e3), ("gilbert", 100e3)):
        assert f[f"inj_{pin}_uv"] == pytest.approx(injected(fl) * 1e6, rel=2e-3)
        assert f[f"inj_{pin}_expected_uv"] == pytest.approx(injected(fl) * 1e6, rel=2e-3)
    # each line over the no-leak run's own line (1 uV at 45 deg against the leak's at 60)
    assert f["line50_loip_uv"] == pytest.approx(over_floor(300), rel=2e-3)
    assert f["line150_loqp_uv"] == pytest.approx(over_floor(100), rel=2e-3)
    assert f["line200_gilbert_uv"] == pytest.approx(over_floor(500), rel=2e-3)
    assert list(f)[-1] == "rejection_db"


def test_leaksummary_reads_the_post_log(base, tmp_path, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, base)
    leak.run()
    (tmp_path / "post.log").write_text(capsys.readouterr().out)
    assert leaksummary.main(["leaksummary", str(tmp_path / "post.log")]) == 0
    rows = capsys.readouterr().out.splitlines()
    assert rows[0].startswith("Gilbert variant, input-referred offset") and rows[0].endswith(" uV")
    assert float(rows[0].split()[-2]) == pytest.approx(120.0, rel=1e-3)
    assert float(rows[-1].split()[-2]) == pytest.approx(40.0, abs=0.01)
    assert rows[-1].startswith("rejection")


def test_worst_leak_from_loqp(base, tmp_path, monkeypatch, capsys, fast_load):
    # the other order: LOIP -0.6 uV, LOQP -1.2 uV
    variant(base, tmp_path, s_loi=dict(off=-0.6e-6), s_loq=dict(off=-1.2e-6))
    at_run(monkeypatch, tmp_path)
    f = run_ok(leak, capsys)
    assert f["offset_channel_uv"] == pytest.approx(-1.2, rel=1e-3)
    assert f["rejection_db"] == pytest.approx(40.0, abs=0.01)


def test_floor_from_the_gilbert_runs(base, tmp_path, monkeypatch, capsys, fast_load):
    # repeatability +0.2 uV (channel) and -0.3 uV (Gilbert), the other order from the
    # base set's: the floor is 0.3 uV, from the Gilbert runs; offsets unchanged
    variant(base, tmp_path, s_floor2=dict(rep=0.2e-6), g_floor2=dict(rep=-0.3e-6))
    at_run(monkeypatch, tmp_path)
    f = run_ok(leak, capsys)
    assert f["floor_uv"] == pytest.approx(0.3, rel=1e-3)
    assert f["offset_channel_uv"] == pytest.approx(1.2, rel=1e-3)
    assert f["offset_gilbert_uv"] == pytest.approx(120.0, rel=1e-3)
    assert f["rejection_db"] == pytest.approx(40.0, abs=0.01)


def test_large_static_offset_with_a_small_leak(base, tmp_path, monkeypatch, capsys, fast_load):
    # design review R11: a sample with 2 mV (channel) and -3 mV (Gilbert) of static
    # input offset in every run still measures its 1.2 uV leak against its own
    # no-leak run, with the 0.3 uV floor
    variant(base, tmp_path, **{r: dict(static=2e-3) for r in FILES if r[0] == "s"},
            **{r: dict(static=-3e-3) for r in FILES if r[0] == "g"})
    at_run(monkeypatch, tmp_path)
    f = run_ok(leak, capsys)
    assert f["static_channel_uv"] == pytest.approx(2000, rel=1e-3)
    assert f["static_gilbert_uv"] == pytest.approx(-3000, rel=1e-3)
    assert f["floor_uv"] == pytest.approx(0.3, rel=1e-2)
    assert f["offset_channel_uv"] == pytest.approx(1.2, rel=1e-2)
    assert f["rejection_db"] == pytest.approx(40.0, abs=0.05)


def test_clamped_at_the_floor(base, tmp_path, monkeypatch, capsys, fast_load):
    # both leaks below the 0.3 uV floor, injections proved: the ratio uses the floor
    variant(base, tmp_path, s_loi=dict(off=0.1e-6), s_loq=dict(off=-0.05e-6))
    at_run(monkeypatch, tmp_path)
    f = run_ok(leak, capsys)
    assert f["offset_channel_uv"] == pytest.approx(0.1, rel=1e-2)
    assert f["rejection_db"] == pytest.approx(20 * math.log10(120 / 0.3), abs=0.01)


# ------------------------------------------------------------------ design review, R10

@pytest.mark.parametrize("run", ["s_loi", "g_loi"])
def test_missing_injection(base, tmp_path, monkeypatch, capsys, fast_load, run):
    # no 0.5 pF: only a 0.05 uV pickup at INP; the output lines are left in place
    variant(base, tmp_path, **{run: dict(inj=0.05e-6 / injected(5e4))})
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "injection", "R10")


@pytest.mark.parametrize("share", [0.1, 0.45, 2.2])
def test_injection_off_scale(base, tmp_path, monkeypatch, capsys, fast_load, share):
    # a misplaced or mis-scaled capacitor: outside a factor of 2 of 0.5 pF's line
    variant(base, tmp_path, s_loq=dict(inj=share))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "injection", "R10")


def test_injection_within_a_factor_2(base, tmp_path, monkeypatch, capsys, fast_load):
    variant(base, tmp_path, s_loi=dict(inj=0.55))
    at_run(monkeypatch, tmp_path)
    f = run_ok(leak, capsys)
    assert f["inj_loip_uv"] == pytest.approx(0.55 * injected(50e3) * 1e6, rel=2e-3)
    assert f["rejection_db"] == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("run, lines, which", [("s_loq", (300e-6, 1e-6), "150 kHz"),
                                               ("g_loi", (2e-6,), "200 kHz")])
def test_missing_output_line(base, tmp_path, monkeypatch, capsys, fast_load, run, lines, which):
    variant(base, tmp_path, **{run: dict(lines=lines)})
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, which)


@pytest.mark.parametrize("run", ["s_loi", "s_loq"])
def test_nan_in_either_leak_run(base, tmp_path, monkeypatch, capsys, fast_load, run):
    link_run(tmp_path, base, skip={f"leak_{run}.dat"})
    garble(base / f"leak_{run}.dat", 3000, 5, "nan", tmp_path / f"leak_{run}.dat")
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, f"leak_{run}.dat", "nan")


def test_missing_run(base, tmp_path, monkeypatch, capsys, fast_load):
    link_run(tmp_path, base, skip={"leak_g_loi.dat"})
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "leak_g_loi.dat")


def test_channel_that_does_not_mix(base, tmp_path, monkeypatch, capsys, fast_load):
    variant(base, tmp_path, s_gain=dict(gain=0.5))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "does not mix")


def test_feedthrough_in_every_run_drops_out(base, tmp_path, monkeypatch, capsys, fast_load):
    # design review R11: a mismatch sample's own 2 mV LO-rate lines at the output (and
    # 20 uV at INP) in every run of both modes, larger than the leak's 300 uV: the
    # lines over the no-leak run still prove the injection and measure as before
    variant(base, tmp_path, **{r: dict(feed=2e-3) for r in FILES})
    at_run(monkeypatch, tmp_path)
    f = run_ok(leak, capsys)
    assert f["line50_loip_uv"] == pytest.approx(over_floor(300), rel=2e-3)
    assert f["inj_loip_uv"] == pytest.approx(injected(50e3) * 1e6, rel=2e-3)
    assert f["rejection_db"] == pytest.approx(40.0, abs=0.01)


def test_floor_too_high(base, tmp_path, monkeypatch, capsys, fast_load):
    # a coarse floor still fails (R11): the two no-leak runs 1.5 uV apart
    variant(base, tmp_path, s_floor2=dict(rep=1.5e-6))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "floor")


def test_gilbert_offset_below_the_floor(base, tmp_path, monkeypatch, capsys, fast_load):
    variant(base, tmp_path, g_loi=dict(off=0.2e-6))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "floor")


# ------------------------------------------------------------------ design review, R1

def test_held_pair_too_close(base, tmp_path, monkeypatch, capsys, fast_load):
    variant(base, tmp_path, g_loi=dict(held=0.3))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "held", "R1")


def test_gilbert_gain_more_than_1db_off(base, tmp_path, monkeypatch, capsys, fast_load):
    variant(base, tmp_path, g_gain=dict(gain=G_S * 10 ** (-1.2 / 20)))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "1 dB", "R1")


# ------------------------------------------------------------------ design review, R2; bias

def test_decaying_loq_offset_in_a_channel_run(base, tmp_path, monkeypatch, capsys, fast_load):
    t = grid(T_A, T_B, 150e3)
    c = A_LO * np.cos(2 * np.pi * 50e3 * t)
    variant(base, tmp_path, s_loi=dict(loqp=LEVELS["vlot"] + c + decay(t, 0.05),
                                       loqn=LEVELS["vlot"] - c))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "R2")


def test_decaying_loi_offset_in_a_gilbert_run(base, tmp_path, monkeypatch, capsys, fast_load):
    t = grid(T_A, T_B, 200e3)
    s = A_LO * np.sin(2 * np.pi * 100e3 * t)
    variant(base, tmp_path, g_loi=dict(loip=LEVELS["vlob"] + s, loin=LEVELS["vlob"] - s + decay(t, 0.05)))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "R2")


def test_dead_bias_in_a_floor_run(base, tmp_path, monkeypatch, capsys, fast_load):
    variant(base, tmp_path, g_floor=dict(nb=0.2))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "nb", "bias not alive")
