"""benches/leak.py on synthetic leak runs (design review, R1, R2, R10).

Base set: channel gain 10 (20 dB), Gilbert gain 0.5 dB lower; input-referred
static offsets (as a mismatch sample has) +250 uV (channel) and -180 uV (Gilbert)
in every run of the mode; the no-leak runs repeated at another time step differ
by +0.3 uV (channel) and -0.2 uV (Gilbert): the floor, 0.3 uV; leak offsets
+1.2 uV from LOIP, -0.6 uV from LOQP and +120 uV in the Gilbert variant, each on
top of its mode's static offset, so rejection_db = 40.00.
Every leak run carries its LO line at INP at the value that 0.5 pF gives
(about 121 uV) and its mixing products at the output (300 uV at 50 kHz, 100 uV at
150 kHz, 500 uV at 200 kHz), against 1 uV of each in the no-leak runs. The deck's
.ac files (leak_ac_s/q/g.txt) give the line per volt on the leaking pin of the same
network (design review R23); the gain runs cover 0.25 to 1.25 ms, the DC runs 0.2 to
0.4 ms, as the deck writes them.
"""

import math
import os
import shutil
import subprocess

from pathlib import Path

import numpy as np
import pytest

from benchrec import (A_LO, LEVELS, at_run, channel, decay, fast_load, figures,  # noqa: F401
                      garble, grid, link_run, load_script, run_fails, run_ok, tone, write_wrdata)
from rakz import benchio, leaksummary

ROOT = Path(__file__).resolve().parents[1]

leak = load_script("leak")
T_A = 0.19e-3                                # records start a little before the windows
T_GAIN, T_DC = 1.25e-3, 0.4e-3               # and end where the deck's runs stop
EL_BOARD = (620e3, 4.7e-9)                   # the board's sense electrode (R, C)
EL_OTHER = (5e6, 200e-12)                    # another electrode: about 5x the line at INP
G_S = 10.0                                   # channel, V/V
G_G = 10.0 * 10 ** (-0.5 / 20)               # Gilbert variant, 0.5 dB lower
STATIC_S, STATIC_G = 250e-6, -180e-6         # static offsets, input-referred (V)
REP_S, REP_G = 0.3e-6, -0.2e-6               # floor2 run less floor run, input-referred (V)
OFF_LOI, OFF_LOQ, OFF_GIL = 1.2e-6, -0.6e-6, 120e-6
FILES = ("s_gain", "s_floor", "s_floor2", "s_loi", "s_loq",
         "g_gain", "g_floor", "g_floor2", "g_loi")


def injected(f, el=EL_BOARD):
    """LO line at INP: A_LO through 0.5 pF into 1 nF in series with the sense
    electrode (R || C, the board's 620 kohm || 4.7 nF unless told), computed here
    as the known answer."""
    w = 2 * math.pi * f
    z_el = 1 / (1 / el[0] + 1j * w * el[1])
    z_line = 1 / (1j * w * 1e-9) + z_el
    z_leak = 1 / (1j * w * 0.5e-12)
    return A_LO * abs(z_line / (z_line + z_leak))


def over_floor(a_uv):
    """|a at 60 deg - 1 uV at 45 deg| (uV): a leak run's line over its no-leak run's."""
    return abs(a_uv * np.exp(1j * np.pi / 3) - np.exp(1j * np.pi / 4))


def write_ac(folder, el=EL_BOARD, **text):
    """The deck's .ac files: the line on INP - INN per volt on the leaking pin, for
    electrode el; text: a file's whole text instead (name without .txt)."""
    vals = {"leak_ac_s": ("inj_loip_per_v", 50e3), "leak_ac_q": ("inj_loqp_per_v", 50e3),
            "leak_ac_g": ("inj_gilbert_per_v", 100e3)}
    for name, (key, f) in vals.items():
        body = text.get(name, f"{key} = {injected(f, el) / A_LO:.6e}\n")
        (folder / f"{name}.txt").write_text(body)


