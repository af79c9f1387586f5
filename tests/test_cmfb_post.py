"""benches/cmfb.py on synthetic two-pole loops: T(f) = T0 / ((1 + jf/p1)(1 + jf/p2)),
whose unity crossing and phase margin are known in closed form, in the three
frozen LO states; pm_deg is the worst of them whichever state holds it."""

import itertools
import math

import numpy as np
import pytest

from benchrec import LEVELS, at_run, load_script, run_fails, run_ok, write_wrdata

cmfb = load_script("cmfb")
F = 10.0 * 10 ** (np.arange(141) / 20)             # the deck's ac dec 20 10 100Meg

# three loops (T0, p1 Hz, p2 Hz), unequal margins
LOOPS = [(1000.0, 500.0, 4e6), (1000.0, 500.0, 1e6), (800.0, 600.0, 2e6)]

OP = {"m_xm1": 0.12, "m_xm2": 0.2, "m_xm5": 0.08, "m_xm3": 0.15, "m_xm4": 0.3,
      "vb": LEVELS["nb"], "vg": LEVELS["vgm"], "vlb": LEVELS["vlob"], "vlt": LEVELS["vlot"],
      "vcr": LEVELS["vcmref"], "vpg": LEVELS["pg"], "vop": 1.104, "von": 1.102}
VGS_B, VGS_T = 0.52, 0.71          # conducting switches' V_GS: bottom, top layer


def pins(state, d_b=None, d_t=None):
    """LO pins held as the state says (0.4 V apart, or at the crossing) and the
    common sources one conducting V_GS below the higher gate of their pair."""
    si, sq = {"pp": (1, 1), "pm": (1, -1), "xx": (0, 0)}[state]
    d_b = 0.4 * si if d_b is None else d_b
    d_t = 0.4 * sq if d_t is None else d_t
    lb, lt = LEVELS["vlob"], LEVELS["vlot"]
    out = {"vloip": lb + d_b / 2, "vloin": lb - d_b / 2, "vloqp": lt + d_t / 2, "vloqn": lt - d_t / 2}
    out["vidp"] = out["vidn"] = lb + abs(d_b) / 2 - VGS_B
    out["vx"] = out["vy"] = lt + abs(d_t) / 2 - VGS_T
    return out


def margin(t0, p1, p2):
    """(phase margin in degrees, crossover in Hz) of the two-pole loop, exactly."""
    # (1 + y/p1^2)(1 + y/p2^2) = t0^2 with y = f_c^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - t0 ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2)), fc


def write_state(d, s, loop, sign=1.0, d_b=None, d_t=None, **op):
    t0, p1, p2 = loop
    tr = sign * t0 / ((1 + 1j * F / p1) * (1 + 1j * F / p2))
    write_wrdata(d / f"cmfb_{s}_ac.dat", F, ["tre", "tim"], {"tre": tr.real, "tim": tr.imag})
    vals = dict(OP, **pins(s, d_b, d_t))
    vals.update(op)
    (d / f"cmfb_{s}_op.txt").write_text("".join(f"{k} = {v:.6e}\n" for k, v in vals.items()))


def folder(d, loops=LOOPS, **per_state):
    for s, loop in zip(cmfb.STATES, loops):
        write_state(d, s, loop, **per_state.get(s, {}))
    return d


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_worst_margin_in_every_order(tmp_path, monkeypatch, capsys, order):
    loops = [LOOPS[i] for i in order]
    at_run(monkeypatch, folder(tmp_path, loops))
    f = run_ok(cmfb, capsys)
    pms = [margin(*lp) for lp in loops]
    for s, (pm, fc), lp in zip(cmfb.STATES, pms, loops):
        assert f[f"pm_{s}_deg"] == pytest.approx(pm, abs=0.2)
        assert f[f"fc_{s}_khz"] == pytest.approx(fc / 1e3, rel=2e-3)
        t10 = lp[0] / abs((1 + 1j * F[0] / lp[1]) * (1 + 1j * F[0] / lp[2]))   # at 10 Hz
        assert f[f"loop_dc_{s}_db"] == pytest.approx(20 * math.log10(t10), abs=1e-3)
    assert f["pm_deg"] == pytest.approx(min(pm for pm, _ in pms), abs=0.2)
    assert f["pm_deg"] == min(f[f"pm_{s}_deg"] for s in cmfb.STATES)
    assert list(f)[-1] == "pm_deg"


def test_the_loops_differ():
    pms = sorted(margin(*lp)[0] for lp in LOOPS)
    assert pms[0] + 5 < pms[1] < pms[2] - 5          # about 66, 77 and 83 degrees


