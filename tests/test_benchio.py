"""Tests of rakz.benchio (run folder, supply, bias-alive check, emit, main,
read_print), rakz.leaksummary, and that the vectors the post scripts name are
the ones their decks write."""

import re
import subprocess
import sys

import numpy as np
import pytest

from benchrec import IDD, LEVELS, ROOT, TWO_PI, grid, load_script
from rakz import benchio, leaksummary
from rakz.measure import MeasureError

# ------------------------------------------------------------------ run_dir, supply


def test_run_dir(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        benchio.run_dir()
    monkeypatch.setenv("SIGNOFF_DIR", "")
    with pytest.raises(MeasureError):
        benchio.run_dir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(MeasureError):
        benchio.run_dir()
    (tmp_path / "a_file").write_text("x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "a_file"))
    with pytest.raises(MeasureError):
        benchio.run_dir()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchio.run_dir() == tmp_path


@pytest.mark.parametrize("text", [None, "", "1,8", "1.8V", "abc", "nan", "inf", "-1.8", "0.3", "5.5"])
def test_supply_refuses(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(MeasureError):
        benchio.supply()


@pytest.mark.parametrize("text, v", [("1.8", 1.8), ("1.62", 1.62), (" 1.98 ", 1.98)])
def test_supply(monkeypatch, text, v):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    assert benchio.supply() == v


# ------------------------------------------------------------------ check_bias

F_LO = 50e3
T0, T1 = 0.1e-3, 0.3e-3       # 10 LO periods


def bias_rec(**over):
    """Every bias level on a 100 kHz ripple of 50 mV that averages out over whole
    LO periods, and the supply current with a 30 uA ripple."""
    t = grid(0.0, 0.35e-3, 400e3)
    rip = np.sin(TWO_PI * 100e3 * t)
    rec = {"t": t, "idd": IDD + 30e-6 * rip}
    for k, v in LEVELS.items():
        rec[k] = v + 0.05 * rip
    for k, v in over.items():
        rec[k] = v + 0.05 * rip
    return rec


def test_check_bias_returns_the_means():
    out = benchio.check_bias(bias_rec(), T0, T1, 1 / F_LO)
    assert set(out) == set(LEVELS) | {"idd_ua"}
    for k, v in LEVELS.items():
        assert out[k] == pytest.approx(v, abs=1e-6)
    assert out["idd_ua"] == pytest.approx(IDD * 1e6, abs=1e-3)


@pytest.mark.parametrize("name", sorted(benchio.BIAS_WINDOWS))
@pytest.mark.parametrize("side", ["below", "above"])
def test_check_bias_dead_level(name, side):
    lo, hi = benchio.BIAS_WINDOWS[name]
    v = lo - 0.02 if side == "below" else hi + 0.02
    with pytest.raises(MeasureError, match=name):
        benchio.check_bias(bias_rec(**{name: v}), T0, T1, 1 / F_LO)
    # just inside the same edge passes
    v = lo + 0.02 if side == "below" else hi - 0.02
    out = benchio.check_bias(bias_rec(**{name: v}), T0, T1, 1 / F_LO)
    assert out[name] == pytest.approx(v, abs=1e-6)


def test_check_bias_supply_current():
    rec = bias_rec()
    rec["idd"] = rec["idd"] - IDD + 0.9 * benchio.IDD_MIN_UA * 1e-6
    with pytest.raises(MeasureError, match="idd"):
        benchio.check_bias(rec, T0, T1, 1 / F_LO)
    rec["idd"] = -rec["idd"]                   # current of the wrong sign (i(vdd), not -i(vdd))
    with pytest.raises(MeasureError, match="idd"):
        benchio.check_bias(rec, T0, T1, 1 / F_LO)
    rec = bias_rec()
    rec["idd"] = rec["idd"] - IDD + 1.1 * benchio.IDD_MIN_UA * 1e-6
    assert benchio.check_bias(rec, T0, T1, 1 / F_LO)["idd_ua"] == pytest.approx(
        1.1 * benchio.IDD_MIN_UA, rel=1e-4)


def test_check_bias_bad_input():
    rec = bias_rec()
    rec["vlot"][100] = np.nan
    with pytest.raises(MeasureError):
        benchio.check_bias(rec, T0, T1, 1 / F_LO)
    rec = bias_rec()
    del rec["pg"]
    with pytest.raises((MeasureError, KeyError)):
        benchio.check_bias(rec, T0, T1, 1 / F_LO)
    with pytest.raises(MeasureError):
        benchio.check_bias(bias_rec(), T0, T1 + 0.5 / F_LO, 1 / F_LO)   # half a period


# ------------------------------------------------------------------ emit, main


def test_emit(capsys):
    assert benchio.emit("gain_db", 20.123456789) == 20.123456789
    benchio.emit("idd_ua", np.float64(136.0))
    benchio.emit("vos_mv", -0.000123456789, digits=3)
    assert capsys.readouterr().out.splitlines() == [
        "gain_db = 20.1235", "idd_ua = 136", "vos_mv = -0.000123"]


@pytest.mark.parametrize("v", [float("nan"), float("inf"), -float("inf"), "garbled"])
def test_emit_refuses(capsys, v):
    with pytest.raises((MeasureError, ValueError)):
        benchio.emit("x", v)
    assert capsys.readouterr().out == ""


def test_main_exit_status(capsys):
    def bad():
        print("a = 1")
        raise MeasureError("no carrier")

    with pytest.raises(SystemExit) as e:
        benchio.main(bad)
    assert e.value.code == 1
    out = capsys.readouterr()
    assert out.err == "error: no carrier\n"
    assert out.out == "a = 1\nerror: no carrier\n"

    assert benchio.main(lambda: print("b = 2")) is None
    assert capsys.readouterr().out == "b = 2\n"


def test_main_lets_a_crash_through():
    # a crash is not a measurement error: it must not end as a clean exit
    def crash():
        raise KeyError("loip")

    with pytest.raises(KeyError):
        benchio.main(crash)


# ------------------------------------------------------------------ read_print

OP_TEXT = """\
m_xm1 = 1.250000e-01
i_xmb1 = -2.100000e-05
vop = 1.105000e+00
"""


def test_read_print(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text("Circuit: cmfb\n\n" + OP_TEXT + "extra = 3\n")
    v = benchio.read_print(p, ["vop", "m_xm1", "i_xmb1"])
    assert v == {"vop": 1.105, "m_xm1": 0.125, "i_xmb1": -2.1e-5}
    assert list(v) == ["vop", "m_xm1", "i_xmb1"]


@pytest.mark.parametrize("text, why", [
    (OP_TEXT.replace("vop = 1.105000e+00\n", ""), "no value"),
    (OP_TEXT + "vop = 1.2\n", "twice"),
    (OP_TEXT.replace("1.105000e+00", "1.1.05"), "not a number"),
    (OP_TEXT.replace("1.105000e+00", ""), "not a number"),
    (OP_TEXT.replace("1.105000e+00", "nan"), "nan"),
    (OP_TEXT.replace("1.105000e+00", "-inf"), "inf"),
    ("", "no value"),
])
def test_read_print_refuses(tmp_path, text, why):
    p = tmp_path / "op.txt"
    p.write_text(text)
    with pytest.raises(MeasureError, match=why):
        benchio.read_print(p, ["m_xm1", "i_xmb1", "vop"])


def test_read_print_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        benchio.read_print(tmp_path / "none.txt", ["vop"])


# ------------------------------------------------------------------ leaksummary

POST_LOG = """\
held_diff_v = 0.4
gain_channel_db = 20
gain_gilbert_db = 19.5
floor_uv = 0.3
offset_channel_uv = -1.2
offset_gilbert_uv = 120
rejection_db = 40
"""


def test_leaksummary(tmp_path, capsys):
    p = tmp_path / "post.log"
    p.write_text(POST_LOG)
    assert leaksummary.main(["leaksummary", str(p)]) == 0
    rows = capsys.readouterr().out.splitlines()
    assert len(rows) == len(leaksummary.ROWS)
    got = {}
    for line in rows:
        what, value, unit = re.match(r"(.+?)\s+(\S+) (uV|dB)$", line).groups()
        got[what.strip()] = (float(value), unit)
    assert got["Gilbert variant, input-referred offset"] == (120.0, "uV")
    assert got["this channel (worst of LOIP, LOQP leaks)"] == (-1.2, "uV")
    assert got["bench floor, input-referred"] == (0.3, "uV")
    assert got["Gilbert variant, 1 kHz-IF gain"] == (19.5, "dB")
    assert got["this channel, 1 kHz-IF gain"] == (20.0, "dB")
    assert got["rejection (limit >= 20 dB, stretch >= 30 dB)"] == (40.0, "dB")


@pytest.mark.parametrize("text", [
    POST_LOG.replace("floor_uv = 0.3\n", ""),                  # the script stopped before the floor
    POST_LOG.replace("rejection_db = 40\n", "error: injection missing\n"),
    POST_LOG.replace("= 120", "= nan"),
    POST_LOG + "rejection_db = 41\n",
    "",
])
def test_leaksummary_refuses(tmp_path, capsys, text):
    p = tmp_path / "post.log"
    p.write_text(text)
    assert leaksummary.main(["leaksummary", str(p)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.startswith("error: ")


def test_leaksummary_usage_and_missing(tmp_path, capsys):
    assert leaksummary.main(["leaksummary"]) == 2
    assert leaksummary.main(["leaksummary", "a", "b"]) == 2
    assert leaksummary.main(["leaksummary", str(tmp_path / "post.log")]) == 1
    assert capsys.readouterr().out == ""


def test_leaksummary_as_a_command(tmp_path):
    p = tmp_path / "post.log"
    p.write_text(POST_LOG.replace("= 0.3", "= garbled"))
    r = subprocess.run([sys.executable, "-m", "rakz.leaksummary", str(p)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 1 and "floor_uv" in r.stderr


# ------------------------------------------------------------------ the decks write what the scripts read

CHANNEL_DECKS = {"gain": ["gain.dat"], "demod": ["demod60.dat", "demod61.dat"],
                 "offset": ["offset.dat"],
                 "leak": [f"leak_{r}.dat" for r in
                          ("s_gain", "s_floor", "s_floor2", "s_loi", "s_loq",
                           "g_gain", "g_floor", "g_floor2", "g_loi")],
                 "compression": [f"comp{k}.dat" for k in range(5)]}


def deck_wrdata(deck):
    """{file: [vector, ...]} of every wrdata line of benches/<deck>.sp, with the
    file names of a control loop expanded: `foreach k ...` gives $k ({$k}), and
    `set NAME = ( a b ... )` gives $NAME[$k] (the loop counts from 1 there)."""
    lists, loop, out = {}, None, {}
    depth, loop_depth = 0, None          # blocks (foreach, if, repeat, while) opened
    for line in (ROOT / "benches" / f"{deck}.sp").read_text().splitlines():
        f = line.split()
        if len(f) > 3 and f[0] == "set" and f[2] == "=" and f[3] == "(":
            lists[f[1]] = f[4:f.index(")")]
        elif f and f[0] in ("foreach", "if", "repeat", "while", "dowhile"):
            depth += 1
            if f[0] == "foreach" and f[1] == "k":
                loop, loop_depth = f[2:], depth
        elif f and f[0] == "end":
            if depth == loop_depth:
                loop, loop_depth = None, None
            depth -= 1
        elif f and f[0].lower() == "wrdata":
            names = [f[1]]
            if loop is not None:
                names = []
                for k in loop:
                    name = f[1].replace("{$k}", k)
                    name = re.sub(r"\$(\w+)\[\$k\]", lambda m: lists[m.group(1)][int(k) - 1], name)
                    names.append(name)
            for n in names:
                out[n] = f[2:]
    return out


def short(vec):
    """v(xdut.xcore.sp) -> sp; idd -> idd."""
    m = re.fullmatch(r"v\((.+)\)", vec.lower())
    return (m.group(1) if m else vec.lower()).rsplit(".", 1)[-1]


@pytest.mark.parametrize("deck", sorted(CHANNEL_DECKS))
def test_channel_decks_write_the_channel_vectors(deck):
    wr = deck_wrdata(deck)
    assert sorted(wr) == sorted(CHANNEL_DECKS[deck])
    n_extra = 7 if deck == "compression" else 0            # compression.py's INNER
    for f, vecs in wr.items():
        assert len(vecs) == len(benchio.CHANNEL) + n_extra, f
        assert [short(v) for v in vecs[:len(benchio.CHANNEL)]] == benchio.CHANNEL, f


def test_startup_deck_columns():
    wr = deck_wrdata("startup")
    assert [short(v) for v in wr["startup_1us.dat"]] == ["nb", "vgm", "vlob", "vlot", "vcmref",
                                                         "inp", "inn", "loip", "loin", "loqp", "loqn"]
    assert [short(v) for v in wr["startup_100us.dat"]] == ["nb", "vgm", "vlob", "vlot", "vcmref"]


def test_cmfb_deck_prints_what_the_script_reads():
    text = (ROOT / "benches" / "cmfb.sp").read_text()
    prints = re.findall(r"^\s*print (.+) > (cmfb_\$st\[\$k\]_op\.txt)$", text, re.M)
    assert len(prints) == 1
    cmfb = load_script("cmfb")
    states = re.search(r"^set st\s*=\s*\((.*)\)", text, re.M).group(1).split()
    assert states == list(cmfb.STATES)
    want = set(cmfb.OTA + list(cmfb.LEVELS) + cmfb.EXTRA + cmfb.PINS)
    for names, _ in prints:
        assert set(names.split()) == want
    assert sorted(deck_wrdata("cmfb")) == ["cmfb_pm_ac.dat", "cmfb_pp_ac.dat", "cmfb_xx_ac.dat"]
    assert all(v == ["tre", "tim"] for v in deck_wrdata("cmfb").values())


def test_window_constants_are_whole_periods():
    # each script's windows (s) hold whole periods of every frequency it analyses
    g, d, lk, c = (load_script(n) for n in ("gain", "demod", "leak", "compression"))
    o = load_script("offset")
    cases = [((g.T0, g.T1), (1e3, 50e3, 101e3, 199e3, 201e3)),
             ((d.T0, d.T1), (50e3, 100e3)),
             ((lk.T0, lk.T1), (1e3, 50e3, 100e3, 101e3)),
             ((lk.D0, lk.D1), (50e3, 100e3, 150e3, 200e3)),
             ((c.T0, c.T1), (1e3, 50e3, 101e3)),
             ((o.DC0, o.DC1), (50e3, 100e3)), ((o.G0, o.G1), (50e3, 100e3))]
    for (t0, t1), freqs in cases:
        for f in freqs:
            n = (t1 - t0) * f
            assert n >= 1 and abs(n - round(n)) < 1e-9 * n, (t0, t1, f)


# ------------------------------------------------------------------ the scripts as commands

@pytest.mark.parametrize("script", ["gain", "demod", "leak", "offset", "compression", "cmfb",
                                    "startup", "noise"])
def test_script_exits_1_on_an_empty_run(tmp_path, script):
    r = subprocess.run([sys.executable, str(ROOT / "benches" / f"{script}.py")], cwd=ROOT,
                       env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"},
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 1, r.stderr
    assert r.stderr.startswith("error: ") and "Traceback" not in r.stderr
    assert all(ln.startswith(("error: ", "#")) for ln in r.stdout.splitlines())   # no figures


# ---------------------------------------------------------------- if_gain

def _if_rec(vin, vif, t1=2e-3):
    t = np.arange(0.0, t1 + 1e-12, 25e-9)
    carrier = vin * np.sin(2 * np.pi * 101e3 * t)
    out = vif * np.cos(2 * np.pi * 1e3 * t)
    return {"t": t, "inp": carrier / 2, "inn": -carrier / 2, "outp": out / 2, "outn": -out / 2}


def test_if_gain_known_answer():
    g, vin, vif = benchio.if_gain(_if_rec(2e-3, 20e-3), 0.0, 2e-3)
    assert g == pytest.approx(10.0, rel=1e-3)
    assert vin == pytest.approx(2e-3, rel=1e-3)
    assert vif == pytest.approx(20e-3, rel=1e-3)


def test_if_gain_missing_carrier_names_source_and_run():
    with pytest.raises(MeasureError, match="comp3.dat: input carrier .* the generator is missing"):
        benchio.if_gain(_if_rec(5e-5, 20e-3), 0.0, 2e-3, source="generator", run="comp3.dat")


def test_if_gain_no_mixing():
    rec = _if_rec(2e-3, 1e-3)          # gain 0.5
    with pytest.raises(MeasureError, match="does not mix"):
        benchio.if_gain(rec, 0.0, 2e-3)
    assert benchio.if_gain(rec, 0.0, 2e-3, must_mix=False)[0] == pytest.approx(0.5, rel=1e-3)