def leak_rec(run, static=None, rep=None, off=None, inj=1.0, lines=None, gain=None, held=0.4,
             feed=0.0, el=EL_BOARD, **over):
    """One run's record. static: the mode's static offset (input-referred, V), in
    every run of the mode; rep: a floor2 run's DC less its floor run's (V,
    input-referred); off: this run's leak offset on top of the static one (V,
    input-referred); inj: the INP line as a share of injected() for
    electrode el; lines: output line amplitudes (V); gain: the mode's gain (V/V);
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
    t = grid(T_A, T_GAIN if run.endswith("gain") else T_DC, f_max)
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
        vin += tone(t, inj * injected(f_lo, el), f_lo, deg)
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
    write_ac(d)
    return d


def variant(base, folder, **runs):
    """A run folder: the base set with the named runs rewritten (run=dict of leak_rec
    arguments)."""
    link_run(folder, base, skip={f"leak_{r}.dat" for r in runs})
    for r, kw in runs.items():
        write(folder, r, **kw)
    return folder


def test_injection_per_volt_from_the_deck(base, monkeypatch):
    # about 120 uV from 0.2 V with the board (design review, R10), at both LO
    # frequencies, read from the deck's .ac files, each for its own leak run
    at_run(monkeypatch, base)
    for run, f in (("s_loi", 50e3), ("s_loq", 50e3), ("g_loi", 100e3)):
        assert leak.injection_per_volt(run) == pytest.approx(injected(f) / A_LO, rel=1e-6)
        assert injected(f) == pytest.approx(121e-6, rel=0.01)
    assert not hasattr(leak, "expected_injection")      # no copy of the board's values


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
    garble(base / f"leak_{run}.dat", 1500, 5, "nan", tmp_path / f"leak_{run}.dat")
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


# ------------------------------------------------------------------ design review, R23

def test_changed_electrode_network_measures(base, tmp_path, monkeypatch, capsys, fast_load):
    # another sense electrode (5 Mohm || 200 pF): the leak lines at INP, and so their
    # mixing products at the output, are about 5x the board's, and the deck's .ac of
    # that network says so: the run measures
    leaks = {"s_loi": (300e-6, 100e-6), "s_loq": (300e-6, 100e-6), "g_loi": (500e-6,)}
    link_run(tmp_path, base, skip={f"leak_{r}.dat" for r in leaks} | {f"leak_ac_{m}.txt" for m in "sqg"})
    for r, lines in leaks.items():
        f_lo = 50e3 if r[0] == "s" else 100e3
        k = injected(f_lo, EL_OTHER) / injected(f_lo)
        write(tmp_path, r, el=EL_OTHER, lines=tuple(k * a for a in lines))
    write_ac(tmp_path, el=EL_OTHER)
    at_run(monkeypatch, tmp_path)
    f = run_ok(leak, capsys)
    assert injected(50e3, EL_OTHER) / injected(50e3) == pytest.approx(5.0, rel=0.15)
    for pin, fl in (("loip", 50e3), ("loqp", 50e3), ("gilbert", 100e3)):
        assert f[f"inj_{pin}_uv"] == pytest.approx(injected(fl, EL_OTHER) * 1e6, rel=2e-3)
        assert f[f"inj_{pin}_expected_uv"] == pytest.approx(injected(fl, EL_OTHER) * 1e6, rel=2e-3)
    assert f["line50_loip_uv"] == pytest.approx(
        over_floor(300 * injected(50e3, EL_OTHER) / injected(50e3)), rel=2e-3)
    assert f["rejection_db"] == pytest.approx(40.0, abs=0.01)


def test_line_of_another_network_than_simulated(base, tmp_path, monkeypatch, capsys, fast_load):
    # the lines of the other electrode against the .ac of the board's: refused
    variant(base, tmp_path, s_loq=dict(el=EL_OTHER))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "injection", "R10")


@pytest.mark.parametrize("name, text, why", [
    ("leak_ac_q", None, "leak_ac_q.txt"),
    ("leak_ac_g", "inj_gilbert_per_v = nan\n", "inj_gilbert_per_v"),
    ("leak_ac_s", "inj_loip_per_v = 5.9x\n", "not a number"),
    ("leak_ac_s", "inj_loqp_per_v = 6e-4\n", "no value for inj_loip_per_v"),
    ("leak_ac_q", "inj_loqp_per_v = 0\n", "R23"),
])
def test_missing_or_garbled_ac(base, tmp_path, monkeypatch, capsys, fast_load, name, text, why):
    link_run(tmp_path, base, skip={f"{name}.txt"})
    if text is not None:
        (tmp_path / f"{name}.txt").write_text(text)
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, why)


# ------------------------------------------------------------------ R23: the deck's own .ac

def board_line(f, el, c_pin=1e-12, r_pin=1e6):
    """Known answer: |V(INP) - V(INN)| per volt on LOIP through 0.5 pF, solved by
    nodal analysis of the board (benches/board.sp, excitation and generator off:
    current sources open, 1 Tohm legs left out) with sense electrodes el = (R, C)
    and the stub chip's pins (r_pin to an AC ground, c_pin to ground)."""
    w = 2 * math.pi * f
    nodes = ["inp", "inn", "ep", "en", "ta", "tb", "tm", "sdp", "sdn", "dp", "dn"]
    ix = {n: i for i, n in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), complex)
    rhs = np.zeros(len(nodes), complex)

    def add(a, b, g):
        for p, q in ((a, b), (b, a)):
            if p is not None:
                y[ix[p], ix[p]] += g
                if q is not None:
                    y[ix[p], ix[q]] -= g

    def rc(a, b, r, c):
        add(a, b, 1 / r + 1j * w * c)

    rc("dp", None, 1e6, 10e-12)
    rc("dn", None, 1e6, 10e-12)
    rc("dp", "sdp", 620e3, 4.7e-9)
    rc("dn", "sdn", 620e3, 4.7e-9)
    add("sdp", "ta", 1 / 20)
    add("tb", "sdn", 1 / 20)
    add("ta", "tb", 1 / 60)
    add("ta", "tm", 1 / 40)
    add("tm", "tb", 1j * w * 20e-9)
    rc("ta", "ep", *el)
    rc("tb", "en", *el)
    add("ep", "inp", 1j * w * 1e-9)
    add("en", "inn", 1j * w * 1e-9)
    rc("inp", None, r_pin, c_pin)
    rc("inn", None, r_pin, c_pin)
    add("inp", None, 1j * w * 0.5e-12)          # the leak, to LOIP held at 1 V
    rhs[ix["inp"]] = 1j * w * 0.5e-12
    v = np.linalg.solve(y, rhs)
    return abs(v[ix["inp"]] - v[ix["inn"]])