def test_printed_operating_points(tmp_path, monkeypatch, capsys):
    at_run(monkeypatch, folder(tmp_path, xx=dict(m_xm3=-0.02, vop=1.09, von=1.095)))
    f = run_ok(cmfb, capsys)
    assert f["ota_margin_min_pp_mv"] == pytest.approx(80.0, abs=1e-6)
    assert f["ota_margin_min_xx_mv"] == pytest.approx(-20.0, abs=1e-6)
    assert f["loi_diff_pm_v"] == pytest.approx(0.4, abs=1e-6)
    assert f["loq_diff_pm_v"] == pytest.approx(-0.4, abs=1e-6)
    assert f["loq_diff_xx_v"] == pytest.approx(0.0, abs=1e-6)
    assert f["vgs_idp_pp_v"] == pytest.approx(VGS_B, abs=1e-6)
    assert f["vgs_y_pm_v"] == pytest.approx(VGS_T, abs=1e-6)
    assert f["cm_error_pp_mv"] == pytest.approx(3.0, abs=1e-6)
    assert f["cm_error_xx_mv"] == pytest.approx(-7.5, abs=1e-6)


@pytest.mark.parametrize("state", ["pp", "pm", "xx"])
def test_dead_level_in_a_state(tmp_path, monkeypatch, capsys, state):
    at_run(monkeypatch, folder(tmp_path, **{state: dict(vpg=0.1)}))
    run_fails(cmfb, capsys, f"pg ({state})", "bias not alive")


def test_loop_of_the_wrong_sign(tmp_path, monkeypatch, capsys):
    at_run(monkeypatch, folder(tmp_path, pm=dict(sign=-1.0)))
    run_fails(cmfb, capsys, "not positive")


def test_no_crossover_in_the_sweep(tmp_path, monkeypatch, capsys):
    # 500 MHz gain-bandwidth: |T| is still 5 at the sweep's 100 MHz end
    at_run(monkeypatch, folder(tmp_path, [LOOPS[0], (1e5, 5e3, 1e9), LOOPS[2]]))
    run_fails(cmfb, capsys, "crossing")


@pytest.mark.parametrize("edit, why", [
    (lambda s: s.replace("von = 1.102000e+00\n", ""), "no value for von"),
    (lambda s: s + "vop = 1.1\n", "twice"),
    (lambda s: s.replace("8.000000e-02", "8.0e-0x2"), "not a number"),
    (lambda s: s.replace("8.000000e-02", "nan"), "nan"),
    (lambda s: "", "no value"),
])
def test_garbled_operating_point(tmp_path, monkeypatch, capsys, edit, why):
    folder(tmp_path)
    p = tmp_path / "cmfb_pm_op.txt"
    p.write_text(edit(p.read_text()))
    at_run(monkeypatch, tmp_path)
    run_fails(cmfb, capsys, "cmfb_pm_op.txt", why)


@pytest.mark.parametrize("name", ["cmfb_xx_op.txt", "cmfb_xx_ac.dat"])
def test_missing_file(tmp_path, monkeypatch, capsys, name):
    folder(tmp_path)
    (tmp_path / name).unlink()
    at_run(monkeypatch, tmp_path)
    run_fails(cmfb, capsys, name)


def test_nan_in_the_loop(tmp_path, monkeypatch, capsys):
    folder(tmp_path)
    p = tmp_path / "cmfb_pp_ac.dat"
    lines = p.read_text().splitlines()
    f = lines[60].split()
    f[3] = "nan"
    lines[60] = " " + " ".join(f)
    p.write_text("\n".join(lines) + "\n")
    at_run(monkeypatch, tmp_path)
    run_fails(cmfb, capsys, "cmfb_pp_ac.dat", "nan")


# ------------------------------------------------------------------ held states (R1)

@pytest.mark.parametrize("state, pair, d, why", [
    ("pp", "d_b", 0.2, "LOI pair 0.2 V apart, not held"),       # the 1 nF not bypassed
    ("pm", "d_t", 0.4, "LOQ pair 0.4 V apart, not held"),       # the wrong sign
    ("pp", "d_t", -0.4, "LOQ pair -0.4 V apart, not held"),
    ("xx", "d_b", 0.02, "not at its crossing"),
])
def test_state_not_held(tmp_path, monkeypatch, capsys, state, pair, d, why):
    at_run(monkeypatch, folder(tmp_path, **{state: {pair: d}}))
    run_fails(cmfb, capsys, f"state {state}", why)


@pytest.mark.parametrize("node, v", [("vx", 0.05), ("vidn", 1.5)])
def test_switch_source_not_conducting(tmp_path, monkeypatch, capsys, node, v):
    # a top source pulled near ground, a bottom source above its gates
    at_run(monkeypatch, folder(tmp_path, pm={node: v}))
    run_fails(cmfb, capsys, "state pm", f"on {node[1:].upper()}")
