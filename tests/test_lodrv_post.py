"""benches/lodrv.py on synthetic records of the four LO lines and their levels,
and the bench's copy of the channel kept equal to cells/rakzdemod_clk.sp.

Every line is a trapezoid between its pair's levels whose ramps start a known time
after its phase's edges: its 10-90 % times are 0.8 of the ramps, its delays to the
centre the start plus half the ramp, and two complementary lines with ramps tr and
tf cross at VL + (VH - VL) * tf / (tr + tf). Each level dips by a known step after
each crossing of its pair and recovers with tau, so it has moved step*exp(-1 us/tau)
1 us later. Currents are constants, so the static and level-block currents are
sums. Worst-of picks are tested with the larger value in both places.
"""

import math
from pathlib import Path

import numpy as np
import pytest

from benchrec import IDD, LEVELS, at_run, kept_load, load_script, run_fails, run_ok, write_wrdata

lodrv = load_script("lodrv")
ROOT = Path(__file__).resolve().parents[1]

VDD = 1.8
T = 20e-6              # LO period: PH0 rises at 3 us + k T, PH2 5 us after PH0
T_END = 110e-6
LV = {"vlobh": 1.04, "vlobl": 0.64, "vloth": 1.40, "vlotl": 1.00}
PAIR = {"loip": ("vlobh", "vlobl", "ph0"), "loin": ("vlobh", "vlobl", "ph0"),
        "loqp": ("vloth", "vlotl", "ph2"), "loqn": ("vloth", "vlotl", "ph2")}
# each line: ramp start after its phase's edge (s) and ramp length (s), for its rise
# and its fall; LOP rises on its phase's rise, LON on its fall
LINES = {"loip": dict(d_r=5e-9, t_r=100e-9, d_f=5e-9, t_f=80e-9),
         "loin": dict(d_r=5e-9, t_r=90e-9, d_f=5e-9, t_f=110e-9),
         "loqp": dict(d_r=10e-9, t_r=60e-9, d_f=2e-9, t_f=70e-9),
         "loqn": dict(d_r=10e-9, t_r=75e-9, d_f=2e-9, t_f=65e-9)}
DIP = {"vlobh": -0.020, "vlobl": 0.022, "vloth": -0.024, "vlotl": 0.026}   # V, step after an edge
TAU = {"vlobh": 0.20e-6, "vlobl": 0.18e-6, "vloth": 0.15e-6, "vlotl": 0.25e-6}
I_DRV = {"b": (0.3e-6, 0.6e-6), "t": (0.5e-6, 0.7e-6)}     # (VDD pin, H level) of each driver
I_LEV = 7.0e-6


def edges_of(phase):
    """Rising and falling instants (s) of a phase's VDD/2 crossing (1 ns edges)."""
    shift = 0.0 if phase == "ph0" else 5e-6
    k = np.arange(-1, int(T_END / T) + 2)
    up = 3e-6 + shift + k * T + 0.5e-9
    return up, up + T / 2


def phase(t, name):
    up, dn = edges_of(name)
    y = np.zeros_like(t)
    for a, b in zip(up, dn):
        y += np.clip((t - (a - 0.5e-9)) / 1e-9, 0, 1) - np.clip((t - (b - 0.5e-9)) / 1e-9, 0, 1)
    return VDD * y


def ramp_times(line):
    """(start, length, rising) of every ramp of a line."""
    hi, lo, ph = PAIR[line]
    up, dn = edges_of(ph)
    p = LINES[line]
    rise_on, fall_on = (up, dn) if line.endswith("p") else (dn, up)
    out = [(x + p["d_r"], p["t_r"], True) for x in rise_on] + [(x + p["d_f"], p["t_f"], False) for x in fall_on]
    return sorted(out)


def line_wave(t, line):
    hi, lo, _ = PAIR[line]
    H, L = LV[hi], LV[lo]
    ramps = ramp_times(line)
    y = np.full_like(t, L if ramps[0][2] else H)
    for s, n, rising in ramps:
        frac = np.clip((t - s) / n, 0, 1)
        y = np.where(t >= s, (L + (H - L) * frac) if rising else (H - (H - L) * frac), y)
    return y