def deck_ac(tmp_path, el=None):
    """Run the leak deck's netlist and its .ac section (taken from benches/leak.sp as
    it stands) on the board, with the stub chip of tests/cases/leak_stub_chip.sp, and
    the sense electrodes changed to el = (R, C) when given; return the three
    leak_ac files' values."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the deck's .ac cannot be run")
    deck = (ROOT / "benches" / "leak.sp").read_text()
    net, _, ctl = deck.partition(".control")
    net = "\n".join(ln for ln in net.splitlines() if not ln.lower().startswith(".include"))
    start, end = ctl.index("\nop\n"), ctl.index("* ---- start phases")
    board = (ROOT / "benches" / "board.sp").read_text()
    if el is not None:
        for name, node in (("Resp", "ta ep"), ("Resn", "tb en"), ("Cesp", "ta ep"), ("Cesn", "tb en")):
            old = f"{name}  {node} " + ("620k" if name[0] == "R" else "4.7n")
            assert old in board, old
            board = board.replace(old, f"{name}  {node} {el[0] if name[0] == 'R' else el[1]:g}")
    (tmp_path / "board.sp").write_text(board)
    text = (f"* leak deck .ac on the stub chip\n.param vdd=1.8\n"
            f".include {ROOT / 'tests' / 'cases' / 'leak_stub_chip.sp'}\n.include board.sp\n"
            f"{net}\n.control{ctl[start:end]}.endc\n.end\n")
    (tmp_path / "ac.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=120, env=dict(os.environ, ROOT=str(ROOT)))
    bad = [ln for ln in (p.stdout + p.stderr).splitlines() if "error" in ln.lower()]
    assert p.returncode == 0 and not bad, (bad, p.stdout[-1500:])
    out = {}
    for name, key in (("leak_ac_s", "inj_loip_per_v"), ("leak_ac_q", "inj_loqp_per_v"),
                      ("leak_ac_g", "inj_gilbert_per_v")):
        out.update(benchio.read_print(tmp_path / f"{name}.txt", [key]))
    return out


@pytest.mark.parametrize("el", [None, EL_OTHER])
def test_deck_ac_follows_the_network(tmp_path, el):
    # the deck's own .ac, on the board as it stands and with other sense electrodes
    # (5 Mohm || 200 pF, about 5x the line): each leak's line per volt is the
    # network's, solved by hand; LOQP's leak sees the same line as LOIP's
    got = deck_ac(tmp_path, el)
    e = EL_BOARD if el is None else EL_OTHER
    for key, f in (("inj_loip_per_v", 50e3), ("inj_loqp_per_v", 50e3), ("inj_gilbert_per_v", 100e3)):
        assert got[key] == pytest.approx(board_line(f, e), rel=1e-3), key
    if el is not None:
        assert got["inj_loip_per_v"] / board_line(50e3, EL_BOARD) == pytest.approx(5.0, rel=0.2)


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
    t = grid(T_A, T_DC, 150e3)
    c = A_LO * np.cos(2 * np.pi * 50e3 * t)
    variant(base, tmp_path, s_loi=dict(loqp=LEVELS["vlot"] + c + decay(t, 0.05),
                                       loqn=LEVELS["vlot"] - c))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "R2")


def test_decaying_loi_offset_in_a_gilbert_run(base, tmp_path, monkeypatch, capsys, fast_load):
    t = grid(T_A, T_DC, 200e3)
    s = A_LO * np.sin(2 * np.pi * 100e3 * t)
    variant(base, tmp_path, g_loi=dict(loip=LEVELS["vlob"] + s, loin=LEVELS["vlob"] - s + decay(t, 0.05)))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "R2")


def test_dead_bias_in_a_floor_run(base, tmp_path, monkeypatch, capsys, fast_load):
    variant(base, tmp_path, g_floor=dict(nb=0.2))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "nb", "bias not alive")


def test_gilbert_without_output_lines(base, tmp_path, monkeypatch, capsys, fast_load):
    # a square LO in phase with the square leak it carries (the clocked Gilbert
    # variant): no 200 kHz line at the output; its DC against the floor is the proof
    variant(base, tmp_path, g_loi=dict(lines=(0.0,)))
    at_run(monkeypatch, tmp_path)
    run_fails(leak, capsys, "200 kHz")
    at_run(monkeypatch, tmp_path)
    gains = leak.run(gilbert_lines=())
    f = figures(capsys.readouterr().out)
    assert f["rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert not any(k.startswith("line200") for k in f)
    assert gains["gilbert"] - gains["channel"] == pytest.approx(-0.5, abs=0.01)