def crossings_of(pair):
    """Analytic crossing instants and levels of a pair (the P line's ramps)."""
    p, n = ("loip", "loin") if pair == "loi" else ("loqp", "loqn")
    hi, lo, _ = PAIR[p]
    H, L = LV[hi], LV[lo]
    out = []
    for (s1, n1, r1), (s2, n2, r2) in zip(ramp_times(p), ramp_times(n)):
        # rising line a from L at s_a, falling line b from H at s_b
        (sa, na), (sb, nb) = ((s1, n1), (s2, n2)) if r1 else ((s2, n2), (s1, n1))
        ka, kb = (H - L) / na, (H - L) / nb
        tx = (H - L + ka * sa + kb * sb) / (ka + kb)
        out.append((tx, L + ka * (tx - sa)))
    return out


def level_wave(t, k):
    pair = "loi" if k.startswith("vlob") else "loq"
    y = np.full_like(t, LV[k])
    for tx, _ in crossings_of(pair):
        after = t >= tx
        y[after] += DIP[k] * np.exp(-(t[after] - tx) / TAU[k])
    return y


def time_grid():
    """100 ns steps, 0.5 ns over each edge, 10 ns for 1.6 us after it."""
    parts = [np.arange(0, T_END, 100e-9)]
    for ph in ("ph0", "ph2"):
        for x in np.concatenate(edges_of(ph)):
            if 0 < x < T_END - 2e-6:
                parts.append(np.arange(x - 400e-9, x + 300e-9, 0.5e-9))
                parts.append(np.arange(x + 300e-9, x + 1.6e-6, 10e-9))
    t = np.unique(np.round(np.concatenate(parts + [[T_END]]), 15))
    return t[(t >= 0) & (t <= T_END)]


def record(**over):
    t = time_grid()
    rec = {name: line_wave(t, name) for name in LINES}
    rec.update({k: level_wave(t, k) for k in LV})
    rec["ph0"], rec["ph2"] = phase(t, "ph0"), phase(t, "ph2")
    rec.update(i_lev=I_LEV, i_drvb=I_DRV["b"][0], i_vhb=I_DRV["b"][1],
               i_drvt=I_DRV["t"][0], i_vht=I_DRV["t"][1], idd=IDD, **LEVELS)
    rec.update(over)
    return t, rec


@pytest.fixture
def fast_load(monkeypatch):
    monkeypatch.setattr(lodrv, "load_wrdata", kept_load)


def write_run(d, **over):
    t, rec = record(**over)
    write_wrdata(d / "lodrv.dat", t, lodrv.NAMES, rec)
    return d


def level_mean(k):
    """A level's mean: its value plus two dips a period, each step * tau."""
    return LV[k] + 2 * DIP[k] * TAU[k] / T


def ten_ninety(line, ramp):
    """10-90 % of a ramp between the pair's levels, the thresholds set from the
    levels' means (as the script does)."""
    hi, lo, _ = PAIR[line]
    return 0.8 * ramp * (level_mean(hi) - level_mean(lo)) / (LV[hi] - LV[lo])


def delay_to_centre(line, rising):
    """Start plus the part of the ramp to the centre of the levels' means."""
    hi, lo, _ = PAIR[line]
    p = LINES[line]
    c = 0.5 * (level_mean(hi) + level_mean(lo))
    frac = (c - LV[lo]) / (LV[hi] - LV[lo])
    return p["d_r"] + p["t_r"] * frac if rising else p["d_f"] + p["t_f"] * (1 - frac)


def cross_less_centre(pair):
    p = "loip" if pair == "loi" else "loqp"
    hi, lo, _ = PAIR[p]
    return [(lv - 0.5 * (LV[hi] + LV[lo])) * 1e3 for _, lv in crossings_of(pair)]


def test_figures_of_a_known_record(tmp_path, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, write_run(tmp_path), vdd=VDD)
    f = run_ok(lodrv, capsys)
    edge = {(k, r): ten_ninety(k, p[r]) * 1e9 for k, p in LINES.items() for r in ("t_r", "t_f")}
    assert f["edge_min_ns"] == pytest.approx(edge["loqp", "t_r"], abs=0.01)          # loqp's rise
    assert f["edge_max_ns"] == pytest.approx(edge["loin", "t_f"], abs=0.01)          # loin's fall
    assert min(edge.values()) == edge["loqp", "t_r"] and max(edge.values()) == edge["loin", "t_f"]
    assert f["loip_rise_ns"] == pytest.approx(edge["loip", "t_r"], abs=0.01)        # 0.8 x 100 ns
    assert f["loip_fall_ns"] == pytest.approx(edge["loip", "t_f"], abs=0.01)        # 0.8 x 80 ns
    assert edge["loip", "t_r"] == pytest.approx(80.0, abs=0.3)
    # bottom pair: loip rises (100 ns) against loin falling (110 ns): +9.52 mV;
    # loin rises (90 ns) against loip falling (80 ns): -11.76 mV
    assert f["loi_cross_up_mv"] == pytest.approx(400 * 110 / 210 - 200, abs=0.05)
    assert f["loi_cross_down_mv"] == pytest.approx(400 * 80 / 170 - 200, abs=0.05)
    # top pair: the falling line starts 8 ns before the rising one: -29 mV, the worst
    worst = max(cross_less_centre("loi") + cross_less_centre("loq"), key=abs)
    assert worst == pytest.approx(min(cross_less_centre("loq")), abs=1e-9) and worst < -25
    assert f["loq_cross_up_mv"] == pytest.approx(cross_less_centre("loq")[0], abs=0.05)
    assert f["cross_mv"] == pytest.approx(worst, abs=0.05)
    # delays to the centre: start + about half the ramp; loqn: (10 + 37.5) - (2 + 32.5) = 13 ns
    assert f["loqn_delay_rise_ns"] == pytest.approx(delay_to_centre("loqn", True) * 1e9, abs=0.01)
    assert f["loqn_delay_fall_ns"] == pytest.approx(delay_to_centre("loqn", False) * 1e9, abs=0.01)
    assert f["loqn_delay_rise_ns"] == pytest.approx(10 + 37.5, abs=0.1)
    diffs = {k: (delay_to_centre(k, True) - delay_to_centre(k, False)) * 1e9 for k in LINES}
    assert max(diffs.values(), key=abs) == pytest.approx(diffs["loqn"]) and diffs["loqn"] == pytest.approx(13.0, abs=0.1)
    assert f["delay_diff_ns"] == pytest.approx(abs(diffs["loqn"]), abs=0.01)
    assert f["istatic_ua"] == pytest.approx(1.2, abs=1e-6)
    assert f["istatic_b_ua"] == pytest.approx(0.9, abs=1e-6)
    assert f["ilev_ua"] == pytest.approx(7.0 - 0.6 - 0.7, abs=1e-6)
    assert f["level_headroom_mv"] == pytest.approx((VDD - level_mean("vloth")) * 1e3, abs=0.01)
    for k in LV:
        assert f[f"{k}_v"] == pytest.approx(level_mean(k), abs=2e-6)
        assert f[f"{k}_dip_mv"] == pytest.approx(abs(DIP[k]) * 1e3, rel=2e-3)
        assert f[f"{k}_move_1us_mv"] == pytest.approx(abs(DIP[k]) * math.exp(-1e-6 / TAU[k]) * 1e3, rel=0.02)
    worst = max(abs(DIP[k]) * math.exp(-1e-6 / TAU[k]) for k in LV) * 1e3      # vlotl's
    assert f["level_dip_mv"] == pytest.approx(worst, rel=0.02)
    assert f["lo_period_us"] == pytest.approx(20.0, abs=1e-6)
    assert f["idd_ua"] == pytest.approx(IDD * 1e6, abs=0.01)


def fft_h2(line):
    """The line's second harmonic over its fundamental (dBc), by an FFT of one
    period sampled evenly: an answer made another way than the script's."""
    n = 1 << 17
    t = 43e-6 + np.arange(n) * T / n
    y = np.fft.rfft(line_wave(t, line))
    return 20 * math.log10(abs(y[2]) / abs(y[1]))


def test_second_harmonic_of_each_line(tmp_path, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, write_run(tmp_path), vdd=VDD)
    f = run_ok(lodrv, capsys)
    for line in LINES:
        assert f[f"{line}_h2_dbc"] == pytest.approx(fft_h2(line), abs=0.1)
    assert f["h2_dbc"] == pytest.approx(max(fft_h2(x) for x in LINES), abs=0.1)
    # loqn's 13 ns of delay difference: about -54 dBc (pi * 13 ns / 20 us)
    assert fft_h2("loqn") == pytest.approx(20 * math.log10(math.pi * 13e-9 / T), abs=1.0)


def test_larger_static_current_either_driver(tmp_path, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, write_run(tmp_path, i_drvb=0.9e-6), vdd=VDD)
    f = run_ok(lodrv, capsys)
    assert f["istatic_ua"] == pytest.approx(1.5, abs=1e-6)
    assert f["istatic_t_ua"] == pytest.approx(1.2, abs=1e-6)


def test_crossing_worst_either_pair_and_sign(tmp_path, monkeypatch, capsys, fast_load):
    """Swap the bottom lines' ramps: its crossings change sign and the top pair's
    (now larger) one is the worst."""
    old = dict(LINES)
    try:
        LINES["loip"], LINES["loin"] = dict(old["loin"]), dict(old["loip"])
        LINES["loqp"] = dict(d_r=10e-9, t_r=60e-9, d_f=2e-9, t_f=150e-9)
        at_run(monkeypatch, write_run(tmp_path), vdd=VDD)
        f = run_ok(lodrv, capsys)
        assert f["loi_cross_up_mv"] == pytest.approx(400 * 80 / 170 - 200, abs=0.05)
        # loqn rises (75 ns, from 10 ns) against loqp falling (150 ns, from 2 ns): +52 mV
        worst = max(cross_less_centre("loq"), key=abs)
        assert worst > 50 and max(cross_less_centre("loi"), key=abs) < 12
        assert f["loq_cross_down_mv"] == pytest.approx(worst, abs=0.05)
        assert f["cross_mv"] == pytest.approx(worst, abs=0.05)
        # loqp's rise now leads its fall by 37 ns: the worst delay difference, negative
        d = (delay_to_centre("loqp", True) - delay_to_centre("loqp", False)) * 1e9
        assert d == pytest.approx(-37.0, abs=0.2)
        assert f["delay_diff_ns"] == pytest.approx(-d, abs=0.01)
    finally:
        LINES.clear()
        LINES.update(old)


def test_dead_bias_fails(tmp_path, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, write_run(tmp_path, nb=0.05), vdd=VDD)
    run_fails(lodrv, capsys, "nb")


def test_stuck_line_fails(tmp_path, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, write_run(tmp_path, loqn=1.2), vdd=VDD)
    run_fails(lodrv, capsys, "does not switch")


def test_short_record_fails(tmp_path, monkeypatch, capsys, fast_load):
    t, rec = record()
    keep = t <= 70e-6
    write_wrdata(tmp_path / "lodrv.dat", t[keep], lodrv.NAMES,
                 {k: (v[keep] if np.ndim(v) else v) for k, v in rec.items()})
    at_run(monkeypatch, tmp_path, vdd=VDD)
    run_fails(lodrv, capsys, "whole LO periods")


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    at_run(monkeypatch, tmp_path, vdd=VDD)
    run_fails(lodrv, capsys, "lodrv.dat")
    write_run(tmp_path)
    text = (tmp_path / "lodrv.dat").read_text().splitlines()
    text[500] = text[500].replace(text[500].split()[3], "nan", 1)
    (tmp_path / "lodrv.dat").write_text("\n".join(text) + "\n")
    run_fails(lodrv, capsys, "lodrv.dat")


def test_no_supply_fails(tmp_path, monkeypatch, capsys, fast_load):
    at_run(monkeypatch, write_run(tmp_path))
    run_fails(lodrv, capsys, "SIGNOFF_VDD")
